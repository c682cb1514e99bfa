.subckt buffer inp inn out ib trim0 trim1 trim2 trim3 trim4 vdd vss
* BIAS
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA from the bias sink, 0.05 uA/um; L 4 for a stiff tail
* The tail gates put about 9 pF on this line, which already filters the bias-chain noise.
* Keep the resistor small: the input step kicks the line through the tail Cgd, and at 28 kOhm the
* tail current was still recovering 1 us later.
XRF ib bias vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm
XCF bias vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
XMT0 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit, 2 uA; L 4 halves the current change with VSD against the L 2 unit
XMT1 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
XMT2 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
XMT3 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
XMT4 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
XMT5 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit
XMT6 tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail unit, 14 uA in all
XMRT replica_tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA replica tail
XMRV replica_high bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA through the spacing resistors
XMRS sink_diode bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA into the sink diode
XMNB nbias bias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2 uA into the NMOS bias diode
XMND nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.05 uA/um, the density of the first-stage load

* INPUT PAIR
* The kit has no model for an n-well to substrate junction. The extraction gives each well's
* (0.12 fF/um2 of its area), so the schematic carries none.
XM1 drain1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=54 l=3.4 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ 6.6 uA, gm/ID 11.6 at tt; area of the first cut for sigma 1.1 mV, W/L 16 leaves VSG 0.41 V at ff_hot for the 0.15 V bottom
XM2 drain2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=54 l=3.4 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ matched to XM1

* BOOTSTRAPPED CASCODE
* The cascode gate sits a resistor drop and one diode below the tail, so drain1 and drain2 follow the input
* and the pair keeps a constant VSD. With VSG also steady, the gate charge of the pair no longer moves with the
* input. Near the bottom of the range the shift collapses and the cascodes drop into triode. XCB then holds
* about 0.1 V less than the shift, and the network takes about 1 us to restore it after the input leaves the bottom.
XMC1 stage1 cascode drain1 drain1 sky130_fd_pr__pfet_01v8_lvt w=180 l=2 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ own well tied to its source, no body effect; L 2 so its DIBL does not move drain1; W 180 keeps 0.037 uA/um at the full 6.6 uA, for the 0.15 V bottom at ff_hot with the 10% more current of a low resistor
XMC2 mirror cascode drain2 drain2 sky130_fd_pr__pfet_01v8_lvt w=180 l=2 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ matched to XMC1
XRSH tail shift vss sky130_fd_pr__res_high_po_0p35 l=214 $ about 200 kOhm, 0.2 V at 1 uA; the pair VSD comes out 0.28 V at tt
XMCD cascode cascode shift shift sky130_fd_pr__pfet_01v8_lvt w=9.3 l=2 ad=2.697 as=2.697 pd=19.18 ps=19.18 $ replica of XMC1 at its current density, so its VSG cancels
XMSK cascode nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA bleed in weak inversion, saturated down to 0.1 V
* Without XCB a falling input step left the cascode gate behind for about 0.3 us and cut the pair off.
XCB tail cascode sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF across the shift, so the cascode gate follows a step at once

* CURRENT BLEED
* The sinks take 4.4 of the 6.6 uA before the load, which lowers the load gm, its noise and its VGS.
* Their gate line is filtered because the replica diode noise otherwise reaches out through the mirror.
* They sit below the cascodes. Above them, a sink pulled the drain of a cut-off pair device to ground
* during a large step, and the first stage stalled until the drain had climbed 1.2 V back.
XMB1 stage1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XMRL, 4.4 uA at gm/ID 7; L 8 for about 1% current matching; VDS 0.34 V against VDSAT 0.28 V at ff_hot
XMB2 mirror sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMB1
XRG sink_diode sink_gate vss sky130_fd_pr__res_high_po_0p35 l=107 $ about 100 kOhm
XCG sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, corner near 1.3 MHz

* FIRST-STAGE LOAD
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=55 l=2 ad=15.95 as=15.95 pd=110.6 ps=110.6 $ 2.7 uA at 0.05 uA/um, VGS 0.35 V at ff_hot; gm 65 uS against 77 uS of the pair
XM4 stage1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=55 l=2 ad=15.95 as=15.95 pd=110.6 ps=110.6 $ matched to XM3

* SECOND STAGE
XM70 out out_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output source unit, about 2.4 uA from its W/L; L 2 keeps its Cgd small
XM71 out out_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output source unit
XM72 out out_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output source unit
XM73 out out_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output source unit, 9.5 uA in all at rest
* The output sources get their gate from stage1 through XCAB, so a rising step pulls them harder.
* At a fixed 9.5 uA they charged Cc and the 2 pF together at 1.25 V/us, stage1 fell to ground
* behind them, and its return lifted out 0.15 V past a 0.9 V step.
XRAB bias out_gate vss sky130_fd_pr__res_high_po_0p35 l=535 $ about 500 kOhm, 1.7 us with XCAB and the gates, far above the dominant pole and slow against a step
XCAB stage1 out_gate sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, moves out_gate by about 0.6 of stage1
XM6A out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit at L 1 for a small stage1 capacitance; six units put stage1 at the mirror voltage
XM6B out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit
XM6C out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit
XM6D out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit
XM6E out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit
XM6F out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ load unit

* COMPENSATION
XRZ stage1 zero vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm, near 1/gm of the second stage; more adds its own noise and that of XM6
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ 5.6 pF, GBW near 2 MHz for a narrow noise band; slew 13 uA / 5.6 pF = 2.3 V/us

* TRIM REPLICA
* The replica pair runs at the inversion level of XM1 and XM2, and its gates are held 43 mV apart, so its
* current difference follows gm of the input pair over temperature.
XMRA sense_a replica_low replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=39 l=16 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ W/L per uA of XM1; 624 um2 brings sigma near 0.6 mV, 1.4% of the spacing
XMRB sense_b replica_high replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=39 l=16 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMRA
* The spacing is the reference current times XRSA to XRSD, so it follows their ratio to the resistor
* of the chip's bias generator, which is the same high_po kind, and not their absolute value.
XRSA replica_high spacing_a vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ spacing unit, about 21.2 kOhm; two in series, two strings in parallel, for 0.5% matching
XRSB spacing_a replica_low vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ spacing unit
XRSC replica_high spacing_b vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ spacing unit
XRSD spacing_b replica_low vss sky130_fd_pr__res_high_po_0p35 l=20.3 $ spacing unit; 43 mV at 2 uA centres the step near 0.82 mV, between ss_cold and ff_hot
XMRG replica_low replica_low vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA/um puts the replica gates near 0.5 V at tt, mid input, so XMRT keeps at least 0.37 V at ss, -20 C and 1.71 V
XMRL sink_diode sink_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate bias of the bleed sinks, twice their density

* LSB CURRENT
* B is mirrored once onto sense_a and only A - B leaves through the difference diode, so a mirror
* error counts against B alone. The difference diode runs at the density of the B diode, so sense_a
* and sense_b sit at the same voltage and the B copy sees the VDS of its diode.
XMSB0 sense_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B diode unit, 0.2 uA; W/L 1/10 and 40 um2 for about 0.8% current matching
XMSB1 sense_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B diode unit
XMSB2 sense_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B diode unit
XMSB3 sense_b sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B diode unit
XMSA0 sense_a sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B copy unit, matched to XMSB0; draws B out of sense_a
XMSA1 sense_a sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B copy unit
XMSA2 sense_a sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B copy unit
XMSA3 sense_a sense_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ B copy unit
XMDF0 sense_a sense_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ difference diode unit, about 0.21 uA, the density of the B diode
XMDF1 sense_a sense_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ difference diode unit
XMK0 unit sense_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of A - B out of unit
XMK1 unit sense_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy unit
XMU0 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, (A - B)/16 or about 26 nA at tt; L 20 keeps each unit near 2% sigma
XMU1 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU2 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU3 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU4 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU5 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU6 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU7 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU8 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU9 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU10 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU11 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU12 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU13 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU14 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMU15 unit unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, sixteen in all

* TRIM DAC
XMD0 bus0 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, one unit
XMD1A bus1 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1
XMD1B bus1 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1
XMD2A bus2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2
XMD2B bus2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2
XMD2C bus2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2
XMD2D bus2 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2
XMD3A bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3B bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3C bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3D bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3E bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3F bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3G bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD3H bus3 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3
XMD4A bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4B bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4C bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4D bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4E bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4F bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4G bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4H bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4I bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4J bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4K bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4L bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4M bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4N bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4O bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4
XMD4P bus4 unit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4, sixteen units

* TRIM SWITCHES
* NMOS steering, because mirror and stage1 sit near 0.35 V, where a PMOS switch would not turn on.
* A high bit sends its current into the mirror side, which raises out.
XIP0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter
XIN0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
XSM0 bus0 trim0 mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries nA only; L 0.5 for low leakage when off
XSS0 bus0 trim0_b stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XIP1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter
XIN1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
XSM1 bus1 trim1 mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XSS1 bus1 trim1_b stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XIP2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter
XIN2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
XSM2 bus2 trim2 mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XSS2 bus2 trim2_b stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XIP3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter
XIN3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
XSM3 bus3 trim3 mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XSS3 bus3 trim3_b stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XIP4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit inverter
XIN4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit inverter
XSM4 bus4 trim4 mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
XSS4 bus4 trim4_b stage1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XSM0
.ends buffer
