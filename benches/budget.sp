vigtank budget: supply of each block in steady oscillation, each block on its own supply
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/vco_prescaler.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

.param code=0 step=0 vt=0.6 rest=0
.include controls.inc

* SUPPLIES, AT THEIR LEVEL FROM t = 0
vcore core_src 0 dc {vdd}
rcore core_src vdd_core 0.1
vbuf buf_src 0 dc {vdd}
rbuf buf_src vdd_buf 0.1
vpre pre_src 0 dc {vdd}
rpre pre_src vdd_pre 0.1

* VCO, AS IN ITS TOP LEVEL BUT SPLIT AT THE SUPPLY, ENABLE TIED HIGH
xosc vdd_core vdd_core 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd_buf vdd_buf 0 vco_buffer
xmix lo_p lo_n vdd_buf mixer_load
xruns tp tn lo_p lo_n 0 vco_runs
xpre lo_p div16 vdd_pre vdd_pre 0 vco_prescaler
xdivload div16 0 cparasitic c=20f

* SETTLED START
* As in the steady decks of the whole VCO (settled.inc, whose node names
* follow its xvco instance): the operating point with the bank's switch nodes
* at their bits' bias, the assist's timer run out and each TSPC stage's qb
* high, then a 1 pC kick across the tank.
.option rshunt=1e12
.ic v(vdd_core)={vdd} v(vdd_buf)={vdd} v(vdd_pre)={vdd} v(vtune)={vt}
.ic v(gate0)={b0*vdd} v(gate1)={b1*vdd} v(gate2)={b2*vdd}
.ic v(bias0)={(1-b0)*vdd} v(bias1)={(1-b1)*vdd} v(bias2)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit0_sw_p)={(1-b0)*vdd} v(xosc.xcore.xbit0_sw_n)={(1-b0)*vdd}
.ic v(xosc.xcore.xbit1a_sw_p)={(1-b1)*vdd} v(xosc.xcore.xbit1a_sw_n)={(1-b1)*vdd}
.ic v(xosc.xcore.xbit1b_sw_p)={(1-b1)*vdd} v(xosc.xcore.xbit1b_sw_n)={(1-b1)*vdd}
.ic v(xosc.xcore.xbit2a_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2a_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2b_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2b_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2c_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2c_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2d_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2d_sw_n)={(1-b2)*vdd}
.ic v(xosc.xsupply.xfeed.timer)={vdd} v(xosc.xsupply.xfeed.assist_g)={vdd}
.ic v(xpre.div2b)={vdd} v(xpre.div4b)={vdd} v(xpre.div8b)={vdd} v(xpre.div16b)={vdd}
ikick tn tp pwl(0 0 20p 10m 120p 10m 140p 0)
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vcore) i(vbuf) i(vpre)
tran 5p 30n 0 5p
wrdata budget.txt v(tp) v(tn) i(vcore) i(vbuf) i(vpre)
.endc
.end
