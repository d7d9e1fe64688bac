# Cross-check of the flow's final timing at one corner ($CORNER, slow or
# fast): the routed block with the flow's extracted parasitics, that corner's
# Liberty alone. Prints the worst setup and hold slack in ns.
set corner $::env(CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
