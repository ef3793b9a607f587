* The pair has no tail, so 29 ohm in its feed sets 9.0 to 9.7 mA at tt. rppd,
* because rsil's temperature coefficient starved the core at ss_hot and
* fed it at ff_cold. 20 pF keeps the feed an AC ground well below the
* filter's resonance.
.subckt vco_feed vdd feed vss
xr vdd feed vss rppd w=54u l=6u b=0
xc feed vss cap_cmim w=115u l=115u
.ends vco_feed
