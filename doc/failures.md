# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix.
Figures are from the schematic unless said otherwise.

## Tank resonance at 3.7 GHz instead of 2.4 GHz

- Symptom: the first core resonated near 3.7 GHz, with far less tank capacitance than planned apparently missing.
- Cause: the second tank half was written from tn to the tap, so differential current ran against the coupling and the mutual inductance subtracted (0.67 nH in place of 2.0 nH).
- Fix: both halves are written in the direction of the differential current (tp to tap, tap to tn) in `vco_tank`.

## No oscillation with one wide pair device

- Symptom: an 800 um pair with gm = 20 mS at tt did not start; the broken-loop gain was 0.92.
- Cause: the kit's PSP subcircuit places a nearly constant series resistance (15 to 20 ohm) in each instance's gate path, almost independent of W and ng. One 800 um device has a gate Q near 2 at 2.4 GHz, and the same held for one wide varactor (Q 4 to 6).
- Fix: pair, varactors and switches are built from small unit instances (pair 10/0.5, varactor 5/0.5). The pair's gate Q rose to about 80 and the varactor's to about 85 at 0.6 V, and the loop gain at tt to 2.2.

## Core power of 13 mW at typical

- Symptom: with no current limit the tail-less pair drew 11 mA at tt.
- Cause: with its sources on the supply through the filter only, the pair's current is set by its width and Vsg alone.
- Fix: a 40 ohm rsil resistor in the filter feed, bypassed by 20 pF, the fallback that the architecture gives. The core now draws about 8.4 mA at tt.

## Feed bypass resonating with the filter inductor

- Symptom: the impedance at cs dipped to 5 ohm near 4.2 GHz.
- Cause: a 2.4 pF feed bypass formed a series resonance with the filter inductor close to 2f0.
- Fix: the bypass is 20 pF (cap_cmim 115 x 115 um), which moves that resonance below 1.5 GHz.

## No start at ss_hot in the lowest band

- Symptom: at ss_hot, band code 7, the core had not started 45 ns after the supply ramp.
- Cause: the loop gain was 1.27 there, against the budget of 1.5, because every bank switch is on and hole mobility is lower.
- Fix: the pair grew from 800 um to 960 um a side and the fixed trim MIM was removed to hold the frequency plan. The broken-loop gain is now 1.51 at ss_hot and 2.2 at tt.

## Buffer bias settling after the core

- Symptom: the buffer's gate bias reached 90 % about 47 ns after the supply ramp, and the band bench read 0.32 V at the outputs in its window.
- Cause: 31 kohm gate feeds charging 0.55 pF coupling MIMs and the gates gave a time constant near 20 ns.
- Fix: 11 kohm gate feeds and a 4.7 kohm feed into a full-size mirror diode. The bias now settles 16 ns after the ramp, at the cost of an input resistance of 3.6 kohm a node in place of 4.2 kohm.

## Limiter of the prescaler

- Symptom: at ss_cold and 3.2 GHz the limiter failed below 0.3 V peak input, and with 40 kohm bias resistors its input gate reached 1.35 V during start-up at ff_cold.
- Cause: equal inverters gave too little gain at 3.2 GHz, and the slow bias divider let the coupling MIM carry the supply ramp onto the gate.
- Fix: the first inverter is twice the second (6/3 and 3/1.5 um), and the divider is 20 kohm a leg. The limiter now works down to 0.2 V peak, and the gate stays at 1.26 V.

## Bench measures

- A `.meas` window cannot take another measure's result as its bound, and ngspice's `max` and `min` with three arguments print nothing without an error. The block benches use fixed windows and nested two-argument calls.

## Prescaler junction forward-biased at ff_cold

- Symptom: the ratings bench read 0.304 V of forward junction voltage at ff_cold, code 0, on the source of the first divider stage's x-gated NMOS.
- Cause: the limiter's output inverter (3/1.5 um) gave clock edges fast enough to pull the stacked node between the first stage's NMOS devices about 0.3 V below ground, worst during start-up. Swapping the stack order (0.354 V) or narrowing the clocked NMOS (0.311 V) did not help.
- Fix: the limiter's output inverter is halved to 1.5/0.75 um. The worst junction is now 0.285 V, and the prescaler still divides at 3.2 GHz at ss_cold.

## Slow start in the lowest band at ss_hot

- Symptom: the band bench could not count four prescaler periods in its 45 to 80 ns window at ss_hot, codes 6 and 7.
- Cause: with a loop gain near 1.5, the core needs about 45 ns after the supply ramp to reach full swing there. The startup row reads 49.98 ns at ss_hot, code 7, against its limit of 50 ns.
- Fix: the band bench runs for 100 ns and measures from 55 ns. The start-up margin is not mended yet: the loop-gain record gives 1.46 at ss_hot with the buffer attached, 0.04 short of the budget of 1.5.

## Highest band below 2483.5 MHz at the fast corners (cover_high), attempt 1

- Symptom: band code 0 at 0.2 V reaches 2431.2 MHz at ff_cold and 2442.4 MHz at ff_hot, against 2549.7 MHz at tt and 2652.4 MHz at ss_cold. The other coverage row holds with 42 MHz to spare at ss_cold.
- Cause: the tail-less core's amplitude follows process, from 0.92 V differential peak at ss_hot to 1.74 V at ff_cold, and the pair's and varactors' large-signal capacitance grows with it. The frequency plan moves by about -4 % at the fast corners and +4 % at the slow ones, more than the +-3.4 % that the architecture allowed for. The 40 ohm feed resistor limits the current but not the amplitude enough.
- Fix tried: removing the fixed trim MIM and widening the varactor moved the whole plan up by about 30 MHz, which was not enough. Still open: the amplitude spread has to shrink (a larger feed resistance with a wider pair, or an amplitude-dependent feed), or the band span has to grow by about 15 MHz with the plan re-centred.

## Filter resonance not measurable near 2f0

- Symptom: the impedance peak at cs in the band bench's AC run lies at the 3 GHz edge of the search at tt and the slow corners, and at 9.4 to 10.3 GHz at the fast ones, against the goal of 4.6 to 5.2 GHz.
- Cause: at the operating point both pair devices conduct, so cs sees their sources at about 25 ohm. That damps the filter's own mode completely, and the only peak left is the tank's common-mode resonance through the pair's capacitance. Changing Lf from 0.4 to 5 nH moved that peak only from 8.4 to 6.6 GHz, and a transient check at tt changed the amplitude by less than 3 % between 0.6 and 2.4 nH.
- Fix: none yet. Lf stays at 1.2 nH, and the measure needs a large-signal definition (the 2f0 impedance seen by the pair over a cycle) before the filter can be sized against it.
