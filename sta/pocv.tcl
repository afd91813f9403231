# Arc delay of one cell with POCV on or off

# Set the mode before any timing is done, because OpenSTA 3.1.0 crashes when
# sta_pocv_mode changes after a report in the same session.
set sta_pocv_mode $ugra_pocv_mode
set sta_pocv_quantile $ugra_sigma_factor
puts "ugra_pocv_mode [set sta_pocv_mode] quantile [set sta_pocv_quantile]"

# Read the library and netlist named by the caller's ugra_ variables
read_liberty $ugra_liberty
read_verilog $ugra_netlist
link_design $ugra_top
set_cmd_units -time ns -capacitance pF

# Drive, load and side inputs
set_input_transition $ugra_input_slew_ns [get_ports $ugra_input]
set_load $ugra_output_load_pf [get_ports $ugra_output]
foreach {port value} $ugra_held {
    set_case_analysis $value [get_ports $port]
}

# Report each output edge
foreach edge {rise fall} {
    puts "ugra_${edge}_begin"
    report_checks -unconstrained -path_delay max -${edge}_to [get_ports $ugra_output] \
        -format full -fields {slew cap input_pins} -digits 6
    puts "ugra_${edge}_end"
}
