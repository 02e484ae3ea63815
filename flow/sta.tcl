# Routed logic at one corner, that corner's Liberty alone, with a 5 % derate

set results $::env(RESULTS)
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 5 -digits 4
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
