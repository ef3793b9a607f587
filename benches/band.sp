vigtank band: both tuning ends of one band code and the next band's top
.param code=0 step=0 vt=0.2 rest=0 ramp=2n
.include drivers.inc
.include settled.inc

* Trapezoidal: at a 5 ps step gear read the running core 0.11 to 0.16 % slow
* and trapezoidal 0.03 to 0.05 % (doc/runs/integration.txt).
.option method=trap reltol=1e-4 vntol=1n
.csparam code={code}

.control
set wr_singlescale
set wr_vecnames

* THIS BAND AT 0.2 V AND 1.0 V, NEXT BAND AT 0.2 V
save v(xvco.tp) v(xvco.tn) v(lo_p) v(lo_n) v(div16) v(vtune) i(vsup)
tran 5p 30n 0 5p
wrdata top.txt v(xvco.tp) v(xvco.tn) v(lo_p) v(lo_n) v(div16) v(vtune) i(vsup)

alterparam vt=1.0
reset
save v(xvco.tp) v(xvco.tn) v(lo_p) v(lo_n) v(div16) v(vtune) i(vsup)
tran 5p 30n 0 5p
wrdata bottom.txt v(xvco.tp) v(xvco.tn) v(lo_p) v(lo_n) v(div16) v(vtune) i(vsup)

* The lowest band has no next one
if code < 7
  alterparam vt=0.2
  alterparam step=1
  reset
  save v(xvco.tp) v(xvco.tn) v(div16) i(vsup)
  tran 5p 30n 0 5p
  wrdata next.txt v(xvco.tp) v(xvco.tn) v(div16) i(vsup)
end
.endc
.end
