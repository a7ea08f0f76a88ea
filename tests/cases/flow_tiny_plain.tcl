# Test input: flow_tiny's two worst paths without derate and with an ideal clock, for the known answer.
define_corners slow fast
read_liberty -corner slow $::env(ISELDA_SLOW_LIB)
read_liberty -corner fast $::env(ISELDA_FAST_LIB)
read_db 6_final.odb
read_sdc $::env(ISELDA_SDC)
foreach corner {slow fast} { read_spef -corner $corner 6_final.spef }
report_checks -path_delay max -corner slow -to [get_ports q] -digits 4
report_checks -path_delay min -corner fast -to [get_pins r2/D] -digits 4
