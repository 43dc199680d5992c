# Power of the routed logic at the typical corner (tt, 1.8 V, 25 C)

read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Activity
# Every net but the clock toggles on one clock in ten. In a stream of back-to-back double reads the
# counter's low bit toggles on most clocks and the other nets a few times a read, a few hundredths
# of a transition per clock, so 0.1 leaves room for glitches and the self-test. The clock tree and
# the registers' clock pins draw most of the power whatever the setting,
# and the clock keeps its 2 MHz.
set_power_activity -global -activity 0.1

report_power -digits 4 > $::env(REPORTS_DIR)/6_power_typical.rpt
