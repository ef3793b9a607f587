vigtank core: the drawn core with its tank, filter, feed and buffer, band code 7 at 0.6 V
.param code=7 step=0 vt=0.6 rest=0
.include controls.inc
.include ../spice/vco_core.spice
.include ../spice/vco_tank.spice
.include ../spice/vco_filter.spice
.include ../build/netlist/vco_feed.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

* SUPPLY, AT ITS LEVEL FROM t = 0
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1

* CORE, TANK, FILTER AND BUFFER WITH ITS MIXER LOAD
xcore tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 0 vco_core
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd vdd feed 0 vco_feed
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load
xruns tp tn lo_p lo_n 0 vco_runs

* SETTLED START
* From the operating point with the slow nodes held at their running values
* (the layout's labels name the bank's switch nodes), then a 1 pC kick.
.ic v(vdd)={vdd} v(vtune)={vt}
.ic v(gate0)={b0*vdd} v(gate1)={b1*vdd} v(gate2)={b2*vdd}
.ic v(bias0)={(1-b0)*vdd} v(bias1)={(1-b1)*vdd} v(bias2)={(1-b2)*vdd}
.ic v(xcore.xbit0_sw_p)={(1-b0)*vdd} v(xcore.xbit0_sw_n)={(1-b0)*vdd}
.ic v(xcore.xbit1a_sw_p)={(1-b1)*vdd} v(xcore.xbit1a_sw_n)={(1-b1)*vdd}
.ic v(xcore.xbit1b_sw_p)={(1-b1)*vdd} v(xcore.xbit1b_sw_n)={(1-b1)*vdd}
.ic v(xcore.xbit2a_sw_p)={(1-b2)*vdd} v(xcore.xbit2a_sw_n)={(1-b2)*vdd}
.ic v(xcore.xbit2b_sw_p)={(1-b2)*vdd} v(xcore.xbit2b_sw_n)={(1-b2)*vdd}
.ic v(xcore.xbit2c_sw_p)={(1-b2)*vdd} v(xcore.xbit2c_sw_n)={(1-b2)*vdd}
.ic v(xcore.xbit2d_sw_p)={(1-b2)*vdd} v(xcore.xbit2d_sw_n)={(1-b2)*vdd}
.ic v(xfeed.timer)={vdd} v(xfeed.assist_g)={vdd}
ikick tn tp pwl(0 0 20p 10m 120p 10m 140p 0)
.option rshunt=1e12
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn)
tran 5p 30n 0 5p
wrdata core.txt v(tp) v(tn)
.endc
.end
