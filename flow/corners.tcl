# ------------------------------------------------------------------------------
# corners.tcl    slack of the routed block at one corner
# ------------------------------------------------------------------------------

set corner $::env(CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
