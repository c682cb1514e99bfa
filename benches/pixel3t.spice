.subckt pixel3t col sel rst iph vdd vss dark=1
Xpd pd vss iph photodiode dark={dark}
Xreset vdd rst pd vss pixel_reset
Xread col sel pd vdd vss pixel_readout
.ends pixel3t

.subckt pixel_reset vdd rst pd vss
XMRST vdd rst pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so it adds least to the photodiode node
.ends pixel_reset

.subckt pixel_readout col sel pd vdd vss
XMSF vdd pd src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA/um near weak inversion; v1 stays at 0.24 V after two bright rows at ss_cold
XMSEL src sel col vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the follower, so it drops under 50 mV
.ends pixel_readout
