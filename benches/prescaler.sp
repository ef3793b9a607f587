vco_prescaler block testbench

.include ../spice/vco_prescaler.spice

.param fin=3.2g
.param amp=0.4
.param tfull=20n
.param tsettle={tfull + 5n}
.param tstop={tsettle + 7*16/fin}

* SUPPLY
vsupply vdd 0 pwl(0 0 10n {vdd})
vground vss 0 0

* BUFFER DRIVE
* The drive rides on its own copy of the supply ramp, so its current stays out of the prescaler power.
* It sits amp below the supply, as lo_p does, and its envelope grows by e every 2 ns up to tfull, as
* the core's does at start-up. The limiter then passes runt and narrow clock pulses, which stress the
* first divider stage harder than steady clocks do.
vdrive_ref dref 0 pwl(0 0 10n {vdd})
bdrive drive 0 v = v(dref) + {amp}*min(1, exp((time - {tfull})/2n))*(sin(2*pi*{fin}*time) - 1)
rdrive drive in 250

xdut in out vdd vdd vss vco_prescaler
xload out vss cparasitic C=20f

* PARAMETERS FOR THE CONTROL BLOCK
.csparam fin={fin}
.csparam supply={vdd}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.csparam tstep={0.05/fin}

.control
save all
tran 1p $&tstop 0 $&tstep
write prescaler.raw

* OUTPUT FREQUENCY
let half = supply/2
meas tran t_first when v(out)=$&half rise=1 td=$&tsettle
meas tran t_last when v(out)=$&half rise=5 td=$&tsettle
let div_ratio = fin*(t_last - t_first)/4
let fout_mhz = 4e-6/(t_last - t_first)

* POWER AFTER SETTLING
* Four output periods exactly when the ratio is 16, which div_ratio checks.
let t_end = tsettle + 64/fin
meas tran i_avg avg i(vsupply) from=$&tsettle to=$&t_end
let power_mw = -i_avg*supply*1e3
print div_ratio fout_mhz power_mw
.endc
.end
