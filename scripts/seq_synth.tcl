# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Write into build/seq/synth unless SEQ_SYNTH_OUT names another folder
set out build/seq/synth
if {[info exists ::env(SEQ_SYNTH_OUT)]} {
    set out $::env(SEQ_SYNTH_OUT)
}
file mkdir $out

# Read the kit's cells and the RTL
read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq

# Map to the library
# Keep the low-power flow cells out, since they need their own power rails
# and isolation intent that this block does not have.
synth -top seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Tie constants and split buses
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Check and write
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/seq.json
write_verilog -noattr $out/seq.v
