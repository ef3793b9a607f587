vigtank filter_effect: tank amplitude, core supply and the pair's 2f0 current, with the filter or with cs tied to the feed
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

.param code=0 step=0 vt=0.6 bypassed=0 rest=0
.include controls.inc

* SUPPLIES, AT THEIR LEVEL FROM t = 0
* The buffer has its own supply, so that vsup carries the core alone.
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1
vbuf buf_src 0 dc {vdd}
rbuf buf_src vdd_buf 0.1

* OSCILLATOR, AS IN VCO_OSCILLATOR WITH A SENSE SOURCE AT THE PAIR
xcore tp tn pair_cs vtune gate0 gate1 gate2 bias0 bias1 bias2 0 vco_core
vsense cs pair_cs dc 0
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd vdd feed 0 vco_feed
xwell cs 0 ddnwpsub w=88.8u l=28.12u

* FILTER BYPASS
* With bypassed=1, 1 mohm ties cs to the feed node, whose rppd and 20 pF
* cap_cmim stay, so the core keeps its DC feed and loses only the filter.
rtie feed cs {1m + (1 - bypassed)*1T}

* BUFFER AND ITS LOAD
xbuf tp tn lo_p lo_n vdd_buf vdd_buf 0 vco_buffer
xmix lo_p lo_n vdd_buf mixer_load
xruns tp tn lo_p lo_n 0 vco_runs

* SETTLED START
* As in the steady decks of the whole VCO (settled.inc, whose node names
* follow its xvco instance): the operating point with the bank's switch nodes
* at their bits' bias and the assist's timer run out, then a 1 pC kick across
* the tank. With bypassed=1 the operating point has cs on the feed node.
.option rshunt=1e12
.ic v(vdd)={vdd} v(vdd_buf)={vdd} v(vtune)={vt}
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
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(cs) i(vsup) i(vsense)
tran 5p 30n 0 5p
wrdata effect.txt v(tp) v(tn) v(cs) i(vsup) i(vsense)
.endc
.end
