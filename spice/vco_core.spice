.include ../build/netlist/vco_pair.spice
.include ../build/netlist/vco_varactor.spice
.include ../build/netlist/vco_bankbit.spice

.subckt vco_core tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss
xpair tp tn cs vco_pair
xvar tp tn vtune vco_varactor

* BAND BANK, 1:2:4 UNITS
xbit0 tp tn gate0 bias0 vss vco_bankbit
xbit1a tp tn gate1 bias1 vss vco_bankbit
xbit1b tp tn gate1 bias1 vss vco_bankbit
xbit2a tp tn gate2 bias2 vss vco_bankbit
xbit2b tp tn gate2 bias2 vss vco_bankbit
xbit2c tp tn gate2 bias2 vss vco_bankbit
xbit2d tp tn gate2 bias2 vss vco_bankbit

* FIXED MIM
* Trims the band centre on the extracted core, a one-line change here and
* in the layout script.
xcfix_p tp vss cap_cmim w=6u l=6u
xcfix_n tn vss cap_cmim w=6u l=6u

* VTUNE BYPASS
* The two varactors' 2f0 currents add on vtune, so 10 pF beside them keeps
* the ripple off the tuning line.
xcbyp vtune vss cap_cmim w=82u l=82u

.ends vco_core
