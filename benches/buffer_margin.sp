* Gritta buffer alone: loop gain as a follower into 2 pF, near the bottom and the top of its input range

* SUPPLY AND BIAS
* The bench sink copies a bandgap voltage across a kit poly resistor, as the chip's
* generator does, so the 2 uA follows 1/R over the corners.
Vdd vdd 0 {vdd}
Vbandgap bandgap 0 1.2
XRref bandgap sense 0 sky130_fd_pr__res_high_po_0p35 l=602.55 $ 600 kOhm, 2 uA at tt and 27 C
Vsense sense 0 0
Fsink_low ib_low 0 Vsense 1
Fsink_high ib_high 0 Vsense 1

* TRIM AT MID CODE
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rlow low_src low 1k
Rhigh high_src high 1k

* FOLLOWERS
* The loop is broken at inn by a series voltage injection; inn is a gate, so the ratio out/inn is the loop gain.
Vin_low in_low_src 0 0.15
Rin_low in_low_src in_low 1k
Xbuf_low in_low inn_low out_low ib_low low low low low high vdd 0 buffer
Vinject_low inn_low out_low 0 ac 1
Cnext_low out_low 0 2p

Vin_high in_high_src 0 0.9
Rin_high in_high_src in_high 1k
Xbuf_high in_high inn_high out_high ib_high low low low low high vdd 0 buffer
Vinject_high inn_high out_high 0 ac 1
Cnext_high out_high 0 2p

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
save v(out_low) v(inn_low) v(out_high) v(inn_high)
ac dec 40 1 1g

let loop_low = -v(out_low) / v(inn_low)
let loop_high = -v(out_high) / v(inn_high)
let gain_low = db(loop_low)
let gain_high = db(loop_high)
let phase_low = cph(loop_low) * 180 / pi
let phase_high = cph(loop_high) * 180 / pi
meas ac fc_low when gain_low=0 fall=1
meas ac fc_high when gain_high=0 fall=1
meas ac at_fc_low find phase_low at=fc_low
meas ac at_fc_high find phase_high at=fc_high

* Phase margin is the phase lost from DC to the crossover, taken from 180 degrees.
let pm_low = 180 - (phase_low[0] - at_fc_low)
let pm_high = 180 - (phase_high[0] - at_fc_high)
let phase_margin_deg = pm_low
if pm_high < pm_low
  let phase_margin_deg = pm_high
end
let gbw_low_mhz = fc_low / 1e6
let gbw_high_mhz = fc_high / 1e6
let dc_gain_db = gain_low[0]
echo "phase_margin_low_deg = $&pm_low"
echo "phase_margin_high_deg = $&pm_high"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gbw_low_mhz = $&gbw_low_mhz"
echo "gbw_high_mhz = $&gbw_high_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
