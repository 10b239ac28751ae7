# Map tests/cases/yosys/mix.v onto the library named by LIBERTY; fail on any cell left unmapped
yosys -import

set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_verilog tests/cases/yosys/mix.v
synth -top mix -flatten
abc -liberty $liberty
opt_clean
check -assert
select -assert-none t:\$_*
stat -liberty $liberty
