* Two coupled halves of 0.667 nH (k = 0.5) make 2.0 nH between tp and tn.
* The series resistors give Q = 10 at 2.44 GHz. The tap is ground.
.subckt vco_tank tp tn
l_p tp tap_p 0.667n
r_p tap_p 0 1.53
l_n tap_n tn 0.667n
r_n 0 tap_n 1.53
k_pn l_p l_n 0.5
.ends vco_tank
