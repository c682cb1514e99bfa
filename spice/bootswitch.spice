.subckt bootswitch in out clk vdd vss
XMS in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boosted Ron near 0.9 kOhm, 1 ns on 1 pF

* BOOT CAPACITOR
XCB top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, a boost of 1.64 V at ff_hot on a low column and 1.34 V at its top after 1 us of leakage
XMCHG vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the boot capacitor to vdd in hold
XMBOT bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the bottom plate in hold

* GATE SWITCHES
* XMIN and XMDOWN sit in one p-well tied to the bottom plate, so neither sees
* the boosted gate against vss.
XMIN in gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lifts the bottom plate to the input
XMDOWN gate pgate bottom bottom sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, because only vdd less the input drives it; wide, so its gate damps the kick that clkf gives pgate
XMTOP top pgate gate top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the gate before pgate's fall can kick it below vss, and loses to XMDOWN at turn-off

* PGATE INVERTER
* Its low rail is the bottom plate, so XMTOP and XMDOWN see at most the boost.
XMPGP pgate clkf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so clkf kicks pgate least
XMPGN pgate clkf bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps pgate on the bottom plate while tracking

* INPUT STAGE
* The sequencer's flop gives clk edges of 35 to 75 ps, which kicked clkn and clkf
* past the rails. XRIN and XMCIN pass the buffer edges of 1.5 to 3 ns instead. The
* flop's own output still kicks clk about 40 mV past vdd when its load is light,
* so XMCCLK loads it.
XMCCLK vss clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 10 fF on the flop's output
XRIN clk clkr vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm
XMCIN vss clkr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 136 fF, 0.7 ns with XRIN

* CLOCK BUFFER
* clkb lags pgate by 1.3 to 2.5 ns over the corners. The gate rises before
* the bottom plate is released, so the hold node meets the column under the
* unboosted gate and the full boost never lands across a large step. At turn-off
* the gate falls to the input before the plate is grounded, so the plate never
* floats below vss. The delay stages are slowed by gate loads rather than long
* channels, because a slow stage behind a fast edge kicks its output well past
* the rails.
XMI1P clkn clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit inverter
XMI1N clkn clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit inverter
XMI2P clkf clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit inverter
XMI2N clkf clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit inverter
XMI3P delay1 clkf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the unit, so its gate loads clkf against the kick from clkn
XMI3N delay1 clkf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the unit, as XMI3P
XMD1 vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 270 fF of gate load, twice XMD2 for the stronger XMI3
XMI4P delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit inverter
XMI4N delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit inverter
XMD2 vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 136 fF of gate load
XMI5P clkb delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit inverter
XMI5N clkb delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit inverter
.ends bootswitch
