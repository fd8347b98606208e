# ---------------------------------------------------------------------------
# lutra_paths.tcl  Yosys: map the design's flops to the merged subset
# ---------------------------------------------------------------------------
# run as: yosys -c synth/lutra_paths.tcl, with LUTRA_LIBERTY naming the merged
# subset and LUTRA_OUT the folder for the netlists
set liberty $::env(LUTRA_LIBERTY)
set out     $::env(LUTRA_OUT)
set here    [file dirname [info script]]

yosys read_liberty -lib $liberty
yosys read_verilog [file join $here lutra_paths.v]
yosys synth -top lutra_paths -flatten
yosys dfflibmap -liberty $liberty
yosys opt_clean -purge
yosys rename -wire -suffix _reg
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr [file join $out lutra_paths.v]
yosys write_json [file join $out lutra_paths.json]

# the written netlist must read back
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog [file join $out lutra_paths.v]
yosys hierarchy -check -top lutra_paths
