# Made-up test values for the sequential mapping check. None of them was
# measured or copied from a library. Each table is written on the kit's own
# index grid as offset + slew_gain * slew + resistance * load, in SI units,
# and its ocv_sigma table is sigma_fraction times the magnitude of the
# nominal table.

sigma_fraction = 0.05

[cells.sky130_fd_sc_hd__inv_1]
capacitance = { A = 2.3e-15 }
function = { Y = "(!A)" }
max_capacitance = 1.5e-13

[cells.sky130_fd_sc_hd__inv_1.delay]
cell_rise = [21e-12, 0.30, 5200.0]
cell_fall = [14e-12, 0.22, 3400.0]
rise_transition = [9e-12, 0.12, 7900.0]
fall_transition = [6e-12, 0.09, 5100.0]

[cells.sky130_fd_sc_hd__nand2_1]
capacitance = { A = 2.4e-15, B = 2.3e-15 }
function = { Y = "!(A&B)" }
max_capacitance = 1.3e-13

[cells.sky130_fd_sc_hd__nand2_1.delay]
cell_rise = [26e-12, 0.33, 5600.0]
cell_fall = [24e-12, 0.27, 5900.0]
rise_transition = [11e-12, 0.13, 8300.0]
fall_transition = [10e-12, 0.11, 8700.0]

[cells.sky130_fd_sc_hd__dfxtp_1]
capacitance = { CLK = 1.8e-15, D = 1.7e-15 }
function = { Q = "IQ" }
max_capacitance = 1.6e-13
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }

[cells.sky130_fd_sc_hd__dfxtp_1.delay]
cell_rise = [290e-12, 0.08, 4800.0]
cell_fall = [310e-12, 0.07, 3900.0]
rise_transition = [30e-12, 0.02, 7600.0]
fall_transition = [25e-12, 0.02, 5300.0]

# Pulse width on CLK, offset and slew gain, no load term
[cells.sky130_fd_sc_hd__dfxtp_1.min_pulse_width]
rise_constraint = [180e-12, 0.20]
fall_constraint = [240e-12, 0.25]

# Setup and hold of D against CLK: offset, related (CLK) slew gain and
# constrained (D) slew gain
[cells.sky130_fd_sc_hd__dfxtp_1.setup_rising]
rise_constraint = [60e-12, -0.05, 0.10]
fall_constraint = [90e-12, -0.04, 0.15]

[cells.sky130_fd_sc_hd__dfxtp_1.hold_rising]
rise_constraint = [-30e-12, 0.04, -0.06]
fall_constraint = [-45e-12, 0.05, -0.08]
