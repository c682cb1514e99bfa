* Gritta sharing: effective buffer input capacitance from the DC-level shift at swings 0, 0.15 and 0.3 V
.include benches/reference.spice
.include spice/column_analog.spice
.include benches/drivencolumn.spice
.include benches/levels.spice

Vdd vdd 0 {vdd}
Xref ibias vdd 0 reference
* level1 steps down in the idle time after each row
Vlevel1 level1 0 PWL(0 {dark_source} 33u {dark_source} 33.1u {dark_source-0.15} 54.1u {dark_source-0.15} 54.2u {dark_source-0.3})
Vlevel2 level2 0 {dark_source}
Xdrive col level1 level2 0 drivencolumn
Xphase s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd 0 phases t0=1u
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vdd}
Xcol col out ibias s1 s2 share rd1 rd2 load_en trim_low trim_low trim_low trim_low trim_high vdd 0 column_analog
Cline col 0 1p
Cnext out 0 2p
Cpix pix_sel 0 5f
Crst pix_rst 0 5f

* The hold nodes and the buffer input float until the first switch closes, so
* the operating point is given them.
.ic v(xcol.h1)={dark_col} v(xcol.h2)={dark_col} v(xcol.in)={dark_col}

.save v(col) v(out) v(s1) v(s2) v(rd1) v(share)
.tran 2n 70u 0 100n
.control
* A failed operating point must fail the run, so the transient fallback is off.
optran 1 1 1 0 10u 0
.include benches/steady.control
run
write rows.raw v(col) v(out) v(s1) v(s2) v(rd1) v(share)
.endc
.end
