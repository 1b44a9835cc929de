read_liberty $env(RECAP_LIB)
set_cmd_units -capacitance fF -time ps
read_verilog $env(RECAP_NETLIST)
link_design $env(RECAP_TOP)
read_sdc $env(RECAP_SDC)
read_spef $env(RECAP_SPEF)
report_parasitic_annotation -report_unannotated

# ARRIVALS
# The line after each name gives the rise and fall arrival, min:max, from the clock edge at the port
foreach name $env(RECAP_ENDPOINTS) {
  set pins [get_pins -quiet $name]
  if {[llength $pins] == 0} {
    set pins [get_ports $name]
  }
  puts "arrival $name"
  report_arrival -digits 4 $pins
}

write_sdf -digits 4 $env(RECAP_SDF)
