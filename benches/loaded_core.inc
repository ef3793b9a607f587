* CORE, SUPPLY NETWORK AND BUFFER
* vco_core, vco_feed and vco_buffer come from the cells that the sign-off
* gives the bench, so they are the extracted blocks.
.include ../spice/vco_supply.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 0 vco_core
xsupply vdd vdd 0 cs vco_supply
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load
xruns tp tn lo_p lo_n 0 vco_runs

* TUNING AND BAND CODE DRIVERS, SETTLED
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
vtun vtsrc 0 dc {vt}
rtun vtsrc vtune 200
vg0 g0src 0 dc {b0*vdd}
vg1 g1src 0 dc {b1*vdd}
vg2 g2src 0 dc {b2*vdd}
vb0 b0src 0 dc {(1-b0)*vdd}
vb1 b1src 0 dc {(1-b1)*vdd}
vb2 b2src 0 dc {(1-b2)*vdd}
rg0 g0src gate0 1k
rg1 g1src gate1 1k
rg2 g2src gate2 1k
rb0 b0src bias0 1k
rb1 b1src bias1 1k
rb2 b2src bias2 1k
