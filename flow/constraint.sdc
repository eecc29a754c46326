current_design sial_ctrl

# HOST CLOCK
# pd and trim4..trim0 come from the host's control registers, alc_en and alc_track from its timing engine
# and ready from the bias block. They change seldom and the macro needs about a microsecond to settle
# after each change, but the host still writes them on its own clock. We time the block against a 20 ns
# (50 MHz) virtual clock, a common rate for an always-on control bus, and give each side 30 % of it. The
# break-before-make delay lines sit inside the remaining 8 ns.
set period 20.0
create_clock -name host -period $period
set outside [expr {0.3 * $period}]

# PORTS
set_input_delay -clock host -max $outside [all_inputs]
set_input_delay -clock host -min 0.0 [all_inputs]
set_output_delay -clock host -max $outside [all_outputs]
set_output_delay -clock host -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# switch gates across the macro with their wires
set_load 0.02 [all_outputs]
