.include vco_core.spice
.include vco_tank.spice
.include vco_filter.spice
.include ../build/netlist/vco_buffer.spice
.include vco_prescaler.spice

.subckt vco vdd vss vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter

* CORE FEED
* The pair has no tail, so 40 ohm in its feed sets about 8 mA at tt and
* takes more of the supply at the fast corners. 20 pF keeps the feed an AC
* ground well below the filter's resonance.
xrfeed vdd feed vss rsil w=10u l=57u
xcfeed feed vss cap_cmim w=115u l=115u

xbuf tp tn lo_p lo_n vdd vss vco_buffer
xpre lo_p div16 vdd vss vco_prescaler
.ends vco
