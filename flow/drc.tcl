# ----------------------------------------------------------------------------
# drc.tcl   router's rule check on the final database
# ----------------------------------------------------------------------------

# Fill cells go in after detailed routing, so the finished block is checked
# again as a whole.
read_db $::env(DRC_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
puts "drc_checked = 1"
