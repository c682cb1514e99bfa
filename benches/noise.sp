* Gritta noise estimate: sampled column noise, read noise and shared read noise from .noise, with kT/C
.include spice/column_analog.spice
.include benches/pixel3t.spice
.include benches/reference.spice
* At gmin 1e-18 the operating point needs more iterations and finer gmin steps at ss_cold.
.option itl1=1000 gminfactor=3

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* TRACK: pixel follower and load into C1 through s1
Vpd pd 0 {vdd-0.4} AC 1
Xpixel col1 on pd vdd 0 pixel_readout
Xref1 ibias1 vdd 0 reference
Xtrack col1 out1 ibias1 on off off on off on off off off off on vdd 0 column_analog
Vfloat1 held1 0 {vdd-1.0}
Lfloat1 held1 xtrack.h2 1e15
Cline1 col1 0 1p
Cnext1 out1 0 2p

* READ: C1 through the selector, s1 open
* The held node is set from a source, so the switch's kT/C on C1 is counted once,
* in the track deck. The sampling gate sits at vss here, as in hold.
* The held nodes get their level from a source through 1e15 H, a short at DC and
* an open above the 5 mHz at which it resonates with 1 pF, far below the 1 Hz at
* which the DC level's noise starts. A resistor large enough for that lets the
* off switches' leakage pull a held node to 0.07 V at gmin 1e-18.
Vcol2 col2 0 {vdd-1.0} AC 1
Xref2 ibias2 vdd 0 reference
Xread col2 out2 ibias2 off off off on off off off off off off on vdd 0 column_analog
Vheld2 held2 0 {vdd-1.0}
Lheld2 held2 xread.h1 1e15
Lfloat2 held2 xread.h2 1e15
Cnext2 out2 0 2p

* SHARED READ: C2 through the selector with the share switch closed, s1 and s2 open
* Both held nodes float on the share switch, so its noise counts across C1 and C2 in series.
Vcol3 col3 0 {vdd-1.0} AC 1
Xref3 ibias3 vdd 0 reference
Xshare col3 out3 ibias3 off off on off on off off off off off on vdd 0 column_analog
Vheld3 held3 0 {vdd-1.0}
Lheld3 held3 xshare.h1 1e15
Cnext3 out3 0 2p

.control
* From 1 Hz, because the DC level has no correlated double sampling to take out
* slow noise. The swing keeps its weighting, which does.
noise v(xtrack.h1) Vpd dec 20 1 10g
noise v(out2) Vcol2 dec 20 1 10g
noise v(out3) Vcol3 dec 20 1 10g

* SAMPLING WEIGHTS
* v2 - v1 takes the column 2.5 us apart and the reads 2.1 us apart, so noise
* that both see cancels as in correlated double sampling. (v1 + v2)/2 keeps it.
setplot noise1
let sample_swing = integ(onoise_spectrum^2*4*sin(pi*frequency*2.5e-6)^2)
let sample_dc = integ(onoise_spectrum^2*cos(pi*frequency*2.5e-6)^2)
let sample_one = integ(onoise_spectrum^2)
setplot noise3
let read_swing = integ(onoise_spectrum^2*4*sin(pi*frequency*2.1e-6)^2)
let read_one = integ(onoise_spectrum^2)
setplot noise5
let share_one = integ(onoise_spectrum^2)
let sample_uv = sqrt(noise1.sample_one[length(noise1.sample_one)-1])*1e6
let read_uv = sqrt(noise3.read_one[length(noise3.read_one)-1])*1e6
let share_uv = sqrt(share_one[length(share_one)-1])*1e6
let ktc_uv = sqrt(1.380649e-23*300.15/1e-12)*1e6
let swing_uv = sqrt(noise1.sample_swing[length(noise1.sample_swing)-1] + noise3.read_swing[length(noise3.read_swing)-1])*1e6
let dc_uv = sqrt(noise1.sample_dc[length(noise1.sample_dc)-1] + share_one[length(share_one)-1])*1e6
let sample_swing_uv = sqrt(noise1.sample_swing[length(noise1.sample_swing)-1])*1e6
let read_swing_uv = sqrt(noise3.read_swing[length(noise3.read_swing)-1])*1e6
let check_uv = noise2.onoise_total*1e6
* the DC level from 10 kHz, as it was taken before, 80 points above 1 Hz
let dc_10k_uv = sqrt(noise1.sample_dc[length(noise1.sample_dc)-1] - noise1.sample_dc[80] + share_one[length(share_one)-1] - share_one[80])*1e6
print sample_uv check_uv read_uv share_uv ktc_uv sample_swing_uv read_swing_uv swing_uv dc_uv dc_10k_uv
.endc
.end
