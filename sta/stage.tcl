# pocv mode goes before read_liberty: set after link_design, the next report_checks of OpenSTA 3.1
# crashed
sta::set_pocv_mode normal
puts "kerrow_pocv_mode [sta::pocv_mode]"

read_liberty $::env(KERROW_LIB)
set_cmd_units -time ns -capacitance pF
read_verilog $::env(KERROW_VERILOG)
link_design stage

# held inputs
foreach port $::env(KERROW_HIGH) {
  set_case_analysis 1 [get_ports $port]
}
foreach port $::env(KERROW_LOW) {
  set_case_analysis 0 [get_ports $port]
}

# launch ports
set_input_transition $::env(KERROW_SLEW_NS) [get_ports {c0 req}]

# the arrival at quantile k is the mean plus k sigma
foreach quantile {0 3} {
  sta::set_pocv_quantile $quantile
  foreach {start edge end} $::env(KERROW_PATHS) {
    puts "kerrow_path $start $edge $end $quantile"
    report_checks -unconstrained -${edge}_from [get_ports $start] -to [get_ports $end] \
      -format full -fields {slew cap input_pins} -digits 6
  }
}

puts "kerrow_done"
