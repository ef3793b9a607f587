* STATE HOLDERS
* tp and tn sit on ideal sources, so every noise current into either node,
* the tank's included, flows through them. cs is held through 1 H, which sets
* its DC level and leaves it free at RF.
vhold_p tp 0 dc 0
vhold_n tn 0 dc 0
vhold_cs hold_cs 0 dc 0
lhold_cs hold_cs cs 1

* DIFFERENTIAL SHORT-CIRCUIT CURRENT
* sense carries (i(vhold_p) - i(vhold_n))/2 at 1 V/A. iref is the noise
* analysis' input, and returns through the holders at unit gain.
hsense_p sense half vhold_p 0.5
hsense_n half 0 vhold_n -0.5
iref tn tp dc 0 ac 1

* SOLVER
* KLU breaks .noise, so these runs use Sparse.
.option sparse
