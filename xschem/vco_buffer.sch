v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open-drain LO buffer, AC-coupled sg13_lv NMOS pair under sg13_lv cascodes} -120 -260 0 0 0.3 0.3 {}
T {lo_p is driven from tn, so lo_p is in phase with tp} -120 -220 0 0 0.2 0.2 {}
T {14 x 14 um MIM, about 300 fF. Against about
75 fF of large-signal gate load it passes 0.8
of the tank swing, and each tank node sees
about 65 fF.} -140 80 0 0 0.2 0.2 {}
T {48/0.13 (ng 8, 6 um fingers). L = 0.13 um for
the most current per fF of gate. The width
gives 0.4 V peak at each output into the
mixer model at ss_hot for 0.45 V of tank
swing, for 2.65 mA at tt with 0.7 V of swing.} 200 80 0 0 0.2 0.2 {}
T {24/0.13 (ng 4) cascodes, gates at vdd. They hold
the input drains below vdd less one threshold,
so an input gate pulled below ground while the
bias settles stays inside the lv rating. lv, not
hv, because an hv threshold leaves no headroom
at 1.14 V. A wider cascode adds current
but no output.} 500 80 0 0 0.2 0.2 {}
T {10 kohm gate feeds (0.5 x 3 um). With the MIM
they give a time constant near 3 ns, and the
input stays near 6 kohm.} 880 80 0 0 0.2 0.2 {}
T {13 kohm feed (0.5 x 4 um) into 12/0.13 (ng 2,
two of the input's fingers), a 1:4 mirror near
55 uA and 0.47 V at tt. The feed current sets
how fast both MIMs charge after the ramp.} 1180 80 0 0 0.2 0.2 {}
T {8/0.13 (ng 2) header on the 13 kohm feed,
gate at en_b. 15 mV drop at ss_hot, which
lowers the bias by about 1 mV, and 25 nA
of leakage when off at ff_hot. It conducts
only once vdd passes its threshold, so after
a supply ramp the bias settles up to 1.3 ns
later (ss_hot).} 2260 60 0 0 0.2 0.2 {}
T {1/0.13 pulls bias, and through the 10 kohm
feeds both input gates, to vss while en is low.
The gates themselves get no switch, so their
capacitance is unchanged.} 2260 220 0 0 0.2 0.2 {}
T {Local inverter, so the switches see vdd
levels whatever drives en. The 2 um NMOS
takes en_b low early in a supply ramp, where
coupling from vdd held the header off for
another 0.4 ns at ss_hot.} 2260 340 0 0 0.2 0.2 {}
C {iopin.sym} -100 -180 0 0 {name=p1 lab=tp}
C {iopin.sym} -100 -150 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 -120 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -100 -90 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -100 -210 0 0 {name=p55 lab=en}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -30 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 lab=tn}
C {lab_pin.sym} 0 30 0 0 {name=p8 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=p9 lab=tp}
C {lab_pin.sym} 100 30 0 0 {name=p10 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M1 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 270 -30 0 0 {name=p11 lab=x_p}
C {lab_pin.sym} 230 0 0 0 {name=p12 lab=gate_p}
C {lab_pin.sym} 270 30 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 420 -30 0 0 {name=p15 lab=x_n}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 570 -30 0 0 {name=p19 lab=lo_p}
C {lab_pin.sym} 530 0 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 570 30 0 0 {name=p21 lab=x_p}
C {lab_pin.sym} 570 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 720 -30 0 0 {name=p23 lab=lo_n}
C {lab_pin.sym} 680 0 0 0 {name=p24 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=p25 lab=x_n}
C {lab_pin.sym} 720 0 0 1 {name=p26 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R1 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p27 lab=gate_p}
C {lab_pin.sym} 900 30 0 0 {name=p28 lab=bias}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p29 lab=gate_n}
C {lab_pin.sym} 1000 30 0 0 {name=p30 lab=bias}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p31 lab=bias_head}
C {lab_pin.sym} 1200 30 0 0 {name=p32 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=M5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 1340 -30 0 0 {name=p33 lab=bias}
C {lab_pin.sym} 1300 0 0 0 {name=p34 lab=bias}
C {lab_pin.sym} 1340 30 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 2320 -30 0 0 {name=p56 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=p57 lab=en_b}
C {lab_pin.sym} 2320 30 0 0 {name=p58 lab=bias_head}
C {lab_pin.sym} 2320 0 0 1 {name=p59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2460 -30 0 0 {name=p60 lab=bias}
C {lab_pin.sym} 2420 0 0 0 {name=p61 lab=en_b}
C {lab_pin.sym} 2460 30 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 2460 0 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -80 0 0 {name=p64 lab=vdd}
C {lab_pin.sym} 2580 -50 0 0 {name=p65 lab=en}
C {lab_pin.sym} 2620 -20 0 0 {name=p66 lab=en_b}
C {lab_pin.sym} 2620 -50 0 1 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 50 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 20 0 0 {name=p68 lab=en_b}
C {lab_pin.sym} 2580 50 0 0 {name=p69 lab=en}
C {lab_pin.sym} 2620 80 0 0 {name=p70 lab=vss}
C {lab_pin.sym} 2620 50 0 1 {name=p71 lab=vss}
