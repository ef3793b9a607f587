.include ../build/netlist/vco_limiter.spice
.include ../build/netlist/tspc_div2.spice

.subckt vco_prescaler in out en vdd vss
xlimiter in clock vdd vss vco_limiter

* DIVIDE BY 16
xdiv2 clock div2 div2b vdd vss tspc_div2
xdiv4 div2 div4 div4b vdd vss tspc_div2
xdiv8 div4 div8 div8b vdd vss tspc_div2
xdiv16 div8 div16 div16b vdd vss tspc_div2

* OUTPUT DRIVER
* 2 and 1 um give 85 ps edges into 20 fF at ss_cold, short against the 5 ns output period.
xmp out div16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn out div16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwire out vss cparasitic C=2f
.ends vco_prescaler
