# Register paths of a mapped sequential design

# Clock period and external delays (ns)
set clock_period 2.0
set input_delay 0.2
set output_delay 0.3

# Read the library and netlist named by the caller's ugra_ variables
read_liberty $ugra_liberty
read_verilog $ugra_netlist
link_design $ugra_top
set_cmd_units -time ns -capacitance pF

# Clock, drive and load
create_clock -name $ugra_clock -period $clock_period [get_ports $ugra_clock]
set_clock_transition $ugra_input_slew_ns [get_clocks $ugra_clock]
set data_inputs [all_inputs -no_clocks]
set_input_delay $input_delay -clock $ugra_clock $data_inputs
set_input_transition $ugra_input_slew_ns $data_inputs
set_output_delay $output_delay -clock $ugra_clock [all_outputs]
set_load $ugra_output_load_pf [all_outputs]

# Count the registers, because a flip-flop without a setup check has no data pin
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
puts "ugra_registers [llength [all_registers -cells]] clock_pins [llength $clock_pins] data_pins [llength $data_pins]"

# Report the worst path of each kind
puts "ugra_reg2reg_begin"
if {[llength $data_pins] > 0} {
    report_checks -from $clock_pins -to $data_pins -path_delay max \
        -format full -fields {slew cap input_pins} -digits 5
}
puts "ugra_reg2reg_end"
puts "ugra_reg2out_begin"
report_checks -from $clock_pins -to [all_outputs] -path_delay max \
    -format full -fields {slew cap input_pins} -digits 5
puts "ugra_reg2out_end"
