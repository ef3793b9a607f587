* core_cell, extracted by Magic
.subckt core_cell tp tn cs vss
X0 tn tp cs cs sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 cs tp tn cs sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 tn tp cs cs sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 cs tp tn cs sg13_hv_pmos as=1.7p ps=10.68u ad=0.95p pd=5.38u w=5u l=0.5u pre_layout=0
X4 tp tn cs cs sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X5 tp tn cs cs sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0 m=3
X6 tp tn cs cs sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=10u l=0.5u pre_layout=0
X10 tn tp cs cs sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X7 sw_p gate sw_n vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X8 tp sw_p cap_cmim l=11.2u w=11.2u
X9 sw_p bias vss rhigh l=12u w=0.5u
Cw0 tp vss 12.5f
Cw1 tn vss 1.25e-14
Rfloat0 net_4 0 1e15
.ends core_cell
