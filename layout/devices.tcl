# Writes each transistor of the sampling core as its own GDS, one file per size.

set out build/gds/devices
file mkdir $out

# Width is a finger's; nfet_8_l4 is XMD1 as two fingers of 4 um.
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

# BOOTSWITCH INPUT STAGE
# XMCIN is nfet_4_l4 above, and XRIN keeps the generator's own guard ring
load nfet_1_l1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xnfet_1_l1 w 1 l 1 nf 1 m 1 \
    guard 1 full_metal 1 topc 1 botc 0
select top cell
expand
gds write $out/nfet_1_l1.gds

load res_high_5
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xres_high_5 w 0.35 l 5 m 1 nx 1 \
    guard 1 full_metal 1
select top cell
expand
gds write $out/res_high_5.gds

quit -noprompt
