# vigtank datasheet

vigtank is a 2.4 GHz ISM-band LC VCO hard macro for IHP SG13G2, for a low-power transceiver at 1.14 to 1.26 V and -40 to 85 C. We built it around the tail-less PMOS cross-coupled core with a second-harmonic filter of Qian and Kim (*2.4 GHz CMOS LC VCO with Low Phase Noise*), moved from 1.8 V to 1.2 V, and added a 3-bit band bank with a counting band search so that the bands cover 2400 to 2483.5 MHz at every corner.

These are engineering notes. Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout.

## Blocks

```
  vdd -- header (en) -- 29 ohm rppd, 20 pF -- Lf 1.2 nH, Q 8 (off-core) -- cs
           |  start-up assist across the rppd, on for a fixed time after en rises |
                 [pair: 2 x 96 x 10/0.5 um sg13_hv PMOS, gates crossed, wells on cs]
            tp --+------------------------------------------+-- tn
                 |  tank 2 nH, Q 10, tap at ground (off-core) |
                 [varactors: 2 x 90 x 5/0.5 um sg13_hv PMOS]  <- vtune, 10 pF bypass
                 [bank: 7 units 1:2:4, 12.4 um MIMs, sg13_hv NMOS switch] <- gate[2:0], bias[2:0]
                 [fixed MIM 6 um a node]
                 [buffer: AC-coupled sg13_lv pair under sg13_lv cascodes] -> lo_p, lo_n   (off with en low)
                 [prescaler: limiter, 4 x TSPC /2] -> div16                              (static with en low)
                 [band_select, sg13g2_stdcell] <- clk_ref, start, chan_mhz -> gate, bias, hold_vtune, error
```
Every analog leaf is drawn by a Magic script of its own in `layout/`, is DRC, LVS and LEF clean in its own configuration of kind analog, and has a LEF abstract (`make layout` writes it into `build/lef/`). The tank and filter inductors are lumped models outside the drawn blocks.

| Block | Contents | Area (sign-off's figure) |
|---|---|---|
| vco_core | pair, varactors, bank, fixed MIM and tuning bypass | 24,631 um2 (99.6 x 247.4 um) |
| vco_feed | header, feed resistor, 20 pF bypass, start-up assist and its timer | 17,252 um2 (147.0 x 117.4 um) |
| vco_buffer | coupling MIMs, input pair, cascodes, bias mirror and its power-down devices | 800 um2 (42.3 x 18.9 um) |
| vco_limiter | coupling MIM, bias divider and its header, two inverters | 151 um2 (13.8 x 11.0 um) |
| tspc_div2 | one TSPC divide-by-2 stage with its stacked-node capacitors, four in the prescaler | 48.6 um2 (7.3 x 6.7 um) each |
| band_select | the search, routed by the stock flow on sg13g2_stdcell | 32,360 um2 (179.9 x 179.9 um, the flow's die) |

The areas are from `bash .ci/run` on a clean clone of 976cb0e. The blocks add up to 75,390 um2, of which 43,029 um2 are analog. The macro's top level, which would place the blocks and wire them together, is not drawn, so that sum is not an outline, the wires between the blocks are estimates in every simulation (5 fF on each tank node, 12 and 8 fF on lo_p and lo_n, 2 fF between the prescaler's stages), and the prescaler's enable inverters and output driver (six small transistors) stay schematic.

![Drawn core](layout_vco_core.png)

![Drawn supply switch](layout_vco_feed.png)

![Drawn buffer](layout_vco_buffer.png)

![Drawn limiter](layout_vco_limiter.png)

![Drawn divider stage](layout_tspc_div2.png)

## Ports and supplies

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | one supply for core, buffer and prescaler |
| en | digital in | 0 or vdd | high runs the VCO, low powers it down; may be tied to vdd |
| vtune | analog in | 0.2 to 1.0 V | varactor tuning; 10 pF on chip, driven through the PLL's loop filter |
| gate[2:0] | digital in | 0 or vdd | bank switch gates, from band_select |
| bias[2:0] | digital in | 0 or vdd | bank switch-node bias through rhigh, from band_select |
| lo_p, lo_n | analog out | >= 0.4 V peak a node | open-drain outputs to the mixer (150 fF and 500 ohm to vdd a side) |
| div16 | digital out | 0 to vdd | tank frequency over 16 (about 140 to 170 MHz), to band_select; rests at vdd with en low |
| clk_ref | digital in | 32 MHz | band_select's reference clock |
| rst_n | digital in | low active | asynchronous reset; leaves code 7 |
| start | digital in | rising edge | starts a band search |
| chan_mhz[11:0] | digital in | MHz | wanted channel |
| hold_vtune | digital out | high during a search | asks the PLL to hold vtune at 0.6 V |
| busy, done | digital out | | search running; search finished, code applied |
| error | digital out | high after a failed search | a counting window read under 2000 MHz (a dead or stopped core); the code is left as it was |

A bank bit is on with its gate high and its bias low, so that its switch nodes sit at ground; it is off with the gate low and the bias at vdd. Code 0 has every bit off and gives the highest band.

## Calibration

band_select finds the band for a channel with tuning held at 0.6 V:

1. On a rising edge of start it raises hold_vtune and busy and waits 256 clk_ref cycles (8 us) for the tuning line. **The tuning driver must settle vtune with a time constant of at most 1.5 us** once hold_vtune rises, so that a line arriving from 0.2 V or 1.0 V is within 2 mV (0.2 MHz) of 0.6 V at the first window.
2. It searches the three bits from the MSB. Each trial code is applied, the core gets 16 cycles (500 ns) to settle, and div16 is counted over 512 clk_ref cycles (16 us). The count is the frequency in MHz. A trial bit is kept while the count is at or above chan_mhz.
3. Of the two codes that bracket the channel it keeps the nearer. If no bit was kept, code 0 gets a fourth window.
4. It applies the final code, drops hold_vtune and busy, and raises done.

A code holds only near the temperature at which it was found, so the search must be run at every channel change and again whenever the temperature may have moved since the last search. With the code held, the band at 0.6 V falls by 37 to 43 MHz from -40 to 85 C at the slow corner (18 to 24 MHz at the fast), more than the 34 to 35 MHz by which tuning to 0.2 V raises it at 85 C, so a code found at -40 C leaves even a channel that sat at 0.6 V outside the 0.2 to 1.0 V span at 85 C (model on the extracted core, buffer and feed, `doc/runs/model_curves.txt`, remade on 2b7df53).

A search takes 59 us with three windows and 76 us with four. A bit turns off in two steps: bias goes to vdd with the gate still high, and the gate falls 4 cycles (125 ns, three rhigh time constants) later. A bit turns on gate first, with the bias falling 125 ns later. The switch nodes therefore never float at ground with the switch open, where the tank would pump them past their junctions.

div16 runs at up to about 170 MHz and is counted in its own clock domain. The window enable enters that domain through two flops, and clk_ref reads the count 8 cycles after the window closes, when it has stopped. Each window that opens in the div16 domain flips a flag that returns through two flops, so a window in which div16 never ran reads as a count of 0. Every band lies above about 2300 MHz at every corner, so a window that counts under 2000 MHz can only come from a dead or stopped core (en low, for example). It ends the search at once: the code that was applied when start rose is put back, busy and hold_vtune fall, done stays low and error rises. error falls at the next start. The logic bench runs such a search before and after a good one (`signoff run`, bench logic).

## Results

Figures from `bash .ci/run` on a clean clone of commit 976cb0e (and the same from a clean clone of 1d23452), at the five corners of the specification's limits: tt (1.20 V, 27 C), ss_cold and ss_hot (1.14 V, -40 and 85 C), ff_cold and ff_hot (1.26 V, -40 and 85 C). The last column says which blocks were drawn and extracted behind each row. "All leaves" means the core, the feed, the buffer, the limiter and the four divider stages, each extracted from its layout, with the lumped tank, the filter model, the pair wells' diode, the prescaler's inverters and output driver and the estimated wires between the blocks. Every steady figure comes from a deck that starts settled and passes the drift test (frequency within 0.5 MHz, amplitude within 1 %, between the halves of its window); every start is judged from rest.

| Row | Limit | Worst | Corner | Drawn and extracted |
|---|---|---|---|---|
| Lowest band at 1.0 V (code 7) | <= 2400 MHz | 2348.9 MHz | ss_cold | all leaves |
| Highest band at 0.2 V (code 0) | >= 2483.5 MHz | 2502.2 MHz | ff_hot | all leaves |
| Band overlap | >= 10 MHz | 32.8 MHz | ff_cold, code 6 | all leaves |
| KVCO, every band | 60 to 150 MHz/V | 71.9 to 99.9 MHz/V | ff_cold, ss_cold | all leaves |
| Differential peak amplitude | >= 600 mV | 1081 mV | ss_hot, code 7 | all leaves |
| Division by 16, whole VCO | 15.9 to 16.1 | 16.0 | every corner | all leaves |
| Power of core, buffer and prescaler | <= 16 mW | 14.85 mW | tt, code 7 | all leaves |
| Start-up to 90 %, 10 ns ramp from rest, en tied high, 1 mV seed | <= 50 ns | 27.1 ns | ss_hot, code 7 | all leaves |
| sg13_hv and sg13_lv device voltages | <= 3.3 V, <= 1.65 V | 2.54 V, 1.45 V | ff_cold, code 0 | all leaves |
| Junction forward voltage | <= 0.3 V | 0.224 V | ff_cold, code 7 | all leaves |
| Amplitude imbalance, 20 mismatch samples | <= 2 % | 0.084 % | tt | all leaves |
| Phase noise at 3 MHz, noiseless vdd (vdd noise adds to it: Phase noise and the 2f0 filter, below) | <= -122 dBc/Hz (stretch -126) | -136.4 dBc/Hz | ss_hot, code 7 | model estimate on core, buffer and feed |
| Model against the transistors at the tuning ends | <= 0.5 % | 0.178 % | ff_hot, code 7 | model and transistors, core, buffer and feed |
| Landing within a channel after the search | <= 20 MHz | 17.81 MHz | ss_hot | model with logic, core, buffer and feed |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | none (logic in Icarus) |
| band_select routing DRC and antenna violations | 0, 0 | 0, 0 | | band_select, routed |
| band_select setup and hold slack, 5 % derate | >= 0 | 3.009 ns, 0.119 ns | slow, fast | band_select, routed |
| Core alone with its tank, DRC, LVS and LEF clean | >= 600 mV | 1083.5 mV | ss_hot, code 7 | core (feed and buffer schematic) |
| Buffer alone into the mixer model, the tank driven to about 0.5 V a node | >= 400 mV | 417.5 mV | ss_hot | buffer |
| Limiter and one divider stage at 3.2 GHz, 0.4 V peak | 1.99 to 2.01 | 2.00 | tt, ss_cold, ff_hot | limiter, then the stage, each on its own |
| Header drop at 10 mA | <= 30 mV | 26.4 mV | ss_hot | feed, with its straps' resistance |
| Power-down supply current (project rows) | <= 1 uA at tt, <= 10 uA | 0.038 uA at tt, 3.21 uA | ff_hot | all leaves |
| Wake-up to 90 % from en, first rise and after 20 ns off (project row) | <= 50 ns | 12.6 ns | ss_hot, code 7 | all leaves |
| Band step at 0.6 V in the channels (project row) | <= 36 MHz | 36.77 MHz | ss_hot, code 3 | all leaves, unmet |
| 2f0 filter resonance at cs (project row) | 4.6 to 5.2 GHz | none between 2.93 and 7.93 GHz | every corner | core, buffer and feed, unmet |

The crossings of the specification's ranges that the locked corners leave out (slow transistors with low cap_cmim, fast with high) miss the lowest band at 1.0 V by up to 25 MHz, the highest band at 0.2 V by 1.3 MHz, the edge bands at 0.6 V by up to 48 MHz and the step by up to 3.6 MHz; they are run in `signoff/crossings.toml`, with every leaf drawn and extracted, and listed in `signoff/pending` with their figures.

## Modes

en high runs the VCO; en low powers it down. en may be tied to vdd, and the VCO then starts with the supply.

| Figure | Value | Corner | Source |
|---|---|---|---|
| Supply current with en low | 0.038 uA (tt), 0.063 uA (ss_hot), 3.21 uA (ff_hot) | | all leaves extracted, powerdown bench |
| Start-up from a 10 ns supply ramp, en tied high, t90 | 12.5 to 27.1 ns | ff_cold code 0 to ss_hot code 7 | all leaves extracted, startup bench |
| Wake-up from en through 1 kohm, t90, worse of the first rise and the rise after 20 ns off | 3.8 to 12.6 ns | ff_cold code 0 to ss_hot code 7 | all leaves extracted, wakeup bench |
| Start-up assist, on after en rises | 43.7 ns (ff_hot), 72.0 ns (tt), 85.8 ns (ss_hot), 112.8 ns (ss_cold) | | all leaves extracted, wakeup bench |

All from the run on 976cb0e above. The powerdown bench starts every node that a stopped block leaves floating at mid-supply, where its gates conduct hardest, and reads the current over the last 200 ns of 1.5 us; a current that still moves by more than 1 % of its reading (or 1 nA) over that window voids the figure. The wakeup bench starts from rest with en low, raises en after 100 ns, when the off bits' switch nodes have settled, drops it for 20 ns once the assist has run out, and raises it again; the amplitude it aims at is that of a settled run.

- **Supply switch** (`xschem/vco_feed.sch`, drawn by `layout/vco_feed.tcl`). A 1120/0.13 um sg13_lv PMOS header (112 fingers in seven rows) in series with the 29 ohm rppd feed drops 26.4 mV at 10 mA at ss_hot with its drawn straps' resistance extracted (24 mV for the device alone); the 960 um header of the schematic build dropped 31 mV once its straps were drawn. Its gate swings 0 to vdd only, so an lv device serves. A local inverter drives it, so the header sees vdd levels whatever drives en; its weak pull-down turns the header on over about 3 ns, which softens the inrush into the 20 pF bypass.
- **Start-up assist.** A 400/0.13 um sg13_lv PMOS (40 fingers) across the rppd gives the pair the 0.26 V that the rppd drops at tt, while a timer runs: 83 kohm of rhigh (0.5 x 28 um) from en into a 1 pF MIM (26 x 26 um), read by two inverters. The timer charges from en, not vdd, so power-down draws nothing through it, and it runs when en is tied high and vdd ramps. It lasts at least 2.7 times the start that it carries at every corner (43.7 ns against 15.9 ns at ff_hot, 85.8 ns against 27.1 ns at ss_hot). A 2/0.13 um NMOS discharges the timer in about 3 ns while en is low, so a short power-down is followed by an assisted start (the wakeup bench's second rise).
- **Buffer.** An 8/0.13 um header cuts its bias mirror's 13 kohm feed, and a 1/0.13 um NMOS pulls the bias, and through the 10 kohm gate feeds both input gates, to vss.
- **Prescaler.** An 8/0.13 um header cuts the limiter's bias divider, so the limiter's output, the first stage's clock, rests low, and each TSPC stage holds qb at vdd. The last stage's output rests low and the output driver inverts it, so the div16 port rests at vdd. No node is left to float toward mid-supply.
- **Band search.** A counting window that reads under 2000 MHz, as en low gives, ends the search with error raised, done low and the code put back (Calibration, above).

## Model

The model (`vigtank/model.py`) gives frequency, amplitude and phase noise at a corner from block simulations of the extracted core at that corner, made in the same run.

- **Describing function.** The loaded core (pair, varactors, bank, buffer, feed, filter and the well's junction) is driven across its tank by a floating sine of 2.44 GHz whose amplitude rises from 0.7 to 2.3 V over 40 ns, integrated by the trapezoidal rule at 5 ps (the transistor reference at 2 ps; `doc/runs/integration.txt` compares the methods and steps). The fundamental of the current over each cycle gives the core's large-signal conductance G(A) and capacitance C(A), the pair's and varactors' capacitance at that amplitude included. A second drive adds the third harmonic that the first drive's harmonic current sets up across the tank and the core's capacitance (6 % of the fundamental at ff_cold), because without it the model read up to 0.37 % high at the fast corners.
- **Amplitude.** The steady amplitude is where G(A) cancels the tank's loss.
- **Frequency.** f = 1/(2 pi sqrt(Lp C(A))), with Lp the tank's parallel-equivalent inductance at f, iterated to a fixed point.
- **Phase noise.** Leeson's estimate, L = 2 F k T / Ps (f0/(2 QL df))^2 with Ps = A^2/(2 Rp). The noise factor comes from .noise runs at eight instants of the running cycle with the tank nodes held at their running values, averaged with equal weights. That is the time average of the cyclostationary noise, without weighting by the impulse sensitivity, so it is an estimate. QL and Rp come from an AC run with the pair held off.

![Model frequency against tuning](model_frequency.png)

![Model KVCO](model_kvco.png)

![Model amplitude](model_amplitude.png)

These curves are the record `doc/runs/model_curves.txt` (`make doc/runs/model_curves.txt`, model at each corner), remade on 2b7df53 with every analog leaf drawn; the model at tt, code 7, 0.6 V reads 2336.5 MHz there, as in `doc/runs/integration.txt` (remade with it) at the default drive and step.

## Start-up

![Start-up at ss_hot, code 7](startup.png)

The slowest start is in code 7 at ss_hot, from rest, with en tied high and a 1 mV differential seed at the start of a 10 ns supply ramp; the assist runs through the start (`make doc/startup.png` on 2a060c7, extracted core with the periphery schematic). It reaches 90 % of the settled amplitude in 27.1 ns with every leaf drawn (run on 976cb0e).

## Phase noise and the 2f0 filter

![Phase-noise estimate with and without the filter](pnoise_filter.png)

The record `doc/runs/pnoise_filter.txt` (`make doc/runs/pnoise_filter.txt`, model estimate at tt on the extracted core, buffer and feed) compares the estimate with the filter and with cs tied to the bypassed feed node. Remade on 2b7df53, it gives the filter 3.2 dB in code 0 and 2.0 dB in code 7 at 3 MHz (-140.1 against -136.9 and -139.6 against -137.6 dBc/Hz at the worse tuning end). Without it, the pair's share of the noise, which the pnoise run prints for each tuning end, rises from 36 to 37 % to 75 to 83 %.

The running core does not show the filter's sharp resonance at 2f0. The conducting pair device ties cs to the tank through about 0.1 S, so the cycle-averaged susceptance at cs stays near zero from 3 to 5 GHz whatever Lf is. The filter row is listed as unmet (`doc/failures.md`).

**Supply noise.** Every phase-noise figure here is the noise of the loaded core's own devices and resistors, with a noiseless vdd. With the code held, the frequency follows vdd: at tt and 0.6 V it falls by 37.8 to 39.3 MHz from 1.14 to 1.26 V, a pushing K of -315 to -328 MHz/V in codes 0, 3 and 7 (the plan bench at tt with vdd at 1.14 and 1.26 V, `signoff sim signoff/vigtank.toml plan --corner tt --at vdd=1.14,1.26 --at code=0,3,7` on 8ef29e4, every analog leaf extracted; pushing read at tt only). Noise of density Sv on vdd adds L = K^2 Sv / (2 fm^2). With -328 MHz/V and the worst corner's -136.4 dBc/Hz, the phase-noise row of -122 dBc/Hz at 3 MHz holds while vdd's noise at 3 MHz stays under 10 nV/rtHz; the supply that feeds the macro must be that quiet there.

## Changes from the reference design

| Reference (Qian and Kim) | vigtank | Reason |
|---|---|---|
| 0.18 um CMOS, 1.8 V | SG13G2 sg13_hv devices at 1.2 V | The transceiver's supply. The pair's gates and drains swing below ground and the varactors see about 2.1 V gate to well, so both use the 3.3 V devices, with L of 0.5 um where the kit states that rating. |
| Tuning 2.28 to 2.55 GHz from one varactor band over 0 to 1.8 V | Eight bands of a 3-bit cap_cmim bank, each tuned over 0.2 to 1.0 V | A tail-less core's current and capacitance spread too far over corners for one band at 1.2 V; the bank and a counting search put a band on every channel. |
| No tail source, current set by the pair | No tail source, 29 ohm rppd feed bypassed by 20 pF, behind an sg13_lv header, with a timed start-up assist across the rppd | Without the rppd the core drew 11 mA at tt. rppd, because an rsil feed starved the core at ss_hot. The header powers the VCO down between packets, and the assist starts the core with the rppd's drop removed, so start-up no longer sets the core's steady current. |
| 2f0 filter resonating with the cs capacitance | Lf 1.2 nH, Q 8, lumped | In the running core no Lf resonates at 2f0 (above). 1.2 nH still cuts the pair's 2f0 current to a third or less. |
| On-chip tank inductor | Lumped 2 nH, Q 10 tank outside the core | The specification's tank model. |
| No output stage | Cascoded open-drain buffer into the mixer model, TSPC /16 prescaler | The mixer needs 0.4 V a side, and the search counts div16. |
| -138.5 dBc/Hz at 3 MHz, 7 mW | -136.4 dBc/Hz at 3 MHz at the worst corner (model estimate), 14.85 mW with buffer and prescaler at tt | The lumped tank has a Q of 10, and the supply of 1.2 V allows less swing for the same tank loss; the buffer and prescaler add 3.50 to 3.76 mW at tt (`doc/runs/budget.txt`, settled, remade on 2b7df53). |

## Limits of this datasheet

- The macro's top level is not drawn: the wires between the blocks are estimates, and the prescaler's enable inverters and output driver stay schematic. band_select is routed by the stock flow, but its LVS is not run, because the flow's `make lvs` does not compare anything as installed.
- The start-up picture (`make doc/startup.png`, on 2a060c7) was drawn before the periphery was drawn; the other curves come from records remade with every analog leaf drawn.
- Rows still unmet, with their best figures and the three attempts behind each, are listed in `signoff/pending` and `doc/failures.md`.
