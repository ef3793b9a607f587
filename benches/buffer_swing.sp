vco_buffer swing: a current drive across the lumped tank into the buffer, loaded by the mixer model and the limiter
.include ../spice/vco_tank.spice
.include ../spice/mixer_load.spice
.include ../build/netlist/vco_buffer.spice
.include ../build/netlist/vco_limiter.spice

* The drive sees the tank's own impedance: the 2 nH tank of Q 10 tuned to
* 2.44 GHz by 4.2 pF a node, which stands for the core, with the buffer's
* input on it. 3.3 mA peak gives about 0.5 V a node, a little under the
* settled swing of the whole VCO at ss_hot.
.param idrive=3.3m

* SUPPLY AND ENABLE
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1
ren vdd en 1k

* TANK AND DRIVE
xtank tp tn vco_tank
ccore_p tp 0 4.2p
ccore_n tn 0 4.2p
idrive tp tn sin(0 {idrive} 2.44g)

* BUFFER AND ITS LOADS
xbuf tp tn lo_p lo_n en vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load
xlimiter lo_p clock 0 vdd 0 vco_limiter
cclock clock 0 3f

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(lo_p) v(lo_n) v(vdd) i(vsup)
tran 2p 20n 0 2p
wrdata buffer_swing.txt v(tp) v(tn) v(lo_p) v(lo_n) v(vdd) i(vsup)
.endc
.end
