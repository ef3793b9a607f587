.include vco_core.spice
.include vco_tank.spice
.include vco_supply.spice

.subckt vco_oscillator vdd en vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss vco_core
xtank tp tn vco_tank
xsupply vdd en vss cs vco_supply
.ends vco_oscillator
