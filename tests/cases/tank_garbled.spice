* A tank netlist whose coupling line lost its value.
.subckt vco_tank tp tn
l_p tp tap_p 0.667n
r_p tap_p 0 1.53
l_n tap_n tn 0.667n
r_n 0 tap_n 1.53
.ends vco_tank
