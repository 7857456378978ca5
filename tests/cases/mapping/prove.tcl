# Yosys proves a mapped netlist equal to its design: yosys -c prove.tcl, with its files in the environment.
foreach name {KERROW_LIB KERROW_DESIGN KERROW_TOP KERROW_NETLIST} {
  if {![info exists ::env($name)]} {
    error "prove.tcl: $name is not set"
  }
}
set top $::env(KERROW_TOP)

yosys read_verilog $::env(KERROW_DESIGN)
yosys rename $top gold

# without -lib each cell becomes the logic of its function attribute
yosys read_liberty $::env(KERROW_LIB)
yosys read_verilog $::env(KERROW_NETLIST)
yosys rename $top gate

yosys proc
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-inputs -show-outputs miter
