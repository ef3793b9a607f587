vigtank ratings: device voltages and junctions over an assisted start-up, a bank bit change and a short power-down
.include ../spice/vco.spice
.include ../spice/mixer_load.spice

.param code=0 step=0 vt=0.6
.param tswitch=60n
.param toff=180n ton=200n
.param band={min(code+step, 7)}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* SUPPLY, 10 NS RAMP
vsup vsrc 0 dc {vdd} pwl(0 0 10n {vdd})
rsup vsrc vdd 0.1

* TUNING DRIVER
vtun vtsrc 0 dc {vt} pwl(0 0 10n {vt})
rtun vtsrc vtune 200

* BAND CODE, FROM LOGIC OUTPUTS
* Bit 2 changes at tswitch as the band search orders it. Turning off, its bias
* goes to vdd first and its gate falls 100 ns later; turning on, its gate rises
* first and its bias falls one reference cycle later.
vg0 g0src 0 dc {b0*vdd} pwl(0 0 10n {b0*vdd})
vg1 g1src 0 dc {b1*vdd} pwl(0 0 10n {b1*vdd})
vg2 g2src 0 dc {b2*vdd} pwl(0 0 10n {b2*vdd} {tswitch+b2*100n} {b2*vdd} {tswitch+b2*100n+0.2n} {(1-b2)*vdd})
vb0 b0src 0 dc {(1-b0)*vdd} pwl(0 0 10n {(1-b0)*vdd})
vb1 b1src 0 dc {(1-b1)*vdd} pwl(0 0 10n {(1-b1)*vdd})
vb2 b2src 0 dc {(1-b2)*vdd} pwl(0 0 10n {(1-b2)*vdd} {tswitch+(1-b2)*31.25n} {(1-b2)*vdd} {tswitch+(1-b2)*31.25n+0.2n} {b2*vdd})
rg0 g0src gate0 1k
rg1 g1src gate1 1k
rg2 g2src gate2 1k
rb0 b0src bias0 1k
rb1 b1src bias1 1k
rb2 b2src bias2 1k

* ENABLE, FROM LOGIC OUTPUT
* en follows the supply up, so the assist acts on the ramp. Once the bit
* change is over it falls for 20 ns, which re-arms the timer, and the
* restart is assisted again.
ven ensrc 0 dc {vdd} pwl(0 0 10n {vdd} {toff} {vdd} {toff+0.1n} 0 {ton} 0 {ton+0.1n} {vdd})
ren ensrc en 1k

xvco vdd 0 en vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 vco
xmix lo_p lo_n vdd mixer_load
xdivload div16 0 cparasitic c=20f


.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m
.option method=gear reltol=1e-4 vntol=1n

.control
save all
tran 5p 250n 0 5p uic
write ratings.raw
.endc
.end
