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

* SEQUENCER OUTPUT
* s1 and s2 each leave a dfrtp_1 of the synthesised sequencer and also drive A1 of
* an a21o_1 there, so this one flop and load stand for both. The data leads the
* clock edge that takes it by 50 ns, so clk switches on the 100 ns grid that the
* column source is laid out on. Less wire gives the faster edge, so the estimate is
* that of a sequencer placed beside the core.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param lead=50n
Vsequencer_clock sequencer_clock 0 PULSE(0 {vdd} 100n 0.2n 0.2n 49.8n 100n)
Vreset reset 0 PWL(0 0 20n 0 21n {vdd})
Vdata data 0 PWL(0 0 {0.2u-lead} 0 {0.2u-lead+edge} {vdd} {1.2u-lead} {vdd} {1.2u-lead+edge} 0
+ {2u-lead} 0 {2u-lead+edge} {vdd} {3u-lead} {vdd} {3u-lead+edge} 0
+ {4u-lead} 0 {4u-lead+edge} {vdd} {5u-lead} {vdd} {5u-lead+edge} 0
+ {6u-lead} 0 {6u-lead+edge} {vdd} {7u-lead} {vdd} {7u-lead+edge} 0
+ {28u-lead} 0 {28u-lead+edge} {vdd} {29u-lead} {vdd} {29u-lead+edge} 0
+ {50u-lead} 0 {50u-lead+edge} {vdd} {51u-lead} {vdd} {51u-lead+edge} 0
+ {52u-lead} 0 {52u-lead+edge} {vdd} {53u-lead} {vdd} {53u-lead+edge} 0
+ {54u-lead} 0 {54u-lead+edge} {vdd} {55u-lead} {vdd} {55u-lead+edge} 0
+ {76u-lead} 0 {76u-lead+edge} {vdd} {77u-lead} {vdd} {77u-lead+edge} 0
+ {100u-lead} 0 {100u-lead+edge} {vdd} {101u-lead} {vdd} {101u-lead+edge} 0
+ {104u-lead} 0 {104u-lead+edge} {vdd} {105u-lead} {vdd} {105u-lead+edge} 0
+ {108u-lead} 0 {108u-lead+edge} {vdd} {109u-lead} {vdd} {109u-lead+edge} 0)
Xflop sequencer_clock data reset vss vss vdd vdd clk sky130_fd_sc_hd__dfrtp_1
Xnext clk vdd vss vss vss vdd vdd next sky130_fd_sc_hd__a21o_1 $ A1 passes to X, as when s1 holds
Cwire clk 0 5f $ wire estimate, about 25 um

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
+ v(xboot.clkr) v(xboot.clkn) v(xboot.clkf) v(xboot.delay1) v(xboot.delay2) v(xboot.clkb)
tran 1n 110u

* SEQUENCER EDGES
* 10 to 90% at the flop's output, on the first closing and opening
let clk_low = 0.1*v(vdd)[0]
let clk_high = 0.9*v(vdd)[0]
set clk_low_text = "$&clk_low"
set clk_high_text = "$&clk_high"
meas tran clk_rise_start when v(clk)=$clk_low_text rise=1
meas tran clk_rise_end when v(clk)=$clk_high_text rise=1
meas tran clk_fall_start when v(clk)=$clk_high_text fall=1
meas tran clk_fall_end when v(clk)=$clk_low_text fall=1
let clk_rise_ps = 1e12*(clk_rise_end - clk_rise_start)
let clk_fall_ps = 1e12*(clk_fall_end - clk_fall_start)
print clk_rise_ps clk_fall_ps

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
let input_stage = spread(v(clk), v(xboot.clkr), v(vss), v(vss))
let buffer = max(spread(v(xboot.clkr), v(xboot.clkn), v(vdd), v(vss)), spread(v(xboot.clkn), v(xboot.clkf), v(vdd), v(vss)))
let buffer = max(buffer, max(spread(v(xboot.clkf), v(xboot.delay1), v(vdd), v(vss)), spread(v(xboot.delay1), v(xboot.delay2), v(vdd), v(vss))))
let buffer = max(buffer, spread(v(xboot.delay2), v(xboot.clkb), v(vdd), v(vss)))
let worst = max(max(max(sample, boot_cap), max(charge, bottom)), max(max(input, down), max(top, pgate)))
let worst = max(worst, max(well, max(buffer, input_stage)))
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
let input_stage_v = vecmax(input_stage)
let max_terminal_v = vecmax(worst)
print sample_v boot_cap_v charge_v bottom_v input_v down_v top_v pgate_v well_v buffer_v input_stage_v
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
