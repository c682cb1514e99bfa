* Gritta buffer settling through the selector: 0.3 V and full-range steps up and down into the 2 pF next stage
.include benches/reference.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib vdd 0 bias
Rload ib_load 0 200k $ stands in for the column load diode

* HOLDING CAPACITORS
XC1 h1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, held at 0.2 V
XC2 h2 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, held at 0.5 V
.ic v(h1)=0.2 v(h2)=0.5

* FULL-RANGE PAIR
* Between rows the buffer input can jump from the bottom of the column range to the dark
* steady level plus 0.1 V, so a second selector and buffer step across the whole range.
.include benches/levels.spice
.param full_top = {dark_col + 0.1}
Xbias_full ibias_full ib_load_full ib_full vdd 0 bias
Xref_full ibias_full vdd 0 reference
Rload_full ib_load_full 0 200k
XC1_full h1_full 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, held at 0.15 V
XC2_full h2_full 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, held at the top level
.ic v(h1_full)=0.15 v(h2_full)={full_top}

* READ PHASES
* rd1 reads h1 from the start, rd2 steps up to h2 at 3.1 us, and rd1 steps back down at 6.1 us.
Vrd1 rd1_src 0 PWL(0 {vdd} 3.0u {vdd} 3.001u 0 6.1u 0 6.101u {vdd})
Vrd2 rd2_src 0 PWL(0 0 3.1u 0 3.101u {vdd} 6.0u {vdd} 6.001u 0)
Rrd1 rd1_src rd1 1k
Rrd2 rd2_src rd2 1k

* TRIM AT MID CODE
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rlow low_src low 1k
Rhigh high_src high 1k

* SELECTOR AND BUFFER
Xsel h1 h2 in rd1 rd2 vdd 0 selector
Xbuf in out out ib low low low low high vdd 0 buffer
Cwire_in in 0 0.5f $ wire estimate, selector beside the buffer
Cwire_out out 0 20f $ wire estimate, about 100 um to the pin
Cnext out 0 2p
Xsel_full h1_full h2_full in_full rd1 rd2 vdd 0 selector
Xbuf_full in_full out_full out_full ib_full low low low low high vdd 0 buffer
Cwire_in_full in_full 0 0.5f
Cwire_out_full out_full 0 20f
Cnext_full out_full 0 2p

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
.include benches/steady.control
save v(out) v(out_full)
tran 2n 9.1u 0 2n

* Errors 1 us after each selector edge, against the level just before the next edge
meas tran up_at find v(out) at=4.1u
meas tran up_final find v(out) at=5.95u
meas tran down_at find v(out) at=7.1u
meas tran down_final find v(out) at=9.05u
let up_mv = abs(up_at - up_final) * 1000
let down_mv = abs(down_at - down_final) * 1000
let error_mv = up_mv
if down_mv > up_mv
  let error_mv = down_mv
end
let step_up_v = up_final - down_final

* Full-range errors 0.8 us after each selector edge, kept apart from the 0.3 V figure
meas tran full_up_at find v(out_full) at=3.9u
meas tran full_up_final find v(out_full) at=5.95u
meas tran full_down_at find v(out_full) at=6.9u
meas tran full_down_final find v(out_full) at=9.05u
let full_up_mv = abs(full_up_at - full_up_final) * 1000
let full_down_mv = abs(full_down_at - full_down_final) * 1000
let full_step_v = full_up_final - full_down_final
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "error_mv = $&error_mv"
echo "step_v = $&step_up_v"
echo "full_up_mv = $&full_up_mv"
echo "full_down_mv = $&full_down_mv"
echo "full_step_v = $&full_step_v"
.endc
.end
