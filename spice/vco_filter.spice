.subckt vco_filter vdd cs lf=1.2n
* Averaged over the running cycle, the pair and the tank load cs with about
* 0.1 S at 2f0, so no Lf gives the node a sharp resonance there, and 0.3 nH
* leaves it inductive up to 10 GHz. 1.2 nH sits where the node's impedance
* at 2f0 levels off, within 4 % of that with 2 nH at every corner, with the
* feed's 20 pF bypass in series. At tt it cuts the pair's 2f0 current to
* 0.6 mA (code 0) and 1.3 mA (code 7), from 3.8 and 4.1 mA with cs tied to
* the feed.
l_f vdd mid {lf}
r_f mid cs {lf*2*3.14159*4.88e9/8}  ; Q 8 at 4.88 GHz
.ends vco_filter
