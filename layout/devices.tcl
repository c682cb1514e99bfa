# Writes each transistor of the sampling core as its own GDS, one file per size.

set out build/gds/devices
file mkdir $out

foreach {name device width length} {
    nfet_1        sky130_fd_pr__nfet_01v8      1    0.15
    nfet_0p84     sky130_fd_pr__nfet_01v8      0.84 0.15
    nfet_0p42     sky130_fd_pr__nfet_01v8      0.42 0.15
    nfet_2_l2     sky130_fd_pr__nfet_01v8      2    2
    nfet_lvt_1    sky130_fd_pr__nfet_01v8_lvt  1    0.15
    pfet_1        sky130_fd_pr__pfet_01v8      1    0.15
    pfet_0p84     sky130_fd_pr__pfet_01v8      0.84 0.15
    pfet_0p42     sky130_fd_pr__pfet_01v8      0.42 0.15
} {
    load $name
    box 0 0 0 0
    # Gate contact on top only, so source and drain leave from the bottom
    magic::gencell sky130::$device x$name w $width l $length nf 1 m 1 \
        guard 1 full_metal 1 topc 1 botc 0
    select top cell
    expand
    gds write $out/$name.gds
}

quit -noprompt
