# Yosys maps one design onto one Liberty file: yosys -c map.tcl, with its files in the environment.
foreach name {KERROW_LIB KERROW_DESIGN KERROW_TOP KERROW_OUT} {
  if {![info exists ::env($name)]} {
    error "map.tcl: $name is not set"
  }
}
set lib $::env(KERROW_LIB)
set out $::env(KERROW_OUT)

# the library's cells as yosys reads them
yosys read_liberty -lib $lib
yosys write_json $out/library.json
yosys design -reset

# generic synthesis, then abc onto the library alone
yosys read_verilog $::env(KERROW_DESIGN)
yosys synth -flatten -top $::env(KERROW_TOP)
yosys abc -liberty $lib
yosys opt_clean -purge
yosys stat
yosys write_json $out/mapped.json
yosys write_verilog -noattr $out/mapped.v
