# Gritta

Gritta is a column-readout macro for a low-light fluorescence image sensor in SKY130. For every row it samples a 3T pixel's column at the end of integration (v1, on C1) and after the pixel's soft reset (v2, on C2), both 1 pF MIM capacitors behind bootstrapped switches. One trimmed buffer then reads v1, v2 and the DC level (v1+v2)/2, which a switch between C1 and C2 makes by charge sharing, with no amplifier and no reference. The DC level is the more sensitive output at the lowest light, because the soft reset leaves the pixel's level dependent on its photocurrent (CMOS-Based Active Pixel for Low-Light-Level Detection, Section II-B).

```
 bench pixel          gritta_column
 +-------+  col  +------------+ h1  +------+
 |  3T   |---+---| bootswitch |--+--| rd1  |--+
 | + PD  |   |   +------------+  C1 +------+  |  in  +-------------+
 +-------+   |                 |share          +-----| buffer      |--- out --> 2 pF
    ^        |   +------------+  C2 +------+  |      | trim[4:0]   |
 pix_sel     +---| bootswitch |--+--| rd2  |--+      +-------------+
 pix_rst     |   +------------+     +------+
          col_load 5 uA (steered off between rows)
 ibias 1 uA --> bias --> col_load, buffer
 clk, rst_n, start --> sequencer --> s1, s2, share, rd1, rd2, pix_sel, pix_rst, load_en, phase
```

## Blocks

Every analog block is a hand-written SPICE subcircuit under spice/, with the reason for each size beside the device. The sizes come from the gm/ID and switch tables in tables/, which tools/gmid.py makes with ngspice (`make tables`).

| Block | File | Contents |
|---|---|---|
| col_load | spice/col_load.spice | 5 uA long-channel load from a filtered mirror, steered to vdd between rows |
| bias | spice/bias.spice | mirrors from the 1 uA reference to the load and the buffer |
| bootswitch | spice/bootswitch.spice | bootstrapped nfet_01v8 sample switch with its own clock buffer, behind an RC input stage that slows the sequencer's edge |
| share_switch | spice/share_switch.spice | NMOS share switch with half-size dummies |
| selector | spice/selector.spice | two nfet_01v8_lvt read switches, rd1 and rd2 |
| buffer | spice/buffer.spice, layout/buffer.py | pfet_01v8_lvt pair in its own n-well on a bootstrapped cascode, Miller second stage with class-AB output sources, 5-bit trim whose LSB current follows gm; drawn, and simulated as extracted |
| sampling_core | spice/sampling_core.spice, layout/sampling_core.py | C1 and C2 as four 0.25 pF units each, sixteen dummy units, both bootswitches, the share switch, and XCBAL, which balances the buffer's input on C2; drawn, and simulated as extracted |
| column_analog | spice/column_analog.spice | the analog column with its estimated wire loads |
| sequencer | rtl/sequencer.sv | row sequencer, synthesised to sky130_fd_sc_hd and simulated as the kit's transistors |
| gritta_column | spice/gritta_column.spice | the top: column_analog and the sequencer |
| model | model/gritta_column.sv, model/pixel3t.sv | real-number model of the column, timed by the sequencer RTL, and of the bench pixel |

## Layout

Both drawn blocks are gdstk scripts that place the transistors and poly resistors of the kit's Magic generators (layout/devices.tcl) and draw the MIM capacitors, the wells, the taps and the wiring. `make layout` writes build/gds/sampling_core.gds and build/gds/buffer.gds, and Magic then writes each block's LEF abstract from its GDS into build/lef/ (layout/lef.tcl). `make picture` renders the images below. Every column bench simulates both blocks as Magic extracts them, and each block's own configuration signs off its DRC, LVS, LEF and one row on the extracted block alone.

- The sampling core (layout/sampling_core.py) holds C1 and C2 in common centroid (ABBA over BAAB) inside a ring of dummy units, their top plates routed as point images of each other with a vss shield between every A and B strap. The two bootswitches and the share switch sit in three rows on the left (doc/notes/sampling-core-layout.md).
- The buffer (layout/buffer.py) stands in rows of devices with their tracks, beside a column of met3 spines. The input pair is interdigitated in common centroid with a dummy at each end, in one n-well tied to its source. The cascodes, the mirror and the bleed sinks are matched pairs beside it, the replica pair is in common centroid, and the spacing resistors are interleaved. The 16 unit diodes and 31 DAC units form one array of 48 identical units between dummy columns, each bit's units spread about its centre (doc/notes/buffer-layout.md).

![Sampling core](doc/sampling_core.png)

![Buffer](doc/buffer.png)

## Model and logic

The bench pixel's steady level at every photocurrent is found by the charge balance of its soft reset and its integration (gritta/steady.py, after "CMOS-Based Active Pixel for Low-Light-Level Detection", Appendix): the charge that the reset device gives the photodiode during the row's own reset pulse equals what the photocurrent, the dark current and the pixel's leakage take over a row. Every bench and the model start their pixels from it, and the plain decks use the same balance in ngspice's control language (benches/steady.control). ngspice's gmin is 1e-18 everywhere, so the background of the dimmest rows is the photodiode's own dark current: 0.363 pA at 27 C, 6.2 fA at -20 C and 55 pA at 85 C.

A real-number model of the column and the bench pixel (model/) runs in Icarus with the sequencer RTL itself. The model bench (benches/model.py) takes its parameters from block simulations at the corner under test, on the drawn core as extracted, and compares the DC level with the column's transistors at the readout's 8 levels, each level from its own steady level. `make records` runs the model at tt and ss_cold over 16 levels of 64 rows for the low-light records in doc/records/, whose noise figures are estimates. The sequencer has a self-checking Icarus bench around the model (benches/rtl_bench.sv, with the reset test) and goes through the kit's stock OpenROAD flow for sky130hd at the slow and fast corners with a 5% derate (tools/flow.sh, doc/notes/sequencer-flow.md). The flow's own `make lvs` fails as installed and is left out.

The datasheet, doc/datasheet.md, gives the ports, the row sequence, the trim procedure and every row at every corner. The column is signed off at the kit's tt, ss and ff corners with the crossings of supply and temperature; the skewed corners sf and fs are not, and the column range does not hold there (doc/notes/skewed-corners.md). The first row after power-up is discarded (doc/notes/power-up.md).

## Row sequence

A `start` pulse runs one row on the 10 MHz clock. Every phase is a whole number of cycles, counted from the edge that takes `start`.

| Cycles | Closed or asserted | Output |
|---|---|---|
| 0 to 10 | pix_sel, load_en, s1, rd1 | buffer follows the column |
| 11 to 21 | pix_sel, load_en, pix_rst, rd1 | v1 |
| 21 to 24 | pix_sel, load_en, rd1 | v1 |
| 25 to 35 | pix_sel, load_en, s2, rd2 | buffer follows the column |
| 35 to 45 | pix_sel, load_en, rd2 | v2 |
| 45 to 55 | pix_sel, load_en, share, rd2 | (v1+v2)/2 |

The integration time is the `start` period less 1.1 us, so the benches run rows every 21.1 us for 20 us of integration. `phase[1:0]` tells the next stage which level is on `out` (0 idle, 1 v1, 2 v2, 3 DC level).

## Ports of gritta_column

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| col | analog in | column line from the pixel array |
| out | analog out | v1, v2 and the DC level in turn, into a 2 pF next stage |
| ibias | analog in | 1 uA reference current at tt and 27 C, sourced into the pin; it follows 1/R of a high_po resistor, as a chip's bias generator gives it |
| clk, rst_n, start | in | 10 MHz clock, active-low reset, row strobe |
| trim0 to trim4 | in | offset trim code, trim4 the MSB; a higher code raises out |
| pix_sel, pix_rst | out | row strobes for the pixel row driver |
| phase0, phase1 | out | which level is on `out` |

## Results

The table puts side by side the worst figure of each row of signoff/gritta.toml (spec/table.md). The extracted column is the `.ci/run` of commit 77318d6 on a clean clone with an empty HOME, with the sampling core and the buffer as Magic extracts them. No whole run on the schematics of this design was finished, so the schematic column is still that of the README of commit 1a7d745: `signoff run signoff/gritta.toml` on a clone of commit 97e65e3 with the core's layout key taken out. That design had the buffer's schematic with its well estimates, the 1.5 um XCBAL and no input stage in the bootswitch, so the two columns differ by the design as well as by the extraction. tools/results_table.py writes the table (`--earlier` takes the schematic column from that README). In the CI run gritta was SIGNOFF OPEN, with every row not met and every open item in signoff/pending, and core, buffer and crossings were SIGNOFF PASS. The rows after the stretch rows are the project's own, from the reviews and the model, and the last ones repeat the short benches at the crossings of supply and temperature.

| Row | Limit | Schematic | Extracted | Unit | Where (extracted) | Status (extracted) |
|---|---|---|---|---|---|---|
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed), typical | at most 3 | 0.3763 | 0.254 | mV | tt | met |
| Whole column at 8 levels, worst tracking error of swing and DC level (dark-level offset removed) | at most 3 | 0.3763 | 0.3437 | mV | ff_hot | met |
| DC-level output offset after trim at the same corner, every mismatch sample | at least -1, at most 1 | 0.3717 | 0.42917 | mV | ff_hot sample 14 | met |
| Sigma of the DC-level output offset before trim | at most 3 | 0.96642 | 0.97671 | mV | ff_hot, sigma of 20 samples | met |
| Trim search ends on a local minimum of the measured offset, every mismatch sample | at least 1 | 1 | 1 |  | tt sample 1 | met |
| Column-to-column swing gain mismatch, sigma over mean | at most 0.005 | 5.9142e-05 | 6.0944e-05 |  | tt, sigma/mean of 20 samples | met |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage | at most 0.5 | 0.0938 | 0.0033 | mV | ss_cold | met |
| Held-level droop over 20 us, either sampling capacitor | at most 1 | 0.0535 | 0.0961 | mV | ff_hot | met |
| Column-referred noise on the swing output, estimate from .noise and kT/C | at most 300 | 228.76 | 214.79 | uV | tt | met |
| Column-referred noise on the DC-level output, estimate from .noise and kT/C | at most 300 | 141 | 133.89 | uV | tt | met |
| Column power, average over the 8-level readout | at most 180 | 82.569 | 82.29 | uW | tt | met |
| Buffer loop phase margin in unity gain with the 2 pF next stage | at least 60 | 73.167 | 69.632 | deg | ff_hot | met |
| Real-number model against transistors, DC-level output, worst of 8 levels | at most 2 | 0.2651 | 0.2529 | mV | ss_cold | met |
| Failed checks of the self-checking sequencer bench, reset test included | at most 0 | 0 | 0 |  | tt | met |
| Checks made by the sequencer bench | at least 1 | 1.0134e+05 | 1.0134e+05 |  | tt | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 77.556 | 77.556 | ns | tt | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1989 | 0.1989 | ns | tt | met |
| Detailed-route violations of the routed sequencer | at most 0 | 0 | 0 |  | tt | met |
| post_trim_offset_stretch | at least -0.6, at most 0.6 | 0.3717 | 0.42917 | mV | ff_hot sample 14 | met (stretch) |
| noise_swing_stretch | at most 200 | 228.76 | 214.79 | uV | tt | missed (stretch) |
| noise_dc_stretch | at most 200 | 141 | 133.89 | uV | tt | met (stretch) |
| Mean trim step over the mismatch samples, within 10% of 0.8 mV | at least 0.72, at most 0.88 | 0.8182 | 0.81452 | mV | ff_hot, mean of 20 samples | met |
| Mean trim span from code 0 to code 31, at least 90% of 24.8 mV | at least 22.3 | 24.603 | 24.544 | mV | ss_cold, mean of 20 samples | met |
| Trim span from code 0 to code 31 in every mismatch sample, at least 90% of 24.8 mV | at least 22.3 | 23.465 | 23.589 | mV | ss_cold sample 15 | met |
| Highest follower input within 0.5 mV of the mid-range error, above the dark steady column level | at least 0.1 | 0.32167 | 0.32167 | V | ss_cold | met |
| Lowest follower input within 0.5 mV of the mid-range error | at most 0.15 | 0.145 | 0.155 | V | ff_hot | missed |
| Effective buffer input capacitance with the selector, from the DC-level shift at swings of 0.15 and 0.3 V | at most 6 | 2.892 | 3.38 | fF | ff_hot | met |
| Hold node against the column 1 us after the switch closes | at most 0.1 | 0.0001 | 0.0002 | mV | ff_hot | met |
| Off leakage of a hold node over 20 us, column 0.3 V above and 0.2 V below | at most 20 | 0.55369 | 0.55369 | pA | ff_hot | met |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range | at most 1.95 | 1.9144 | 1.9139 | V | ff_hot | met |
| Column after a bright reset less a full 0.3 V swing, bench pixel after two 150 pA rows | at least 0.2 | 0.14576 | 0.14576 | V | ss_cold | missed |
| Column where s1 opens in the second of two 150 pA rows, bench pixel | at least 0.2 | 0.23621 | 0.23621 | V | ss_cold | met |
| Largest move of a measured pixel's photodiode where s1 opens, against its steady cycle at that phase, over the levels | at most 0.5 | 0.0769 | 0.0762 | mV | ss_cold | met |
| Readout levels whose output swing does not exceed that of the next dimmer level, dark included | at most 0 | 0 | 0 |  | tt | met |
| DC-level error after trim over swings of 0 to 0.3 V, every mismatch sample | at least -3, at most 3 | -0.48492 | 0.55477 | mV | tt sample 4 | met |
| Follower headroom above the dark steady level, at the crossings of supply and temperature | at least 0.1 | 0.19088 | 0.19088 | V | ff_hot temp=-20 vdd=1.71 | met |
| Lowest follower input within 0.5 mV of the mid-range error, at the crossings of supply and temperature | at most 0.15 | 0.145 | 0.155 | V | ff_hot temp=85 vdd=1.71 | missed |
| Buffer loop phase margin in unity gain with the 2 pF next stage, at the crossings of supply and temperature | at least 60 | 73.072 | 69.544 | deg | ff_hot temp=85 vdd=1.71 | met |
| Buffer error 1 us after a 0.3 V step into the 2 pF next stage, at the crossings of supply and temperature | at most 0.5 | 0.1973 | 0.3161 | mV | ff_hot temp=85 vdd=1.71 | met |
| Effective buffer input capacitance with the selector, at the crossings of supply and temperature | at most 6 | 4.177 | 4.877 | fF | ff_hot temp=-20 vdd=1.71 | met |
| Held-level droop over 20 us, either sampling capacitor, at the crossings of supply and temperature | at most 1 |  | 0.0968 | mV | ff_hot temp=85 vdd=1.71 | met |
| Hold node against the column 1 us after the switch closes, at the crossings of supply and temperature | at most 0.1 | 0.001 | 0.0002 | mV | ff_hot temp=85 vdd=1.71 | met |
| Largest voltage across a terminal pair of any bootswitch device, the sampling device's gate to bulk aside, on closings across the whole column range, at the crossings of supply and temperature | at most 1.95 | 1.9271 | 1.9259 | V | ss_cold temp=-20 vdd=1.89 | met |
| Off leakage of a hold node over 20 us, at the crossings of supply and temperature | at most 20 | 0.55369 | 0.55369 | pA | ff_hot temp=85 vdd=1.89 | met |
| Trim step of the DAC bench, within 10% of 0.8 mV, at the crossings of supply and temperature | at least 0.72, at most 0.88 | 0.82621 | 0.82618 | mV | tt temp=85 vdd=1.89 | met |
| Column where s1 opens in the second of two 150 pA rows, at the crossings of supply and temperature | at least 0.2 | 0.23621 | 0.23621 | V | ss_cold temp=-20 vdd=1.71 | met |
| Effective buffer input capacitance on the C2 side in the model, from the shared level of the column run, any C2/C1 difference included | at least -6, at most 6 | -1.3887 | -2.3382 | fF | tt | met |
| Move of v1, v2 or the DC level of the model from the first to the second row of a level, noise off, each level started from its steady level | at most 10 | 0.705 | 0.705 | uV | ss_cold | met |
| Steady level of the charge balance against the row-by-row transient, 1.8 to 150 pA, at the start of a row and after its reset | at most 1 | 0.0992 | 0.0992 | mV | ss_cold | met |
| Dark steady level of the plain decks' search less that of the steady-level module | at least -0.5, at most 0.5 | 0.0231 | 0.0231 | mV | ss_cold | met |

The same run gave, for the drawn blocks alone, DRC clean in KLayout and Magic, an LVS match and a LEF that signoff accepts for both: core_hold_droop 0.066 mV at ff_hot and 10821 um2 for the core (signoff/core.toml), and a phase margin of 69.6 deg at worst (ff_hot, against 60 deg) over the three corners on the extracted buffer alone and 66025 um2 for the buffer (signoff/buffer.toml). With the poly resistors and MIM at the opposite extreme of the MOS corner (signoff/crossings.toml) every row is met, the readout and the trim search included: readout error 0.300 and 0.453 mV, post-trim offset from -0.365 to 0.347 mV over the 40 samples. Every planted fault was caught (the Miller capacitor in schematic and layout, the C2 track, a bit-4 unit on the bit-3 bus, pix_sel released with s2, and the 50 fF wire at the buffer input). The whole run took 76 min 50 s on 8 cores, with a schematic run of signoff/gritta.toml beside it for most of that time; the run of commit aa5ea71 took 61 min 20 s alone, against the 30 min aim (doc/notes/ci-timing.md).

## Sign-off configurations

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/gritta.toml | models | every row of the specification and the project's own rows, on the column's transistors at tt, ss_cold and ff_hot, with the crossings of supply and temperature on the short benches |
| signoff/core.toml | analog | the drawn sampling core alone: DRC in KLayout and Magic, LVS, extraction, LEF, core_hold_droop on the extracted core at ff_hot, its area, and the planted layout fault |
| signoff/buffer.toml | analog | the drawn buffer alone: DRC in KLayout and Magic, LVS, extraction, LEF, its phase margin in unity gain into 2 pF on the extracted buffer at three corners, its area, and the planted layout fault |
| signoff/crossings.toml | models | the short benches, the readout and the trim search with the poly resistors and MIM at the opposite extreme of the MOS corner (ss at -20 C and ff at 85 C, both at 1.71 V) |

## Running it

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`); it judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists the rows not met yet and the parts not built yet. ngspice 45 with its shared library, Yosys with read_slang, Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, Magic, netgen, KLayout, the SKY130 kit under PDK_ROOT and Python 3 with NumPy are used as they lie on the machine, and tools/setup.sh installs gdstk for the layout and matplotlib for the records and the datasheet's plots (tools/records.py, tools/plots.py).

On a fresh machine, the main job is the whole column with the bench pixels and the transistor-level sequencer at tt. It reads the dark level and each of the 8 levels from a pixel at that level's own steady state, after a row of another pixel at the level below, in nine ngspice runs side by side with the clock running free, and prints v1, v2, the DC level and the swing of each level with their displacements from the dark level. It takes about 5 minutes on 8 cores (5 min 17 s of wall time and 39.6 CPU-min at commit 64676c4 on an idle machine, with both drawn blocks as extracted, against 2 min 59 s and 22.3 CPU-min with the buffer's schematic at commit e06c56c):

```
tools/setup.sh && make readout
```

and the tests (unit tests, the sequencer check and `signoff run`, whole, on every configuration) are

```
tools/setup.sh && make check
```

which is what `.ci/run` calls.

| Make target | What it does |
|---|---|
| rtl | synthesises the sequencer and writes it as a subcircuit of kit cells |
| layout | writes the generators' devices, then the drawn sampling core and buffer to build/gds and their LEF views to build/lef |
| lef | the LEF abstracts alone, written by Magic from each block's GDS |
| picture | renders the drawn core and buffer to doc/sampling_core.png and doc/buffer.png through KLayout |
| unit | unit tests of the raw reader, the row extractor, the trim search, the SNR and offset extractors, the model's fits and the flow's report reader |
| sequencer-check | the sequencer's transistors at tt, every edge and phase code checked |
| rtl-bench | the sequencer RTL inside the real-number model in Icarus: every edge, phase code, level and the reset test checked |
| flow | the kit's stock OpenROAD flow on the sequencer for sky130hd, at the slow and fast corners |
| model | the model bench at tt: block runs, the model in Icarus and the transistors at the readout's 8 levels |
| records | the low-light records of the model at tt and ss_cold, 16 levels of 64 rows, into doc/records/ (about 6 minutes, not in CI) |
| signoff | `signoff run` on every configuration in signoff/, side by side on shares of the cores, then signoff/pending |
| readout | the main job above; it builds the sequencer and the layout first |
| tables | the gm/ID and switch tables |
| pixel-headroom, follower-crossings | design-review runs outside CI |
| skew-corners | the follower at the kit's skewed corners sf and fs with its crossings, through benches/review.toml, outside CI; it fails, because those corners miss the column range (doc/notes/skewed-corners.md) |
| powerup | the follower with its bias and reference from an unpowered start after a 0.1 us and a 10 us supply ramp, at tt, ss_cold and ff_hot, through benches/review.toml, outside CI (doc/notes/power-up.md) |

Design notes, one for each failure met and its fix, are in doc/notes/, and the review of the plan with its status is doc/design_review.rst.
