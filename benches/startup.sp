vigtank startup: t90 from the start of a 10 ns supply ramp, 1 mV differential seed
.param code=0 step=0 vt=0.6 ramp=10n rest=1
.include drivers.inc

* The seed is set at t = 0, before the supply ramp, and decays while the pair
* has no gain, so vntol is 1 nV to keep the few microvolts left resolved.
.if (rest == 1)
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m
.else
.include settled.inc
.endif
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames

* START FROM REST
save v(xvco.tp) v(xvco.tn)
tran 5p 60n 0 5p uic
wrdata startup.txt v(xvco.tp) v(xvco.tn)

* FINAL AMPLITUDE
* Taken from a short settled run with the timer run out, so the run from rest
* need not wait for the bank to drain.
alterparam rest=0
reset
save v(xvco.tp) v(xvco.tn)
tran 5p 30n 0 5p
wrdata settled.txt v(xvco.tp) v(xvco.tn)
.endc
.end
