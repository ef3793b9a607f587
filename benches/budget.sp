vigtank budget: supply of each block in steady oscillation, each block on its own supply
.include ../spice/vco_oscillator.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/vco_prescaler.spice
.include ../spice/mixer_load.spice

.param code=0 vt=0.6
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* SUPPLIES, 10 NS RAMPS
vcore core_src 0 dc {vdd} pwl(0 0 10n {vdd})
rcore core_src vdd_core 0.1
vbuf buf_src 0 dc {vdd} pwl(0 0 10n {vdd})
rbuf buf_src vdd_buf 0.1
vpre pre_src 0 dc {vdd} pwl(0 0 10n {vdd})
rpre pre_src vdd_pre 0.1

* TUNING AND BAND CODE, AS IN BAND
vtun vtsrc 0 dc {vt} pwl(0 0 10n {vt})
rtun vtsrc vtune 200
vg0 g0src 0 dc {b0*vdd} pwl(0 0 10n {b0*vdd})
vg1 g1src 0 dc {b1*vdd} pwl(0 0 10n {b1*vdd})
vg2 g2src 0 dc {b2*vdd} pwl(0 0 10n {b2*vdd})
vb0 b0src 0 dc {(1-b0)*vdd} pwl(0 0 10n {(1-b0)*vdd})
vb1 b1src 0 dc {(1-b1)*vdd} pwl(0 0 10n {(1-b1)*vdd})
vb2 b2src 0 dc {(1-b2)*vdd} pwl(0 0 10n {(1-b2)*vdd})
rg0 g0src gate0 1k
rg1 g1src gate1 1k
rg2 g2src gate2 1k
rb0 b0src bias0 1k
rb1 b1src bias1 1k
rb2 b2src bias2 1k

* VCO, AS IN ITS TOP LEVEL BUT SPLIT AT THE SUPPLY
xosc vdd_core 0 tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vco_oscillator
xbuf tp tn lo_p lo_n vdd_buf 0 vco_buffer
xmix lo_p lo_n vdd_buf mixer_load
xpre lo_p div16 vdd_pre 0 vco_prescaler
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
