vigtank wakeup: t90 from each rising edge of en, the second after 20 ns in power-down
.param code=0 step=0 vt=0.6 ramp=10n rest=1
.param wake=100n awake=130n off=20n after=50n edge=100p
.param stop={wake+awake+off+after}
.include ../spice/vco.spice
.include ../spice/mixer_load.spice
.include controls.inc
.csparam stop={stop}

* SUPPLY, RAMP FROM REST
vsup vsrc 0 dc {vdd} pwl(0 {(1-rest)*vdd} {ramp} {vdd})
rsup vsrc vdd 0.1

* ENABLE, FROM A LOGIC OUTPUT
* Low while the supply and the bank's bias settle, high, low for off, high
* again. The off bits' switch nodes charge through 33 kohm with about 22 ns at
* ss_cold, hence 100 ns before en rises. en stays high past the timer's 113 ns
* at ss_cold, so the second start only gets the assist if the timer re-arms.
* In the settled run (rest=0) en is high throughout.
.param low={(1-rest)*vdd}
ven ensrc 0 dc {vdd} pwl(0 {low} {wake} {low} {wake+edge} {vdd} {wake+awake} {vdd} {wake+awake+edge} {low}
+ {wake+awake+off} {low} {wake+awake+off+edge} {vdd})
ren ensrc en 1k

xvco vdd 0 en vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 vco
xmix lo_p lo_n vdd mixer_load
xdivload div16 0 cparasitic c=20f

.if (rest == 1)
* SEED AT EACH RISING EDGE
* About 1 mV across the tank's 2.2 pF, as the start-up's seed, because the
* tank is exactly balanced once the first seed has died away.
iseed xvco.tn xvco.tp pulse(0 22u {wake} 10p 10p 80p {awake+off})
.else
.include settled.inc
.endif
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames

* FROM REST, EN RISING TWICE
save v(xvco.tp) v(xvco.tn) v(en) v(xvco.xosc.xsupply.xfeed.assist_g)
tran 5p $&stop 0 5p uic
wrdata wakeup.txt v(xvco.tp) v(xvco.tn) v(en) v(xvco.xosc.xsupply.xfeed.assist_g)

* FINAL AMPLITUDE
alterparam rest=0
reset
save v(xvco.tp) v(xvco.tn)
tran 5p 30n 0 5p
wrdata settled.txt v(xvco.tp) v(xvco.tn)
.endc
.end
