# Synthesis of kalvault_ctrl to sky130_fd_sc_hd, run as: yosys -c scripts/kalvault_ctrl_synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# conb and diode hold a resistor or a diode, and the lpflow cells need supplies the block lacks
set dont_use {}
foreach cell {sky130_fd_sc_hd__conb_* sky130_fd_sc_hd__diode_* sky130_fd_sc_hd__lpflow_*} {
    lappend dont_use -dont_use $cell
}

# the cells first, since the clock cells are named in the RTL
read_liberty -lib $liberty
read_slang rtl/kalvault_ctrl.sv --top kalvault_ctrl --keep-hierarchy
hierarchy -check -top kalvault_ctrl
synth -top kalvault_ctrl

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean

# the gates kept apart are mapped by now, so the block is netlisted flat
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
opt_clean
check -assert -noinit -mapped
tee -o build/kalvault_ctrl.stat stat -liberty $liberty

write_json build/kalvault_ctrl.json
write_verilog -noattr build/kalvault_ctrl.v
