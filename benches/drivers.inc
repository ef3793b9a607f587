.include ../spice/vco.spice
.include ../spice/mixer_load.spice
.include controls.inc

* SUPPLY, RAMP SET BY THE DECK
vsup vsrc 0 dc {vdd} pwl(0 {(1-rest)*vdd} {ramp} {vdd})
rsup vsrc vdd 0.1

* VCO AND ITS LOADS, ENABLE TIED HIGH
xvco vdd 0 vdd vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 vco
xmix lo_p lo_n vdd mixer_load
xdivload div16 0 cparasitic c=20f
