pnoise case: a lone 300 ohm resistor across the held tank nodes, at 300 K
.temp 26.85
r_tank tp tn 300
.include ../../benches/pnoise_holders.inc
