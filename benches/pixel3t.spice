.subckt pixel3t col sel rst iph vdd vss dark=1
Xpd pd vss iph photodiode dark={dark}
Xreset vdd rst pd vss pixel_reset
Xread col sel pd vdd vss pixel_readout
.ends pixel3t

.subckt pixel_reset vdd rst pd vss
XMRST vdd rst pd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a bright reset ends 23 mV higher at ss_cold than at 0.42 um; wider, the gate's kick takes it back
.ends pixel_reset

.subckt pixel_readout col sel pd vdd vss
XMSF vdd pd src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.6 uA/um in weak inversion keeps a bright reset's column 0.2 V above a full swing at ss_cold; its gate adds 4 fF to the photodiode
XMSEL src sel col vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drops about 1 mV at 5 uA
.ends pixel_readout
