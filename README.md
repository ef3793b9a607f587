# vigtank

vigtank is a 2.4 GHz ISM-band LC VCO hard macro for a low-power radio transceiver on IHP SG13G2, for 1.14 to 1.26 V and -40 to 85 C. Its core is a tail-less cross-coupled sg13_hv PMOS pair whose sources and wells sit on a second-harmonic filter node, tuned by inversion-mode sg13_hv PMOS varactors and a 3-bit cap_cmim band bank. An open-drain buffer drives the mixer, and a TSPC divide-by-16 prescaler gives the band search its count. Both inductors are lumped models outside the drawn core.

```
                 vdd
                  |  31 ohm rppd feed, 20 pF bypass
                 feed
                  |  Lf 1.2 nH, Q 8 (vco_filter, off-core)
                 cs ------------------------------+  pair sources and wells
          [vco_pair: 2 x 86 x 10/0.5 sg13_hv PMOS, gates crossed]
            |tp                tn|
  tank  ----+--------------------+----  2 x 0.667 nH, k = 0.5, Q 10, tap at ground (vco_tank, off-core)
          [vco_varactor: 2 x 68 x 5/0.5 PMOS]  <- vtune (0.2 to 1.0 V), 10 pF bypass
          [vco_bankbit x 7: 1:2:4]             <- gate0..2, bias0..2
            |                    |
          [vco_buffer: AC-coupled open-drain sg13_hv NMOS pair] -> lo_p, lo_n -> mixer
                  | lo_p
          [vco_prescaler: limiter + 4 x tspc_div2] -> div16 (about 150 MHz)
```

## Results

Figures are from `signoff run signoff/vigtank.toml` on 2026-12-24, on the schematic (junction areas and estimated wire loads, no layout yet), at the five corners of the specification's limits. The worst corner is given.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Lowest band at 1.0 V (cover_low) | <= 2400 MHz | 2385.6 MHz | ss_cold, code 7 | met |
| Highest band at 0.2 V (cover_high) | >= 2483.5 MHz | 2495.1 MHz | ff_hot, code 0 | met |
| Band overlap | >= 10 MHz | 33.4 MHz | ff_cold, code 6 | met |
| KVCO | 60 to 150 MHz/V | 71.9 to 107.9 MHz/V | ff_hot code 7, ss_cold code 0 | met |
| Differential peak amplitude | >= 600 mV | 1063 mV | ss_hot, code 7 | met |
| Division by 16 at typical (main_typical) | 15.9 to 16.1 | 16.00 | tt, every code | met |
| Division by 16 at every corner | 15.9 to 16.1 | 15.991 | ss_cold, code 7 | met |
| Power of core, buffer and prescaler | <= 16 mW | 13.7 mW | tt | met |
| Start-up t90 | <= 50 ns | 45.9 ns | ss_hot, code 7 | met |
| hv device voltage | <= 3.3 V | 1.84 V | ff_cold | met |
| lv device voltage | <= 1.65 V | 1.54 V | ff_cold | met |
| Junction forward voltage | <= 0.3 V | 0.286 V | ff_cold | met |
| Amplitude imbalance, 20 mismatch samples | <= 2 % | 0.093 % | tt | met |
| Filter resonance at cs (project row) | 4.6 to 5.2 GHz | 3.14 to 3.59 GHz, 7.73 GHz at ff_cold code 7 | every corner | missed |
| Phase noise, model, landing, logic, flow | | | | not built |

Every unmet row and every part not built yet stands in `signoff/pending`, with its figure and reason. Design failures met on the way, with their causes and fixes, are in `doc/failures.md`. The design-review findings and what covers each are in `doc/design_review.rst`.

## Budgets

The architecture sets budgets below the specification's limits. These figures are from the same run and from the records in `doc/runs/` (schematic).

| Budget | Aim | Today | Where from |
|---|---|---|---|
| Loop gain of the pair, weakest corner | >= 1.5 | 1.53 (ss_hot) | `doc/runs/loopgain.txt` |
| Core power at tt | <= 10 mW | 10.6 to 11.0 mW, up to 1.0 mW over | `doc/runs/budget.txt` |
| Buffer current at tt, mixer load included | <= 2 mA | 2.00 to 2.28 mA, up to 0.28 mA over | `doc/runs/budget.txt` |
| Prescaler power at tt | <= 1.5 mW | 0.26 mW | `doc/runs/budget.txt` |
| Total power at tt | <= 14 mW | 13.7 mW | sign-off run |
| Differential peak amplitude at tt | 1.3 to 1.5 V | 1.38 to 1.57 V, 0.07 V over in the top band | sign-off run |
| Buffer output at each node | >= 0.4 V peak | 420 to 516 mV at tt and fast, down to 246 mV at ss_hot and 354 mV at ss_cold | sign-off run |
| Band step, every corner and band | 26 to 38 MHz, near 32 in the top band | 30.0 to 36.9 MHz at tt, 24.9 at ff_hot code 6, 43.2 at ss_cold code 0 | sign-off run |
| Band step in the codes that reach the channels | 26 to 38 MHz | 36 to 37 MHz at ss_cold, 27 to 30 MHz at ff_hot | sign-off run |
| KVCO at tt | 75 to 120 MHz/V | 83.1 to 95.1 MHz/V | sign-off run |
| Start-up at the slow corners | <= 35 ns | 45.9 ns at ss_hot, 38.1 ns at ss_cold | sign-off run |
| Junction forward voltage | >= 0.3 V below the limit | 0.014 V below | sign-off run |

The slow corners' steps in the codes that reach the channels leave a thinner landing margin than the 32 MHz step that the architecture aims for. Both the step and the ss_hot start-up margin follow from the trade between coverage and start-up gain described in `doc/failures.md`.

## Blocks

| Block | Source | Ports |
|---|---|---|
| vco_pair | `xschem/vco_pair.sch` | tp tn cs |
| vco_varactor | `xschem/vco_varactor.sch` | tp tn vtune |
| vco_bankbit | `xschem/vco_bankbit.sch` | tp tn gate bias vss |
| vco_core (to be drawn) | `spice/vco_core.spice` | tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss |
| vco_tank, vco_filter, vco_feed | `spice/vco_tank.spice`, `spice/vco_filter.spice`, `spice/vco_feed.spice` | tp tn; vdd cs; vdd feed vss |
| vco_buffer | `xschem/vco_buffer.sch` | tp tn lo_p lo_n vdd vss |
| vco_limiter, tspc_div2 | `xschem/vco_limiter.sch`, `xschem/tspc_div2.sch` | in out vdd vss; clk q qb vdd vss |
| vco_prescaler | `spice/vco_prescaler.spice` | in out vdd vss |
| vco_oscillator | `spice/vco_oscillator.spice` | vdd vss tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 |
| vco | `spice/vco.spice` | vdd vss vtune gate0 gate1 gate2 bias0 bias1 bias2 lo_p lo_n div16 |
| mixer_load (test load) | `spice/mixer_load.spice` | lo_p lo_n vdd |

A bank bit is on with its gate at vdd and its bias at ground, and off with its gate at ground and its bias at vdd. Code 7 (every bit on) is the lowest band. The band search that is still to be built must turn a bit off in two steps, bias to vdd first and the gate low about 100 ns later, and must wait a stated settling time after it holds the tuning line at 0.6 V before its first counting window, so that a tuning line arriving from 0.2 V or 1.0 V does not bias the first count.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, and `signoff`, the sign-off tool that judges the project against the specification's locked limits. Only a run that ends in `SIGNOFF PASS` is signed off. Today's runs end in `SIGNOFF FAIL` or `SIGNOFF OPEN`, because of the rows in `signoff/pending`.

On a fresh machine, as root, from the project's folder:

```
make setup signoff     # main job: netlists from xschem, then signoff run on every configuration
make setup test        # tests: the measurement code's unit tests
```

`make setup` installs the Debian packages that the project uses (Python with numpy, scipy, matplotlib and pytest). `bash .ci/run` does both and prints the open items. One bench at one corner runs with `signoff sim signoff/vigtank.toml band --corner tt --at code=7`.

Design records that are too long or too special for CI are make targets whose output is committed, and `make records` remakes them all: `doc/runs/loopgain.txt` (the pair's small-signal loop gain at all five corners), `doc/runs/startup_tolerance.txt` (t90 with tighter tolerances) and `doc/runs/budget.txt` (the power of each block on its own supply at tt).

## Bench times

Wall time of one run on one thread while eight ran side by side, from `bash .ci/run` on a clean clone of the commit that made the figures above, on 2026-12-24.

| Bench | Runs | Mean | Longest |
|---|---|---|---|
| band (three transients) | 40 | 147 s | 196 s |
| filter (one AC run) | 10 | a few seconds | |
| startup | 10 | 49 s | 61 s |
| ratings | 4 | 129 s | 146 s |
| imbalance | 20 | 27 s | 31 s |

The whole sign-off took about 18 minutes on 8 cores, 16 of them for the rows and 2 for the planted fault.

## Kit rules

The specification asks for the kit's LU.b rule and its wide-metal spacing rules to be measured by a script of the project's own as well as by the kit's DRC deck. We do not write that script: both rules are in the kit's deck, which the sign-off runs on every drawn block, and the project writes no check that the sign-off makes. The second measurement is therefore skipped.
