vigtank powerdown: supply current with en low, the floating nodes started at mid-supply
.param code=0 step=0 vt=0.6 rest=0
.include ../spice/vco.spice
.include ../spice/mixer_load.spice
.include controls.inc

* SUPPLY AND CONTROLS AT LEVEL, EN LOW
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1
xvco vdd 0 0 vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 vco
xmix lo_p lo_n vdd mixer_load
xdivload div16 0 cparasitic c=20f

* MID-SUPPLY START
* A stopped block leaves nodes of a few fF that leakage carries toward
* mid-supply over microseconds, where its gates conduct hardest. They start
* there, and the operating point holds them there until t = 0 (no uic, so
* that each MIM starts charged to the voltage across it). The core's feed,
* with its 20 pF bypass, is no such node: it has a DC path through the
* header's and the pair's leakage, and starts where the operating point puts
* it, because from mid-supply it would drain for microseconds and the current
* read at the end would still be falling.
.ic v(xvco.xbuf.gate_p)={vdd/2} v(xvco.xbuf.gate_n)={vdd/2} v(xvco.xbuf.x_p)={vdd/2} v(xvco.xbuf.x_n)={vdd/2}
.ic v(xvco.xbuf.bias)={vdd/2} v(xvco.xbuf.bias_head)={vdd/2}
.ic v(xvco.xpre.xlimiter.gate)={vdd/2} v(xvco.xpre.xlimiter.mid)={vdd/2} v(xvco.xpre.xlimiter.divider_head)={vdd/2}
.ic v(xvco.xpre.clock)={vdd/2} v(xvco.xpre.div16)={vdd/2}
.ic v(xvco.xpre.div2)={vdd/2} v(xvco.xpre.div4)={vdd/2} v(xvco.xpre.div8)={vdd/2}
.ic v(xvco.xpre.div2b)={vdd/2} v(xvco.xpre.div4b)={vdd/2} v(xvco.xpre.div8b)={vdd/2} v(xvco.xpre.div16b)={vdd/2}
.ic v(xvco.xpre.xdiv2.x)={vdd/2} v(xvco.xpre.xdiv2.y)={vdd/2} v(xvco.xpre.xdiv2.stack1)={vdd/2} v(xvco.xpre.xdiv2.stack2)={vdd/2} v(xvco.xpre.xdiv2.stack3)={vdd/2}
.ic v(xvco.xpre.xdiv4.x)={vdd/2} v(xvco.xpre.xdiv4.y)={vdd/2} v(xvco.xpre.xdiv4.stack1)={vdd/2} v(xvco.xpre.xdiv4.stack2)={vdd/2} v(xvco.xpre.xdiv4.stack3)={vdd/2}
.ic v(xvco.xpre.xdiv8.x)={vdd/2} v(xvco.xpre.xdiv8.y)={vdd/2} v(xvco.xpre.xdiv8.stack1)={vdd/2} v(xvco.xpre.xdiv8.stack2)={vdd/2} v(xvco.xpre.xdiv8.stack3)={vdd/2}
.ic v(xvco.xpre.xdiv16.x)={vdd/2} v(xvco.xpre.xdiv16.y)={vdd/2} v(xvco.xpre.xdiv16.stack1)={vdd/2} v(xvco.xpre.xdiv16.stack2)={vdd/2} v(xvco.xpre.xdiv16.stack3)={vdd/2}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* Every node set above is written too, so a node that a block no longer has
* stops the run here instead of being skipped by .ic.
save i(vsup) v(vdd) v(xvco.tp) v(xvco.tn)
+ v(xvco.xbuf.gate_p) v(xvco.xbuf.gate_n) v(xvco.xbuf.x_p) v(xvco.xbuf.x_n) v(xvco.xbuf.bias) v(xvco.xbuf.bias_head)
+ v(xvco.xpre.xlimiter.gate) v(xvco.xpre.xlimiter.mid) v(xvco.xpre.xlimiter.divider_head)
+ v(xvco.xpre.clock) v(xvco.xpre.div16)
+ v(xvco.xpre.div2) v(xvco.xpre.div4) v(xvco.xpre.div8)
+ v(xvco.xpre.div2b) v(xvco.xpre.div4b) v(xvco.xpre.div8b) v(xvco.xpre.div16b)
+ v(xvco.xpre.xdiv2.x) v(xvco.xpre.xdiv2.y) v(xvco.xpre.xdiv2.stack1) v(xvco.xpre.xdiv2.stack2) v(xvco.xpre.xdiv2.stack3)
+ v(xvco.xpre.xdiv4.x) v(xvco.xpre.xdiv4.y) v(xvco.xpre.xdiv4.stack1) v(xvco.xpre.xdiv4.stack2) v(xvco.xpre.xdiv4.stack3)
+ v(xvco.xpre.xdiv8.x) v(xvco.xpre.xdiv8.y) v(xvco.xpre.xdiv8.stack1) v(xvco.xpre.xdiv8.stack2) v(xvco.xpre.xdiv8.stack3)
+ v(xvco.xpre.xdiv16.x) v(xvco.xpre.xdiv16.y) v(xvco.xpre.xdiv16.stack1) v(xvco.xpre.xdiv16.stack2) v(xvco.xpre.xdiv16.stack3)
tran 1n 1.5u
wrdata powerdown.txt i(vsup) v(vdd) v(xvco.tp) v(xvco.tn)
+ v(xvco.xbuf.gate_p) v(xvco.xbuf.gate_n) v(xvco.xbuf.x_p) v(xvco.xbuf.x_n) v(xvco.xbuf.bias) v(xvco.xbuf.bias_head)
+ v(xvco.xpre.xlimiter.gate) v(xvco.xpre.xlimiter.mid) v(xvco.xpre.xlimiter.divider_head)
+ v(xvco.xpre.clock) v(xvco.xpre.div16)
+ v(xvco.xpre.div2) v(xvco.xpre.div4) v(xvco.xpre.div8)
+ v(xvco.xpre.div2b) v(xvco.xpre.div4b) v(xvco.xpre.div8b) v(xvco.xpre.div16b)
+ v(xvco.xpre.xdiv2.x) v(xvco.xpre.xdiv2.y) v(xvco.xpre.xdiv2.stack1) v(xvco.xpre.xdiv2.stack2) v(xvco.xpre.xdiv2.stack3)
+ v(xvco.xpre.xdiv4.x) v(xvco.xpre.xdiv4.y) v(xvco.xpre.xdiv4.stack1) v(xvco.xpre.xdiv4.stack2) v(xvco.xpre.xdiv4.stack3)
+ v(xvco.xpre.xdiv8.x) v(xvco.xpre.xdiv8.y) v(xvco.xpre.xdiv8.stack1) v(xvco.xpre.xdiv8.stack2) v(xvco.xpre.xdiv8.stack3)
+ v(xvco.xpre.xdiv16.x) v(xvco.xpre.xdiv16.y) v(xvco.xpre.xdiv16.stack1) v(xvco.xpre.xdiv16.stack2) v(xvco.xpre.xdiv16.stack3)
.endc
.end
