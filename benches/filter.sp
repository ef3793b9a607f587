vigtank filter: admittance at the common-source node, averaged over instants of the running cycle
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/mixer_load.spice

.param code=0 step=0 vt=0.6
.include controls.inc

* SUPPLY, 10 NS RAMP
vsup vsrc 0 dc {vdd} pwl(0 0 10n {vdd})
rsup vsrc vdd 0.1

* OSCILLATOR AND BUFFER
* The prescaler hangs off lo_p with no path to cs, and its dynamic latches keep
* the operating point from converging, so it is left out here.
xosc vdd vdd 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load

* STATE HOLDERS
* 1 H passes under 30 nA in the transient and is open in the AC runs, so
* these sources set only the operating point of each instant.
vhold_p hold_p 0 dc 0
lhold_p hold_p tp 1
vhold_n hold_n 0 dc 0
lhold_n hold_n tn 1
vhold_cs hold_cs 0 dc {vdd}
lhold_cs hold_cs cs 1

* TEST CURRENT INTO CS
iprobe 0 probe dc 0 ac 1
vmeter probe cs dc 0

.ic v(tp)=0.5m v(tn)=-0.5m
.option method=gear reltol=1e-4 vntol=1n

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(cs) v(vdd) i(vmeter) i(l.xosc.xsupply.xfilter.l_f)

* RUNNING CORE
tran 5p 80n 0 5p uic
wrdata running.txt v(tp) v(tn) v(cs) v(vdd)
meas tran top_p max v(tp) from=60n to=80n
meas tran bottom_p min v(tp) from=60n to=80n
meas tran mean_p avg v(tp) from=60n to=80n
meas tran top_n max v(tn) from=60n to=80n
meas tran bottom_n min v(tn) from=60n to=80n
meas tran mean_n avg v(tn) from=60n to=80n
meas tran mean_cs avg v(cs) from=60n to=80n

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
