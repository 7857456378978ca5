# OpenSTA's power of one inverter (tests/cases/liberty/one_inv.v) from the Liberty file in KERROW_LIB,
# with its input toggling 0.2 times a ns: internal power is then 0.2 / ns times the mean internal_power
# energy of the input and of the output, and leakage the cell's mean over its states.
if {![info exists ::env(KERROW_LIB)]} {
  error "no Liberty file: set KERROW_LIB"
}
read_liberty $::env(KERROW_LIB)
read_verilog [file join [file dirname [file normalize [info script]]] .. liberty one_inv.v]
link_design one_inv
set_input_transition 0.05 [get_ports a]
set_load 0.01 [get_ports y]
set_power_activity -input -density 0.2 -duty 0.5
report_power -instances [get_cells u1] -digits 8
