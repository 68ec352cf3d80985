read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 4

# PER CELL
report_power -instances [get_cells *] -digits 4
foreach cell [get_cells *] {
  puts "master [get_full_name $cell] [get_property $cell ref_name]"
}
