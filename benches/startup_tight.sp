vigtank startup_tight: the startup bench with reltol and vntol ten times tighter
.param code=0 step=0 vt=0.6 ramp=10n rest=1
.include drivers.inc

* The seed is set at t = 0, before the supply ramp, and decays while the pair
* has no gain, so vntol is 0.1 nV to keep the few microvolts left resolved.
.if (rest == 1)
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m
.else
.include settled.inc
.endif
.option method=gear reltol=1e-5 vntol=0.1n

.control
set wr_singlescale
set wr_vecnames

* START FROM REST
save v(xvco.tp) v(xvco.tn)
tran 5p 60n 0 5p uic
wrdata startup.txt v(xvco.tp) v(xvco.tn)

* FINAL AMPLITUDE, from a settled run as in the startup bench
alterparam rest=0
reset
save v(xvco.tp) v(xvco.tn)
tran 5p 30n 0 5p
wrdata settled.txt v(xvco.tp) v(xvco.tn)
.endc
.end
