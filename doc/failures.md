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
- Fix: the band bench runs for 100 ns and measures from 55 ns. The loop-gain record then gave 1.46 at ss_hot with the buffer attached, 0.04 short of the budget of 1.5. The margin came with the second cover_high attempt below.

## Highest band below 2483.5 MHz at the fast corners (cover_high), attempt 1

- Symptom: band code 0 at 0.2 V reaches 2431.2 MHz at ff_cold and 2442.4 MHz at ff_hot, against 2549.7 MHz at tt and 2652.4 MHz at ss_cold. The other coverage row holds with 42 MHz to spare at ss_cold.
- Cause: the tail-less core's amplitude follows process, from 0.92 V differential peak at ss_hot to 1.74 V at ff_cold, and the pair's and varactors' large-signal capacitance grows with it. The frequency plan moves by about -4 % at the fast corners and +4 % at the slow ones, more than the +-3.4 % that the architecture allowed for. The 40 ohm feed resistor limits the current but not the amplitude enough.
- Fix tried: removing the fixed trim MIM and widening the varactor moved the whole plan up by about 30 MHz, which was not enough. Still open: the amplitude spread has to shrink (a larger feed resistance with a wider pair, or an amplitude-dependent feed), or the band span has to grow by about 15 MHz with the plan re-centred.

## Highest band below 2483.5 MHz at the fast corners (cover_high), attempt 2

- Symptom: as in attempt 1, with the start-up at ss_hot, code 7, at 49.98 ns and a loop gain of 1.46 there.
- Cause: the rsil feed resistor has a temperature coefficient near +3100 ppm/K on top of its process spread. It measured 54.7 ohm at ss_hot and 27.9 ohm at ff_cold against 40.7 ohm at tt, so it starved the core where start-up gain was short and fed it where the larger amplitude pulled the frequency down. The pair also makes most of the tank (1.40 of 1.95 pF differential at tt, small signal), and its capacitance moves from -7 % at ss_cold to +5 % at ff_cold, so the frequency plan moves with it.
- Fix: the feed is rppd (93.3 and 76.9 ohm at ss_hot and ff_cold against 84.9 ohm at tt for the same shape), now 31 ohm. The pair shrank from 960 to 860 um a side, which lifts the whole plan, and the bank's MIMs grew from 10.6 to 11.2 um, which widens the span. cover_high now reads 2495.1 MHz at ff_hot and cover_low 2385.6 MHz at ss_cold. The loop gain at ss_hot is 1.53 and t90 there 45.9 ns, at 13.7 mW at tt.
- Cost: the core takes 10.6 to 11.0 mW at tt against its budget of 10 mW, and the band steps at the slow corners grew to 36 to 37 MHz in the codes that reach the channels.

## Filter resonance measured on an unpowered circuit

- Symptom: the band bench's AC run reported the peak of |Z| at cs at 3.0 to 10.3 GHz, and the notes blamed the pair's conduction at the operating point.
- Cause: the whole VCO's operating point does not converge (the prescaler's dynamic latches), and ngspice fell back to a transient operating point taken at the sources' t = 0 values, which the supply ramps set to 0 V. The AC run then saw an unpowered core. Only the log showed it.
- Fix: the AC run moved to its own bench, `filter`, with settled DC sources and without the prescaler, which has no path to cs. Its operating point converges at every corner, and the figure is voided unless the pair's sources sit between 0.2 V and the supply.

## Filter resonance below 2f0, attempt 1

- Symptom: at the powered operating point no peak of |Z| forms at cs. The susceptance at cs turns from inductive to capacitive at 3.14 to 3.59 GHz, against the goal of 4.6 to 5.2 GHz.
- Cause: at the operating point both pair devices conduct, and cs sees about 0.1 S. The node's capacitance at 4.9 GHz is about 1.4 pF at tt, and it falls towards a series resonance near 6 GHz, where the pair's capacitance meets the tank's common-mode inductance. With 0.8 nH the crossing rose only to about 4.1 GHz, below about 0.7 nH the node stayed inductive up to 10 GHz, and a MIM added at cs moved the crossing lower still. A transient check at tt had shown the amplitude moving by less than 3 % between 0.6 and 2.4 nH.
- Fix: none yet. Lf stays at 1.2 nH. The cs node also lacks the wells' junction to the substrate, which neither the kit's MOS model nor the kit's Magic extraction rules carry, and which will lower the resonance further.

## Filter resonance below 2f0, attempt 2

- Symptom: read on the running core, with the admittance at cs averaged over eight instants of the cycle, the susceptance turns capacitive at 2.80 to 3.46 GHz with Lf of 1.2 nH (8.88 GHz at ff_cold, code 7). With 0.3 nH the node stays inductive up to 10 GHz, with 0.6 nH it turns at 9.6 to 9.8 GHz, and with 0.9 nH at 3.7 to 4.4 GHz or near 9 GHz. A test tone injected in the running core gives the same conductance within about 10 %.
- Cause: whichever pair device conducts ties cs to the tank, so the averaged node carries 0.08 to 0.11 S at 2f0, about twice what the plan assumed. The rest of the node's susceptance falls with frequency through the lossy common-mode path near 6 GHz, so the averaged susceptance hovers near zero from 3 to 5 GHz and no Lf gives a sharp resonance near 2f0.
- Fix: none for the row. Lf stays at 1.2 nH, where the node's impedance at 2f0 levels off (within 4 % of that with 2 nH). At tt the filter cuts the pair's 2f0 current to a fifth (code 0) and a third (code 7) of that with cs tied to the feed. A MIM at cs with a smaller Lf would make a crossing without raising the impedance at 2f0, so it was not taken.

## Prescaler stacked nodes driven past the rails

- Symptom: on the prescaler's block bench, the first divider stage's lower stacked node reached -0.385 V at ss_cold and -0.387 V at the crossing ss_cold_mimlow, and -0.286 V at ff_cold in the ratings bench.
- Cause: at 3.2 GHz, and during the narrow clock pulses of start-up, x falls at the same moment as the clock. Both stacked NMOS devices then turn off and dump their gate charge into a floating node of about 2 fF. The PMOS stack node does the same above vdd. Slower limiter edges only softened it, and a wider x pull-down made it worse (-0.398 V).
- Fix: a MOS capacitor on each stacked node of `tspc_div2` (about 4.5 fF on the NMOS stack node to vdd, 3.5 fF on the PMOS stack node to vss). The worst junction is now 0.19 V at every locked corner and crossing.

## Buffer output at the slow corners, attempt 1

- Symptom: with 0.45 V of tank swing a node, the hv buffer gives 0.198 V at ss_hot and 0.193 V at ss_hot_mimlow, and 0.339 V at ss_hot even with 0.7 V a node, against the budget of 0.4 V.
- Cause: each side of the mixer model draws its current through 500 ohm from vdd, so a 0.43 V output needs about 1.7 mA a side at the slow corner. The hv device at ss_hot is about 1.7 times weaker than at tt, and the mirror's reference falls to 0.67 of its tt value with the lower supply, the higher diode voltage and rhigh at wcs. Every hv design at 1.9 to 2.0 mA at tt gave 0.19 to 0.20 V at ss_hot, and 0.40 V there needed about 3 mA at tt with 290 to 420 fF on each tank node.
- Fix: see attempt 2.

## Buffer output at the slow corners, attempt 2

- Symptom: with an sg13_hv NMOS cascode above an sg13_lv input, the output was 0.11 to 0.15 V at ss_hot.
- Cause: the hv threshold takes the headroom at 1.14 V.
- Fix: sg13_lv input pair (48/0.13) under sg13_lv cascodes (24/0.13) with their gates at vdd. The cascodes hold the input devices at or below 1.13 V during start-up at ff_cold, where an unprotected lv input would see 1.85 V (design review R7). On its bench the buffer gives at least 0.406 V at every corner and crossing for 0.45 V of tank swing a node, at 2.65 mA at tt. The aim of 0.43 V would need about 2.8 mA, because at the current peak the cascode's drop pushes the input into triode.

## Start-up seeded by the old buffer

- Symptom: with the cascoded buffer, t90 at ss_hot, code 7 rose from 45.9 to 50.9 ns on the schematic, and at ss_cold from 37.9 to 42.5 ns.
- Cause: the old hv pair's gate-drain capacitance coupled the unequal output loads (the prescaler hangs on lo_p only) back into the tank during the supply ramp, a differential kick about 20 times larger than what is left of the 1 mV seed. The cascodes remove that path. With no buffer at all the core gave 49.3 ns, so the core itself had no margin.
- Fix: in the core, with the pair at 96 units and the plan re-centred on the extracted core (see below).

## Loop-gain bench overstating the start-up gain

- Symptom: the small-signal loop gain at the operating point rose from 1.53 to 1.67 at ss_hot, code 7, when the bank switches doubled, yet t90 in the transient grew from 41 to 51 ns with the bank MIMs enlarged to keep the span.
- Cause: the larger MIMs lower the code 7 frequency, and the tank's parallel resistance falls with the square of frequency, while the AC run reads the gain where the loop phase crosses zero and missed the part of the growth rate that the bank's series loss takes. The transient's growth rate between 1 and 100 uV is the figure that follows t90.
- Fix: the core was sized from transient start-up runs at ss_hot, code 7. The loop-gain record is kept as a schematic-level reference only.

## Extracted core 6.5 % above the schematic

- Symptom: the first extraction of the drawn core oscillated at 2510 MHz at tt, code 7, against 2357 MHz on the schematic.
- Cause: Magic writes `pre_layout=0` on the extracted hv MOS, which takes the gate overlap and fringe capacitances out of the model and leaves them to the extraction. What Magic finds in their place is about 11 % less tank capacitance than the schematic's model assumed.
- Fix: the frequency plan is now designed on the extracted core (the `extracted` key of `vco_core` in both models configurations), with the pair at 96 units, the bank unit MIMs at 12.2 um and a fixed 12 um MIM on each tank node.

## Extracted core forty times slower

- Symptom: one transient of the core with its tank took 4 minutes on the extracted netlist against 6 s on the schematic.
- Cause: Magic writes every finger as its own instance, 829 of them, where the schematic has one instance with m= per device.
- Fix: `vigtank.reduce` merges identical parallel fingers (same nets, size and junction areas, drain and source swapped with their own areas) into one instance with m=, and keeps every extracted capacitor. The sign-off takes that file as the core's `extracted` netlist after checking it against the schematic and against Magic's capacitance. A bench on it runs about 2 times slower than on the schematic.

## Drawn core: LVS and DRC on the way

- LVS refused the schematic while its leaf cells held estimated wire loads (`cparasitic`), which the sign-off's own compare treats as ideal elements. The wire loads left the drawn block's schematic.
- M2.b (672 errors): with connected gates and full strip vias, the NMOS generator put its gate Metal2 bars 0.15 um from the strip ends. The switches use 90 % strip vias.
- M2.d: the rhigh generator's Metal2 pads are 0.133 um2, under the 0.144 um2 minimum. They were lengthened.
- TGO.b: the switches' thick oxide came within 0.27 um of the resistors' guard rings. The rings moved to 0.6 um.
- MIM.g: an 82 x 82 um MIM is over the 5625 um2 a device. The bypass is two 41 x 82 um pieces with joined plates.
- V3.b1 and V4.b1: via arrays over three cuts wide need more space between cuts. Stacks stay three cuts across.
- Varactor gates floating in LVS: 0.83 um stacks left TopVia1 too small for any cut. Stacks are at least 1.6 um high.

## Wiring of the drawn core over its budget

- Symptom: 544 fF on each tank node in the first draw, against the budget of 60 fF of wiring.
- Cause: full-height Metal2 on every strip and wide Metal3 bands 0.35 um apart, and on top of that the generator devices' own gate-to-well and strip coupling (about 273 fF a tank node and 309 fF on cs before any wiring).
- Fix: Metal2 only where vias need it, narrower bands, alternate rows mirrored so that facing bands share a net, and cs and vtune bands on Metal2. The drawn wiring came down to about 100 fF a tank node and 93 fF on cs, still over the budget. tp and tn agree within 0.4 %.

## Varactor fault lost its meaning once the core was drawn

- Symptom: the planted fault that drew the varactors the accumulation way round patched only `xschem/vco_varactor.sch`. With the core drawn, every bench simulates the extracted core, so the patch no longer reaches the simulated circuit, and the sign-off instead finds an extraction that disagrees with its schematic.
- Cause: a circuit fault must reach the netlist that is simulated, and the varactors now come from the layout script.
- Fix: the circuit fault moved to a block that stays schematic. `tests/faults/stack_capacitor_on_vdd.patch` labels the gate of the prescaler's stacked-node MOS capacitor vdd, and the crossing row `prescaler_junctions` catches it (0.295 to 0.377 V against 0.28 V on the prescaler bench at the three slow crossings, run by hand before it was listed). The layout's own fault stays in `signoff/vco_core.toml`.

## Filter resonance below 2f0, attempt 3

- Symptom: on the re-centred extracted core (pair 96 units, fixed MIM, cascoded buffer) the running node at cs still has no resonance between 4.6 and 5.2 GHz: with 1.2 nH its susceptance turns capacitive at 2.73 to 3.46 GHz at some corners and codes and at 7.82 to 8.48 GHz at the others, and the sizing record (`doc/runs/filter_sizing.txt`, every Lf from 0.3 to 2 nH at the five locked corners, codes 0 and 7) finds no Lf that puts every corner and code inside 4.6 to 5.2 GHz.
- Cause: as in attempt 2. The larger pair loads cs with more conductance, not less.
- Fix: none. The row stays in `signoff/pending` after three attempts. What the filter does is recorded in `doc/runs/filter_effect.txt`: at tt it cuts the pair's 2f0 current from 3.65 to 0.62 mA at code 0 and from 4.27 to 1.33 mA at code 7, at a cost of about 7 % of amplitude (remade from a settled start on a0b02d3; the unsettled record of b8b0780 read 3.8 to 0.6 and 4.1 to 1.3 mA).

## Frequency plan at the MIM crossings, attempt 1

- Symptom: on the first build's core, with tuning at 0.6 V, band code 7 sat at 2507 MHz at ss_cold_mimlow and band code 0 at 2453 MHz at ff_hot_mimhigh. cover_low read 2457.9 MHz at ss_cold_mimlow against at most 2400, and cover_high 2483.4 MHz at ff_hot_mimhigh against at least 2483.5. At the locked corners code 7 sat at 2444 MHz at ss_cold, 24 MHz above the landing edge of 2420.
- Cause: the locked slow corners pair slow transistors with cap_cmim high, which partly cancels their high frequency. At the crossing with cap_cmim low the bank moves by 20 %, 63 MHz at code 7, on top of a transistor spread of about 10 % from ss_cold to ff_hot at code 0. The pair's large-signal capacitance and the varactors' threshold make most of the transistor spread.
- Fix tried: re-centring alone. It moves both ends together, so it cannot open the 3 % that the crossings need between the top band at the fast crossing and the bottom band at the slow one.

## Frequency plan at the MIM crossings, attempt 2

- Symptom: a smaller pair at more overdrive, 55 to 76 units a side on a 10 to 22 ohm feed with a fixed capacitance in place of the removed units, brought the transistor spread at code 0 from 10.6 % to 7.3 to 8.6 % over all eleven corners, but the crossings' spread at code 7 stayed at 9.7 to 11 %, the loop gain at ss_hot fell to 1.31 to 1.44 and the power at tt rose to 15.3 mW (schematic).
- Cause: with the tank at Q 10, the start-up gain comes from the pair's transconductance alone, which falls with width at a given current, so every unit taken out costs current. At the MIM crossings cap_cmim varies by 20 % whatever the mix, and it moves the lowest band most, where the bank carries a quarter of the tank.
- Fix tried: none kept. The pair stayed near its width and the plan was moved to the extracted core (attempt 3).

## Frequency plan at the MIM crossings, attempt 3

- Symptom: on the extracted core with the final sizes the locked corners hold every budget, but at the MIM crossings (`doc/runs/crossings.txt`) cover_low reads 2430.8 MHz at ss_cold_mimlow, cover_high 2477.7 MHz at ff_hot_mimhigh, band code 7 at 0.6 V 2479.9 MHz at ss_cold_mimlow and band code 0 at 0.6 V 2448.3 MHz at ff_hot_mimhigh, and the step from code 0 to 1 is 37.7 and 38.9 MHz at the two crossings with cap_cmim high. The supply crossings (ss_cold_hv, ff_hot_lv) meet every one of these.
- Cause: the same 20 % of cap_cmim. To reach 2400 MHz at the slow crossing with low MIM and 2483.5 MHz at the fast crossing with high MIM, the span from code 0 to code 7 would have to grow by about 3 %, which puts the steps at ss_hot near 42 MHz, past the 36 MHz that the landing row needs at the locked corners. The varactor cannot take it either: KVCO is already 104 MHz/V at ss_cold, against the specification's 150.
- Fix: none. The crossing rows stay in `signoff/crossings.toml`, listed in `signoff/pending` with their figures after these three attempts.

## Model capacitance read low with a 5 ps step

- Symptom: the model's frequency at tt, code 7, 0.6 V was 0.24 % below the transistor run, against 0.05 % with the same drive at 2 ps.
- Cause: the drive run's capacitance depends on the time step far more than the free-running transient does (0.4 % against 0.09 % between 5 and 2 ps), because the fundamental of a driven current is read from a few dozen points a cycle.
- Fix: the model's drive runs and its transistor reference both use a 2 ps step.

## Rising drive amplitude read as conductance

- Symptom: on a known 250 ohm and 2.1 pF load, the cycle-by-cycle describing function gave 1.5 % too much conductance.
- Cause: under a rising amplitude a capacitance draws C dA/dt in phase with the drive, and its quadrature current, growing over the cycle, leaks into the in-phase part by an amount that depends on the cycle's starting phase.
- Fix: `measure.cycle_admittance_table` takes the leak off (half of C dA/dt over A for a cycle that starts at the sine's zero), and resamples each cycle on exactly one period. The known load now reads within 0.2 %.

## Model high at the largest amplitudes

- Symptom: at the fast corners the model read 0.27 to 0.37 % above the transistor run, while ss_hot agreed within 0.04 % (`signoff sim signoff/vigtank.toml model --corner ff_cold,ff_hot --at code=0,...,7`).
- Cause: the running core carries a third harmonic of 6 % of the fundamental at ff_cold, which a pure sine drive leaves out. With the harmonic taken from the transistor run and added to a drive of the same amplitude, the core's conductance balanced the tank's loss within 0.006 mS and the frequency came within 0.02 %. Letting the drive's common mode float on the tank (attempt 1) took the model to 0.49 % high, and driving each code near its own band (attempt 2) to 0.40 %, because neither touched the harmonic.
- Fix: a second drive carries the third harmonic that the first drive's harmonic current gives across the tank and the core's own capacitance, and the balance is refitted over the cycles near the amplitude found. At ff_cold, code 0 the model now reads 0.13 % high, and within 0.06 % at ff_hot, tt and ss_hot.

## Drive range below the core's amplitude

- Symptom: the landing bench stopped with "the core's loss never balances the tank's" on a core with a larger bank.
- Cause: the drive started at 0.8 V, above the amplitude of the weakest codes.
- Fix: the drive rises from 0.4 to 2.3 V over 57 ns, at the same rate.

## Model fault that the landing row could not see

- Symptom: bank MIMs at half area moved every step to about half, yet every channel still landed within 20 MHz at ff_hot, and MIMs at twice the area left code 6 dead at ss_cold, which voided the landing bench instead of failing its row.
- Cause: the plan spans about 190 MHz in steps of 24 to 30 MHz, so halving the bank still covers the 78 MHz of channels; doubling it takes the tank's loss past the pair's gain in the upper codes at ss_cold.
- Fix: the circuit fault swaps the unit counts of bits 0 and 1 in the layout script and the core netlist alike. The frequency then no longer falls steadily with the code, and landing reads 23.9 MHz at tt.

## Phase-noise transient started from rest

- Symptom: with a kick at t = 0 and no operating point, the amplitude at 25 to 40 ns read 2.2 % low and f0 about 5 MHz high (tt, code 7, 1.0 V), still creeping at 80 ns.
- Cause: the kick pumps the bank's switch nodes to about 0.26 V, and they drain back through rhigh with a time constant near 20 ns.
- Fix: the phase-noise and model transients start from the operating point with the tank nodes held by .ic, and settle within 5 ns.

## Stock flow on the IHP platform

- Symptom: synthesis mapped for 31.25 ns, the clock tree broke the fanout limit at the clk_ref root, and the final report held one setup figure over both corners and no hold.
- Cause: the platform takes the first period in the SDC for ABC, a buffer distance of 100 um let the root drive 16 buffers, and the stock report times the corners in one session.
- Fix: `ABC_CLOCK_PERIOD_IN_PS = 6000`, `CTS_BUF_DISTANCE = 50`, and `flow/run.sh` times each corner in its own OpenSTA session from the routed database and its parasitics.

## CI over the architecture's 30 minutes, attempt 1: the model's integration

- Symptom: `bash .ci/run` took 73 minutes on 8 cores (clean clone of 64bf022). The model bench took 127 s a run at 40 points and landing 500 s at each corner, and the bank fault runs landing again at every corner.
- Cause: the drives and the transistor reference were integrated by gear at a 2 ps step, which a 2.4 GHz cycle needs under gear; the drive at 5 ps under gear had read the frequency low (the entry on the 5 ps step above).
- Fix: trapezoidal integration, the drive at 5 ps and the reference at 2 ps. In `doc/runs/integration.txt` (tt, ss_hot and ff_hot, code 7 at 0.6 V) the reference at 2 ps reads within 0.006 % of a converged step, where gear at 2 ps read 0.03 % low, and the drive at 5 ps within 0.005 % of a drive at 2 ps. The model bench at ff_hot, code 7 took 67 s in place of 114 s (`signoff sim`, seven runs side by side), and model_agrees read 0.189 % in place of 0.195 %.

## CI over the architecture's 30 minutes, attempt 2: band and plan

- Symptom: band (155 s a run) and plan (80 s) are 80 runs, near half of the rows' CPU time.
- Tried: the band transient at 60 ns in place of 75 ns. The window from 40 ns then holds 2 whole div16 periods, against the 4 that the division ratio is read over, and the bench stopped at ff_cold, ss_hot and ss_cold. Not kept.
- Fix: trapezoidal integration at the same 5 ps. Band took 145 s in place of 190 s at ff_cold, code 0 and 97 s in place of 115 s at ss_cold, code 7, and plan 48 s in place of 57 s at ss_hot, code 4. The frequencies read 1.7 to 2.8 MHz higher, nearer the converged step: gear at 5 ps reads the free-running reference 0.11 to 0.16 % low, trapezoidal 0.03 to 0.05 % (`doc/runs/integration.txt`).

## CI over the architecture's 30 minutes, attempt 3: the drive's range

- Symptom: after attempt 1 a drive still took about 10 s, 4 of them in each model run and 20 in each landing run.
- Fix: the drive rises from 0.7 V in place of 0.4 V, over 40 ns in place of 57 ns. The lowest running amplitude at the five corners is 1.09 V (`doc/runs/model_curves.txt`), and the fit near it reaches down to 0.84 V. At tt, ss_hot and ff_hot, code 7 at 0.6 V the model moved by 0.15, 0.14 and 0.22 MHz (`doc/runs/integration.txt`); at ss_hot and ss_cold, code 7 model_agrees moved from 0.043 to 0.048 % and from 0.037 to 0.039 %, and the bench took 61 s in place of 77 s.
- Result of the three: `bash .ci/run` on a clean clone of eab9e43 took 47 minutes on 8 cores, with landing at 190 to 211 s a run and the faults at 6 minutes. The rows' runs alone add up to 3.8 hours of one core, which fill 28 minutes of 8 cores, so the aim of 30 minutes stays unmet and listed in `signoff/pending`. The crossing rows moved with attempt 2 and stay missed: cover_low 2433.3 MHz, cover_high 2479.6 MHz, edge_bottom 2482.6 MHz, edge_top 2450.2 MHz and channel_step 39.0 MHz.

## Steady decks read before the bank settled

- Symptom: band read 2398.1 MHz at ss_hot, code 7, 0.2 V in its 40 to 75 ns window, where a 250 ns run settles at 2387.8 MHz; plan read code 7 at ss_cold 2411.0 MHz against the model's 2391.5 MHz.
- Cause: the decks started from rest on a 2 ns ramp with a kick, so the on bits' switch nodes were pumped about 0.16 V high and drained through 33 kohm with about 30 ns. The read window caught the band still falling.
- Fix: the steady decks start from the operating point with the supply and controls at level and a 1 pC kick, and every figure passes `measure.settled` (frequency within 0.5 MHz and amplitude within 1 % between the halves of the last 20 ns) or is void. Runs are 30 ns in place of 60 to 80 ns.

## Settled start by uic

- Symptom: with uic and .ic on the slow nodes, band at ss_hot, code 7, 0.2 V fell from 2401.9 to 2325.2 MHz over 60 ns, and at 1.0 V the run stopped at 0.2 ps with a time step too small on vtune.
- Cause: uic sets the named nodes but leaves the inner nodes of each cap_cmim at 0 V, so the MIMs on vtune, on the switch nodes and on the assist's timer pulled their nodes back at t = 0. The timer then started empty and the assist stayed on.
- Fix: no uic. The operating point is solved with the slow nodes held by .ic. It did not converge with the tank held apart by .ic (gmin, source stepping and the transient operating point all failed), nor at ss_cold, code 6 with the prescaler's dynamic nodes free. A 1 pC current kick in place of the held tank, and `rshunt` of 1 Tohm, which gives those nodes a DC path, made it converge at every case tried.

## filter void under the drift test

- Symptom: filter at ss_hot, code 7 moved from 2298.98 to 2296.83 MHz between the halves of its 60 to 80 ns window, so the drift test voided it.
- Cause: its transient started from rest with uic, because the 1 H holders that fix each instant's operating point would otherwise carry the operating point's current into the transient.
- Fix: switches (1 mohm on, 10 Tohm off) keep the holders out of the transient, which then starts settled as the other steady decks do, and close for the instants' operating points. The run is 30 ns, and the row reads 3.22 GHz there, inside the range recorded before.

## Power-down current still falling at the end of its run

- Symptom: the first powerdown deck at tt read 44.5 nA at 1.5 us, still falling by about 3 % in 100 ns (52.1 nA at 1.0 us), so the current at the end was not the steady one.
- Cause: the deck started the core's feed node, with its 20 pF bypass, at mid-supply with the small floating nodes. The feed has a DC path through the header's and the pair's leakage and drains for microseconds from there.
- Fix: the feed, the filter's node and cs start where the operating point puts them, and only the nodes that a stopped block leaves floating start at mid-supply. The post voids a current whose halves of the 200 ns window differ by more than 1 %. tt then read 33.2 nA, 33.29 to 33.15 nA over the window.

## channel_step_slow over 36 MHz on the settled reading

- Symptom: with the steady decks settled, channel_step_slow at ss_cold_hv read 37.77 MHz from code 3 and 36.28 MHz from code 4 (34.96 from code 5) in the full CI run on b1b9d58, against 36; the unsettled reading had met it.
- Cause: the old window caught each band while the on bits' switch nodes were still pumped high, which raised the upper codes most; settled, the codes with more bits on fall further and the steps between them grow by 1 to 2 MHz.
- Fix: none in this build, which only makes the reading honest. The row is pending with its figures; the plan is re-centred with the core's current when the power is rebalanced, which moves every band.

## channel_step over 36 MHz at the locked corners on the settled reading

- Symptom: in `bash .ci/run` on a clean clone of 2a060c7, channel_step read 36.88 MHz at ss_hot from code 3, 36.20 from code 4 and 36.65 at ss_cold from code 4, against the architecture's 36. The landing row, which the budget serves, read 17.97 MHz at ss_hot against 20 in the same run.
- Cause: as for channel_step_slow: the settled reading lowers the codes with more bits on further than the others, so the steps in the middle codes at the slow corners grow by about 1 MHz.
- Fix: none in this build. The row is pending with its figures; the plan is re-centred when the power is rebalanced, which moves every band.

## imbalance: no operating point for one mismatch sample

- Symptom: in the same run, imbalance at tt, sample 20 stopped before its transient: gmin stepping, source stepping and the transient operating point all failed, with every node at nan.
- Cause: with the divider's clock still, some node of each TSPC stage floats whichever state it holds, so the whole VCO's operating point rests on picoamperes of leakage and the 1 Tohm shunts. The other 19 samples and the other decks converged, most of them only by the transient fallback.
- Fix: the settled start holds each stage's qb high, the state that power-down leaves, which defines every other node of the stage. Run alone on the same deck, sample 20 then converged by plain gmin stepping and swung 1.412 V peak to peak on each tank node, the same to 0.01 % from 10 to 20 ns and from 20 to 30 ns.

## Power-down current void at ss_cold

- Symptom: in the same run, powerdown at ss_cold was voided: the supply current moved from 1.423 to 1.336 nA between the halves of its window, 6 % against the drift test's 1 %.
- Cause: at ss_cold the whole current is a nanoampere of leakage, and the nodes started at mid-supply still drain by a tenth of that over the window. A test relative to the reading alone voids a figure that sits four decades under its limit.
- Fix: the drift test allows 1 % of the reading or 1 nA, whichever is larger. 1 nA is a thousandth of the tightest limit, pd_current_tt's 1 uA, so a drift below it cannot move a verdict; a current of a few nA that moves by more than 1 nA is still void (`tests/test_modes.py`).

## CI over 45 minutes with the new benches

- Symptom: `bash .ci/run` on a clean clone of 2a060c7 took 54 minutes on 8 cores, against the architecture's budget of 45: 3 for the crossings, 4 for the drawn core, 32 for the whole VCO's rows and 14 for its planted faults.
- Cause: the sign-off shares its cores evenly among a configuration's planted faults, so with three faults on 8 cores the bank fault had two, and ran its five landing reruns (about 4 minutes each) in three rounds while six cores stood idle. The crossings and the drawn core ran one after the other, the core's three runs on three of the 8 cores. The wakeup bench added 37 CPU minutes, and the feed's header, assist and timer made every drive of the model about 15 % slower (one drive at tt, code 7: 7.8 s with the feed against 6.5 s with the rppd and bypass alone, run alone on this machine).
- Attempt that did not help: a drive at 10 ps instead of 5 ps took 6542 time points instead of 8665 but no less time (7.7 against 7.8 s), because the step is held by the truncation error and not by the maximum step; it read within 0.24 MHz of the 2 ps drive (`doc/runs/integration.txt`), and the drive stays at 5 ps.
- Fix: the Makefile's `signoff` target runs the crossings and the drawn core side by side on four cores each, then the whole VCO with 15 runs at once on the 8 cores, so that its faults get five each and the bank fault's five reruns run together. `bash .ci/run` on a clean clone of 851abb5 then took 29 minutes: 3 for the crossings and the core, 23 for the whole VCO's rows and 3 for its faults. That run's machine ran the same unchanged crossings runs about 1.6 times faster than the one of 2a060c7, so the two totals are not one comparison; the faults' 14 minutes against 3 and the side-by-side 3 minutes against 7 are the schedule's.
- Second run: `bash .ci/run` on a clean clone of 753f539, with the same benches and rows, took 33 minutes (3.4 for the crossings and the core, 25.2 for the whole VCO's rows, 4.0 for its faults). The architecture's 45 minutes hold in both runs; the specification's aim of 30 was met in one of the two, so `ci_time` stays in `signoff/pending`.

## Header drop over its budget with the drawn straps

- Symptom: the drawn feed with the 960/0.13 um header dropped 28.6 mV from vdd to head at 10 mA at ss_hot on its capacitance-only extraction, and 31.4 mV once the straps' resistance was extracted (`signoff run` of the feed's configuration with `parasitics = "rc"`), against the architecture's 30 mV.
- Cause: the device alone took almost all of the budget on the schematic, which left about 1.5 mV for the vdd and head straps. Magic's resistance extraction puts 2.9 mV in them.
- Fix: the header grows to 1120/0.13 um (seven rows of 16 fingers in place of six), in the same block height. The feed's own configuration extracts resistance, and its row `header_drop` reads 26.4 mV at ss_hot. The whole VCO's benches keep the capacitance-only extraction of the feed, whose fingers merge.

## Divider stage's x node below ground once drawn

- Symptom: with the drawn divider stage in place of its schematic, `prescaler_junctions` read 0.288 V at ss_cold_hv against 0.28 V (0.194 V on the schematic with its wire estimates). The junction was the source of M3 on x, in the first stage.
- Cause: x ran on Metal2 for 1.6 um beside the qb track, 0.22 um away, which coupled 0.45 fF of qb onto x against 0.75 fF to ground. qb's falling edge pulled the floating x below ground. With that coupling taken out of the extracted netlist the junction read 0.196 V.
- Fix: x crosses the cell on Metal3, with a Metal2 pad at M3's drain long enough for the area rule. The row reads 0.248 V at ss_cold_hv (`signoff sim signoff/crossings.toml prescaler` at the three slow crossings).

## Planted circuit faults lost their meaning once the periphery was drawn

- Symptom: two planted faults patched only the schematics of blocks that are now drawn (`xschem/vco_feed.sch`, the header's gate on en, and `xschem/tspc_div2.sch`, a stacked-node MOS capacitor's gate on vdd). The simulated circuit is the extraction, so the patch no longer reached it, and the sign-off would instead find an extraction that disagrees with its schematic.
- Fix: each fault patches the layout script and the schematic alike, so the drawn block still matches its schematic, and builds with `make extracted`. The header's gate riser now lands on the en strip over the timer's rhigh; powerdown at tt then read 12179 uA against pd_current_tt's 1 uA. For the divider, leaving out M12 alone read 0.267 V at ss_cold_mimlow, under the 0.28 V of `prescaler_junctions`, so it would not be caught; the fault leaves out both MOS capacitors, M12 and M13, and stack2 then reads 0.283 V at ss_cold_mimlow (0.268 V at ss_cold_hv), caught by 2.6 mV (the fault's run in `bash .ci/run` on a clean clone of 976cb0e, and `signoff sim signoff/crossings.toml prescaler` on a patched copy, which read the same). The drawn stacked nodes carry more diffusion and wiring than the schematic's estimates did, so the capacitors matter less than they did there (0.380 V with the schematic's fault).

## LEF with every net label as a pin

- Symptom: the first LEF of the core listed the bank's switch-node labels as pins, and the sign-off's LEF check refused pins that are no ports.
- Cause: the LEF was written from the GDS after KLayout had added the resistor implants. Magic reads that copy's labels back as text only, and makes a pin of each.
- Fix: `layout/lef.tcl` reads the GDS that Magic wrote itself, whose ports it still knows. The metal is the same in both.

## CI over the architecture's 45 minutes with the drawn periphery

- Symptom: `bash .ci/run` on a clean clone of 976cb0e took 59 minutes (3523 s) on 8 cores, against the 45 that the drawn periphery was to stay within: 9 for the other configurations side by side, 43 for the whole VCO's rows and 7 for its planted faults.
- Cause: mostly this machine. The drawn core's bench, which the change leaves as it was, took 226 s a run against 126 s on 851abb5, and the flow 444 s against 290 s. The drawn periphery itself costs about 8 %: band at ss_hot, code 0, run alone here, took 66 s against 61 s on 8409083, whose buffer, feed and prescaler are schematics. The whole VCO's rows came to about 325 CPU minutes, against 171 on 851abb5. Two shares of the 59 minutes were idle cores: the crossings ran 7.5 minutes on three cores after the other configurations had ended, and the bank fault's five landing reruns, about 6 minutes each, ended the run on five cores.
- Attempt 1, the schedule: every configuration starts with the whole VCO's, so that no core waits. With the others at a lower priority (feac2f4, 54 minutes) the drawn core's bench was starved by the whole VCO's runs and passed the sign-off's 30 minutes a run at every corner, so they keep the same priority.
- Attempt 2: band and plan at code 7 no longer run a next band, which there is the same band again (one transient of each of the ten runs, about 5 CPU minutes).
- Attempt 3: landing runs its ten pairs of model drives four at a time, each in its own folder. At tt alone it took 118 s (339 s of CPU), and the bank fault's reruns share the cores in place of ending the run one drive at a time.
- Result: `bash .ci/run` on a clean clone of 1d23452, with all three, took 56 minutes (3340 s) and read every figure the same. The rows' CPU time, not the schedule, sets the time on this machine, so the architecture's 45 minutes stay missed and `ci_time` stays in `signoff/pending`.
- Tried and not kept: KLU (band 65 s against 66 s, because the device models take the time), and reltol 1e-3 on band (51 s against 66 s, frequencies within 0.23 MHz), because reltol 1e-4 is what cured 'timestep too small' on the kit's MOS, and the accuracy that `doc/runs/integration.txt` records rests on it.
