* Resistive stand-ins for the kit devices let ngspice run this case without the PDK.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 rfmode=0
rds d s 2k
rgs g s 1meg
rbs b s 1meg
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 rfmode=0
rds d s 2k
rgs g s 1meg
rbs b s 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 rfmode=0
rds d s 5k
rgs g s 1meg
rbs b s 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0 rfmode=0
rds d s 5k
rgs g s 1meg
rbs b s 1meg
.ends
.subckt cparasitic plus minus c=1f
c1 plus minus {c}
.ends
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {w*l*1.5e-3}
.ends
.subckt rhigh 1 2 bn w=1u l=1u
r1 1 2 {1300*l/w}
rbn 1 bn 1g
.ends
