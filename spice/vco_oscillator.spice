.include vco_core.spice
.include vco_tank.spice
.include vco_filter.spice
.include vco_feed.spice

.subckt vco_oscillator vdd vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd feed vss vco_feed

* PAIR WELL TO SUBSTRATE
* The kit's MOS model carries no well junction, and the drawn core's LVS has no
* such device, so it sits here. The drawn pair's four rows share one well of
* 88.8 x 28.12 um.
xwell cs vss ddnwpsub w=88.8u l=28.12u
.ends vco_oscillator
