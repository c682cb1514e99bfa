# Writes each transistor and poly resistor of the drawn blocks as its own GDS, one file per size.

set out build/gds/devices
file mkdir $out

# Width is a finger's; nfet_8_l4 is XMD1 as two fingers of 4 um.
# Large devices are split into fingers of about 10 um, so each row stays low.
# The pair, cascode and replica units are single fingers that the script
# interleaves; netgen merges them back into the schematic's devices.
foreach {name device width length fingers} {
    nfet_1        sky130_fd_pr__nfet_01v8      1    0.15 1
    nfet_0p84     sky130_fd_pr__nfet_01v8      0.84 0.15 1
    nfet_0p42     sky130_fd_pr__nfet_01v8      0.42 0.15 1
    nfet_4_l4     sky130_fd_pr__nfet_01v8      4    4    1
    nfet_8_l4     sky130_fd_pr__nfet_01v8      4    4    2
    nfet_lvt_3    sky130_fd_pr__nfet_01v8_lvt  3    0.15 1
    pfet_1        sky130_fd_pr__pfet_01v8      1    0.15 1
    pfet_1p68     sky130_fd_pr__pfet_01v8      1.68 0.15 1
    pfet_0p84     sky130_fd_pr__pfet_01v8      0.84 0.15 1
    pfet_0p42     sky130_fd_pr__pfet_01v8      0.42 0.15 1
    nfet_1_l1     sky130_fd_pr__nfet_01v8      1    1    1
    buffer_pair           sky130_fd_pr__pfet_01v8_lvt  9     3.4  1
    buffer_cascode        sky130_fd_pr__pfet_01v8_lvt  9     2    20
    buffer_cascode_diode  sky130_fd_pr__pfet_01v8_lvt  9.3   2    1
    buffer_replica        sky130_fd_pr__pfet_01v8_lvt  9.75  16   1
    buffer_source         sky130_fd_pr__pfet_01v8      10    4    4
    buffer_output         sky130_fd_pr__pfet_01v8      10    2    2
    buffer_dac            sky130_fd_pr__pfet_01v8      1     20   1
    buffer_inverter_p     sky130_fd_pr__pfet_01v8      0.84  0.15 1
    buffer_nbias          sky130_fd_pr__nfet_01v8_lvt  10    2    4
    buffer_mirror         sky130_fd_pr__nfet_01v8_lvt  11    2    5
    buffer_bleed          sky130_fd_pr__nfet_01v8_lvt  10    2    2
    buffer_load           sky130_fd_pr__nfet_01v8_lvt  10    1    3
    buffer_replica_diode  sky130_fd_pr__nfet_01v8_lvt  8     4    1
    buffer_sink           sky130_fd_pr__nfet_01v8      4     8    1
    buffer_sink_diode     sky130_fd_pr__nfet_01v8      2     8    1
    buffer_lsb            sky130_fd_pr__nfet_01v8      2     20   1
    buffer_inverter_n     sky130_fd_pr__nfet_01v8      0.42  0.15 1
    buffer_steer          sky130_fd_pr__nfet_01v8      0.42  0.5  1
} {
    load $name
    box 0 0 0 0
    # Gate contact on top only, so source and drain leave from the bottom
    magic::gencell sky130::$device x$name w $width l $length nf $fingers m 1 \
        guard 1 full_metal 1 topc 1 botc 0
    select top cell
    expand
    gds write $out/$name.gds
}

# Poly resistors as snakes of an even number of bars, so both ends sit at the bottom.
# Length is a bar's. Magic extracts about 4 um less than the bars add up to, so each
# bar is lengthened until the extracted length is within 0.2% of the schematic's.
# Keep lengths on a 0.01 um grid: the generator rounds other values unevenly.
foreach {name length bars} {
    buffer_res_5        4.51    2
    buffer_res_spacing  12.16   2
    buffer_res_107      27.69   4
    buffer_res_214      27.16   8
    buffer_res_535      26.84   20
} {
    load $name
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 x$name w 0.35 l $length \
        nx $bars snake 1 m 1 guard 1
    select top cell
    expand
    gds write $out/$name.gds
}

# BOOTSWITCH INPUT STAGE
# XMCIN is nfet_4_l4 and XMCCLK nfet_1_l1 above, and XRIN keeps the generator's own guard ring
load res_high_5
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xres_high_5 w 0.35 l 5 m 1 nx 1 \
    guard 1 full_metal 1
select top cell
expand
gds write $out/res_high_5.gds

quit -noprompt
