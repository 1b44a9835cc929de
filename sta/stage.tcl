read_liberty $env(RECAP_LIB)
set_cmd_units -capacitance fF -time ps
read_verilog $env(RECAP_NETLIST)
link_design stage

# CONSTRAINTS
# No case analysis on the clock gate's enable, since OpenSTA 3.1.0 then drops the rising GCLK arrival
create_clock -name clock -period $env(RECAP_PERIOD) [get_ports clock]
set_propagated_clock [all_clocks]
set_load $env(RECAP_LOAD) [all_outputs]
read_spef $env(RECAP_SPEF)
report_parasitic_annotation -report_unannotated

# ARRIVAL AND SLEW AT THE RECEIVER
set receiver [get_pins $env(RECAP_RECEIVER)]
foreach calculator $env(RECAP_CALCULATORS) {
  set_delay_calculator $calculator
  foreach slew $env(RECAP_SLEWS) {
    set_input_transition $slew [get_ports clock]
    foreach edge {rise fall} {
      set arrival [get_property $receiver arrival_max_$edge]
      set transition [get_property $receiver slew_max_$edge]
      puts [format "stage %s %s %s %.4f %.4f" $calculator $slew $edge $arrival $transition]
    }
  }
}
