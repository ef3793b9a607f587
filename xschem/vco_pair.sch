v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail-less pair: sources and wells on cs, which swings at 2f0} -120 -200 0 0 0.3 0.3 {}
T {96 units of 10/0.5 a side. The kit model puts a nearly constant
series resistance in each instance's gate path, so one 800 um
device gives a gate Q near 2 at 2.4 GHz, and 10 um units near 80.
960 um gives a t90 near 48 ns at ss_hot, code 7, on the extracted
core, against 50 ns. More width or feed current costs power at tt.} -120 120 0 0 0.2 0.2 {}
T {L = 0.5 um keeps the 3.3 V hv rating} 340 -60 0 0 0.2 0.2 {}
C {iopin.sym} -100 -140 0 0 {name=p1 lab=tp}
C {iopin.sym} -100 -110 0 0 {name=p2 lab=tn}
C {iopin.sym} -100 -80 0 0 {name=p3 lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=96 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {lab_pin.sym} 20 30 0 0 {name=p4 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=tn}
C {lab_pin.sym} 20 -30 0 0 {name=p6 lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=10u ng=2 m=96 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {lab_pin.sym} 320 30 0 0 {name=p8 lab=tn}
C {lab_pin.sym} 280 0 0 0 {name=p9 lab=tp}
C {lab_pin.sym} 320 -30 0 0 {name=p10 lab=cs}
C {lab_pin.sym} 320 0 0 1 {name=p11 lab=cs}
