* Gritta pixel headroom: two 150 pA rows in a row after a dark settling row
.include benches/reference.spice
.include benches/phases.spice
.include benches/photodiode.spice
.include benches/pixel3t.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Xref ibias vdd 0 reference
Rref vdd ibias 100Meg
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

.save v(col) v(xpix.pd)
.tran 5n 50u 0 100n
.control
run
* second bright row starts at 43.2 us
meas tran col_s1_v find v(col) at=44.19u
meas tran col_reset_v find v(col) at=45.49u
meas tran pd_reset_v find v(xpix.pd) at=45.49u
meas tran first_s1_v find v(col) at=23.09u
let load_vds_v = col_s1_v
let swing_v = col_reset_v - col_s1_v
* the column that a full 0.3 V swing would leave after this reset
let floor_v = col_reset_v - 0.3
echo "load_vds_v = $&load_vds_v"
echo "swing_v = $&swing_v"
echo "floor_v = $&floor_v"
.endc
.end
