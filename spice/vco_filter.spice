* Second-harmonic filter: resonates with the pair's common-source node
* near 2f0. The series resistor gives Q = 8 at 4.88 GHz.
.subckt vco_filter vdd cs
l_f vdd mid 1.2n
r_f mid cs 4.6
.ends vco_filter
