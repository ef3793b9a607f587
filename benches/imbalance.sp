vigtank imbalance: amplitude of each tank node, band code 7 at 1.0 V, one mismatch sample
.param code=7 step=0 vt=1.0 rest=0 ramp=2n
.include drivers.inc
.include settled.inc

.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(xvco.tp) v(xvco.tn)
tran 5p 30n 0 5p
wrdata imbalance.txt v(xvco.tp) v(xvco.tn)
.endc
.end
