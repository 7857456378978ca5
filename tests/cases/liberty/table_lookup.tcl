# OpenSTA's own table lookups on one inverter (tests/cases/liberty/one_inv.v), for test_table.py.
# KERROW_LIB names the Liberty file; KERROW_POINTS holds "slew_ns load_pf" pairs separated by ";".
foreach name {KERROW_LIB KERROW_POINTS} {
  if {![info exists ::env($name)]} { error "set $name" }
}
read_liberty $::env(KERROW_LIB)
read_verilog [file join [file dirname [info script]] one_inv.v]
link_design one_inv
foreach point [split $::env(KERROW_POINTS) ";"] {
  lassign $point slew_ns load_pf
  set_input_transition $slew_ns [get_ports a]
  set_load $load_pf [get_ports y]
  puts "kerrow_point $slew_ns $load_pf"
  report_dcalc -from u1/A -to u1/Y -digits 10
}
