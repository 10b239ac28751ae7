# Map tests/cases/yosys/mix.v onto the library named by LIBERTY and check that it uses every cell
yosys -import

set liberty $::env(LIBERTY)
set cells {inv_8 a2111oi_1 nand2_1 buf_1 mux2i_2 fa_1 xnor3_1 ebufn_4}

read_liberty -lib $liberty
read_verilog tests/cases/yosys/mix.v
hierarchy -check -top mix
# proc is also a Tcl command, so the pass is called through yosys.
yosys proc
tribuf
synth -top mix -flatten

# Adders and three-state drivers
# abc maps single-output gates only, so these cells are placed by techmap ahead of it.
extract_fa -fa
techmap -map tests/cases/yosys/fa_map.v
techmap -map tests/cases/yosys/tbuf_map.v

# Gates and output buffers
abc -liberty $liberty
opt_clean
# insbuf places buf_1 on outputs wired straight to an input (pass).
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Checks
stat -liberty $liberty
select -assert-none t:\$_*
foreach cell $cells {
    select -assert-min 1 t:sky130_fd_sc_hd__$cell
}
hierarchy -check -top mix
check -assert
