# ----------------------------------------------------------------------------
# read_liberty.tcl  OpenSTA reads one Liberty and lists its cells' arcs
# ----------------------------------------------------------------------------
read_liberty $::env(LOADMODEL_LIBERTY)

foreach cell [get_lib_cells */*] {
  report_lib_cell $cell
  puts "loadmodel: read [get_name $cell]"
}
