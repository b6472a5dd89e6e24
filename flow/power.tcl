# Idle power of a routed logic block with the array's 500 kHz clock, at the typical corner

set results $::env(FLOW_RESULTS)
read_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

create_clock -name clk -period 2000 [get_ports clk]
set_propagated_clock [all_clocks]

# A bus write is a few cycles in minutes, so the inputs are held and only the clock toggles
set_power_activity -input -activity 0

report_power
