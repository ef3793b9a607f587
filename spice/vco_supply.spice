.include vco_filter.spice
.include ../build/netlist/vco_feed.spice

.subckt vco_supply vdd en vss cs
xfilter feed cs vco_filter
xfeed vdd en feed vss vco_feed

* PAIR WELL TO SUBSTRATE
* The kit's MOS model carries no well junction, and the drawn core's LVS has no
* such device, so it sits here. The drawn pair's four rows share one well of
* 88.8 x 28.12 um.
xwell cs vss ddnwpsub w=88.8u l=28.12u
.ends vco_supply
