.include vco_core.spice
.include vco_tank.spice
.include vco_filter.spice
.include vco_feed.spice

.subckt vco_oscillator vdd vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd feed vss vco_feed
.ends vco_oscillator
