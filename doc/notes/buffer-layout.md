# Buffer layout

layout/buffer.py draws the buffer with gdstk, and `make layout` writes build/gds/buffer.gds beside the sampling core. The transistors and the poly resistors come from the kit's Magic generators (the BUFFER section of layout/devices.tcl), each written once to GDS and placed by reference. The script draws the MIM capacitors, the n-well that joins identical units, the resistor end contacts and every wire.

## Floorplan

The devices stand in rows. From the bottom up they are the resistors, the trim switches and inverters, the NMOS row (bias diode, bleed, mirror, sinks, replica diodes and loads), two rows of LSB mirror units, six rows of the trim array, the PMOS bias and output sources, the tail sources, the replica pair, the cascodes and the input pair.

- Each row has a gate channel above it and a source/drain channel below it, with one met2 track for each net. A met1 stub drops from every gate pad, source or drain strip, resistor end and guard ring to its track.
- A net that has more than one track, or a capacitor plate, gets a vertical met3 spine in a field left of the rows, and each of its tracks runs to the spine.
- The five MIMs sit beside the rows that end short of the trim array, where no track runs. XCC and XCAB are beside the resistor and switch rows, XCG beside the NMOS row, and XCF and XCB beside the tail sources and the replica pair. Two met4 straps join each one to its spines, the bottom plate through a via3 tab on its met3 margin. No strap crosses another capacitor.
- Every port is labelled in the top cell, on its met3 spine, and inp on its met2 track.
- The trim array channels are at a 1.2 um pitch, twice that of the other rows (see the failures below).

## Matching

| Devices | As drawn |
|---|---|
| XM1, XM2 | 12 fingers of 9 um, ABBA ABBA ABBA, with a dummy at each end, all in one n-well tied to tail. The well also lies under the gate channel. |
| XMC1, XMC2 | 20 fingers of 9 um each, side by side above the pair, each in its own well tied to its source |
| XM3, XM4 and XMB1, XMB2 | side by side in the NMOS row, same orientation |
| XMRA, XMRB | four fingers of 9.75 um each, ABBA ABBA in one well tied to replica_tail |
| XRSA to XRSD | A C D B between two dummies, so the strings A-B and C-D share a centroid |
| XMU, XMD | one array of 48 units, six rows of eight between two dummy columns. The lower three rows are the point image of the upper three, so every bit of two or more units has its centroid at the array's centre. Bit 0 and one dummy take the two places next to the centre. |
| XMSB, XMSA, XMDF, XMK | two rows, BAKFAB over BAFKAB, between dummies |

Every dummy has all its terminals on one net (tail, vdd or vss), so LVS drops it. The extracted netlist keeps the dummies, and they carry no current.

The schematic keeps every device and size. netgen merges the fingers back into the schematic's devices. The long resistors are snakes of 2 to 20 bars, each one device, whose extracted lengths are within 0.2% of the schematic's.

## N-well capacitance

Magic puts 0.12 fF/um2 of each n-well's area on the well's net to vss. It has no term for the well's edge. Each of the five wells that the schematic estimated is now in the extraction, so the estimates (Cwell, Cwell_cascode1, Cwell_cascode2, Cwell_shift and Cwell_replica) are removed from spice/buffer.spice.

| Well | Area (um2) | Magic's area term (fF) | Extracted net to vss, wiring included (fF) | Estimate removed (fF) |
|---|---|---|---|---|
| tail (pair) | 1238 | 148.5 | 162.0 | 100 |
| drain1 (XMC1) | 515 | 61.7 | 60.9 | 60 |
| drain2 (XMC2) | 515 | 61.7 | 62.0 | 60 |
| shift (XMCD) | 44 | 5.3 | 11.8 | 15 |
| replica_tail | 1714 | 205.7 | 214.2 | 240 |

The pair's well is twice the first estimate because it also covers the gate channel. Note that the schematic now has no well capacitance at all.

## Figures

From `signoff run signoff/buffer.toml -j 3` (SIGNOFF PASS) at commit 1e8b08f:

| Item | Figure |
|---|---|
| DRC (KLayout and Magic) | no errors |
| LVS | match |
| Area (bounding box) | 66025 um2 |
| Wiring (buffer.wiring_fF) | 4833 fF, of which 941 fF is vdd to vss |
| buffer_alone_phase_margin, extracted | 75.6, 78.0 and 69.6 deg at tt, ss_cold and ff_hot (79.7, 82.8 and 73.6 deg on the schematic) |
| Planted fault (a bit-4 unit on bus3) | refused by LVS |

The row's bench (benches/buffer_margin.sp) holds the buffer alone as a follower into 2 pF at inputs of 0.15 and 0.9 V, with mid code and a 2 uA sink that follows 1/R of a kit poly resistor.

Magic also counts each MIM's met4 plate over its met3 plate as wiring, beside the MIM device, as it does in the sampling core (245 fF on XCC, about 92 fF on each 32 um capacitor, about 4.5% of each). We keep the extraction as it is.

## The extracted buffer in the column

`signoff sim` at tt, 1.8 V and 27 C, with the sampling core extracted in every case. The first column is the schematic with the well estimates (that of commit 1a7d745), the second the schematic without them, and the third the extracted buffer (a copy of signoff/gritta.toml with the buffer's layout key, tree of commit 1e8b08f).

| Figure | Schematic, estimates | Schematic | Extracted |
|---|---|---|---|
| stability.phase_margin_deg | 79.25 | 79.69 | 75.64 |
| stability.gbw_mhz | 1.948 | 1.947 | 1.841 |
| settle.error_mv | 0.125 | 0.126 | 0.035 |
| settle.full_up_mv | 0.019 | 0.014 | 0.913 |
| settle.full_down_mv | 0.113 | 0.101 | 1.214 |
| follower.headroom_v | 0.329 | 0.329 | 0.329 |
| follower.bottom_v | 0.05 | 0.05 | 0.05 |
| follower.offset_mv | 0.380 | 0.380 | 0.369 |
| sharing.cin_ff | 1.92 | 1.885 | 3.785 |
| trimdac.step_mv | 0.8163 | 0.8163 | 0.8162 |
| trimdac.span_mv | 25.30 | 25.30 | 25.30 |
| noise.swing_uv | 223.9 | 227.9 | 214.9 |
| noise.dc_uv | 139.3 | 141.4 | 133.9 |
| dclevel.error_mv | 0.496 | 0.505 | 0.601 |

The extracted input capacitance is 1.9 fF above the schematic's. With every extracted coupling of inp taken out in turn, 0.87 fF of that comes from inp to vss (0.99 fF of wiring), 0.28 fF from inp to drain1 (4.4 fF, which follows the input through the cascode's slow bootstrap) and 0.09 fF from inp to tail (19.6 fF). The rest is in the devices and nodes around the pair. Only tt was run here.

## Failures met

- LVS refused XRF, XRZ, XRSH, XRG and the spacing strings. Magic extracts a snake about 4 um shorter than its bars add up to, and the generator rounds a bar length off the 0.01 um grid unevenly (27.155 um gave 214.69 um, 27.16 um gave 214.03 um). The bars are now lengthened to the values in layout/devices.tcl, on the 0.01 um grid.
- DRC found the resistor end contacts 0.17 um apart (0.19 um is the rule) and the via3 rows of the bottom-plate tabs 0.1 um apart. The pitches are now 0.36 and 0.4 um.
- On the first cut the sharing bench gave 5.93 fF of input capacitance at tt, against 1.89 fF on the schematic and 6 fF at the row. 3.3 fF of input wiring faced the substrate. The pair's n-well now reaches 2 um beyond the gate channel, so the wiring faces the tail, which follows the input. inp to vss fell to 0.99 fF and the figure to 3.79 fF.
- The full-range step (settle.full_down_mv) read 1.99 mV at tt on the extracted buffer against 0.10 mV on the schematic. With the bus couplings taken out of the extraction it read 0.05 mV. The buses hang on mirror and stage1 through the trim switches, and each had up to 245 fF of track along the array's rows. At a 1.2 um channel pitch bus4 has 175 fF and the step reads 1.21 mV. The step stays an aim, not a row.
- The first floorplan had the capacitors in a column of their own, left of the spines (81231 um2). Moved beside the short rows they cost 6 to 19 fF more on out, zero, tail, cascode and stage1, and the area is 66025 um2.

## Failures met in the column

The first `.ci/run` with the buffer's layout key in signoff/gritta.toml and signoff/crossings.toml (clean clone of commit aa5ea71) ended in SIGNOFF FAIL for gritta, with buffer, core and crossings at SIGNOFF PASS.

- The sharing testbench read 7.59 fF at ff, -20 C and 1.71 V before the merge, because the extracted input wiring is only partly bootstrapped at the top of the input range. XCBAL grew to 1.9 um (doc/notes/buffer-input-capacitance.md).
- buffer_settling read 0.0033 mV at ss_cold, which signoff took for a figure in the wrong unit. The drawn buffer settles as one pole, and 1 us after the 0.3 V step a pole near 2 MHz leaves a few microvolts, where the schematic's slow tail had left 0.09 mV. The settle bench now gives error_mv as printed, in both configurations.
- The planted Miller fault patched only spice/buffer.spice, and the column now simulates the layout, so the phase-margin row did not see it. The patch now shrinks XCC in the schematic and in the layout alike (its capm and via field inside the full plates), and `make layout` builds it. `signoff sim signoff/gritta.toml stability --corner ff_hot` on a patched copy gave 13.7 deg.
- follower_bottom read 0.155 V at ff and 85 C (at 1.71 V and 1.89 V) against at most 0.15 V, where the schematic gave 0.145 V. Every other run reads 0.05 or 0.055 V. Hand-run copies of the follower deck at ff, 85 C and 1.89 V (from `signoff sim` at commit 77318d6) put the error at 0.15 V 0.53 mV from the mid-range error on the extracted buffer, against 0.45 mV on the schematic, while tail, drain1, drain2 and the cascode gate agree within 1.2 mV. The cause within the drawn buffer is not found yet, and the row stands in signoff/pending.
