vigtank model reference: the loaded core with its tank, started from a kick
.include loaded_core.inc
.include ../spice/vco_tank.spice

xtank tp tn vco_tank
.ic v(tp)=0.3 v(tn)=-0.3
