# yosys -c rtl/synth.tcl: sw_encoder to sky130_fd_sc_hd, for the power testbench
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)

read_slang rtl/sw_encoder.sv --top sw_encoder
synth -top sw_encoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $out
