.subckt sampling_core col h1 h2 s1 s2 share vdd vss
XSW1 col h1 s1 vdd vss bootswitch
XSW2 col h2 s2 vdd vss bootswitch
XSHARE h1 h2 share vdd vss share_switch

* SAMPLING CAPACITORS
* Inner rows of the array are ABBA and BAAB, one unit per position.
XC1A h1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF at 2 fF/um2 with the 0.15 um edge allowance
XC2A h2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC2B h2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC1B h1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC2C h2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC1C h1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC1D h1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XC2D h2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit

* BALANCE
* The shared level sees the buffer's input on the C2 side only, so C1 carries a
* matching capacitance and the DC level no longer moves with the swing.
XCBAL h1 vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ about 8.7 fF, for the buffer's input and the wiring that the drawn buffer adds on its input, and the 1.3 fF more wiring that C2 has

* DUMMY RING
* Both plates are tied to vss, as drawn around the eight active units.
XDUMMY01 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY02 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY03 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY04 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY05 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY06 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY07 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY08 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY09 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit
XDUMMY16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ same unit

.ends sampling_core
