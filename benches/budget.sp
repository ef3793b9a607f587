vigtank budget: supply of each block in steady oscillation, each block on its own supply
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/vco_prescaler.spice
.include ../spice/mixer_load.spice

.param code=0 step=0 vt=0.6 rest=1
.include controls.inc

* SUPPLIES, 10 NS RAMPS
vcore core_src 0 dc {vdd} pwl(0 0 10n {vdd})
rcore core_src vdd_core 0.1
vbuf buf_src 0 dc {vdd} pwl(0 0 10n {vdd})
rbuf buf_src vdd_buf 0.1
vpre pre_src 0 dc {vdd} pwl(0 0 10n {vdd})
rpre pre_src vdd_pre 0.1

* VCO, AS IN ITS TOP LEVEL BUT SPLIT AT THE SUPPLY
xosc vdd_core vdd_core 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd_buf vdd_buf 0 vco_buffer
xmix lo_p lo_n vdd_buf mixer_load
xpre lo_p div16 vdd_pre vdd_pre 0 vco_prescaler
xdivload div16 0 cparasitic c=20f

.ic v(tp)=0.5m v(tn)=-0.5m
.option method=gear reltol=1e-4 vntol=1n

.control
save v(tp) v(tn) v(core_src) i(vcore) i(vbuf) i(vpre)
tran 5p 80n 0 5p uic
let core_w = -i(vcore)*v(core_src)
let buffer_w = -i(vbuf)*v(core_src)
let prescaler_w = -i(vpre)*v(core_src)
let vdiff = v(tp)-v(tn)
meas tran core_avg avg core_w from=60n to=80n
meas tran buffer_avg avg buffer_w from=60n to=80n
meas tran prescaler_avg avg prescaler_w from=60n to=80n
meas tran swing_max max vdiff from=60n to=80n
meas tran swing_min min vdiff from=60n to=80n
let core_mw = core_avg*1e3
let buffer_mw = buffer_avg*1e3
let prescaler_mw = prescaler_avg*1e3
let total_mw = core_mw+buffer_mw+prescaler_mw
let amp_mv = (swing_max-swing_min)*500
print core_mw buffer_mw prescaler_mw total_mw amp_mv
.endc
.end
