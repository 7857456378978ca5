# OpenSTA reads one Liberty file and names its cells: the C2 check of test_writer.py.
# The file comes from the environment, KERROW_LIB (sta takes no arguments after its script).
if {![info exists ::env(KERROW_LIB)]} {
  error "no Liberty file: set KERROW_LIB"
}
set library [read_liberty $::env(KERROW_LIB)]
if {$library == "NULL" || $library == ""} {
  error "read_liberty returned no library for $::env(KERROW_LIB)"
}
set cells [get_lib_cells */*]
puts "kerrow_cell_count [llength $cells]"
foreach cell $cells {
  puts "kerrow_cell [get_name $cell]"
}
