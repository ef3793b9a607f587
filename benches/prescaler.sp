vco_prescaler block testbench

.include ../spice/vco_prescaler.spice

.param fin=2.44g
.param amp=0.5
.param tsettle=20n
.param tstop={tsettle + 7*16/fin}

* SUPPLY
vsupply vdd 0 pwl(0 0 10n {vdd})
vground vss 0 0

* BUFFER DRIVE
* The sine rides on its own copy of the supply ramp, so the drive current stays out of the prescaler power.
vdrive_ref dref 0 pwl(0 0 10n {vdd})
vdrive drive dref sin({-amp} {amp} {fin})
rdrive drive in 250

xdut in out vdd vss vco_prescaler
xload out vss cparasitic C=20f

.save v(out) v(vdd) v(xdut.xlimiter.gate) i(vsupply)
.tran 1p {tstop} 0 {0.05/fin}

* OUTPUT FREQUENCY
.meas tran t_first when v(out)={vdd/2} rise=1 td={tsettle}
.meas tran t_last when v(out)={vdd/2} rise=5 td={tsettle}
.meas tran div_ratio param='fin*(t_last-t_first)/4'
.meas tran fout_mhz param='4e-6/(t_last-t_first)'

* POWER AFTER SETTLING
* Four output periods exactly when the ratio is 16, which div_ratio checks.
.meas tran i_avg avg i(vsupply) from={tsettle} to={tsettle + 64/fin}
.meas tran power_mw param='-i_avg*vdd*1e3'

* LIMITER GATE SWING
.meas tran gate_high max v(xdut.xlimiter.gate)
.meas tran gate_below_vdd max par('v(vdd)-v(xdut.xlimiter.gate)')
.meas tran lv_gate_max_v param='max(gate_high, gate_below_vdd)'

.end
