# the logic's power at the typical corner, 1.2 V 25 C, from the routed netlist, its extraction and the
# switching of a zero-delay gate-level simulation of sine conversions at 2.4 MHz
read_liberty $::env(TYP_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_vcd -scope activity_tb/dut $::env(VCD)
report_activity_annotation > $::env(REPORTS)/6_power.rpt
report_power >> $::env(REPORTS)/6_power.rpt
