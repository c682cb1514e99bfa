Hold droop of both sampling capacitors with the column as the row leaves it
.include benches/reference.spice
.param edge=1n
.param offset=0.05

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xref ibias vdd 0 reference
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vdd}

* COLUMN
* Three rows 28 us apart: C1 at 0.2 V under a 0.5 V column, C1 at 0.5 V over a
* 0.2 V column, then a shared row left floating. The source sits offset above
* each level for the 5 uA load through 10 kOhm.
Vcolumn source 0 PWL(0 {0.2+offset} 1.1u {0.2+offset} 2.1u {0.5+offset}
+ 29.1u {0.5+offset} 30.1u {0.2+offset} 57.1u {0.2+offset} 58.1u {0.5+offset})
Rcolumn source follower 10k
XMSELECT follower pix_sel col 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cline col 0 1p

* PHASES
* The first two rows keep the pixel selected and rd2 closed for the whole
* hold; the third runs SHARE and then lets the column float. Each hold lasts
* 23 us, so its 20 us window can start 2.5 us after the switch opens, once the
* buffer has settled from the step that rd2 puts on its input.
Vs1 s1_source 0 PWL(0 0 {edge} {vdd} 1u {vdd} {1u+edge} 0
+ 28u 0 {28u+edge} {vdd} 29u {vdd} {29u+edge} 0 56u 0 {56u+edge} {vdd} 57u {vdd} {57u+edge} 0)
Vs2 s2_source 0 PWL(0 0 2.5u 0 {2.5u+edge} {vdd} 3.5u {vdd} {3.5u+edge} 0
+ 30.5u 0 {30.5u+edge} {vdd} 31.5u {vdd} {31.5u+edge} 0 58.5u 0 {58.5u+edge} {vdd} 59.5u {vdd} {59.5u+edge} 0)
Vshare share_source 0 PWL(0 0 60.5u 0 {60.5u+edge} {vdd} 61.5u {vdd} {61.5u+edge} 0)
Vrd1 rd1_source 0 PWL(0 0 {edge} {vdd} 2.4u {vdd} {2.4u+edge} 0
+ 28u 0 {28u+edge} {vdd} 30.4u {vdd} {30.4u+edge} 0 56u 0 {56u+edge} {vdd} 58.4u {vdd} {58.4u+edge} 0)
Vrd2 rd2_source 0 PWL(0 0 2.5u 0 {2.5u+edge} {vdd} 26.5u {vdd} {26.5u+edge} 0
+ 30.5u 0 {30.5u+edge} {vdd} 54.5u {vdd} {54.5u+edge} 0 58.5u 0 {58.5u+edge} {vdd} 61.5u {vdd} {61.5u+edge} 0)
Vsel sel_source 0 PWL(0 0 {edge} {vdd} 26.5u {vdd} {26.5u+edge} 0
+ 28u 0 {28u+edge} {vdd} 54.5u {vdd} {54.5u+edge} 0 56u 0 {56u+edge} {vdd} 61.5u {vdd} {61.5u+edge} 0)
Rs1 s1_source s1 1k
Rs2 s2_source s2 1k
Rshare share_source share 1k
Rrd1 rd1_source rd1 1k
Rrd2 rd2_source rd2 1k
Rsel sel_source pix_sel 1k
Rload sel_source load_en 1k
Cselect pix_sel 0 5f

* COLUMN READOUT
Xbias ibias ib_load ib_buf vdd 0 bias
Xload col load_en ib_load vdd 0 col_load
Xcore col h1 h2 s1 s2 share vdd 0 sampling_core
Xselector h1 h2 in rd1 rd2 vdd 0 selector
Xbuffer in out out ib_buf trim_low trim_low trim_low trim_low trim_high vdd 0 buffer
Cnext out 0 2p

* START
* The hold nodes and the buffer input float until the first switch closes, so
* the operating point is given them. Started from a part-settled state, the
* buffer's bias filters would still move during the first hold and pull C2
* through the input pair's capacitance.
.ic v(h1)=0.2 v(h2)=0.2 v(in)=0.2
* With the core's schematic at ss, -20 C, 1.89 V the operating point needs more than
* the default 100 Newton iterations to converge.
.option itl1=1000

.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
save v(h1) v(h2) v(col)
tran 2n 84.5u

* SELECTED COLUMN
meas tran h1_low_start find v(h1) at=6u
meas tran h1_low_end find v(h1) at=26u
meas tran h2_high_start find v(h2) at=6u
meas tran h2_high_end find v(h2) at=26u
meas tran h1_high_start find v(h1) at=34u
meas tran h1_high_end find v(h1) at=54u
meas tran h2_low_start find v(h2) at=34u
meas tran h2_low_end find v(h2) at=54u
meas tran column_high find v(col) at=26u
meas tran column_low find v(col) at=54u
let c1_mv = 1e3*max(abs(h1_low_end - h1_low_start), abs(h1_high_end - h1_high_start))
let c2_mv = 1e3*max(abs(h2_high_end - h2_high_start), abs(h2_low_end - h2_low_start))
let droop_mv = max(c1_mv, c2_mv)
print c1_mv c2_mv droop_mv

* The buffer's settling moves C2 in the first microseconds of its hold. It is
* printed apart, from 0.5 us after the switch opens to the start of the window.
meas tran h2_high_early find v(h2) at=4u
meas tran h2_low_early find v(h2) at=32u
let c2_early_mv = 1e3*max(abs(h2_high_start - h2_high_early), abs(h2_low_start - h2_low_early))
print c2_early_mv

* FLOATING COLUMN
meas tran h1_idle_start find v(h1) at=64u
meas tran h1_idle_end find v(h1) at=84u
meas tran h2_idle_start find v(h2) at=64u
meas tran h2_idle_end find v(h2) at=84u
meas tran column_idle_start find v(col) at=64u
meas tran column_idle_end find v(col) at=84u
let idle_mv = 1e3*max(abs(h1_idle_end - h1_idle_start), abs(h2_idle_end - h2_idle_start))
print idle_mv
.endc
.end
