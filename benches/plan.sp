vigtank plan: this band and the next at tuning 0.6 V, where the band search holds the tuning line
.param code=0 step=0 vt=0.6 rest=0 ramp=2n
.include drivers.inc
.include settled.inc

* Trapezoidal: at a 5 ps step gear read the running core 0.11 to 0.16 % slow
* and trapezoidal 0.03 to 0.05 % (doc/runs/integration.txt).
.option method=trap reltol=1e-4 vntol=1n
.csparam code={code}

.control
set wr_singlescale
set wr_vecnames

* THIS BAND, THEN THE NEXT
save v(xvco.tp) v(xvco.tn)
tran 5p 30n 0 5p
wrdata this.txt v(xvco.tp) v(xvco.tn)

* The lowest band has no next one
if code < 7
  alterparam step=1
  reset
  save v(xvco.tp) v(xvco.tn)
  tran 5p 30n 0 5p
  wrdata next.txt v(xvco.tp) v(xvco.tn)
end
.endc
.end
