v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open-drain LO buffer, AC-coupled hv NMOS pair near class B} -120 -260 0 0 0.3 0.3 {}
T {lo_p is driven from tn, so lo_p is in phase with tp} -120 -220 0 0 0.2 0.2 {}
T {19 x 19 um MIM, about 545 fF. It passes about 0.55 V
of the 0.7 V tank swing to a gate whose large-signal
load is near 130 fF. A smaller MIM needs more supply
current for the same output swing.} -140 80 0 0 0.2 0.2 {}
T {3 x 24/0.6 (ng 4, 6 um fingers), 72 um a side, for
0.4 V peak into 500 ohm and 180 fF at about 1.9 mA.
hv because gate to drain passes the lv rating during
start-up. L = 0.6 um keeps the 3.3 V rating.} 200 80 0 0 0.2 0.2 {}
T {11 kohm gate feeds (0.5 x 3.5 um). With the MIM and
the gate they set a time constant near 7 ns, so the bias
has settled before the core reaches full swing.} 560 80 0 0 0.2 0.2 {}
T {4.7 kohm feed into one output unit (24/0.6, same
6 um fingers): gates near 0.8 V and about 85 uA, enough
to charge both gates quickly, in a 3:1 mirror} 860 80 0 0 0.2 0.2 {}
T {Wire loads, estimated} 1200 -80 0 0 0.2 0.2 {}
C {iopin.sym} -100 -180 0 0 {name=p1 lab=tp}
C {iopin.sym} -100 -150 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 -120 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -100 -90 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -100 -60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 -30 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 lab=tn}
C {lab_pin.sym} 0 30 0 0 {name=p8 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=19e-6 l=19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=p9 lab=tp}
C {lab_pin.sym} 100 30 0 0 {name=p10 lab=gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M1 l=0.6u w=24u ng=4 m=3 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 270 -30 0 0 {name=p11 lab=lo_p}
C {lab_pin.sym} 230 0 0 0 {name=p12 lab=gate_p}
C {lab_pin.sym} 270 30 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 270 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.6u w=24u ng=4 m=3 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 420 -30 0 0 {name=p15 lab=lo_n}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=3.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p19 lab=gate_p}
C {lab_pin.sym} 600 30 0 0 {name=p20 lab=bias}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=R2 w=0.5e-6 l=3.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=p21 lab=gate_n}
C {lab_pin.sym} 700 30 0 0 {name=p22 lab=bias}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R3 w=0.5e-6 l=1.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=p24 lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=M3 l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 1040 -30 0 0 {name=p25 lab=bias}
C {lab_pin.sym} 1000 0 0 0 {name=p26 lab=bias}
C {lab_pin.sym} 1040 30 0 0 {name=p27 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=p28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p29 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=p30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=p31 lab=tn}
C {lab_pin.sym} 1280 30 0 0 {name=p32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 0 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=p33 lab=gate_p}
C {lab_pin.sym} 1360 30 0 0 {name=p34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 0 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=p35 lab=gate_n}
C {lab_pin.sym} 1440 30 0 0 {name=p36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 0 0 0 {name=C7 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p37 lab=lo_p}
C {lab_pin.sym} 1520 30 0 0 {name=p38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C8 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p39 lab=lo_n}
C {lab_pin.sym} 1600 30 0 0 {name=p40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=p41 lab=bias}
C {lab_pin.sym} 1680 30 0 0 {name=p42 lab=vss}
