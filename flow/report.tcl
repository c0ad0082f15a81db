# SIGN-OFF TIMING OF THE ROUTED LOGIC
# One corner a session, so that no clock latency mixes the slow and fast Liberty.
read_db $::env(HOAMOD_ODB)
read_liberty $::env(HOAMOD_LIB)
read_sdc $::env(HOAMOD_SDC)
read_spef $::env(HOAMOD_SPEF)
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# ANTENNAS
check_antennas
