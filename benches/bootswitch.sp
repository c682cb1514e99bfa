Bootstrapped sample switch: tracking, hold leakage and device voltages
.include benches/reference.spice
.param edge=1n
.include benches/levels.spice

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* COLUMN SOURCE
* The first closings step 0.3 V at most, as within a row. The last two step
* across the whole column range, 0.15 V to the dark steady level, in both
* directions, which bounds a closing between a bright row and a dark one.
Vcolumn source 0 PWL(0 0.45 1.5u 0.45 {1.5u+edge} 0.15 4u 0.15 {4u+edge} 0.45
+ 5.5u 0.45 {5.5u+edge} 0.4 7.1u 0.4 {7.1u+edge} 0.2 29.1u 0.2 {29.1u+edge} 0.5
+ 51.5u 0.5 {51.5u+edge} {vdd-1.1} 53.5u {vdd-1.1} {53.5u+edge} {vdd-0.8}
+ 55.1u {vdd-0.8} {55.1u+edge} {vdd-1.0} 75.6u {vdd-1.0} {75.6u+edge} {vdd-1.1}
+ 77.1u {vdd-1.1} {77.1u+edge} {vdd-0.8} 98u {vdd-0.8} {98u+edge} 0.15
+ 102u 0.15 {102u+edge} {dark_col} 106u {dark_col} {106u+edge} 0.15)
Rcolumn source col 10k
Cline col 0 1p

* CLOCK
Vclock clock_source 0 PWL(0 0 0.2u 0 {0.2u+edge} {vdd} 1.2u {vdd} {1.2u+edge} 0
+ 2u 0 {2u+edge} {vdd} 3u {vdd} {3u+edge} 0
+ 4u 0 {4u+edge} {vdd} 5u {vdd} {5u+edge} 0
+ 6u 0 {6u+edge} {vdd} 7u {vdd} {7u+edge} 0
+ 28u 0 {28u+edge} {vdd} 29u {vdd} {29u+edge} 0
+ 50u 0 {50u+edge} {vdd} 51u {vdd} {51u+edge} 0
+ 52u 0 {52u+edge} {vdd} 53u {vdd} {53u+edge} 0
+ 54u 0 {54u+edge} {vdd} 55u {vdd} {55u+edge} 0
+ 76u 0 {76u+edge} {vdd} 77u {vdd} {77u+edge} 0
+ 100u 0 {100u+edge} {vdd} 101u {vdd} {101u+edge} 0
+ 104u 0 {104u+edge} {vdd} 105u {vdd} {105u+edge} 0
+ 108u 0 {108u+edge} {vdd} 109u {vdd} {109u+edge} 0)
Rclock clock_source clk 1k

* SWITCH AND HOLD NODE
Xboot col switched clk vdd vss bootswitch
Vprobe switched hold 0
Xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ic v(hold)=0.45

* READ PATH
Vread read_source 0 {vdd}
Rread read_source rd1 1k
Xselector hold hold buffer_in rd1 0 vdd 0 selector
Cbuffer buffer_in 0 5f $ buffer input estimate

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
.include benches/steady.control
save v(col) v(hold) v(clk) v(vdd) v(vss) i(vprobe) v(xboot.gate) v(xboot.top) v(xboot.bottom) v(xboot.pgate)
+ v(xboot.clkn) v(xboot.clkf) v(xboot.delay1) v(xboot.delay2) v(xboot.clkb)
tran 1n 110u

* TRACKING
meas tran hold_low find v(hold) at=3u
meas tran column_low find v(col) at=3u
meas tran hold_step find v(hold) at=5u
meas tran column_step find v(col) at=5u
meas tran hold_high find v(hold) at=55u
meas tran column_high find v(col) at=55u
meas tran hold_rise find v(hold) at=105u
meas tran column_rise find v(col) at=105u
meas tran hold_fall find v(hold) at=109u
meas tran column_fall find v(col) at=109u
let track_err_mv = 1e3*max(max(abs(hold_high-column_high), abs(hold_low-column_low)), abs(hold_step-column_step))
let track_err_mv = max(track_err_mv, 1e3*max(abs(hold_rise-column_rise), abs(hold_fall-column_fall)))
print track_err_mv

* LEAKAGE
meas tran leak_low_down avg i(vprobe) from=7.5u to=27.5u
meas tran leak_low_up avg i(vprobe) from=29.5u to=49.5u
meas tran leak_high_down avg i(vprobe) from=55.5u to=75.5u
meas tran leak_high_up avg i(vprobe) from=77.5u to=97.5u
let leak_pa = 1e12*max(max(abs(leak_low_up), abs(leak_low_down)), max(abs(leak_high_up), abs(leak_high_down)))
print leak_pa

* DEVICE VOLTAGES
* The largest spread of a device's terminals is its worst pair. The sampling
* device's gate to bulk is left out and printed on its own.
define spread(p, q, r, s) max(max(p, q), max(r, s)) - min(min(p, q), min(r, s))
let sample = max(spread(v(col), v(xboot.gate), v(hold), v(hold)), spread(v(col), v(hold), v(vss), v(vss)))
let boot_cap = abs(v(xboot.top) - v(xboot.bottom))
let charge = spread(v(vdd), v(xboot.gate), v(xboot.top), v(xboot.top))
let bottom = spread(v(xboot.bottom), v(xboot.clkb), v(vss), v(vss))
let input = spread(v(col), v(xboot.gate), v(xboot.bottom), v(xboot.bottom))
let down = spread(v(xboot.gate), v(xboot.pgate), v(xboot.bottom), v(xboot.bottom))
let top = spread(v(xboot.top), v(xboot.pgate), v(xboot.gate), v(xboot.top))
let pgate = max(spread(v(xboot.pgate), v(xboot.clkf), v(vdd), v(vdd)), spread(v(xboot.pgate), v(xboot.clkf), v(xboot.bottom), v(vss)))
let well = abs(v(vdd) - v(xboot.bottom))
let buffer = max(spread(v(clk), v(xboot.clkn), v(vdd), v(vss)), spread(v(xboot.clkn), v(xboot.clkf), v(vdd), v(vss)))
let buffer = max(buffer, max(spread(v(xboot.clkf), v(xboot.delay1), v(vdd), v(vss)), spread(v(xboot.delay1), v(xboot.delay2), v(vdd), v(vss))))
let buffer = max(buffer, spread(v(xboot.delay2), v(xboot.clkb), v(vdd), v(vss)))
let worst = max(max(max(sample, boot_cap), max(charge, bottom)), max(max(input, down), max(top, pgate)))
let worst = max(worst, max(well, buffer))
let sample_v = vecmax(sample)
let boot_cap_v = vecmax(boot_cap)
let charge_v = vecmax(charge)
let bottom_v = vecmax(bottom)
let input_v = vecmax(input)
let down_v = vecmax(down)
let top_v = vecmax(top)
let pgate_v = vecmax(pgate)
let well_v = vecmax(well)
let buffer_v = vecmax(buffer)
let max_terminal_v = vecmax(worst)
print sample_v boot_cap_v charge_v bottom_v input_v down_v top_v pgate_v well_v buffer_v
print max_terminal_v

* Summed over every closing, so a long overstress shows even where its peak is low.
let overstress = worst gt 1.95
meas tran overstress_s integ overstress from=0 to=110u
let overstress_ns = 1e9*overstress_s
print overstress_ns

let gate_bulk_v = vecmax(abs(v(xboot.gate,vss)))
print gate_bulk_v

* The n-well of XMCHG and XMTOP rides on the top plate. Its junction to the
* substrate is no device terminal, so it is printed apart.
let well_substrate_v = vecmax(abs(v(xboot.top,vss)))
print well_substrate_v
.endc
.end
