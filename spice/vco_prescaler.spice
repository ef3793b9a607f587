.include ../build/netlist/vco_limiter.spice
.include ../build/netlist/tspc_div2.spice

.subckt vco_prescaler in out en vdd vss
xlimiter in clock en_b vdd vss vco_limiter

* DIVIDE BY 16
xdiv2 clock div2 div2b enable vdd vss tspc_div2
xdiv4 div2 div4 div4b enable vdd vss tspc_div2
xdiv8 div4 div8 div8b enable vdd vss tspc_div2
xdiv16 div8 div16 div16b enable vdd vss tspc_div2

* POWER-DOWN
* With en low the limiter holds the clock low and every stage holds qb high, so div16 rests low and out high.
* The inverters give the limiter's header and the stages' pull-ups vdd levels whatever drives en. The 2 um
* NMOS takes en_b low early in a supply ramp, against coupling from vdd through the header's gate. The
* second inverter drives only four 0.3 um gates.
xinvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn en_b en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufp enable en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn enable en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT DRIVER
* 2 and 1 um give 85 ps edges into 20 fF at ss_cold, short against the 5 ns output period.
xmp out div16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn out div16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire out vss cparasitic C=2f

* RUNS BETWEEN THE STAGES, ESTIMATED
xrun_clock clock vss cparasitic C=2f
xrun_div2 div2 vss cparasitic C=2f
xrun_div4 div4 vss cparasitic C=2f
xrun_div8 div8 vss cparasitic C=2f
xrun_div16 div16 vss cparasitic C=2f
.ends vco_prescaler
