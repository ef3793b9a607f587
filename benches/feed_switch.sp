vco_feed switch: the header's drop at the core's current
.include ../build/netlist/vco_feed.spice

.param load=10m

* SUPPLY AND ENABLE, EACH BEHIND ITS SOURCE IMPEDANCE
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1
ven ensrc 0 dc {vdd}
ren ensrc en 1k

* FEED UNDER THE CORE'S CURRENT
xfeed vdd en feed 0 vco_feed
iload feed 0 dc {load}

* SETTLED START
* The assist's timer has run out, so the header alone carries the load.
.ic v(xfeed.timer)={vdd} v(xfeed.assist_g)={vdd}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xfeed.head) v(feed)
tran 10p 20n 0 10p
wrdata feed_switch.txt v(vdd) v(xfeed.head) v(feed)
.endc
.end
