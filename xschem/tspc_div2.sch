v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC toggle: qb feeds the data input, so every rising clk edge inverts it} -120 -260 0 0 0.3 0.3 {}
T {x follows qb inverted while clk is low} 0 -200 0 0 0.2 0.2 {}
T {y precharges while clk is low
and evaluates x while clk is high} 500 -220 0 0 0.2 0.2 {}
T {qb is dynamic while clk is low,
so the next stage is clocked from q} 1000 -220 0 0 0.2 0.2 {}
T {Switches at L = 0.13 um. One cell serves all four
stages, so it is sized for the first one
at 3.2 GHz and ss_cold. M1 and M2 (1 um)
recharge x through a two-PMOS stack
within half a clock period. M3 (0.5 um)
only pulls x low and loads qb lightly.} -120 180 0 0 0.2 0.2 {}
T {M5 and M6 (1 um) discharge y within
half a period. M4 (1 um) only
precharges y while clk is low.} 500 180 0 0 0.2 0.2 {}
T {M7 at 1.5 um against the M8 and M9
stack (1 um each) gives qb equal rising
and falling edges, 35 ps at tt and
42 ps at ss_cold (20 to 80 %).} 1000 180 0 0 0.2 0.2 {}
T {M10 and M11 (1 and 0.5 um) drive the
next stage's four 1 um clock gates
and their wire.} 1460 180 0 0 0.2 0.2 {}
T {M12 and M13 are MOS capacitors of about 4.5 and 3.5 fF
on the stacked nodes. When the clock and x fall together,
or clk and qb rise together, the two gates inject their
charge into a node of about 2 fF, which then reached
0.39 V beyond the rail at ss_cold. The gates of both
stay inverted while the node sits near its resting rail.} 500 380 0 0 0.2 0.2 {}
T {M14 (0.3/0.13) holds qb at vdd while en is
low and the clock is held low. x then sits low,
y high, q low and the next stage's clock low,
so every switching gate is at a rail. stack1
and stack2 are left between off devices, which
is harmless because they drive only the MOS
capacitors. M14 only has to hold qb against
leakage, so it is kept small, and its drain
adds well under 1 fF to qb.} 1760 180 0 0 0.2 0.2 {}
C {iopin.sym} -100 -140 0 0 {name=p1 lab=clk}
C {iopin.sym} -100 -110 0 0 {name=p2 lab=q}
C {iopin.sym} -100 -80 0 0 {name=p3 lab=qb}
C {iopin.sym} -100 -170 0 0 {name=p66 lab=en}
C {iopin.sym} -100 -50 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 60 -130 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=p7 lab=qb}
C {lab_pin.sym} 60 -70 0 0 {name=p8 lab=stack1}
C {lab_pin.sym} 60 -100 0 1 {name=p9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 60 -30 0 0 {name=p10 lab=stack1}
C {lab_pin.sym} 20 0 0 0 {name=p11 lab=clk}
C {lab_pin.sym} 60 30 0 0 {name=p12 lab=x}
C {lab_pin.sym} 60 0 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 60 70 0 0 {name=p14 lab=x}
C {lab_pin.sym} 20 100 0 0 {name=p15 lab=qb}
C {lab_pin.sym} 60 130 0 0 {name=p16 lab=vss}
C {lab_pin.sym} 60 100 0 1 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 -130 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=p19 lab=clk}
C {lab_pin.sym} 560 -70 0 0 {name=p20 lab=y}
C {lab_pin.sym} 560 -100 0 1 {name=p21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 -30 0 0 {name=p22 lab=y}
C {lab_pin.sym} 520 0 0 0 {name=p23 lab=x}
C {lab_pin.sym} 560 30 0 0 {name=p24 lab=stack2}
C {lab_pin.sym} 560 0 0 1 {name=p25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 70 0 0 {name=p26 lab=stack2}
C {lab_pin.sym} 520 100 0 0 {name=p27 lab=clk}
C {lab_pin.sym} 560 130 0 0 {name=p28 lab=vss}
C {lab_pin.sym} 560 100 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1060 -130 0 0 {name=p30 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=p31 lab=y}
C {lab_pin.sym} 1060 -70 0 0 {name=p32 lab=qb}
C {lab_pin.sym} 1060 -100 0 1 {name=p33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 -30 0 0 {name=p34 lab=qb}
C {lab_pin.sym} 1020 0 0 0 {name=p35 lab=clk}
C {lab_pin.sym} 1060 30 0 0 {name=p36 lab=stack3}
C {lab_pin.sym} 1060 0 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 70 0 0 {name=p38 lab=stack3}
C {lab_pin.sym} 1020 100 0 0 {name=p39 lab=y}
C {lab_pin.sym} 1060 130 0 0 {name=p40 lab=vss}
C {lab_pin.sym} 1060 100 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -50 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1560 -80 0 0 {name=p42 lab=vdd}
C {lab_pin.sym} 1520 -50 0 0 {name=p43 lab=qb}
C {lab_pin.sym} 1560 -20 0 0 {name=p44 lab=q}
C {lab_pin.sym} 1560 -50 0 1 {name=p45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 50 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1560 20 0 0 {name=p46 lab=q}
C {lab_pin.sym} 1520 50 0 0 {name=p47 lab=qb}
C {lab_pin.sym} 1560 80 0 0 {name=p48 lab=vss}
C {lab_pin.sym} 1560 50 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=M12 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 780 70 0 0 {name=p58 lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=p59 lab=stack2}
C {lab_pin.sym} 780 130 0 0 {name=p60 lab=vdd}
C {lab_pin.sym} 780 100 0 1 {name=p61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M13 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 -130 0 0 {name=p62 lab=vss}
C {lab_pin.sym} 240 -100 0 0 {name=p63 lab=stack1}
C {lab_pin.sym} 280 -70 0 0 {name=p64 lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.10p ad=0.10p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -130 0 0 {name=p67 lab=vdd}
C {lab_pin.sym} 1780 -100 0 0 {name=p68 lab=en}
C {lab_pin.sym} 1820 -70 0 0 {name=p69 lab=qb}
C {lab_pin.sym} 1820 -100 0 1 {name=p70 lab=vdd}
