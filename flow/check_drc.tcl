# irota_ctrl design rule check of the final database
# Inputs from the environment: FLOW_ODB, FLOW_DRC, FLOW_REPORT.

read_db $::env(FLOW_ODB)
drt::check_drc -output_file $::env(FLOW_DRC)

# Count the markers
# The checker writes an empty file both when it finds nothing and when it does not run, so count
# its markers in the database, where a run leaves the category DRC even when it is empty.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  puts stderr "check_drc: no DRC markers category in the database"
  exit 1
}
set figures [open $::env(FLOW_REPORT) w]
puts $figures "check final"
puts $figures [format "markers %d" [$category getMarkerCount]]
close $figures
