* rhigh sheet resistance at this corner and the squares of the reference resistor xr1 in sial_bias
* (l=54u over the kit's effective width of 0.46u for w=0.5u), carried to the control script as voltages.
* The head resistance and field dependence are left out, so the current is an estimate.
.param reference_squares=117.4
vsheet sheet 0 {rsh_rhigh}
vsquares squares 0 {reference_squares}
