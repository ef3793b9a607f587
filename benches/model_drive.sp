vigtank model drive: the loaded core between two sine sources whose amplitude rises slowly
.include loaded_core.inc

* DIFFERENTIAL DRIVE
* The amplitude rises by about 1 % a cycle, so each cycle is close to the
* steady state at its own amplitude and the feed follows it. The drive holds
* the tank nodes' common mode at ground, where the tank's tap holds its mean.
.param amp_first=0.8 amp_last=2.3 amp_rise=45n drive_hz=2.44e9
bdrive_p drive_p 0 v = 0.5*({amp_first} + ({amp_last} - {amp_first})*min(time/{amp_rise}, 1))*sin(2*pi*{drive_hz}*time)
bdrive_n drive_n 0 v = -0.5*({amp_first} + ({amp_last} - {amp_first})*min(time/{amp_rise}, 1))*sin(2*pi*{drive_hz}*time)
vsense_p drive_p tp dc 0
vsense_n drive_n tn dc 0
