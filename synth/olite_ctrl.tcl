# ------------------------------------------------------------------------------
# olite_ctrl.tcl   Controller synthesis to sky130_fd_sc_hd cells
# ------------------------------------------------------------------------------
# yosys -c synth/olite_ctrl.tcl, from the project's root

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/ctrl

file mkdir $output

read_liberty -lib $liberty
# The kit's clock gate takes the place of the simulation model
read_slang rtl/olite_ctrl.sv synth/olite_clock_gate.v
hierarchy -check -top olite_ctrl

# Logic and flip-flops
synth -top olite_ctrl -flatten
dfflibmap -liberty $liberty
# The low-power isolation cells are kept out, as the stock flow keeps them.
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o $output/olite_ctrl_cells.txt stat -liberty $liberty
write_json $output/olite_ctrl.json
write_verilog -noattr $output/olite_ctrl.v
