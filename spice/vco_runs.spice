* Each block is drawn on its own, so the wires that join them are estimates:
* the tank to the buffer, both outputs to the mixer and lo_p on to the limiter.
.subckt vco_runs tp tn lo_p lo_n vss
xrun_tp tp vss cparasitic C=5f
xrun_tn tn vss cparasitic C=5f
xrun_lo_p lo_p vss cparasitic C=12f
xrun_lo_n lo_n vss cparasitic C=8f
.ends vco_runs
