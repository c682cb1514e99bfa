Hold droop of the sampling core alone, the column 0.3 V above and below the held level
.param edge=1n
.param held=0.5

Vdd vdd 0 {vdd}

* COLUMN
* Both capacitors take the held level, then the column steps 0.3 V up for
* 20 us; the same again with the column 0.3 V down.
Vcolumn source 0 PWL(0 {held} 1.5u {held} 1.6u {held+0.3} 22u {held+0.3} 22.1u {held}
+ 24u {held} 24.1u {held-0.3} 46u {held-0.3})
Rcolumn source col 10k
Cline col 0 1p

* PHASES
Vs s_source 0 PWL(0 0 {edge} {vdd} 1u {vdd} {1u+edge} 0 22.5u 0 {22.5u+edge} {vdd} 23.5u {vdd} {23.5u+edge} 0)
Rs1 s_source s1 1k
Rs2 s_source s2 1k
Vshare share 0 0

Xcore col h1 h2 s1 s2 share vdd 0 sampling_core

* The hold nodes float until the switches first close, so the operating point
* is given them.
.ic v(h1)={held} v(h2)={held}

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
save v(h1) v(h2) v(col)
tran 2n 46u

meas tran h1_up_start find v(h1) at=2u
meas tran h1_up_end find v(h1) at=22u
meas tran h2_up_start find v(h2) at=2u
meas tran h2_up_end find v(h2) at=22u
meas tran h1_down_start find v(h1) at=25u
meas tran h1_down_end find v(h1) at=45u
meas tran h2_down_start find v(h2) at=25u
meas tran h2_down_end find v(h2) at=45u
meas tran column_up find v(col) at=22u
meas tran column_down find v(col) at=45u
let c1_mv = 1e3*max(abs(h1_up_end - h1_up_start), abs(h1_down_end - h1_down_start))
let c2_mv = 1e3*max(abs(h2_up_end - h2_up_start), abs(h2_down_end - h2_down_start))
let droop_mv = max(c1_mv, c2_mv)
print column_up column_down c1_mv c2_mv droop_mv
.endc
.end
