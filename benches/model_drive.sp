vigtank model drive: the loaded core across its tank, driven by a differential sine whose amplitude rises slowly
.include loaded_core.inc
.include ../spice/vco_tank.spice

* DIFFERENTIAL DRIVE
* The source floats, so the tank's common-mode path sets tp and tn about
* ground as it does in the running core. The amplitude rises by 0.8 to 1.5 % a
* cycle over the running amplitudes, so each cycle is close to the steady
* state at its own amplitude and the feed follows it. The second pass adds
* the third harmonic that the core and tank would carry at each amplitude,
* faded in over the first nanosecond so that the operating point sees no
* voltage across the tank. The sense sources carry the current into the core
* and buffer alone.
.param amp_first=0.7 amp_last=2.3 amp_rise=40n drive_hz=2.44e9
.param third_re0=0 third_re1=0 third_re2=0 third_im0=0 third_im1=0 third_im2=0
bamp amp 0 v = {amp_first} + ({amp_last} - {amp_first})*min(time/{amp_rise}, 1)
xtank drive_p drive_n vco_tank
bdrive drive_p drive_n v = v(amp)*sin(2*pi*{drive_hz}*time)
+ + min(time/1n, 1)*(({third_re0} + {third_re1}*v(amp) + {third_re2}*v(amp)*v(amp))*cos(6*pi*{drive_hz}*time)
+ - ({third_im0} + {third_im1}*v(amp) + {third_im2}*v(amp)*v(amp))*sin(6*pi*{drive_hz}*time))
vsense_p drive_p tp dc 0
vsense_n drive_n tn dc 0
