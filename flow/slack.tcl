# Worst setup and hold slack of the routed design at one corner, 5 % derate
read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design docara_ctrl
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 1 -digits 3
