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
     - ``tests/test_measure.py`` with a decaying and a dead ngspice waveform of the core; ``tests/test_lo.py`` with a dead and a wrong-sense waveform of the coupled cores (``tests/cases/lo/``); the frequency row of ``signoff run``, whose lo bench (``murqo.lo``) reads each run with the same measurement and prints ``f_ghz = 0`` for a dead, decaying or wrong-sense run; the tail_half fault in ``signoff run``.
   * - 2
     - The tail_half fault was to be caught by a frequency shift that does not exist.
     - high
     - The catch comes from the halved core stopping at the weak corners, which finding 1 makes visible.
     - The tail_half fault (``tests/faults/tail_half.patch``) in the faults check of ``signoff run``, which reruns the frequency row on the extracted qrxo with halved tails. How the halved qrxo fails is written in ``doc/qrxo.rst``.
   * - 3
     - Start-up was sized at the slow corner, but gm R is lowest at fast_hot, and the drain capacitance raises the need to gm R > 1 / (1 - Cd / 2C).
     - high
     - ``murqo.sizing`` computes the start-up margin at fast_hot with the Cd term, in which the gate-drain capacitance that joins the drains counts twice, and ``murqo size`` judges it on the band plan's smallest code with the mixer load. Since the lag resistors slowed the cores, the plan draws a smaller capacitor, and the smallest code (513 fF between the timing nodes at bcs) gives 1.40 against the target of 1.5, a known miss (``doc/qrxo.rst``, Start-up). The schematic cores die there, so the plan never chooses that code at fast_hot. On the schematic without the mixer load the core on its 12.5 um capacitor of an earlier sizing started at fast_hot down to 185 uA of its 300 uA reference.
     - ``tests/test_hand.py::test_startup_current_against_ngspice`` at tt and fast_hot; ``tests/test_sizing.py::test_startup_margin_meets_target`` on the plan's smallest code (known miss); the frequency row of ``signoff run``, whose lo bench reads a dead run as ``f_ghz = 0``, at all 27 conditions including those of fast_hot, and the lock rows at all four corners.
   * - 4
     - The binary bank's first step is its widest, so two neighbouring codes can both miss the band.
     - medium
     - The band plan (``murqo.band``) predicts the frequency of every code at every condition of the frequency row and checks, before layout, that each condition has a code inside the band less a guard of 0.3 % at each edge and that every step near the band is narrower than that guarded band. The band units are 5 to 5.95 fine steps, so neighbouring bands overlap by at least one fine step. The 3 % rule on the unit's capacitance was written for a frequency that follows 1 / C. The coupled cores run in a mode whose period follows the capacitance only weakly, so a unit of 3 % of the capacitance gives a step of about 1 % and could not reach the range. The plan therefore bounds the step in frequency, which is what the rule protects.
     - ``tests/test_band.py``: a condition just above and just below reach, a step just past the guarded band, a prediction that rises along the order, and the plan of the specification; the frequency row over its 27 conditions in ``signoff run``.
   * - 5
     - 2 I0 R left too little headroom, and the real mirror tail moves the frequency.
     - medium
     - The sizing checks the headroom against the knee of the real tail at ss, 1.08 V and -40 C, from the lowest source voltage where the pair's loop gain reaches 1, with the real mirror's current in every check. The sized core misses the target there, because the tail leaves saturation at the bottom of the ramp.
     - ``tests/test_hand.py`` compares the lowest source voltage with ngspice at tt; ``tests/test_sizing.py::test_headroom_rule_just_past_its_limit``; the run at ss, wcs, -40 C, 1.08 V in ``murqo study`` (``doc/results/hand_equations.csv``); ``tests/test_sizing.py::test_headroom_meets_target`` (known miss).
   * - 6
     - The swing equation missed the coupling share and the drain capacitance, and the swing was measured at a code out of band.
     - high
     - The swing equation holds the coupling share. The swing row is measured with the frequency at the code found.
     - ``tests/test_hand.py`` compares the swing with ngspice. The mixer_swing row is judged by the lo bench on the extracted lo_mixer at all 27 conditions of the frequency row, in the same run as the frequency and at the code found (least 441 mV at slow, 1.08 V and 125 C in the sign-off run of commit b98a9e9, and 418 mV at the crossing of ss transistors with bcs passives there, a row of its own; ``doc/lo_mixer.rst``); ``tests/test_lo.py`` reads the least of the two gate pairs in both orders.
   * - 7
     - With a DC-coupled LO the mixer switches never turn off.
     - high
     - AC-coupled LO with its gates biased from VLO.
     - The switch_ratio row, judged by the lo bench on the extracted lo_mixer at all 27 conditions at the gate levels reached (least 50.6 at slow, 1.08 V and 125 C in the sign-off run of commit b98a9e9, and 40.2 at the crossing of ss transistors with bcs passives, a row of its own), compared once with the hand model at the same run's gate levels (``murqo ratio-check``, ``doc/results/lo_mixer_ratio.csv``, 43.5 by hand; ``tests/test_qmixer.py`` holds every figure within 1.6); the qmixer cell bench's mixer_ratio stretch row.
   * - 8
     - The quadrature bench read the phase before it settled.
     - high
     - Two starts at 90 + 20 and 90 - 20 degrees, read as the mean error over (1 - r), with r the ratio of their final to their starting difference, and a failing value where ``|r|`` exceeds 0.3.
     - The quad bench (``murqo.quad``) on the extracted qrxo in ``signoff run``, 40 samples at tt, slow and fast, all with r under 0.001 after 6.5 ns; the coupling_tenth fault, which fails the row with a sigma of 2.8 to 5.7 degrees; ``tests/test_quad.py``, with settling tracks of known error from both starts; ``make quad-length``, which compares the bench's own 6.5 ns runs at its 20 ps step, and readings cut at 5 to 6.5 ns, with 8 ns runs at 10 ps over 40 seeds at tt (within 0.019 degrees, ``doc/budget.rst``), and ``tests/test_runlength.py``.
   * - 9
     - Both senses of rotation are stable.
     - high
     - The sense is made by design: an rppd lag in series with each coupling gate, with the gate's capacitance a low-pass that leaves only I leading Q stable. ``murqo size`` draws it at 1.27 times the resistance that the weakest row needs in ``specs/qrxo.lag.csv`` (``make lag-table``): 746 ohm against 587 ohm at tt on 22 um plates. The coupling width that the quadrature budget sets moves the lag that the sense needs, and under 20 um no lag of up to 6 um holds the sense (``doc/qrxo.rst``, Coupling width). The reasoning is in ``doc/qrxo.rst``, Sense of rotation.
     - The lock bench (``murqo.lock``) on the extracted qrxo in ``signoff run``: the lock_time and lock_sense rows from the eight starts of ``benches/lock_starts.csv`` (start 1 in phase) at all four corners, and the project's wrong_sense row from a start settled with Q leading I at all four corners, all met; the sense margin study of ``make study`` (``doc/results/sense_margin.csv``), 64 starts at each corner for the chosen lag and two shorter ones; ``tests/test_phase.py``, ``tests/test_lock.py`` and ``tests/test_lag.py``.
   * - 10
     - The CI budget was several times too small.
     - high
     - Budget in simulated nanoseconds, with the rate measured on the first extracted core.
     - ``doc/budget.rst`` with the rate of the extracted ``qrxo`` (1.41 ns per CPU second with KLU at a 10 ps step and only the probed nodes saved), the step study against a 1 ps run, the runs of every row including the lock and quadrature rows and their faults, and the CI time of a whole run held to 2 cores.

Findings of the review of the mixer plan
----------------------------------------

*Design review of the plan* also holds a review of the mixer plan (findings 11 to 14). Findings 11 and 13 belong to the mixer. Their rows below give what ``qmixer`` covers now, and the rows of the specification that only lo_mixer can judge.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The AC-coupled gates do not turn the switches off at the weak corners. At slow, 1.08 V and 125 C the QRXO gave 594 mV differential, about 250 mV peak-to-peak on each gate, and a 20 um switch set for 100 ohm on read a ratio of 5.
     - high
     - The switch ratio is the project's own row (at least 30 at every condition of the frequency row) and a constraint of the mixer's sizing, with a guard of 1.5 (1.3 until the review of the LO drive choice, below). VLO comes from a replica switch inside qmixer, at the switches' own source level, so that the gate levels follow the threshold. The drive study compared direct drive with an LO buffer on each phase before lo_mixer is drawn, and chose direct drive with the replica current set for the swing that the QRXO gives with the mixer as its load (``doc/qmixer.rst``, LO drive study).
     - ``tests/test_mixer.py`` (the sizing holds the ratio with its guard at every condition, a weaker swing lowers the gate level); the drive study (``doc/results/drive_study.csv``, ``drive_quadrature.csv`` and its first run in ``drive_first/``) and its review below; the mixer_ratio stretch row of the qmixer cell bench on the extracted qmixer at every corner. The switch_ratio row is judged by the lo bench on the extracted lo_mixer: it is met at every condition, least 50.6 at slow, 1.08 V and 125 C in the sign-off run of commit b98a9e9, which the review's finding 1 named the one to watch. The crossing of ss transistors with bcs passives at the same supply and temperature read 29.1 with the guard at 1.5; the guard is now 2.0, the crossing reads 40.2 and is a row of its own (``doc/lo_mixer.rst``, Crossings).
   * - 12
     - Capacitance between I and Q nets has no limit. About 2 fF on each same-sign pair of gate nets moved the quadrature error by half a degree or more.
     - medium-high
     - The net I-to-Q coupling (IP-QP + IN-QN) - (IP-QN + IN-QP), summed over the output, timing and coupling-gate nets, is read from every extracted netlist by the ``crosstalk`` command bench (``murqo.crosstalk``) and held by the project's iq_coupling row (-0.5 to 0.5 fF). The mixer's gate nets GIP, GIN, GQP and GQN join the sum on lo_mixer, where the row is judged.
     - The iq_coupling row in ``signoff run`` on the extracted lo_mixer with the mixer's gate nets (+0.033 fF in the sign-off run of commit b98a9e9; it read 1.10 fF in the first run with the mixer's load, when the larger bank units brought the two banks within 1 um, and caught it); the qrxo_iq and mixer_iq stretch rows on qrxo and qmixer alone; ``tests/test_crosstalk.py`` (a pair named in both orders, each sign, unequal values in both orders, a value just past the row's limits, a missing net and garbled cards); the crosstalk study of ``make study`` (``doc/results/crosstalk_pairs.csv``, on the qrxo of an earlier sign-off).
   * - 13
     - The bias resistor had only lower bounds, and no bench set the gate nets. With a 13 ns time constant the gate means of a quad run at slow were still up to 137 mV from VLO at 8 ns, and the switch ratios read 5 to 113 against 13 when settled.
     - medium
     - ``murqo size`` draws the longest bias rppd whose time constant with the gate's capacitance stays within 1 ns at every condition (about 2 kohm), and checks that it takes under 1 % of the swing at the LO frequency. The qmixer cell bench starts each gate where its settled waveform passes at the first step and prints the gate means and their largest distance from VLO.
     - ``tests/test_mixer.py`` (a bias resistor 0.05 um longer exceeds the time constant, the loss by hand at 1 %); ``tests/test_qmixer.py`` (the bench on the schematic settles within 2 mV); the mixer_gate_offset stretch row of the qmixer cell bench. On lo_mixer the lo, lock, sense and quad benches set ``.ic`` on the four gate nets (VLO plus the divided step of each output from the outputs' mean), and a run whose gate means over its second half lie more than 10 mV from VLO fails: the lo bench reads it as dead, the quad bench as a failed sample, the lock bench as not locked. ``tests/test_lo.py`` holds gates 9.5 mV and 10.5 mV off, high and low, on one gate and on two, the farthest gate named in both orders, a missing or garbled gate file, and the gate starts against a hand calculation; ``tests/test_band.py`` the same starts in the tables' decks. The gate_offset stretch row of the lo bench read 0.26 to 3.94 mV at the 27 conditions of the sign-off run of commit b98a9e9.
   * - 14
     - CI time was judged on single runs, while the same table took 45 to 54 minutes in three runs on 2 cores.
     - medium
     - Each issue records two whole runs of ``.ci/run`` on clean clones with an empty HOME, each held to 2 cores, and holds the worse of the two to the design figure.
     - ``doc/budget.rst``, CI time, with both runs.

Findings of the review of the rules, ground net, mixer bench and phase noise plan
---------------------------------------------------------------------------------

*Design review of the plan* also holds a review of the plan for the own layout rules, the ground net, the mixer bench and the phase noise bench (findings 15 to 19). The rows below cover findings 15 (for the ground net, the mixer bench and the phase noise bench), 16 to 19, the spacing rules that finding 16 left to the kit's deck, what the redrawn ground net changed, and the benches' matching of a corner by its name, which finding 19's fix also mends.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The mixer bench and the phase noise bench break the budget: at 0.58 ns of lo_mixer per CPU second they would take CI to 58 to 66 minutes on 2 cores against the design figure of 45.
     - high
     - The ground net is redrawn, landed and timed on two clean-clone runs before either bench is added (``doc/ground.rst``); the mixer bench's own levers (the LO frequency read in its tone runs, the trnoise rate and NT) belong to those benches.
     - ``doc/budget.rst``, Ground net: the lock deck of both extractions side by side, and the 2-core CI times of the redrawn ground net against commit cb3683c.
   * - 15, mixer
     - The mixer bench was costed at 68 ns of lo_mixer a corner, with an lo run beside its tone runs.
     - high
     - The mixer bench reads the LO frequency from its own I output in each of its two tone runs and fits the IF outputs at the offset that it gives, so it makes no lo run: two runs of 30 ns a corner at the code that the corner's content gives, 240 ns a sign-off, and no fault reruns its rows (``doc/qmixer.rst``, Mixer bench).
     - ``tests/test_conversion.py::test_the_if_follows_the_lo_read_in_the_run``; ``doc/budget.rst``, Mixer bench, with the 2-core CI times of the commit that adds it against commit cb3683c.
   * - Ground
     - The substrate, which Magic extracts as part of VSS at 3 kohm per square, joined every transistor's body to the rings, taps, straps and shields of every subcell, and the extraction wrote 4,524 VSS resistors for lo_mixer, 2,105 for the qrxo.
     - high
     - Every cell but the cap_bank draws the kit's PWell block over the substrate that lies on no straight path of 20 um or less from an N+ area to a tie, clear of Activ, poly and MIM; lo_mixer joins the two rings across the whole gap in wide Metal1 pieces beside the LO routes, since with the substrate between the cells blocked the qrxo's ground returns through that metal alone; one 2 um strap a side from each core's ring to the guard ring in place of five; the shields tied at one end. The rings, their contacts and the shields stay.
     - ``tests/test_substrate.py`` (corridors that end one step past the reach on both sides, every straight path within the reach on a grid, the clearances, the subcells left out, the least width and space) and ``tests/test_joins.py``; the VSS counts, the swing at the mixer_swing row's worst condition for each step of the drawing, and the lock deck's rate before and after, in ``doc/ground.rst`` and ``doc/budget.rst``; DRC, LVS and every row in ``signoff run``.
   * - 15, phase noise
     - trnoise places a breakpoint at every NT, after which ngspice cuts the step, so noisy runs cost 2 to 4 times as much, and a phase noise bench with two noisy runs and a quiet one at three corners would cost 11.6 CPU minutes.
     - high
     - The run rate with trnoise was measured before the bench was budgeted, and NT is 20 ps, as large as the noise bandwidth allows (``doc/pnoise.rst``). CI runs one noisy run of 48 ns at tt, where the locked row reads it, and the short sensitivity runs; the runs at two K, without noise, at the smaller NT and over five seeds are in the study.
     - ``doc/pnoise.rst``, Budget, and ``doc/budget.rst``, Phase noise bench, with the 2-core CI times of the commit that adds it against commit cb3683c. The noisy run took 2.1 times a run without sources at NT = 20 ps and 3.4 times at 10 ps.
   * - 16
     - The kit's LU.b, which ``signoff``'s DRC runs, grows the ties by 20 um and flags only N+ areas that touch none of them, so an N+ strip 30 um long that starts 15 um from a tie passes although 25 um of it lies beyond the rule.
     - high
     - ``murqo.rules`` measures the area of N+ Activ in PWell that lies farther than 20 um from every ptap tie, with the ties grown by a disk, and a latchup row of the project's own holds it at 0 in every drawn cell (``doc/rules.rst``). The item ``murqo:rule:latchup`` stays in ``signoff/pending`` with a reason that starts with 'tool:'.
     - ``tests/test_rules.py``: the strip of the finding (25 um2 beyond the line, while it touches the tie grown as the kit's rule grows it), strips that end one grid step inside and outside the line, a strip between two ties in both orders, and an area off the axes against the circle integrated by SciPy; the five latchup rows in ``signoff run``, all 0 at every corner in the sign-off of both clean-clone CI runs of commit 500ad2c.
   * - 16, spacing
     - The wide-metal spacing rules depend on the lines' width and parallel run, and an own spacing rule could have been needed if the deck left them out.
     - medium
     - None needed. The logs of a sign-off run show the deck, with its precheck switched off, executing M1.e, M1.f, M2.e to M5.f and TM2.bR with their width and parallel-run conditions, so the project writes no spacing rule of its own.
     - The drc check of ``signoff run`` on all five cells; ``build/signoff/qrxo/drc/back.log`` of each run lists the rules it executed.
   * - Own
     - No rule checked the guard ring that the specification asks for around the transistors of qrxo, qmixer and lo_mixer, and the kit's deck has none.
     - medium
     - ``murqo.rules`` counts the transistors that lie inside the hole of no closed, contacted ring of ptap and Metal1 joined to VSS on metal, and the rows guard_ring_qrxo, guard_ring_qmixer and guard_ring_lo_mixer hold the count at 0 (``doc/rules.rst``). The planted fault ``ring_gap`` cuts a gap in the qrxo's ring.
     - ``tests/test_rules.py`` (a closed ring, a gap of one grid step, devices one grid step inside and outside the hole, a ring on another net, two devices in both orders, a missing or garbled GDS or netlist); the three guard ring rows in ``signoff run``, all 0, and the ring_gap fault, which failed guard_ring_qrxo in both of those runs with one gate outside every ring, the bias diode's.
   * - 17
     - One noise source per extracted device multiplies the noise by the finger count: the extraction keeps every finger as a device, so a 200 um device in 20 fingers would carry 20 times its noise power, and the resistor check cannot see it.
     - high
     - Each source carries its finger's width over its schematic device's width of that device's density (``murqo.pnoise.sources``); a resistor, which the extraction keeps whole, carries its own.
     - ``tests/test_pnoise.py::test_the_fingers_of_one_device_add_up_to_its_density`` (sixteen fingers of the 80 um switch add up to its density) and ``test_sources_carry_each_fingers_share``; the study's ``.noise`` of the 80 um switch in 16 fingers against sixteen times that of one 5 um finger at the same bias (``doc/pnoise.rst``, Checks). They were equal to four digits.
   * - 18
     - The source list had no bias mirror diode, whose noise reaches all four tails together, and the switching devices got always-on sources at their on-state density, about twice their real power.
     - medium
     - The mirror's diode and the VLO replica are classes of their own; the switching classes (core pair, coupling devices, mixer switches) carry their on-state density times their conducting fraction, and their 1/f density times its square (``doc/pnoise.rst``, Method).
     - The class list with each class's fraction and 1/f part in ``doc/results/pnoise_densities.csv``; the hand estimate in ``doc/pnoise.rst``, Checks. With the sources so scaled, the class split at tt puts 18 % of the white part in the core pair, 6 % in the coupling devices and 0.3 % in the diode (``doc/pnoise.rst``), and the diode's 1/f part is the largest 1/f term at tt, fast and slow; the hand estimate from the tails alone is 0.457 times the bench in power, just outside a factor of 2.
   * - 19
     - A Monte Carlo sample's header names ``mos_tt_mismatch``, ``res_typ_mismatch`` and ``cap_typ_mismatch``. A bench that matched these against the band plan would treat every sample as a crossing and search, adding up to 3,840 ns to the quad row and as much to the coupling_tenth fault, with every figure still right; a mistyped corner would be hidden the same way.
     - medium
     - ``murqo.bench`` reads the transistor, resistor and capacitor corners from the ``.lib`` lines of ``$SIGNOFF_HEADER`` with the ``_mismatch`` suffix removed, and takes the plan's condition of the same models, supply and temperature. Only the crossings that ``specs/qrxo.toml`` lists are searched; any other header fails the bench with a message (``doc/lo_mixer.rst``, The code for a corner).
     - ``tests/test_bench.py``: a mismatch header at each of the four corners, a listed crossing (it searches, while a plan condition never does), an unlisted corner whose passives differ, an unknown section, a header without a resistor or capacitor line and a garbled one (each fails), and two plan conditions in both orders; the quad row's 120 mismatch samples in ``signoff run``, each at its corner's code without a search. In the sign-off run of commit f3d1842 (``make`` in a clone, on 8 cores: SIGNOFF PASS with every row met and every fault caught), each of the 120 quad samples read its corner's condition from a ``_mismatch`` header and ran its two starts at the plan's code, with no search.
   * - Name
     - The lo bench found its condition by the corner's name, and the lock, sense and quad benches by the transistor corner, supply and temperature alone. A corner of another name with the slow corner's models was treated as a crossing, predicted from the mean of the plan's conditions, started its gates more than 10 mV off VLO and read as dead at -40 C and 1.32 V, where the same condition under the name slow read 2.437 GHz; a corner with other passives would silently have taken another condition's code.
     - high
     - Every bench matches by content through ``murqo.bench``, which also holds the benches' error, settings and JSON reading, so that ``murqo.lo`` and ``murqo.qmixer`` no longer import each other; the mixer's gate levels of a condition that the plan does not hold fail instead of taking the mean of the others (``murqo.band.MixerLoad.level``).
     - ``tests/test_bench.py``: the same corner under another name, and no import circle among the package's modules; the lo, lock, sense and quad benches at a corner of a new name with the slow corner's content, run with ``signoff sim`` in a scratch copy (``doc/lo_mixer.rst``, The code for a corner). Every figure at the new name equalled the one at slow (``doc/results/renamed_corner.txt``).

Review of the LO drive choice
-----------------------------

A reviewer who had no part in the study read the choice of direct drive (``doc/qmixer.rst``, LO drive study) against the specification's rows and the architecture's and the task's words on the two ways to drive the mixer, which it was given in its brief. It read both runs' tables and the study's code (``murqo.drive``, ``murqo.mixer`` and ``murqo.qmixer`` in full), read the saved runs of the study, and ran one ngspice run of the schematic qmixer at the gate levels of the weakest condition (finding 1). It did not read the architecture document itself, this page or ``doc/qmixer.rst``, did not rerun the study, and simulated no extracted netlist. Its verdict was that the requirements and the study support direct drive, on three conditions: judge the weakest condition first and again on lo_mixer, say that the QRXO sized for more swing was not simulated, and state the buffer's results and the on-resistance cost as what they are. The findings were made on the study of commit b37364b, with a guard of 1.3 on the ratio. The replies are those of commit 8a81467 and later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding
     - Severity
     - Reply
     - Test or run
   * - 1
     - The ratio at slow, 1.08 V and 125 C was 42.0 against a sizing target of 39. Held on the schematic qmixer at that run's gate levels, it falls to 34.9 with 5 % less gate swing and to 29.0 with 10 % less, and a 10 mV rise of VLO costs about 5. The schematic mixer lacks the bottom plate and gate wiring, and lo_mixer adds LO routing, so the swing will fall.
     - high
     - The guard on the ratio is now 1.5 (a hand target of 45), which the sizing meets with 40 um switches, a 16 um coupling capacitor and a 36.3 uA replica current, at 200 ohm on by hand. The drive study was run again on that mixer.
     - The drive study (``doc/results/drive_study.csv``); the qmixer cell bench's mixer_ratio row. The switch_ratio and mixer_swing rows on the extracted lo_mixer after the band plan was sized with the mixer's load: 51.4 and 478 mV at slow, 1.08 V and 125 C with the guard at 1.5 (sign-off run of commit 8d57974). The crossing of ss transistors with bcs passives there read 29.1, and the fallback was taken: the guard is 2.0, the replica's current 23.6 uA, and the rows read 50.6 and 441 mV, the crossing 40.2 and 418 mV (sign-off run of commit b98a9e9, ``doc/lo_mixer.rst``).
   * - 2
     - The plan's first way, the QRXO sized for more swing, was not simulated, and the headroom figure given for dropping it is at -40 C, not at the weakest condition (125 C). The current row leaves about 2.9 mA of room at tt.
     - medium
     - Agreed. ``doc/qmixer.rst`` now says that the option was replaced by placing the mixer's gate level for the swing that the QRXO gives, and that it was not simulated. It stays a fallback if the ratio falls short on lo_mixer.
     - None yet.
   * - 3
     - The buffer's width was chosen at the weakest swing condition only, against the ratio alone. The 4 um buffer's swing is least at slow, 1.08 V and -40 C (399 mV), which the choice never looked at, and the 6 um buffer of the first run held both the swing and the quadrature rows.
     - medium
     - Agreed. ``doc/qmixer.rst`` gives the reasons as fewer parts, less current and half the quadrature sigma, and gives the buffer's misses as a result of the width rule, not of buffers as such.
     - The drive study's buffer rows; a buffer, if ever reconsidered, is to be sized at its own weakest conditions against the swing and quadrature rows too.
   * - 4
     - The buffer's quadrature runs had not settled: each buffer's own input network starts away from its settled level, the gate pairs' differential means decay until about 6 ns of the 6.5 ns run, and the two starts decay differently, which the quad bench's correction assumes they do not.
     - medium
     - Agreed. The buffer's quadrature figures are given as indicative only. Direct drive's runs stay within about 15 mV and are not affected.
     - None. The study does not start the buffers' inner nodes settled.
   * - 5
     - The stated on-resistance cost mixed the first and the final run.
     - low
     - ``doc/qmixer.rst`` gives the cost from the final run alone.
     - The drive study's on_ohm column.
   * - 6
     - The rebiased rows repeat the direct rows, because the rebias searches only below the sized current and returns it where the hand model holds, and the direct swing still grew by about 18 mV from 4 to 8 ns.
     - low
     - ``doc/qmixer.rst`` says that the rebias returned the sized current. The benches on lo_mixer run for 8 ns or more with the gates started settled.
     - The lo bench on lo_mixer runs 8 ns with the gates started settled; its gate_offset row stays within 3.94 mV (sign-off run of commit b98a9e9).

Cases found in sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The extracted qrxo read about -1 degree of quadrature error without mismatch, which the schematic does not have: means of -0.92, -1.18 and -0.81 degrees at tt, slow and fast in the sign-off of commit bccb2a9, a third of the quadrature row's room.
     - medium
     - The crosstalk study found 5.13 fF of net I-to-Q capacitance in that layout, most of it between the coupling tracks, which ran side by side in the order IP, IN, QN, QP (IN-QN 4.51 fF, IP-QP 2.07 fF). With every I-to-Q capacitor moved to ground the error without mismatch fell from -1.03 to -0.23 degrees at tt. The coupling wires now run in an I channel and a Q channel with a VSS track between them, and every crossing of a channel passes under both of its wires (``doc/qrxo.rst``, Layout).
     - The crosstalk study of ``make study`` (``doc/results/crosstalk_bccb2a9_quad.csv`` for the old layout, ``crosstalk_quad.csv`` for the new); the iq_coupling row; the quadrature row in ``signoff run``, whose means in the sign-off of commit a8c1315 are given in ``doc/qrxo.rst`` (Quad bench). About -0.25 degrees without mismatch remains, in the old layout and the new, and its cause is not found (``doc/qrxo.rst``, I-to-Q coupling).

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
     - Held for the architecture, by reasoning. With the lag, the wrong sense is no longer a stable state: the sense bench's start settled with Q leading I locks with I leading Q within 1.4 to 2.2 ns at every corner on the extracted qrxo. In the sense margin study, 64 of 64 starts end with I leading Q at every corner for the chosen lag and for the weakest row's threshold (2.0 um), against 53 of 64 at the fast corner for 1.0 um.
     - The wrong_sense row of ``signoff/qrxo.toml`` (the sense bench, ``murqo.lock --wrong-sense``) at every corner, and the sense margin study of ``make study`` (``doc/results/sense_margin.csv``).
   * - 2
     - The mean of the two quadrature starts reads the error too small while the phase is still settling.
     - Held for the architecture, by reasoning. In the built qrxo the two starts settle within the first cycle (r under 0.001 after 6.5 ns at every sample), so the correction changes the reading by less than 0.1 %.
     - The quad bench reports the mean error over (1 - r) and prints 1000 degrees where ``|r|`` exceeds 0.3 (``murqo.quad.correct``); ``tests/test_quad.py`` checks the correction on tracks that settle towards 90 + e from both starts, r just below and above 0.3, and both orders.
   * - 3
     - Five code bits can't cover the frequency spread that the architecture's own figures give.
     - Held for the coupled qrxo in one form. The coupled cores run with I leading Q in a mode whose period follows the timing capacitance weakly (``doc/qrxo.rst``), so the 32 codes tune the frequency by a ratio of only about 1.3 at each condition, against a spread of about 1.35 between the fast and slow corners. With every step bounded near the band only, and the plan calibrated against the extracted qrxo at each condition, the plan covers every condition with a margin of 0.51 % above the band and 0.33 % below it.
     - ``murqo size`` checks the range over all 27 conditions before layout and stops where a condition has no code in the guarded band (``tests/test_band.py``); the frequency row of ``signoff run`` judges it after extraction.
   * - 4
     - A code chosen at 1.2 V, 27 C and held leaves the band at 1.08 V.
     - The frequency row asks for a code per condition; the circuit stays.
     - Documents: choose the code at the supply and temperature of use.
