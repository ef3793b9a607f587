.subckt mixer_load lo_p lo_n vdd
Rp vdd lo_p 500
Cp lo_p 0 150f
Rn vdd lo_n 500
Cn lo_n 0 150f
.ends mixer_load
