vco_prescaler front end: the limiter and the first divider stage at 3.2 GHz, loaded by the second stage
.include ../build/netlist/vco_limiter.spice
.include ../build/netlist/tspc_div2.spice

.param fin=3.2g amp=0.4

* SUPPLY
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1

* BUFFER DRIVE
* lo_p swings amp below the supply behind about 250 ohm, the buffer's
* output against the mixer model.
vdrive drive 0 dc {vdd} sin({vdd - amp} {amp} {fin})
rdrive drive in 250

* LIMITER, FIRST STAGE AND ITS LOAD
xlimiter in clock 0 vdd 0 vco_limiter
xstage clock half halfb vdd vdd 0 tspc_div2
xload half quarter quarterb vdd vdd 0 tspc_div2

* SETTLED START
* Each stage's qb starts high, the state that power-down leaves, which
* defines its other nodes. The limiter's bias comes from the operating point.
.option rshunt=1e12
.ic v(halfb)={vdd} v(quarterb)={vdd}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(in) v(clock) v(half) i(vsup)
tran 1p 10n 0 1p
wrdata divider_stage.txt v(in) v(clock) v(half) i(vsup)
.endc
.end
