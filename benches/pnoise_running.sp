vigtank pnoise running: the loaded core with its tank, kicked and left to settle
.include loaded_core.inc
.include ../spice/vco_tank.spice
xtank tp tn vco_tank

* FILTER BYPASS
* With bypassed=1, 1 mohm ties cs to the feed node, whose rppd and 20 pF
* cap_cmim stay, so the core keeps its DC feed and loses only the filter.
rtie xsupply.feed cs {1m + (1 - bypassed)*1T}

* KICK
* The transient starts from the operating point with these nodes held, not
* from uic. With uic the kick pumps the bank's switch nodes away from their
* bias, they drain back through rhigh over tens of nanoseconds, and the
* amplitude at 40 ns still reads about 2 % low.
.ic v(tp)=0.3 v(tn)=-0.3
.option method=gear reltol=1e-4 vntol=1n
