Design review
=============

The findings below come from *Design review of the plan*, which worked cases in schematic ngspice runs against *Murqo architecture* before any design work, and from a second set of cases found by reading the architecture and the specification. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose test or run is not built yet says so, and the issue that builds the part fills it in.

Findings of *Design review of the plan*
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A dead or decaying oscillator still gives a frequency, which the code search could trim into band.
     - high
     - ``murqo.measure`` reads a frequency only when the last five periods exceed 100 mV and agree within 2 % with the five before, else it prints ``f_ghz = 0`` and a swing of 0.
     - ``tests/test_measure.py`` with a decaying and a dead ngspice waveform of the core; the ``core_frequency`` row of ``signoff run``, whose bench uses the same measurement. The tail_half fault run is not built yet.
   * - 2
     - The tail_half fault was to be caught by a frequency shift that does not exist.
     - high
     - The catch comes from the halved core stopping at the weak corners, which finding 1 makes visible.
     - Not built yet: the tail_half fault is listed in ``signoff/pending``.
   * - 3
     - Start-up was sized at the slow corner, but gm R is lowest at fast_hot, and the drain capacitance raises the need to gm R > 1 / (1 - Cd / 2C).
     - high
     - ``murqo.sizing`` computes the start-up margin at fast_hot with the Cd term, in which the gate-drain capacitance that joins the drains counts twice, and sizes for the target of 1.5. No width reaches it: the best is 1.16 with the mixer load, which is a known miss of the tests. On the schematic without that load the core starts at fast_hot down to 203 uA of its 300 uA reference.
     - ``tests/test_hand.py::test_startup_current_against_ngspice`` at tt and fast_hot; ``tests/test_sizing.py::test_startup_margin_meets_target`` (known miss).
   * - 4
     - The binary bank's first step is its widest, so two neighbouring codes can both miss the band.
     - medium
     - Each unit at most 3 % of the smallest capacitance of its band, overlapping bands, and a sizer check of the widest step at every corner.
     - Not built yet: cap_bank is listed in ``signoff/pending``.
   * - 5
     - 2 I0 R left too little headroom, and the real mirror tail moves the frequency.
     - medium
     - The sizing checks the headroom against the knee of the real tail at ss, 1.08 V and -40 C, from the lowest source voltage where the pair's loop gain reaches 1, with the real mirror's current in every check. The sized core misses the target there, because the tail leaves saturation at the bottom of the ramp.
     - ``tests/test_hand.py`` compares the lowest source voltage with ngspice at tt; ``tests/test_sizing.py::test_headroom_rule_just_past_its_limit``; the run at ss, wcs, -40 C, 1.08 V in ``murqo study`` (``doc/results/hand_equations.csv``); ``tests/test_sizing.py::test_headroom_meets_target`` (known miss).
   * - 6
     - The swing equation missed the coupling share and the drain capacitance, and the swing was measured at a code out of band.
     - high
     - The swing equation holds the coupling share. The swing row is measured with the frequency at the code found.
     - ``tests/test_hand.py`` compares the swing with ngspice; the mixer_swing row is not built yet.
   * - 7
     - With a DC-coupled LO the mixer switches never turn off.
     - high
     - AC-coupled LO with its gates biased from VLO.
     - Not built yet: the mixer is listed in ``signoff/pending``.
   * - 8
     - The quadrature bench read the phase before it settled.
     - high
     - Two starts at 90 + 20 and 90 - 20 degrees.
     - Not built yet: the quadrature row is listed in ``signoff/pending``.
   * - 9
     - Both senses of rotation are stable.
     - high
     - The sense is made by design, with a gate low-pass on each coupling gate as the first candidate.
     - Not built yet: the lock_sense row is listed in ``signoff/pending``.
   * - 10
     - The CI budget was several times too small.
     - high
     - Budget in simulated nanoseconds, with the rate measured on the first extracted core.
     - ``doc/budget.rst`` with the rate of the extracted ``rxo_core`` (1.55 ns per CPU second) and the CI time of a whole run (212 s on 2 cores).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Result
     - Fix or rule
   * - 1
     - Eight fixed starts can all pass while about one start in 20 locks in the wrong sense, because nothing shows that the wrong mode is unstable.
     - Holds for the architecture, by reasoning. Not built yet.
     - The lock bench must also start settled in the wrong sense with a small asymmetry at every corner, and that mode must leave for I leading Q. The rule stands in the lock_sense row of ``signoff/pending``.
   * - 2
     - The mean of the two quadrature starts reads the error too small while the phase is still settling.
     - Holds for the architecture, by reasoning. Not built yet.
     - The bench must report the mean error over (1 - r), where r is the final over the starting phase difference of its two starts, and fail where r exceeds 0.3. The rule stands in the quadrature row of ``signoff/pending``.
   * - 3
     - Five code bits can't cover the frequency spread that the architecture's own figures give.
     - Does not hold for the core as sized now. On its fixed timing capacitor the extracted core spans 2.51 to 3.69 GHz over the 27 conditions of the frequency row, a ratio of 1.47 (the schematic core 1.49), so the bank must cover about 1.47 x 2.40 / 2.48 = 1.42 against the 1.75 of five bits.
     - The sizer must check the range over all 27 conditions before layout, which stands in the cap_bank row of ``signoff/pending``. The schematic spread is in ``doc/results/frequency_spread.csv``, and the extracted one is the core_frequency row of ``signoff run``.
