v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core feed: header, 29 ohm rppd and 20 pF bypass, start-up assist across the rppd} -120 -300 0 0 0.3 0.3 {}
T {Local inverter, so the header and the
timer see vdd levels whatever drives en.
The weak pull-down turns the header on in
about 3 ns, which softens the bypass inrush.} -140 80 0 0 0.2 0.2 {}
T {1120/0.13 (ng 112). 24 mV at 10 mA at ss_hot,
26 mV with its drawn straps, where 960 um
gave 31 mV. lv, because its gate swings
0 to vdd only.} 160 80 0 0 0.2 0.2 {}
T {54 x 6 um rppd, 29 ohm: sets 9.0 to 9.7 mA at tt.
rppd, because rsil's temperature coefficient
starved the core at ss_hot and fed it at ff_cold.
20 pF keeps feed an AC ground well below the
filter's resonance.} 400 80 0 0 0.2 0.2 {}
T {Assist, 400/0.13 (ng 40), across the rppd
while the timer runs. It gives the pair the
0.26 V that the rppd drops at tt.} 700 80 0 0 0.2 0.2 {}
T {Timer, 83 kohm rhigh (0.5 x 28 um) from en
into 1 pF. The assist runs 44 ns (ff_hot) to
113 ns (ss_cold) from en, where the core reaches
90 % in at most 12.4 ns from en and 28 ns from
the supply ramp (assist, wakeup and startup
rows, CI run on 851abb5), so rhigh, MIM and
threshold spread leave it margin.
It charges from en, not vdd, so power-down
draws nothing through it, and it runs when
en is tied high and vdd ramps.} 960 80 0 0 0.2 0.2 {}
T {Re-arm: discharges the timer in about 3 ns
while en is low, so a short power-down is
followed by an assisted start.} 1240 80 0 0 0.2 0.2 {}
C {iopin.sym} -100 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -190 0 0 {name=p2 lab=en}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=feed}
C {iopin.sym} -100 -130 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -70 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=p6 lab=en}
C {lab_pin.sym} 20 -10 0 0 {name=p7 lab=en_b}
C {lab_pin.sym} 20 -40 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 10 0 0 {name=p9 lab=en_b}
C {lab_pin.sym} -20 40 0 0 {name=p10 lab=en}
C {lab_pin.sym} 20 70 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M3 l=0.13u w=1120u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=215.8p ad=212.8p ps=1183.08u pd=1162.56u}
C {lab_pin.sym} 270 -30 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=p14 lab=en_b}
C {lab_pin.sym} 270 30 0 0 {name=p15 lab=head}
C {lab_pin.sym} 270 0 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R1 w=54e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=p17 lab=head}
C {lab_pin.sym} 450 30 0 0 {name=p18 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=C1 model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 0 0 {name=p19 lab=feed}
C {lab_pin.sym} 550 30 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M4 l=0.13u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=79p ad=76p ps=435.8u pd=415.2u}
C {lab_pin.sym} 770 -30 0 0 {name=p21 lab=head}
C {lab_pin.sym} 730 0 0 0 {name=p22 lab=assist_g}
C {lab_pin.sym} 770 30 0 0 {name=p23 lab=feed}
C {lab_pin.sym} 770 0 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R2 w=0.5e-6 l=28e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p25 lab=en}
C {lab_pin.sym} 1000 30 0 0 {name=p26 lab=timer}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=p27 lab=timer}
C {lab_pin.sym} 1100 30 0 0 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 -30 0 0 {name=p29 lab=timer}
C {lab_pin.sym} 1280 0 0 0 {name=p30 lab=en_b}
C {lab_pin.sym} 1320 30 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -40 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1470 -70 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 1430 -40 0 0 {name=p34 lab=timer}
C {lab_pin.sym} 1470 -10 0 0 {name=p35 lab=armed}
C {lab_pin.sym} 1470 -40 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 40 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1470 10 0 0 {name=p37 lab=armed}
C {lab_pin.sym} 1430 40 0 0 {name=p38 lab=timer}
C {lab_pin.sym} 1470 70 0 0 {name=p39 lab=vss}
C {lab_pin.sym} 1470 40 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -70 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 1580 -40 0 0 {name=p42 lab=armed}
C {lab_pin.sym} 1620 -10 0 0 {name=p43 lab=assist_g}
C {lab_pin.sym} 1620 -40 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 10 0 0 {name=p45 lab=assist_g}
C {lab_pin.sym} 1580 40 0 0 {name=p46 lab=armed}
C {lab_pin.sym} 1620 70 0 0 {name=p47 lab=vss}
C {lab_pin.sym} 1620 40 0 1 {name=p48 lab=vss}
