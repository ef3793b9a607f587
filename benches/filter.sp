vigtank filter: admittance at the common-source node, averaged over instants of the running cycle
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

.param code=0 step=0 vt=0.6 rest=0
.include controls.inc

* SUPPLY
vsup vsrc 0 dc {vdd}
rsup vsrc vdd 0.1

* OSCILLATOR AND BUFFER
* The prescaler hangs off lo_p with no path to cs, and its dynamic latches keep
* the operating point from converging, so it is left out here.
xosc vdd vdd 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load
xruns tp tn lo_p lo_n 0 vco_runs

* STATE HOLDERS
* 1 H is open in the AC runs, so these sources set only the operating point
* of each instant. Switches keep them out of the transient, which starts
* from the running core's operating point.
vhold_p hold_p 0 dc 0
lhold_p hold_p held_p 1
shold_p held_p tp holding 0 holder
vhold_n hold_n 0 dc 0
lhold_n hold_n held_n 1
shold_n held_n tn holding 0 holder
vhold_cs hold_cs 0 dc {vdd}
lhold_cs hold_cs held_cs 1
shold_cs held_cs cs holding 0 holder
vholding holding 0 dc 0
.model holder sw vt=0.5 vh=0 ron=1m roff=1e13

* TEST CURRENT INTO CS
iprobe 0 probe dc 0 ac 1
vmeter probe cs dc 0

* SETTLED START
* From the operating point with the slow nodes held at their running values,
* then a 1 pC kick.
.ic v(vdd)={vdd} v(vtune)={vt}
.ic v(gate0)={b0*vdd} v(gate1)={b1*vdd} v(gate2)={b2*vdd}
.ic v(bias0)={(1-b0)*vdd} v(bias1)={(1-b1)*vdd} v(bias2)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit0_sw_p)={(1-b0)*vdd} v(xosc.xcore.xbit0_sw_n)={(1-b0)*vdd}
.ic v(xosc.xcore.xbit1a_sw_p)={(1-b1)*vdd} v(xosc.xcore.xbit1a_sw_n)={(1-b1)*vdd}
.ic v(xosc.xcore.xbit1b_sw_p)={(1-b1)*vdd} v(xosc.xcore.xbit1b_sw_n)={(1-b1)*vdd}
.ic v(xosc.xcore.xbit2a_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2a_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2b_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2b_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2c_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2c_sw_n)={(1-b2)*vdd}
.ic v(xosc.xcore.xbit2d_sw_p)={(1-b2)*vdd} v(xosc.xcore.xbit2d_sw_n)={(1-b2)*vdd}
.ic v(xosc.xsupply.xfeed.timer)={vdd} v(xosc.xsupply.xfeed.assist_g)={vdd}
ikick tn tp pwl(0 0 20p 10m 120p 10m 140p 0)
.option rshunt=1e12
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(cs) v(vdd) i(vmeter) i(l.xosc.xsupply.xfilter.l_f)

* RUNNING CORE
tran 5p 30n 0 5p
wrdata running.txt v(tp) v(tn) v(cs) v(vdd)
meas tran top_p max v(tp) from=10n to=30n
meas tran bottom_p min v(tp) from=10n to=30n
meas tran mean_p avg v(tp) from=10n to=30n
meas tran top_n max v(tn) from=10n to=30n
meas tran bottom_n min v(tn) from=10n to=30n
meas tran mean_n avg v(tn) from=10n to=30n
meas tran mean_cs avg v(cs) from=10n to=30n

* INSTANTS OF THE CYCLE
* tp and tn follow +-A cos(theta) about their means with cs at its running
* mean. Eight instants spread evenly over half a cycle, because the other half
* repeats it with tp and tn exchanged. Values cross between plots as shell
* variables, because each analysis starts a plot of its own.
let amp_p = (top_p - bottom_p)/2
let amp_n = (top_n - bottom_n)/2
set amp_p = "$&amp_p"
set amp_n = "$&amp_n"
set mean_p = "$&mean_p"
set mean_n = "$&mean_n"
set mean_cs = "$&mean_cs"
alter vhold_cs dc = $mean_cs
alter vholding dc = 1
setplot const
let count = 8
let k = 0
while k < count
  let theta = (k + 0.5)*pi/count
  let held_p = $mean_p + $amp_p*cos(theta)
  let held_n = $mean_n - $amp_n*cos(theta)
  alter vhold_p dc = $&held_p
  alter vhold_n dc = $&held_n
  op
  let op_p = v(tp)
  let op_n = v(tn)
  let op_cs = v(cs)
  let op_vdd = v(vdd)
  set op_p = "$&op_p"
  set op_n = "$&op_n"
  set op_cs = "$&op_cs"
  set op_vdd = "$&op_vdd"
  let lf_h = @l.xosc.xsupply.xfilter.l_f[inductance]
  let rf_ohm = @r.xosc.xsupply.xfilter.r_f[resistance]
  set lf_h = "$&lf_h"
  set rf_ohm = "$&rf_ohm"
  ac lin 361 1g 10g
  let vcs_re = real(v(cs))
  let vcs_im = imag(v(cs))
  let ics_re = real(i(vmeter))
  let ics_im = imag(i(vmeter))
  let ilf_re = real(i(l.xosc.xsupply.xfilter.l_f))
  let ilf_im = imag(i(l.xosc.xsupply.xfilter.l_f))
  let theta_rad = const.theta + 0*vcs_re
  let instants = const.count + 0*vcs_re
  let tp_v = $op_p + 0*vcs_re
  let tn_v = $op_n + 0*vcs_re
  let cs_v = $op_cs + 0*vcs_re
  let vdd_v = $op_vdd + 0*vcs_re
  let lf_h = $lf_h + 0*vcs_re
  let rf_ohm = $rf_ohm + 0*vcs_re
  set file = instant_{$&const.k}.txt
  wrdata $file vcs_re vcs_im ics_re ics_im ilf_re ilf_im theta_rad instants tp_v tn_v cs_v vdd_v lf_h rf_ohm
  setplot const
  let k = k + 1
end
.endc
.end
