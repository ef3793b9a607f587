.subckt pair_cell tp tn cs
XM1 tp tn cs cs sg13_hv_pmos w=50u l=0.5u ng=10 m=16
+ as=11p ad=9.5p ps=64.4u pd=53.8u
XM2 tn tp cs cs sg13_hv_pmos w=50u l=0.5u ng=10 m=16 as=11p ad=9.5p ps=64.4u pd=53.8u ; crossed gates
XM3 mirror mirror cs cs sg13_hv_pmos w=5u l=0.5u
rmirror mirror 0 20k
XC1 tp tn cparasitic C=6f
.ends pair_cell

* tank side of the core
.SUBCKT Core_Cell TP TN CS vtune sel
Xpair tp tn cs pair_cell $ crossed pair
XVAR vtune tp vtune vtune sg13_hv_pmos w=20u l=0.5u
XSW sw_p sel
* switch between the MIM halves
+ sw_n 0 sg13_hv_nmos w=10u l=0.6u rfmode=1
*XOLD sw_p sel sw_n 0 sg13_hv_nmos w=20u l=0.6u
XCP tp sw_p cap_cmim w=10u l=10u
XCN tn sw_n cap_cmim w=10u l=10u
XR1 sw_p vdd gnd rhigh w=0.5u l=12u
XR2 sw_n vdd
+ gnd rhigh w=0.5u l=12u
xinv sense sw_p vdd gnd inv_cell ; sense inverter
.ENDS

.subckt inv_cell out in vdd vss params: w=1u
xmp out in vdd vdd sg13_lv_pmos w = {2*w} l = 0.13u
xmn out in vss vss sg13_lv_nmos w={w} l=0.13u
.ends
