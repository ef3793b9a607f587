v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC-coupled limiter: the divider sets the first gate near the inverter threshold, with no path from any output back to the input} -120 -260 0 0 0.3 0.3 {}
T {7 x 7 um cap_cmim, 75 fF.
With about 30 fF on gate it
passes 0.74 of the input
swing, and in sees 23 to
27 fF in all.} -120 180 0 0 0.2 0.2 {}
T {Two equal rhigh of 0.5 x 6.6 um, about
20 kohm each. The gate settles with about
1 ns against the 10 ns supply ramp, so the
ramp couples little extra swing onto it.
The high-pass corner is near 150 MHz.} 200 180 0 0 0.2 0.2 {}
T {All L = 0.13 um. M1 at twice the width of
M2 puts the switching point at the divider
voltage at ss_cold, where the swing is
smallest. M1 and M2 are four times the second
inverter, so mid swings nearly rail to rail
at 3.2 GHz from 0.5 V peak at in.} 600 180 0 0 0.2 0.2 {}
T {M3 and M4 drive the first divider
stage's four clock gates. They are kept
small on purpose: faster clock edges
pull the first stage's inner nodes
more than 0.3 V below ground at ff_cold.} 1040 180 0 0 0.2 0.2 {}
T {8/0.13 (ng 2) header on the divider, gate
at en_b. It drops about 5 mV, which lowers
the gate bias by 2.6 mV at ss_cold. Off, it
leaves R2 to hold gate at vss, so mid is high
and out (the first stage's clock) is low.} 1460 180 0 0 0.2 0.2 {}
C {iopin.sym} -100 -140 0 0 {name=p1 lab=in}
C {iopin.sym} -100 -110 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -170 0 0 {name=p35 lab=en_b}
C {iopin.sym} -100 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 -50 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 0 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 0 {name=p5 lab=in}
C {lab_pin.sym} 40 30 0 0 {name=p6 lab=gate}
C {sg13g2_pr/rhigh.sym} 280 -100 0 0 {name=R1 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -130 0 0 {name=p7 lab=divider_head}
C {lab_pin.sym} 280 -70 0 0 {name=p8 lab=gate}
C {sg13g2_pr/rhigh.sym} 280 100 0 0 {name=R2 w=0.5e-6 l=6.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 70 0 0 {name=p9 lab=gate}
C {lab_pin.sym} 280 130 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 660 -130 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=p12 lab=gate}
C {lab_pin.sym} 660 -70 0 0 {name=p13 lab=mid}
C {lab_pin.sym} 660 -100 0 1 {name=p14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 660 70 0 0 {name=p15 lab=mid}
C {lab_pin.sym} 620 100 0 0 {name=p16 lab=gate}
C {lab_pin.sym} 660 130 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -100 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1100 -130 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} 1060 -100 0 0 {name=p20 lab=mid}
C {lab_pin.sym} 1100 -70 0 0 {name=p21 lab=out}
C {lab_pin.sym} 1100 -100 0 1 {name=p22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=M4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.26p ad=0.26p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1100 70 0 0 {name=p23 lab=out}
C {lab_pin.sym} 1060 100 0 0 {name=p24 lab=mid}
C {lab_pin.sym} 1100 130 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 1100 100 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1520 -130 0 0 {name=p36 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=p37 lab=en_b}
C {lab_pin.sym} 1520 -70 0 0 {name=p38 lab=divider_head}
C {lab_pin.sym} 1520 -100 0 1 {name=p39 lab=vdd}
