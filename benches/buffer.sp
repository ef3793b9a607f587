vco_buffer testbench: 2.44 GHz tank drive into the mixer model
.include ../spice/mixer_load.spice
.include ../build/netlist/vco_buffer.spice

* Peak tank swing a node: 0.7 V at tt, down to 0.45 V at the slow corners
.param amp=0.7

* SUPPLY
Vdd vdd 0 PWL(0 0 10n {vdd})

* TANK DRIVE
* Sine sources through 20 ohm stand for the tank nodes. They start at 20 ns, about when the
* core reaches full swing after the supply ramp.
Vdrive_p drive_p 0 SIN(0 {amp} 2.44G 20n)
Vdrive_n drive_n 0 SIN(0 {-amp} 2.44G 20n)
Rdrive_p drive_p tp 20
Rdrive_n drive_n tn 20

* DEVICE AND LOADS
Xbuffer tp tn lo_p lo_n vdd vdd 0 vco_buffer
Xmixer lo_p lo_n vdd mixer_load
Xprescaler lo_p 0 cparasitic C=30f

.control
save all
tran 2p 135n
write buffer.raw
linearize

* SETTLED WINDOW
* linearize keeps the 2 ps step, so sample 62500 is 125 ns. The window holds 24 whole
* periods, so plain means over it give the fundamental.
let omega = 2*pi*2.44e9
let first = 62500
let last = first + 4917
let t_window = time[first,last]
let lo_p_window = v(lo_p)[first,last]
let lo_n_window = v(lo_n)[first,last]

* GATE BIAS AND ITS SETTLING
* The common mode of the two gates carries no drive signal, so it shows the bias alone
let gate_cm = (v(xbuffer.gate_p) + v(xbuffer.gate_n))/2
let bias_final = mean(gate_cm[first,last])
let bias_90 = 0.9*bias_final
meas tran t_bias_abs when gate_cm=$&bias_90 rise=1

* INPUT ADMITTANCE AT THE FUNDAMENTAL
let cosine = cos(omega*t_window)
let sine = sin(omega*t_window)
let vp_window = v(tp)[first,last]
let ip_window = -i(Vdrive_p)[first,last]
let vn_window = v(tn)[first,last]
let in_window = -i(Vdrive_n)[first,last]
let vpc = mean(vp_window*cosine)
let vps = mean(vp_window*sine)
let ipc = mean(ip_window*cosine)
let ips = mean(ip_window*sine)
let vnc = mean(vn_window*cosine)
let vns = mean(vn_window*sine)
let inc = mean(in_window*cosine)
let ins = mean(in_window*sine)
let g_p = (ipc*vpc + ips*vps)/(vpc^2 + vps^2)
let b_p = (ipc*vps - ips*vpc)/(vpc^2 + vps^2)
let g_n = (inc*vnc + ins*vns)/(vnc^2 + vns^2)
let b_n = (inc*vns - ins*vnc)/(vnc^2 + vns^2)

* FIGURES
* cin and rin give the worse of the two sides
let idd_ma = -1e3*mean(i(Vdd)[first,last])
let lo_p_peak_v = (vecmax(lo_p_window) - vecmin(lo_p_window))/2
let lo_n_peak_v = (vecmax(lo_n_window) - vecmin(lo_n_window))/2
let cin_ff = 1e15*max(b_p, b_n)/omega
let rin_kohm = 1e-3/max(g_p, g_n)
let bias_v = bias_final
let t_bias_ns = t_bias_abs*1e9 - 10
print idd_ma
print lo_p_peak_v
print lo_n_peak_v
print cin_ff
print rin_kohm
print bias_v
print t_bias_ns
.endc
.end
