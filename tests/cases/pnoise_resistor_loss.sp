pnoise case: a lone 300 ohm resistor across the tank nodes, probed as the loss deck probes the tank, at 300 K
.temp 26.85
r_tank tp tn 300
rdc_p tp 0 1g
rdc_n tn 0 1g
iprobe tn tp dc 0 ac 1
