# ----------------------------------------------------------------------------
# read_net.tcl  read one generated net and report its wire
# ----------------------------------------------------------------------------
# inputs from the environment
foreach name {LOADMODEL_LIBERTY LOADMODEL_VERILOG LOADMODEL_TOP LOADMODEL_SPEF LOADMODEL_NET} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

# design and parasitics
read_liberty $::env(LOADMODEL_LIBERTY)
read_verilog $::env(LOADMODEL_VERILOG)
link_design $::env(LOADMODEL_TOP)
read_spef $::env(LOADMODEL_SPEF)

report_parasitic_annotation -report_unannotated

# Report units are set for the session only. set_units would check them
# against the Liberty and warn.
set_cmd_units -capacitance fF
report_net -digits 6 $::env(LOADMODEL_NET)
