* SETTLED START
* The deck starts from its operating point with the supply and controls at
* their levels, so each bank switch node sits at its bit's bias and the
* assist's timer has run out. A switch node left to charge from 0 V is pumped
* by its junctions and drains back through 33 kohm over some 30 ns, and the
* band falls with it. A 1 pC kick across the tank starts it, and the core
* swings settled within about 8 ns at ss_hot.
* The whole VCO's operating point converges with the slow nodes held here,
* and uic must not be used: it leaves the MIMs' inner nodes at 0 V. Holding
* the tank apart instead stops the operating point converging. 1 Tohm from
* every node gives the prescaler's dynamic nodes a DC path, which they lack,
* and costs picoamperes. With the divider's clock still, some node of each
* TSPC stage floats whichever state it holds, so its operating point is set by
* picoamperes and Newton wanders (a mismatch sample at tt failed every
* operating-point method). Each stage's qb starts high, the state that
* power-down leaves, which defines every other node of the stage; the divider
* clocks from the first cycles of the tank, long before the read window.
.option rshunt=1e12
.ic v(vdd)={vdd} v(vtune)={vt}
.ic v(gate0)={b0*vdd} v(gate1)={b1*vdd} v(gate2)={b2*vdd}
.ic v(bias0)={(1-b0)*vdd} v(bias1)={(1-b1)*vdd} v(bias2)={(1-b2)*vdd}
.ic v(xvco.xosc.xcore.xbit0_sw_p)={(1-b0)*vdd} v(xvco.xosc.xcore.xbit0_sw_n)={(1-b0)*vdd}
.ic v(xvco.xosc.xcore.xbit1a_sw_p)={(1-b1)*vdd} v(xvco.xosc.xcore.xbit1a_sw_n)={(1-b1)*vdd}
.ic v(xvco.xosc.xcore.xbit1b_sw_p)={(1-b1)*vdd} v(xvco.xosc.xcore.xbit1b_sw_n)={(1-b1)*vdd}
.ic v(xvco.xosc.xcore.xbit2a_sw_p)={(1-b2)*vdd} v(xvco.xosc.xcore.xbit2a_sw_n)={(1-b2)*vdd}
.ic v(xvco.xosc.xcore.xbit2b_sw_p)={(1-b2)*vdd} v(xvco.xosc.xcore.xbit2b_sw_n)={(1-b2)*vdd}
.ic v(xvco.xosc.xcore.xbit2c_sw_p)={(1-b2)*vdd} v(xvco.xosc.xcore.xbit2c_sw_n)={(1-b2)*vdd}
.ic v(xvco.xosc.xcore.xbit2d_sw_p)={(1-b2)*vdd} v(xvco.xosc.xcore.xbit2d_sw_n)={(1-b2)*vdd}
.ic v(xvco.xosc.xsupply.xfeed.timer)={vdd} v(xvco.xosc.xsupply.xfeed.assist_g)={vdd}
.ic v(xvco.xpre.div2b)={vdd} v(xvco.xpre.div4b)={vdd} v(xvco.xpre.div8b)={vdd} v(xvco.xpre.div16b)={vdd}
ikick xvco.tn xvco.tp pwl(0 0 20p 10m 120p 10m 140p 0)
