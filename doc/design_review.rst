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
     - covered: loop gain 1.53 at ss_hot, t90 45.9 ns there, 13.7 mW at tt;
       the core alone takes 10.6 to 11.0 mW, over its 10 mW budget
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
     - ``band`` prints vtune_ripple_mv; ``model_agrees`` comes with the model
     - covered for band; model not built
   * - R5
     - The Leeson estimate used 2kT and read 3 dB optimistic.
     - High
     - The model uses Ps = A^2/(2 Rp).
     - A model unit test: 1 V peak, 300 ohm, F = 1, Q = 10, 300 K,
       2.441 GHz gives -140.8 dBc/Hz at 3 MHz
     - not built
   * - R6
     - Clearing a bank bit while running forward-biases its switch nodes for
       many cycles.
     - High
     - Separate gate and bias per bit; bias to vdd first, the gate low about
       100 ns later; reset leaves code 7.
     - ``ratings`` switches bit 2 as the search would (7 to 3, 0 to 4) at
       0.6 V; the logic bench checking the order and delay comes with
       band_select
     - covered for ratings; logic not built
   * - R7
     - sg13_lv buffer inputs see 1.85 V gate to drain during start-up at
       ff_cold.
     - High
     - sg13_hv input pair in ``vco_buffer``; its bias settles early.
     - ``ratings`` (hv_max_v, lv_max_v over start-up)
     - covered
   * - R8
     - The 2f0 filter's resonance was never measured, and the tank's
       common-mode path moves it.
     - Medium
     - Lf sized from an AC run at cs with core, tank and buffer attached; the
       ``filter`` bench prints filter_ghz, goal 4.6 to 5.2 GHz.
     - ``filter`` and the project row ``filter_resonance``
     - open: 3.14 to 3.59 GHz, and no Lf tried reached 4.6 GHz
   * - R9
     - CI time had no budget.
     - Medium
     - Each deck at one corner within 4 minutes on one thread, the whole
       sign-off within 30 minutes; times recorded.
     - Times per bench in ``README.md``, and the CI log
     - covered: at most 196 s a run, about 18 minutes in all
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
     - ``landing`` with both starting voltages
     - not built
   * - S2
     - The specification asks for the kit's LU.b and wide-metal spacing rules
       to be measured by a script of the project's own beside the DRC deck,
       and the architecture has none.
     - Low
     - None. The kit's DRC deck, which the sign-off runs on every drawn block,
       holds both rules, and the project writes no check that the sign-off
       makes. The skipped script is stated in ``README.md``.
     - The sign-off's DRC of the drawn ``vco_core``
     - not built (layout)
