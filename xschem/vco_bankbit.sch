v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One band-bank unit: MIM, differential hv switch, MIM} -120 -260 0 0 0.3 0.3 {}
T {About 231 fF each side (12.4 um square),
sized for the band step on the extracted core} -140 60 0 0 0.2 0.2 {}
T {4 x 55/0.6: Q near 25 when on. hv because the
switch nodes swing about vdd when off} 160 80 0 0 0.2 0.2 {}
T {Pull-ups of about 35 kohm each: six
per tank node load it by less than 2 %} 480 60 0 0 0.2 0.2 {}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=tp}
C {iopin.sym} -100 -170 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 -140 0 0 {name=p3 lab=gate}
C {iopin.sym} -100 -110 0 0 {name=p4 lab=bias}
C {iopin.sym} -100 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.4e-6 l=12.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p6 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=p7 lab=sw_p}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=12.4e-6 l=12.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=p8 lab=tn}
C {lab_pin.sym} 100 30 0 0 {name=p9 lab=sw_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=M1 l=0.6u w=55u ng=11 m=4 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.2p ad=11.2p ps=64.5u pd=64.5u}
C {lab_pin.sym} 270 -30 0 0 {name=p10 lab=sw_p}
C {lab_pin.sym} 230 0 0 0 {name=p11 lab=gate}
C {lab_pin.sym} 270 30 0 0 {name=p12 lab=sw_n}
C {lab_pin.sym} 270 0 0 1 {name=p13 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=p14 lab=sw_p}
C {lab_pin.sym} 500 30 0 0 {name=p15 lab=bias}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p16 lab=sw_n}
C {lab_pin.sym} 600 30 0 0 {name=p17 lab=bias}
