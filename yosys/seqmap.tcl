# Map a sequential design onto a written Liberty library
yosys -import

# Take file names from the caller
set liberty $::env(UGRA_LIBERTY)
set design $::env(UGRA_DESIGN)
set top $::env(UGRA_TOP)
set netlist $::env(UGRA_NETLIST)
set mapper $::env(UGRA_MAPPER)

# Read cells and design
read_liberty -lib $liberty
read_verilog $design

# Synthesise, then map the registers and the logic
synth -top $top -flatten
dfflibmap -liberty $liberty
if {$mapper eq "liberty"} {
    abc -liberty $liberty
} else {
    # ABC cannot map onto this library itself
    abc -g $::env(UGRA_GATES)
    techmap -map $::env(UGRA_TECHMAP)
}
opt_clean

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr $netlist
