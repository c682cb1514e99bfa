* Gritta buffer from power-up: the follower with its bias and reference, after a fast and a slow supply ramp
.include benches/reference.spice
.include benches/levels.spice

* A design-review run outside CI (make powerup). Every node starts at 0 V with the supply off.
* The reference's bandgap and the follower's input rise with the supply, as the chip's generator
* and the pixel's column would, so no node is driven above a supply that is not up yet. Each
* follower has its own supply, reference and bias, and reads either the bottom of the column
* range (0.15 V) or its top (0.1 V above the dark steady column), where the input pair is
* nearest its end.
.param fast=0.1u slow=10u
.param bottom_level=0.15
.param top_level={dark_col + 0.1}

.subckt powerup_follower in out vdd vss ramp=0.1u level=0.5
Xref ibias vdd vss reference_up ramp={ramp}
Xbias ibias ib_load ib vdd vss bias
Rload ib_load vss 200k $ stands in for the column load diode
Vlevel level_src vss PWL(0 0 {ramp} {level})
Rin level_src in 1k $ the selector's on-resistance, about
Vlow low vss 0
Rhigh vdd high 1k $ trim at mid code, tied to this supply
Xbuf in out out ib low low low low high vdd vss buffer
Cwire_in in vss 0.5f $ wire estimate, selector beside the buffer
Cwire_out out vss 20f $ wire estimate, about 100 um to the pin
Cnext out vss 2p $ the next stage
.ends powerup_follower

* The reference of benches/reference.spice with its bandgap rising over the supply's ramp
.subckt reference_up ibias vdd vss ramp=0.1u
Vbandgap bandgap vss PWL(0 0 {ramp} 1.2)
XRref bandgap sense vss sky130_fd_pr__res_high_po_0p35 l=1205.1 $ 1.200 MOhm, 1 uA at tt and 27 C
Vsense sense vss 0
Fcopy vdd ibias Vsense 1
.ends reference_up

* SUPPLIES
Vdd_fast vdd_fast 0 PWL(0 0 {fast} {vdd})
Vdd_slow vdd_slow 0 PWL(0 0 {slow} {vdd})

* FOLLOWERS
Xfast_bottom in_fb out_fb vdd_fast 0 powerup_follower ramp={fast} level={bottom_level}
Xfast_top in_ft out_ft vdd_fast 0 powerup_follower ramp={fast} level={top_level}
Xslow_bottom in_sb out_sb vdd_slow 0 powerup_follower ramp={slow} level={bottom_level}
Xslow_top in_st out_st vdd_slow 0 powerup_follower ramp={slow} level={top_level}

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
.include benches/steady.control
save v(in_fb) v(out_fb) v(in_ft) v(out_ft) v(in_sb) v(out_sb) v(in_st) v(out_st)
tran 10n 40u 0 10n uic

* For each follower, the last time at which out - in lies more than 2 mV from its value at the
* end of the run, counted from the end of its supply's ramp (the .params fast and slow); the end
* value itself, which a follower that locks up would show; and the drift over the last 10 us,
* which a follower still settling at the end would show. A follower already inside the band
* when its ramp ends reads 0. ramp_end repeats the .params fast and slow, which the control
* language cannot read, for the followers in the order fb, ft, sb, st.
compose ramp_end values 0.1e-6 0.1e-6 10e-6 10e-6
let t = time
let n = length(t)
let ready_all = vector(4)
let end_error_mv = 0
let drift_mv = 0
let k_ten = 0
while t[k_ten] < 30u
  let k_ten = k_ten + 1
end
let i = 0
foreach name fb ft sb st
  let err = (v(out_$name) - v(in_$name)) * 1000
  let e_end = err[n-1]
  if abs(e_end) > end_error_mv
    let end_error_mv = abs(e_end)
  end
  let drift = abs(err[k_ten] - e_end)
  if drift > drift_mv
    let drift_mv = drift
  end
  let k = n - 1
  let last = 0
  while k >= 0
    if abs(err[k] - e_end) > 2
      let last = t[k]
      break
    end
    let k = k - 1
  end
  let ready_all[i] = (last - ramp_end[i]) * 1e6
  if last < ramp_end[i]
    let ready_all[i] = 0
  end
  let i = i + 1
end
let fast_bottom_us = ready_all[0]
let fast_top_us = ready_all[1]
let slow_bottom_us = ready_all[2]
let slow_top_us = ready_all[3]
echo "fast_bottom_us = $&fast_bottom_us"
echo "fast_top_us = $&fast_top_us"
echo "slow_bottom_us = $&slow_bottom_us"
echo "slow_top_us = $&slow_top_us"
echo "end_error_mv = $&end_error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
