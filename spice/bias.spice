.subckt bias ibias ib_load ib_buf vdd vss
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 per unit, about 1.5% current sigma at gm/ID near 18; the trim spacing of the buffer follows this current
XMN1 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA into the PMOS diode
XMN2A ib_buf ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA sink for the buffer, two units
XMN2B ib_buf ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
XMP0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA/um, same area as the NMOS units
XMP1 ib_load pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA source into the column load diode
.ends bias
