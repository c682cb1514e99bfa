yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ AND ELABORATE
# The kit's cells are read as black boxes so that check knows their pin directions.
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

# MAP TO THE KIT
# The lpflow (power domain) and probe cells are kept out as in the stock flow,
# because ABC otherwise picks lpflow isolation buffers as AND gates.
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# WRITE
check -assert
tee -q -o build/rtl/sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/rtl/sequencer.v
