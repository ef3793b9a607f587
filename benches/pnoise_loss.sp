vigtank pnoise loss: the loaded tank with the pair held off, for its differential admittance
.include loaded_core.inc
.include ../spice/vco_tank.spice
xtank tp tn vco_tank

* FILTER BYPASS WITH BYPASSED=1
rtie xsupply.feed cs {1m + (1 - bypassed)*1T}

* PAIR HELD OFF
* The tank holds tp and tn at 0 V, and cs is held at 0 V through 1 H, so
* both pair devices sit at zero gate-source voltage.
vhold_cs hold_cs 0 dc 0
lhold_cs hold_cs cs 1

* TEST CURRENT, INTO TP AND OUT OF TN
iprobe tn tp dc 0 ac 1
