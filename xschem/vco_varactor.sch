v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inversion-mode varactors: gates on the tank; source, drain and well on vtune} -120 -200 0 0 0.3 0.3 {}
T {90 units of 5/0.5 a side give 72 to 104 MHz/V across the bands
on the extracted core. 5 um units keep the Q near 85 at 0.6 V.} -120 120 0 0 0.2 0.2 {}
T {hv oxide: the gate to well voltage reaches about 2.1 V} 340 -60 0 0 0.2 0.2 {}
C {iopin.sym} -100 -140 0 0 {name=p1 lab=tp}
C {iopin.sym} -100 -110 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 -80 0 0 {name=p3 lab=vtune}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=5u ng=1 m=90 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 30 0 0 {name=p4 lab=vtune}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=tp}
C {lab_pin.sym} 20 -30 0 0 {name=p6 lab=vtune}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=vtune}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=5u ng=1 m=90 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.7u pd=10.7u}
C {lab_pin.sym} 320 30 0 0 {name=p8 lab=vtune}
C {lab_pin.sym} 280 0 0 0 {name=p9 lab=tn}
C {lab_pin.sym} 320 -30 0 0 {name=p10 lab=vtune}
C {lab_pin.sym} 320 0 0 1 {name=p11 lab=vtune}
