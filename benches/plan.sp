vigtank plan: this band and the next at tuning 0.6 V, where the band search holds the tuning line
.include ../spice/vco.spice
.include ../spice/mixer_load.spice

.param code=0 step=0 vt=0.6
.include controls.inc

* SUPPLY, 2 NS RAMP
* Only the settled frequency is read here, so the supply rises fast and the
* tank starts from 0.6 V differential, which shortens the run.
vsup vsrc 0 dc {vdd} pwl(0 0 2n {vdd})
rsup vsrc vdd 0.1

* VCO AND ITS LOADS
xvco vdd 0 vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 vco
xmix lo_p lo_n vdd mixer_load
xdivload div16 0 cparasitic c=20f

.ic v(xvco.tp)=0.3 v(xvco.tn)=-0.3
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames

* THIS BAND, THEN THE NEXT
save v(xvco.tp) v(xvco.tn)
tran 5p 60n 0 5p uic
wrdata this.txt v(xvco.tp) v(xvco.tn)

alterparam step=1
reset
save v(xvco.tp) v(xvco.tn)
tran 5p 60n 0 5p uic
wrdata next.txt v(xvco.tp) v(xvco.tn)
.endc
.end
