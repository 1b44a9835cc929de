read_liberty $env(RECAP_LIB)
set_cmd_units -capacitance fF -time ps -power mW
read_verilog $env(RECAP_NETLIST)
link_design $env(RECAP_TOP)

# CONSTRAINTS
create_clock -name clock -period 1000 [get_ports clock]
set_clock_transition 30 [get_clocks clock]
set_input_transition 30 [all_inputs]
set_input_delay 100 -clock clock [delete_from_list [all_inputs] [get_ports clock]]
set_load 6 [all_outputs]
set_output_delay 0 -clock clock [all_outputs]
set_power_activity -input -activity 0.2

# DELAY REPORT
# report_dcalc is left out because it prints its tables in the library's own units
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 4 -group_path_count 100

# POWER REPORT
report_power -digits 6
