# Library setup time of one flip-flop with POCV on or off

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

# Ideal clock and data input with the given transitions (ns)
create_clock -name $ugra_clock -period 2.0 [get_ports $ugra_clock]
set_clock_transition $ugra_clock_slew_ns [get_clocks $ugra_clock]
set_input_delay 0.2 -clock $ugra_clock [get_ports $ugra_data]
set_input_transition $ugra_data_slew_ns [get_ports $ugra_data]

# Report the setup check of each data edge
foreach edge {rise fall} {
    puts "ugra_setup_${edge}_begin"
    report_checks -path_delay max -${edge}_to [get_pins $ugra_data_pin] \
        -format full -fields {slew cap input_pins} -digits 6
    puts "ugra_setup_${edge}_end"
}
