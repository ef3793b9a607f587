vigtank filter: resonance of the 2f0 filter with everything on the common-source node, AC at the operating point
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice

.param code=0 vt=0.6
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* SUPPLY, TUNING AND BAND CODE, AS IN BAND BUT SETTLED
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
vtun vtsrc 0 {vt}
rtun vtsrc vtune 200
vg0 gate0 0 {b0*vdd}
vg1 gate1 0 {b1*vdd}
vg2 gate2 0 {b2*vdd}
vb0 bias0 0 {(1-b0)*vdd}
vb1 bias1 0 {(1-b1)*vdd}
vb2 bias2 0 {(1-b2)*vdd}

* OSCILLATOR AND BUFFER
* The prescaler hangs off lo_p with no path to cs, and its dynamic latches keep
* the operating point from converging, so it is left out here.
xosc vdd 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load

* CURRENT INJECTED AT CS
iprobe 0 cs dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let vcs_op = v(cs)
set vcs_dc = "$&vcs_op"
ac lin 451 1g 10g
let zcs_re = real(v(cs))
let zcs_im = imag(v(cs))
let vcs_dc = $vcs_dc + 0*zcs_re
wrdata filter.txt zcs_re zcs_im vcs_dc
.endc
.end
