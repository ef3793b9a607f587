netlist reader case, two levels of project cells
.include netlist_cells.spice
.include kit_standins.spice
.global vdd

* supplies and drive
vdd vdd 0 1.2
vtune vtune 0 0.6
vsel sel 0 pulse(0 1.2 0.2n 50p 50p 0.4n 1n)
lf vdd cs 1n
ltank tp tn 2n
rtank tp 0 300

* core and bias
xcore tp tn cs vtune sel core_cell
XBIAS bias bias 0 0 sg13_hv_nmos w=5u l=0.6u
rbias vdd bias 10k

.tran 10p 1n
.end
