vigtank model drive: the loaded core between two sine sources whose amplitude rises slowly
.include loaded_core.inc

* DIFFERENTIAL DRIVE
* The amplitude rises by about 1 % a cycle, so each cycle is close to the
* steady state at its own amplitude and the feed follows it.
.param first=0.4 last=1.9 rise=60n drive_hz=2.44e9
bdrive_p tp 0 v = 0.5*({first} + ({last} - {first})*min(time/{rise}, 1))*cos(2*pi*{drive_hz}*time)
bdrive_n tn 0 v = -0.5*({first} + ({last} - {first})*min(time/{rise}, 1))*cos(2*pi*{drive_hz}*time)
