Design review
=============

The architecture was reviewed before design work by reviewers who had only
the requirements and the architecture, and again in a second reading. The
table keeps each fault they showed, its failing case, the fix, and the test or
run that covers it today. Status words: *covered* (its test or run exists and
passes), *open* (it exists and misses, listed in ``signoff/pending``), *not
built* (the part does not exist yet, listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 25 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Without a tail, a 5 mA pair gives a loop gain near 1.1 at tt and 0.7 at
       ss_hot, while the gain needed at ss_cold costs far more than the power budget.
     - High
     - Core budgeted from P = Vd^2/(2 Rp eta), loop gain >= 1.5 at the weakest
       corner, buffer <= 2 mA, prescaler <= 1.5 mW; a bypassed feed resistor
       limits the core's current.
     - ``band`` (power_mw at tt, amp_mv at every corner), ``startup`` at ss_hot
       and ss_cold, and the loop-gain record ``doc/runs/loopgain.txt``
       (``make doc/runs/loopgain.txt``, all five corners)
     - covered: see RV5 for the start-up and power trade on the extracted
       core; the loop-gain record is kept as a schematic reference
   * - R2
     - The 1 mV seed decays to a few microvolts before the pair has gain, near
       ngspice's default vntol.
     - Medium
     - The seed stays at t = 0; the deck sets vntol to 1 nV, and a record shows
       t90 with reltol and vntol ten times tighter.
     - ``startup``, and the record ``doc/runs/startup_tolerance.txt``
       (``make doc/runs/startup_tolerance.txt``, ss_cold and ss_hot)
     - covered
   * - R3
     - A core that never starts rings down, reads a t90 near 0.2 ns and passes
       startup and ratings.
     - High
     - t90 is measured only when the final amplitude is at least 600 mV; the
       ratings figures are printed only when the core ends oscillating.
     - ``startup`` and ``ratings`` (``vigtank.post``), and the unit tests in
       which a ring-down must raise ``NotOscillating``
     - covered
   * - R4
     - The varactors' 2f0 currents add on vtune and ring it through the bench's
       source impedance.
     - Medium
     - A 10 pF cap_cmim bypass on vtune inside ``vco_core``.
     - ``band`` prints vtune_ripple_mv; the model's drive runs and its
       transistor reference (``model``, row ``model_agrees``) carry the bypass
       and the 200 ohm tuning driver
     - covered
   * - R5
     - The Leeson estimate used 2kT and read 3 dB optimistic.
     - High
     - The model uses Ps = A^2/(2 Rp).
     - Unit tests of ``vigtank.model.leeson_dbc`` and of the ``pnoise`` path
       from a noise table: 1 V peak, 300 ohm, F = 1, Q = 10, 300 K,
       2.441 GHz gives -140.8 dBc/Hz at 3 MHz, and 2kT in place of 4kT or a
       swapped sign fails (``tests/test_model.py``, ``tests/test_pnoise.py``)
     - covered
   * - R6
     - Clearing a bank bit while running forward-biases its switch nodes for
       many cycles.
     - High
     - Separate gate and bias per bit; bias to vdd first, the gate low about
       100 ns later; reset leaves code 7.
     - ``ratings`` switches bit 2 as the search would (7 to 3, 0 to 4) at
       0.6 V; the ``logic`` bench checks on every code change that no bit has
       gate and bias low together, that an off bit raises bias first and
       drops its gate 100 to 200 ns later, and the reverse for an on bit, and
       that reset leaves code 7
     - covered
   * - R7
     - sg13_lv buffer inputs see 1.85 V gate to drain during start-up at
       ff_cold.
     - High
     - sg13_lv input pair under sg13_lv cascodes with their gates at vdd in
       ``vco_buffer``; the cascodes hold the input devices at 1.13 V or below
       during start-up, and the bias settles 0.3 to 4 ns after the supply
       ramp at the fast corners.
     - ``ratings`` (hv_max_v, lv_max_v over start-up, whole VCO)
     - covered
   * - R8
     - The 2f0 filter's resonance was never measured, and the tank's
       common-mode path moves it.
     - Medium
     - Lf sized from an AC run at cs with core, tank and buffer attached; the
       ``filter`` bench prints filter_ghz, goal 4.6 to 5.2 GHz.
     - ``filter`` and the project row ``filter_resonance``; see RV1 and RV8
     - open: three attempts in ``doc/failures.md``
   * - R9
     - CI time had no budget.
     - Medium
     - Each deck at one corner within 4 minutes on one thread, the whole
       sign-off within 30 minutes; times recorded.
     - Times per bench in ``README.md``, and the CI log
     - open: 56 minutes on 8 cores on a clean clone of 1d23452 and 59 on
       976cb0e, with every analog leaf drawn, against the 30 minute aim; 29
       minutes on 851abb5 and 33 on 753f539 with the periphery schematic, on
       a machine whose runs were faster (44 to 47 minutes on 9cde416 and
       eab9e43, 54 on 2a060c7 on a slower machine); the record
       below is of eab9e43, when CI was over
       the 30 minute aim and within the 120 minute limit of the project's
       CI, after three recorded attempts took it down from 73. The rows'
       runs alone fill 28 minutes of 8 cores. The core bench of
       ``signoff/vco_core.toml`` runs Magic's unmerged netlist and takes up
       to 489 s; every other bench stays within 4 minutes a run
   * - R10
     - Three 20 kohm pull-ups per tank node load the tank by 2.3 %.
     - Low
     - Bank pull-ups of at least 30 kohm.
     - ``vco_bankbit`` (35 kohm); ``band`` amplitude
     - covered
   * - R11
     - The kit states the 3.3 V sg13_hv rating only for L >= 0.5 um (PMOS) and
       0.6 um (NMOS).
     - Medium
     - Every sg13_hv device keeps those lengths.
     - The leaf schematics; ``ratings``
     - covered
   * - S1
     - A PLL at 1.0 V when the search starts: the tuning line moves to 0.6 V
       with a 10 us time constant, the first 16 us window counts about 30 MHz
       low, and the search can keep a band 27 MHz off the channel while the
       landing bench, which uses f(code, 0.6 V), still passes.
     - High
     - band_select waits a stated settling time after hold_vtune before its
       first window; the time is published as the tuning driver's limit, and
       the landing bench starts from 0.2 V and from 1.0 V with that settling.
     - ``band_select`` waits 256 clk_ref cycles (8 us) after hold_vtune; the
       README gives the tuning driver's limit as a time constant of at most
       1.5 us. The ``logic`` bench fails any window opened sooner, and both
       ``logic`` and ``landing`` start every search from 0.2 V and from
       1.0 V, with the tuning line settling at 1.5 us
     - covered
   * - S2
     - The specification asks for the kit's LU.b and wide-metal spacing rules
       to be measured by a script of the project's own beside the DRC deck,
       and the architecture has none.
     - Low
     - None. The kit's DRC deck, which the sign-off runs on every drawn block,
       holds both rules, and the project writes no check that the sign-off
       makes. The skipped script is stated in ``README.md``.
     - The sign-off's DRC of the drawn ``vco_core`` (``signoff/vco_core.toml``)
     - covered by the kit's deck; the project's own script is skipped, as
       the README says
   * - RV1
     - The filter figure came from an AC run at the DC operating point, where
       both pair devices conduct, a state the running core only passes
       through.
     - High
     - The ``filter`` bench reads the admittance at cs averaged over eight
       instants of the running cycle, with the pair well's junction (kit
       diode ``ddnwpsub``) at cs.
     - ``filter`` and ``tests/test_filter.py`` (a known time-varying RLC node,
       a doubled current, a swapped sign, garbled records)
     - covered for the reading; the row it feeds is open (R8, RV8)
   * - RV2
     - The crossings were never run, and cap_cmim's spread does not follow the
       MOS corner, so slow transistors with low MIM move the lowest band up.
     - High
     - Six crossing corners in ``signoff/crossings.toml`` with the rows that
       failed there; block benches at every crossing in the record
       ``doc/runs/crossings.txt`` (``make doc/runs/crossings.txt``); the
       prescaler's stacked nodes mended at the cause.
     - ``signoff/crossings.toml`` rows and ``doc/runs/crossings.txt``
     - open: the cover, edge and step rows at the MIM crossings stay in
       ``signoff/pending`` after three recorded attempts; the prescaler and
       buffer hold at every crossing
   * - RV3
     - The drawn wiring moves the band down.
     - High
     - The plan is designed on the extracted core (pair 96 units, varactor 90
       units, bank MIMs 12.4 um, fixed MIM 6 um a node), and every bench of
       ``signoff/vigtank.toml`` simulates it.
     - every band and plan row on the extracted core
     - covered
   * - RV4
     - The buffer gave 246 mV at ss_hot against 0.4 V.
     - Medium
     - Cascoded sg13_lv buffer at 2.65 mA at tt.
     - project row ``lo_output`` on band's lo_mv, and the buffer bench at the
       crossings in ``doc/runs/crossings.txt``
     - covered
   * - RV5
     - Start-up margin and power are one trade.
     - Medium
     - Pair at 96 units on a 29 ohm feed, sized from transient start-up runs
       on the extracted core; a start-up assist across the feed, timed by
       rhigh and a MIM, carries the start, so the steady current no longer
       has to buy it.
     - ``startup`` and ``wakeup`` on the extracted core, ``power`` at tt
     - covered: t90 28.0 ns from the supply ramp and 12.4 ns from en (ss_hot,
       code 7) against the 35 ns budget, run on 851abb5; power at tt 14.74 mW
       against the 14.5 mW budget, rebalanced in the build that follows the
       drawn periphery
   * - RV6
     - A prescaler junction sat 14 mV from the limit.
     - Medium
     - MOS capacitors on both stacked nodes of ``tspc_div2``.
     - ``ratings`` and the project row ``junctions_budget``, the crossing row
       ``prescaler_junctions``, ``doc/runs/crossings.txt``
     - covered
   * - RV7
     - Landing binds harder than coverage at the edge channels.
     - High
     - Edge bands at 0.6 V budgeted and printed by the ``plan`` bench.
     - project rows ``edge_top``, ``edge_bottom`` and ``channel_step`` at the
       locked corners and the crossings
     - covered at the locked corners; open at the MIM crossings (RV2)
   * - RV8
     - Lf of 1.2 nH cannot resonate at 2f0, and the filter's impedance is
       bounded by the pair's averaged conductance.
     - High
     - Lf swept from 0.3 to 2 nH on the running node; kept at 1.2 nH, where
       the node's impedance at 2f0 levels off.
     - ``filter``, ``doc/runs/filter_sizing.txt`` and
       ``doc/runs/filter_effect.txt``
     - open: no Lf resonates at 2f0 in the running state
   * - RV9
     - The band and plan benches read the band before the bank settled: at
       ss_hot, code 7, the switch nodes of the on bits started 0.16 V high and
       the band fell by 33 MHz over 250 ns, so the band read 2398.1 MHz against
       2387.8 MHz settled, and the steps read optimistic.
     - High
     - Every steady deck (band, plan, filter, the core bench) starts from its
       operating point with the bank's switch nodes at their bias and the
       assist's timer run out, kicked by 1 pC across the tank, and reads the
       last 20 ns of 30 ns. ``measure.settled`` voids a figure whose frequency
       moves by more than 0.5 MHz, or amplitude by more than 1 %, between the
       halves of its window.
     - ``band``, ``plan``, ``filter``, ``imbalance`` and the core bench of
       ``signoff/vco_core.toml``; the drift test's unit tests in
       ``tests/test_measure.py`` (a known drift voids, a settled tone passes,
       a garbled or short waveform fails) and ``tests/test_modes.py`` (a
       missing waveform file fails)
     - covered
   * - RV10
     - The start-up's final amplitude was taken from 80 to 100 ns, while the
       amplitude still rose.
     - Medium
     - The final amplitude comes from a second, settled run of the same deck,
       read where the drift test passes; the start itself is from rest.
     - ``startup`` (``vigtank/modes.py``, tests in ``tests/test_modes.py``)
     - covered
   * - P1
     - The assist could forward-bias the off bits' switch junctions at ff and
       1.26 V while their nodes still charge through 33 kohm.
     - High
     - The ratings deck starts from rest with en following the supply, so the
       assist acts on the ramp, and then drops en for 20 ns while the core
       runs; codes 0 and 7 at ff_cold and ff_hot.
     - ``ratings`` (locked rows) and the project row ``junctions_budget``
     - covered
   * - P2
     - A search with a dead div16 ended at code 0 with done raised.
     - High
     - A counting window below 2000 MHz ends the search with error raised,
       done low and the code it started from put back.
     - the ``logic`` bench's dead-core cases, before and after a good search
     - covered
   * - P3
     - A stopped TSPC divider floats toward mid-supply and draws current.
     - High
     - en powers the prescaler down into a static state: the limiter's
       divider has a header, and each TSPC stage holds qb high, so div16 rests
       low; the buffer's mirror is pulled off and its gates low.
     - ``powerdown``, whose floating nodes start at mid-supply and whose
       current is read over the last 200 ns of 1.5 us; project rows
       ``pd_current_tt`` and ``pd_current``; planted fault
       ``tests/faults/header_from_en.patch``
     - covered
   * - P4
     - The assist did not re-arm after a short power-down.
     - Medium
     - An sg13_lv NMOS discharges the timer's MIM within a few ns while en is
       low.
     - ``wakeup``: en rises, falls for 20 ns once the timer has run out, and
       rises again; the post fails unless the assist is on again within 1 ns
       of the second edge; project row ``wake_t90``
     - covered
   * - P5
     - CI could not absorb the new benches at the old deck lengths.
     - Medium
     - CPU minutes per bench in the README first; steady decks start settled
       and run 30 ns; the mode changes share the ratings deck; start-up and
       wake-up take their final amplitude from a 30 ns settled run. The
       Makefile's ``signoff`` target runs the crossings and the drawn core
       side by side, then the whole VCO 15 runs at once, so that the bank
       fault's five landing reruns run together.
     - the README's bench times, and the ``ci_time`` row of
       ``signoff/pending`` against the specification's 30 minutes
     - covered for the architecture's 45 minutes then: 29 minutes on 851abb5 and 33 on
       753f539 (54 on 2a060c7, on a machine with slower runs, before the
       schedule); open against 30. With every analog leaf drawn, 59 minutes on
       976cb0e and 56 on 1d23452, with every configuration started together,
       on a machine whose runs are slower again; open against 45, with three
       attempts in ``doc/failures.md``
