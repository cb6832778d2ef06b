# ------------------------------------------------------------------------------
# map.tcl    Map the row decoder onto one written library
# ------------------------------------------------------------------------------

yosys -import
set liberty $::env(LIBERTY)

read_verilog designs/decoder4to16.v
synth -top decoder4to16 -flatten -noabc

# ABC's default &nf mapper fails on libraries this small, so synth/abc.script
# maps with the classic map command.
abc -liberty $liberty -script synth/abc.script
opt_clean
stat -liberty $liberty
select -assert-none t:\$_*
write_verilog -noattr $::env(NETLIST)
