vigtank pnoise instant: the loaded core held at one instant of its cycle, for .noise
.include loaded_core.inc
.include ../spice/vco_tank.spice
xtank tp tn vco_tank

* FILTER BYPASS WITH BYPASSED=1
rtie xsupply.feed cs {1m + (1 - bypassed)*1T}

.include pnoise_holders.inc
