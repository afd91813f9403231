# Worst timed paths of a mapped design

# Read the library and netlist named by the caller's ugra_ variables
read_liberty $ugra_liberty
read_verilog $ugra_netlist
link_design $ugra_top
set_cmd_units -time ns -capacitance pF

# Drive and load
set_input_transition $ugra_input_slew_ns [all_inputs]
set_load $ugra_output_load_pf [all_outputs]

# Report the worst paths, several per end point, because the worst can be false
puts "ugra_report_begin"
report_checks -unconstrained -path_delay max -group_path_count 100 -endpoint_path_count 20 \
    -format full -fields {slew cap input_pins} -digits 5
puts "ugra_report_end"
