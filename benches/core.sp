vigtank core: the drawn core with its tank, filter, feed and buffer, band code 7 at 0.6 V
.param code=7 step=0 vt=0.6
.include controls.inc
.include ../spice/vco_core.spice
.include ../spice/vco_tank.spice
.include ../spice/vco_filter.spice
.include ../build/netlist/vco_feed.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice

* SUPPLY, 10 NS RAMP
vsup vsrc 0 dc {vdd} pwl(0 0 10n {vdd})
rsup vsrc vdd 0.1

* CORE, TANK, FILTER AND BUFFER WITH ITS MIXER LOAD
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 0 vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd vdd feed 0 vco_feed
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load

.ic v(tp)=0.5m v(tn)=-0.5m
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran 5p 80n 0 5p uic
wrdata core.txt v(tp) v(tn)
.endc
.end
