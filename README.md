# vigtank

vigtank is a 2.4 GHz ISM-band LC VCO hard macro for a low-power radio transceiver on IHP SG13G2, for 1.14 to 1.26 V and -40 to 85 C. Its core is a tail-less cross-coupled sg13_hv PMOS pair whose sources and wells sit on a second-harmonic filter node, tuned by inversion-mode sg13_hv PMOS varactors and a 3-bit cap_cmim band bank. An open-drain buffer drives the mixer, and a TSPC divide-by-16 prescaler gives the band search its count. Both inductors are lumped models outside the drawn core.

```
                 vdd
                  |  40 ohm rsil feed, 20 pF bypass
                 feed
                  |  Lf 1.2 nH, Q 8 (vco_filter, off-core)
                 cs ------------------------------+  pair sources and wells
          [vco_pair: 2 x 96 x 10/0.5 sg13_hv PMOS, gates crossed]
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
| Lowest band at 1.0 V (cover_low) | <= 2400 MHz | 2358.5 MHz | ss_cold, code 7 | met |
| Highest band at 0.2 V (cover_high) | >= 2483.5 MHz | 2431.2 MHz | ff_cold, code 0 | missed (2442.4 at ff_hot) |
| Band overlap | >= 10 MHz | 33.7 MHz | ff_cold, code 6 | met |
| KVCO | 60 to 150 MHz/V | 66.6 to 112.1 MHz/V | ff_cold code 7, ss_hot | met |
| Differential peak amplitude | >= 600 mV | 922 mV | ss_hot, code 7 | met |
| Division by 16 at typical (main_typical) | 15.9 to 16.1 | 16.00 | tt, every code | met |
| Division by 16 at every corner | 15.9 to 16.1 | 15.995 | ss_cold, code 7 | met |
| Power of core, buffer and prescaler | <= 16 mW | 12.7 mW | tt | met |
| Start-up t90 | <= 50 ns | 49.98 ns | ss_hot, code 7 | met, no margin |
| hv device voltage | <= 3.3 V | 1.82 V | ff_cold | met |
| lv device voltage | <= 1.65 V | 1.54 V | ff_cold | met |
| Junction forward voltage | <= 0.3 V | 0.285 V | ff_cold | met |
| Amplitude imbalance, 20 mismatch samples | <= 2 % | 0.076 % | tt | met |
| Filter resonance at cs (project row) | 4.6 to 5.2 GHz | 3.0 to 10.3 GHz | every corner | missed |
| Phase noise, model, landing, logic, flow | | | | not built |

Every unmet row and every part not built yet stands in `signoff/pending`, with its figure and reason. Design failures met on the way, with their causes and fixes, are in `doc/failures.md`. The design-review findings and what covers each are in `doc/design_review.rst`.

## Blocks

| Block | Source | Ports |
|---|---|---|
| vco_pair | `xschem/vco_pair.sch` | tp tn cs |
| vco_varactor | `xschem/vco_varactor.sch` | tp tn vtune |
| vco_bankbit | `xschem/vco_bankbit.sch` | tp tn gate bias vss |
| vco_core (to be drawn) | `spice/vco_core.spice` | tp tn cs vtune gate0 gate1 gate2 bias0 bias1 bias2 vss |
| vco_tank, vco_filter | `spice/vco_tank.spice`, `spice/vco_filter.spice` | tp tn; vdd cs |
| vco_buffer | `xschem/vco_buffer.sch` | tp tn lo_p lo_n vdd vss |
| vco_limiter, tspc_div2 | `xschem/vco_limiter.sch`, `xschem/tspc_div2.sch` | in out vdd vss; clk q qb vdd vss |
| vco_prescaler | `spice/vco_prescaler.spice` | in out vdd vss |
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

Design records that are too long for CI are make targets whose output is committed: `make doc/runs/loopgain.txt` (the pair's small-signal loop gain at all five corners) and `make doc/runs/startup_tolerance.txt` (t90 with tighter tolerances).

## Bench times

Wall time of one run on one thread while eight ran side by side, from the sign-off run above.

| Bench | Runs | Mean | Longest |
|---|---|---|---|
| band (three transients and one AC run) | 40 | 94 s | 130 s |
| startup | 10 | 30 s | 42 s |
| ratings | 4 | 89 s | 105 s |
| imbalance | 20 | 19 s | 22 s |

The whole sign-off took about 12 minutes on 8 cores, with the planted fault.

## Kit rules of our own

The specification asks for LU.b and the wide-metal spacing rules to be measured by a script of the project's own as well as by the kit's DRC deck. That script comes with the drawn core, and stands in `signoff/pending` until then.
