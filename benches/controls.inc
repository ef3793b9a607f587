.param band={min(code+step, 7)}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* TUNING DRIVER
* With rest=1 the controls rise with the supply from 0 V, as in a start from
* rest; with rest=0 they hold their levels from t = 0, for a settled start.
vtun vtsrc 0 dc {vt} pwl(0 {(1-rest)*vt} 10n {vt})
rtun vtsrc vtune 200

* BAND CODE, FROM LOGIC OUTPUTS
vg0 g0src 0 dc {b0*vdd} pwl(0 {(1-rest)*b0*vdd} 10n {b0*vdd})
vg1 g1src 0 dc {b1*vdd} pwl(0 {(1-rest)*b1*vdd} 10n {b1*vdd})
vg2 g2src 0 dc {b2*vdd} pwl(0 {(1-rest)*b2*vdd} 10n {b2*vdd})
vb0 b0src 0 dc {(1-b0)*vdd} pwl(0 {(1-rest)*(1-b0)*vdd} 10n {(1-b0)*vdd})
vb1 b1src 0 dc {(1-b1)*vdd} pwl(0 {(1-rest)*(1-b1)*vdd} 10n {(1-b1)*vdd})
vb2 b2src 0 dc {(1-b2)*vdd} pwl(0 {(1-rest)*(1-b2)*vdd} 10n {(1-b2)*vdd})
rg0 g0src gate0 1k
rg1 g1src gate1 1k
rg2 g2src gate2 1k
rb0 b0src bias0 1k
rb1 b1src bias1 1k
rb2 b2src bias2 1k
