.subckt col_load col load_en ib vdd vss
* LOAD
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of XMLOAD, fed 1 uA from bias
XMLOAD drain gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA/um gives gm/ID 15 at ss_cold, VDS,sat near 0.13 V

* CURRENT STEERING
* Between rows the load current is steered to vdd rather than stopped, so the
* load stays saturated. Stopping it moved the channel charge onto the filtered
* gate, and the load current was still settling when s1 opened.
XMSW col load_en drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.5 mV at 5 uA
XMIDLE drain load_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on between rows only

* GATE FILTER
* The bias chain's noise reaches the load five times over and was the largest
* term of the sampled column noise; 300 kOhm and 3 pF put the corner near 170 kHz.
XRF1 ib f1 vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 kOhm
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 kOhm
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 kOhm
XRF4 f3 gate vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 75 kOhm
XCF1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, 0.68 pF in inversion
XCF2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor
XCF3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor
XCF4 vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor
.ends col_load
