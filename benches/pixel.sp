* Gritta pixel headroom: two 150 pA rows in a row after a dark settling row
.include benches/reference.spice
.include benches/phases.spice
.include benches/photodiode.spice
.include benches/pixel3t.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Xref ibias vdd 0 reference
Xbias ibias ib_load ib_buf vdd 0 bias
Vbuf vdd ib_buf 0
Xload col load_en ib_load vdd 0 col_load
Xphase s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd 0 phases t0=1u
Xpix col pix_sel pix_rst iph vpix 0 pixel3t
Cline col 0 1p
Cs1 s1 0 5f
Cs2 s2 0 5f
Cshare share 0 5f
Crd1 rd1 0 5f
Crd2 rd2 0 5f
* dark settling row, then 150 pA from the end of its reset
Viph iph 0 PWL(0 0 3.15u 0 3.16u 150)

* The column and the follower's source float until the first row selects the
* pixel, held only by junction leakage, so the operating point is given them.
* The photodiode starts where its own dark current leaves it.
.ic v(col)=0.5 v(xpix.xread.src)=0.5

* PHOTODIODE LEAKAGE
* The reset and readout devices of a second pixel, reset gate low, with the
* photodiode node held at the dark reset level of the first row. This pixel is
* selected into a held column, because a deselected follower's source floats
* on femtoamperes and the operating point would not converge. Its gate draws
* no current either way. The bench photodiode alone sits on a node of its own
* for its dark current.
Vleak_pd leak_pd 0 1
Vleak_col leak_col 0 0.5
Xleak_reset vpix 0 leak_pd 0 pixel_reset
Xleak_read leak_col vpix leak_pd vpix 0 pixel_readout
Vdark_pd dark_pd 0 1
Xdark dark_pd 0 0 photodiode

.save v(col) v(xpix.pd) i(vleak_pd) i(vdark_pd)
.tran 5n 50u 0 100n
.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
run

* second bright row starts at 43.2 us
meas tran col_s1_v find v(col) at=44.19u
meas tran col_reset_v find v(col) at=45.49u
meas tran pd_reset_v find v(xpix.pd) at=45.49u
meas tran first_s1_v find v(col) at=23.09u
meas tran dark_reset_v find v(xpix.pd) at=3.15u
let load_vds_v = col_s1_v
let swing_v = col_reset_v - col_s1_v
* the column that a full 0.3 V swing would leave after this reset
let floor_v = col_reset_v - 0.3
echo "load_vds_v = $&load_vds_v"
echo "swing_v = $&swing_v"
echo "floor_v = $&floor_v"

* LEAKAGE AT THE DARK RESET LEVEL
* The second run's first point is the operating point with both nodes forced.
alter vleak_pd dc = $&dark_reset_v
alter vdark_pd dc = $&dark_reset_v
tran 1n 10n
let leak_fa = -1e15*i(vleak_pd)[0]
let dark_fa = -1e15*i(vdark_pd)[0]
echo "leak_fa = $&leak_fa"
echo "dark_fa = $&dark_fa"
.endc
.end
