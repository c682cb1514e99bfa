# Sampling core layout

layout/sampling_core.py draws the core with gdstk, and `make layout` writes build/gds/sampling_core.gds. The transistors come from the kit's Magic generators (layout/devices.tcl), each written once to GDS and placed by reference. The script draws the capacitor array, the wells, the ring taps and every wire.

- C1 and C2 are eight 11.03 um cap_mim_m3_1 units, ABBA over BAAB, inside a ring of sixteen dummy units. One met3 plane under the whole array is the vss bottom plate. Each dummy's met4 plate leaves the array through a tab whose via3 row ties it to that plane.
- h1 and h2 are routed on met4 as point images of each other. h1 has a track above the upper row, h2 one below the lower row, and each reaches its two units in the other row through the middle channel. A vss shield runs between the two middle tracks, beside every strap, and in every column gap between A and B.
- The switches sit left of the array in three rows (bootswitch, share switch, mirrored bootswitch), with a gate channel above each row and a source/drain channel below it. XMIN and XMDOWN sit in a deep n-well pocket whose n-well ring is tied to vdd.
- h1 and h2 leave the share switch 0.6 um above and below the array's axis, so both run mirror images from the switches to the array.
- Each bootswitch row starts on the left with its input stage: XMCCLK, then XRIN upright in the generator's own guard ring, then XMCIN. The ring is tied to the row's vss track. s1 and s2 are labelled on met2 at the lower head of XRIN, and clk reaches XMCCLK through a jumper to the gate channel.

## Figures

From `signoff run signoff/core.toml` (SIGNOFF PASS) and the netlist that its extraction writes, at commit 1263f93 (the core alone):

| Item | Figure |
|---|---|
| DRC (KLayout and Magic) | no errors |
| LVS | match |
| Area (bounding box) | 10292 um2 |
| core_hold_droop at ff_hot, extracted | 0.107 mV (0.081 mV on the schematic) |
| h1, h2 to vss, wiring | 111.2 fF, 111.7 fF |
| h1 to h2 (C12) | 0.54 fF |
| col to h1, col to h2 | 1.115 fF each |

With the bootswitch input stage (commit 1dbd0be) `signoff run signoff/core.toml -j 2` gave SIGNOFF PASS, with the planted fault caught. The bounding box grew to 10821 um2, core_hold_droop reads 0.0663 mV at ff_hot on the extracted core, and s1 carries 2.4 fF of wiring to vss. The layout needed no fix beyond placing the three devices.

Magic also puts 12 fF between the plates of every unit, beside the MIM device itself, because it counts the met4 plate over the met3 plate. A lone unit extracted the same way gives the same 12 fF. It adds alike to C1 and C2, so it changes neither their ratio nor the DC level, and we keep the extraction as it is.

## C12 in the DC-level budget

The term C12 (v2 - H)/(2C) is 0.19 mV for the extracted 0.54 fF when a dark row follows a bright one (v2 - H near 0.7 V). dclevel judges both orders on the extracted core: a dark row after the bottom row and after a top row.

## LEF abstract

`make lef` (part of `make layout`) has Magic read each drawn block's GDS, turn every label of its top cell into a port and write build/lef/CELL.lef with `lef write` (layout/lef.tcl). The Makefile lists the drawn blocks in BLOCKS, and gives each port its LEF direction and use in PORTS.CELL. A label with no such entry, or an entry with no label, stops the rule. Magic writes every shape connected to a port as that pin's geometry and everything else as OBS, so the abstract is the layout's own metal.

| Pin | Layer of the label | Direction | Use |
|---|---|---|---|
| col | met3 | input | analog |
| h1, h2 | met4 | output | analog |
| s1, s2, share | met2 | input | signal |
| vdd | met3 | inout | power |
| vss | met3 | inout | ground |

The macro is 175.18 by 58.75 um, the layout's bounding box with its origin moved to the lower left corner. signoff/core.toml lists the LEF, and `signoff run signoff/core.toml -j 2` passes its lef check (size, 8 pins, no metal outside a PIN or OBS) at commit 0dd27d0.

## Failures met

- The first extraction shorted every net. The generator's guard ring has its top and bottom sides as wide as the ring, so the script took the top side for the left one and put every bulk contact on the device's centre line. The script now picks the ring's narrow left side.
- The held-node and column tracks of a bootswitch first ran side by side for 58 um, because a track's end at the row's edge also stretched it back to the row's start. That gave 6 fF from col to h1 and 7.2 fF from h1 to h2. Each track now spans only its own points. The share switch's a and b tracks each run between two vss tracks, the a stub of XMS steps aside under the device, and no b stub crosses the a track. C12 fell to 0.54 fF, of which 0.14 fF is inside XMS itself and 0.13 fF is in the array.
- On the extracted core the sharing bench gave 7.56 fF of effective input capacitance at tt against 4.28 fF on the schematic (CI run of commit da75c46), above the 6 fF row. The b track is longer than the a track, so C2 carries 1.3 fF more wiring, and C12 adds its own term. Both act like more buffer input on the C2 side. XCBAL, a 1.5 um MIM on h1 (about 5.6 fF), now balances the buffer's input capacitance and the extra wiring. `signoff sim signoff/gritta.toml sharing` on the extracted core then gives 2.36, 0.96 and 3.71 fF at tt, ss_cold and ff_hot, and dclevel meets its row with 0.37, -0.23 and 0.66 mV (tree of commit 97bcb0d).
- DRC found two vdd n-wells 0.89 um apart (XMI5P and XMPGP), via stacks with too little met3, via3 off the 5 nm grid, too short an n-tap around the licons of the pocket's ring, and met3 within 1.34 um of XCBAL's capm. The row was spread by 0.5 um, the pads grown to 0.5 um, every coordinate snapped to the grid, the ring tap lengthened, and XCBAL's bottom plate widened until it joins the vss spine and the array's plane.
- The first LEF rule checked each port with `port NAME exists`. For an unknown name Magic prints 'No port found with name' and returns an empty string, so the script stopped on a Tcl error (expected boolean value) far from its cause. layout/lef.tcl now lists the ports with `port first` and `port next` and names the missing one.
