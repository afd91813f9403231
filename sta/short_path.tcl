# Arrival at one pin from one port, each edge of the port

# Read the library and netlist named by the caller's ugra_ variables
read_liberty $ugra_liberty
read_verilog $ugra_netlist
link_design $ugra_top
set_cmd_units -time ns -capacitance pF

# Drive and load
set_input_transition $ugra_input_slew_ns [all_inputs]
set_load $ugra_output_load_pf [all_outputs]

# Hold the listed inputs high
foreach port $ugra_high {
    set_case_analysis 1 [get_ports $port]
}

# Add wire capacitance to the listed nets
foreach {net load_pf} $ugra_net_loads {
    set_load $load_pf [get_nets $net]
}

# Report the path from each edge of the port
foreach edge {rise fall} {
    puts "ugra_${edge}_begin"
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $ugra_from] -to [get_pins $ugra_to] \
        -format full -digits 5
    puts "ugra_${edge}_end"
}
