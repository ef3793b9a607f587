vigtank loopgain: small-signal loop gain of the pair, broken at its gates, at the operating point, pair, varactors and bank from their schematics without wiring
.include ../build/netlist/vco_varactor.spice
.include ../build/netlist/vco_bankbit.spice
.include ../build/netlist/vco_buffer.spice
.include ../spice/vco_tank.spice
.include ../spice/vco_filter.spice
.include ../build/netlist/vco_feed.spice
.include ../spice/mixer_load.spice
.include ../spice/vco_runs.spice

.param code=7 vt=0.6
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

vsup vdd 0 {vdd}
vtun vtune 0 {vt}
vg0 gate0 0 {b0*vdd}
vg1 gate1 0 {b1*vdd}
vg2 gate2 0 {b2*vdd}
vb0 bias0 0 {(1-b0)*vdd}
vb1 bias1 0 {(1-b1)*vdd}
vb2 bias2 0 {(1-b2)*vdd}

* TANK, FILTER AND FEED AS IN VCO
xtank tp tn vco_tank
xfilter feed cs vco_filter
xfeed vdd vdd feed 0 vco_feed

* PAIR AS IN VCO_PAIR, ITS GATES DRIVEN
* The loop is opened at the gates. A copy of the pair with its drains and
* sources on cs keeps the gate load on the tank.
xdrive_p tp drive_p cs cs sg13_hv_pmos w=10u l=0.5u ng=2 m=96 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xdrive_n tn drive_n cs cs sg13_hv_pmos w=10u l=0.5u ng=2 m=96 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xload_p cs tn cs cs sg13_hv_pmos w=10u l=0.5u ng=2 m=96 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xload_n cs tp cs cs sg13_hv_pmos w=10u l=0.5u ng=2 m=96 as=3.4p ad=1.9p ps=21.4u pd=10.8u
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5

* REST OF THE CORE AND ITS LOADS
xvar tp tn vtune vco_varactor
xbit0 tp tn gate0 bias0 0 vco_bankbit
xbit1a tp tn gate1 bias1 0 vco_bankbit
xbit1b tp tn gate1 bias1 0 vco_bankbit
xbit2a tp tn gate2 bias2 0 vco_bankbit
xbit2b tp tn gate2 bias2 0 vco_bankbit
xbit2c tp tn gate2 bias2 0 vco_bankbit
xbit2d tp tn gate2 bias2 0 vco_bankbit
xcbyp vtune 0 cap_cmim w=82u l=82u
xcfix_p tp 0 cap_cmim w=6u l=6u
xcfix_n tn 0 cap_cmim w=6u l=6u
xwell cs 0 ddnwpsub w=88.8u l=28.12u
xbuf tp tn lo_p lo_n vdd vdd 0 vco_buffer
xmix lo_p lo_n vdd mixer_load
xruns tp tn lo_p lo_n 0 vco_runs

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma
ac lin 1401 1.6g 3.0g
let loop = v(tn)-v(tp)
let phase = cph(loop)
let gain = mag(loop)
meas ac f0 when phase=0
meas ac loop_gain find gain at=f0
let f0_ghz = f0/1e9
print f0_ghz loop_gain
.endc
.end
