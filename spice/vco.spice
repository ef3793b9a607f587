.include vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include vco_prescaler.spice
.include vco_runs.spice

.subckt vco vdd vss en vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16
xosc vdd en vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n en vdd vss vco_buffer
xpre lo_p div16 en vdd vss vco_prescaler
xruns tp tn lo_p lo_n vss vco_runs
.ends vco
