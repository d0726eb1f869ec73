# Sequencer power at the typical corner

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# Load the routed netlist with its extracted parasitics
read_liberty $::env(TYP_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Set activity: the clock runs at 4 MHz from the SDC, and every data net is given 0.1
# transitions a clock. That is about three times the registers' mean during calibration,
# where the clock counter of a row makes about 2 transitions a clock and the strobe outputs most of the rest.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input -activity 0.1 -duty 0.5

report_power -digits 6 > $reports/6_typical_power.rpt
