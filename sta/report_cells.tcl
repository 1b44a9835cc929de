read_liberty $env(RECAP_LIB)

# Fixed command units make a library in other units print in these
set_cmd_units -capacitance fF -time ps -power mW

foreach cell [get_lib_cells */*] {
  report_lib_cell [get_full_name $cell]
}
