.include vco_core.spice
.include vco_tank.spice
.include vco_filter.spice

.subckt vco_oscillator vdd vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter

* CORE FEED
* The pair has no tail, so 31 ohm in its feed sets about 9 mA at tt. rppd,
* because rsil's temperature coefficient starved the core at ss_hot and
* fed it at ff_cold. 20 pF keeps the feed an AC ground well below the
* filter's resonance.
xrfeed vdd feed vss rppd w=54u l=6.3u b=0
xcfeed feed vss cap_cmim w=115u l=115u
.ends vco_oscillator
