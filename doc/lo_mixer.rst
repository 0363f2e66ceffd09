QRXO with its mixer
===================

``lo_mixer`` is the QRXO and its quadrature mixer laid out as one cell. The qrxo's outputs IP, IN, QP and QN drive the mixer's LO ports directly, as the drive study chose (``doc/qmixer.rst``), and they stay ports so that the benches can probe them. Every row of the specification that has a bench is judged on the extracted lo_mixer, with the mixer's real load on the oscillator's outputs in place of the bench capacitors that the qrxo alone was judged with.

Ports
-----

==========================  ===================================================================================================
Port                        Function
==========================  ===================================================================================================
VDD, VSS, IBIAS             the qrxo's supply, ground and reference (``doc/qrxo.rst``)
B0, B1, B2, K0, K1          the bank's code, chosen at the supply and temperature of use (``doc/qrxo.rst``, Band plan)
IP, IN, QP, QN              the qrxo's outputs and the mixer's LO phases
RF, IFIP, IFIN, IFQP, IFQN  the mixer's RF and IF ports
ILO                         the mixer's replica current and gate level VLO
==========================  ===================================================================================================

Layout
------

The qmixer sits at the bottom and the qrxo 14 um above it, mirrored top to bottom so that its outputs face the mixer's LO pins, both on one axis with I on the left and Q on the right (``src/murqo/lo_mixer_layout.py``). The four LO routes are 22.56 um long each (20.76 um of Metal5 and 1.8 um of TopMetal1 at the LO pin), and a VSS track runs up the axis between the I and the Q routes, continuing the mixer's shield and tied to both cells' rings. The two rings are also joined across the whole gap on Metal1, in wide pieces that keep 2 um from the LO routes, where two 1 um straps at the mixer's corners joined them before the ground net was redrawn, and the PWell block takes the substrate between the cells out of the extraction (``doc/ground.rst``). The gate nets GIP, GIN, GQP and GQN are labelled in the top cell, without pins. The extraction names the inner nets after the subcell that holds them (``xmixer_gip``, ``xqrxo_isp``), and the benches start and probe them by those names; each bench first checks that the extracted netlist holds every net it names, so that a renamed net fails the bench instead of leaving a start on nothing.

Benches on lo_mixer
-------------------

The lo, lock, sense and quad benches (``murqo.lo``, ``murqo.lock``, ``murqo.quad``, each with ``--cell lo_mixer``) run the extracted lo_mixer without bench capacitors. RF and the four IF ports are held at 0 V by voltage sources of the bench, and ILO is fed from VDD by a current source of the bench at the current that ``murqo size`` chose (23.6 uA). The mixer's ports are the bench's own: RF and IF are where a receiver would join it, and a source there stands in for that circuit at the level that the sizing assumed; ILO is the replica's reference, which a bias block outside the cell would supply, as IBIAS is for the qrxo. Because ILO is fed from VDD, the core_current figure holds the replica's current as well as the cores' and the reference's.

Each start sets ``.ic`` on the four outputs, the four timing nodes and the four gate nets. A gate starts at VLO plus the divided step of its output from the outputs' mean drop below VDD (I0 R from the core's sizing), which is where its settled waveform passes; VLO and the divider come from the mixer's hand model at the run's condition and are written into the band plan (``murqo.band.MixerLoad``). The bias rppd's time constant is within 1 ns, so a start that is a few tens of millivolts off decays within the first nanoseconds.

A reading whose gate means lie more than 10 mV from VLO fails (*Design review of the plan*, finding 13). Each bench reads the means over the whole LO periods of the run's second half and VLO from the ILO node over the same periods. The lo bench then reads the run as dead (``f_ghz = 0``, and 0 for the swing and the ratio), the quad bench the sample as failed (1000 degrees), and the lock and sense benches the start as not locked. ``tests/test_lo.py`` holds the cases at 9.5 and 10.5 mV, high and low, on one gate and on two.

The lo bench prints, at the code that its search found:

- ``swing_mvpp``, the least differential peak-to-peak of the two gate pairs (GIP - GIN and GQP - GQN) over the last two LO periods, for the mixer_swing row;
- ``switch_ratio``, the least over the four switches of the off- over the on-resistance, each read on the schematic qmixer at the corner with the switch's gate at the low and at the high level that its gate reached in the run (the same two operating points at 50 mV from RF to IF as the qmixer cell bench), for the switch_ratio row;
- ``out_swing_mvpp``, the least differential peak-to-peak of the outputs, and ``gate_offset_mv``, the largest distance of a gate's mean from VLO, as stretch rows;
- the frequency, the current, the code's place and the plan's error, as before.

It also writes the reported run's gate levels and resistances to ``levels.json`` in its folder. ``murqo ratio-check`` reads that file and computes each switch's on- and off-resistance by the mixer's hand model at the same gate levels (``doc/results/lo_mixer_ratio.csv``); ``tests/test_qmixer.py`` holds every figure of the bench within 1.6 of the hand model's. At slow, 1.08 V and 125 C, the weakest condition, in the sign-off run of commit b98a9e9, the bench read 279 to 283 ohm on and 14.3 to 14.8 kohm off, a least ratio of 50.6 (switch QN), and the hand model at the same levels (0.327 to 0.550 V, about VLO of 0.440 V) gave 233 to 235 ohm, 10.2 to 10.6 kohm and 43.5: the bench lies 1.19 times over the hand model on, 1.40 times off and 1.16 times in the ratio.

The crosstalk bench reads the iq_coupling row from the extracted lo_mixer, with the mixer's gate nets in the sum. The mixer bench (``murqo.conversion``) reads the conversion_gain and image_rejection rows from two tone runs of the extracted lo_mixer at each corner (``doc/qmixer.rst``, Mixer bench). The qrxo_iq and mixer_iq stretch rows read the same sum on the qrxo and the qmixer alone.

The code for a corner
---------------------

Every command bench on lo_mixer (lo, lock, sense, quad, the crossing bench, and the mixer bench that follows) takes its code and its gate starts from the band plan's condition whose transistor, resistor and capacitor corners, supply and temperature are those of the sign-off corner, never from the corner's name (``murqo.bench``). The models come from the ``.lib`` lines of ``$SIGNOFF_HEADER`` that load the kit's ``cornerMOSlv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib``, with the kit's ``_mismatch`` suffix of a Monte Carlo sample removed, and the supply and temperature from ``SIGNOFF_VDD`` and ``SIGNOFF_TEMP``; a ``SIGNOFF_PROCESS`` that differs from the header's transistors fails. ``murqo size`` writes each condition's five parts into the plan. fast_hot has the content of the plan's condition fast, 1.08 V and 125 C, and takes its code.

The project lists two crossings in ``specs/qrxo.toml``, each at the frequency row's nine supplies and temperatures: ss transistors with bcs resistors and capacitors, and ff transistors with wcs ones. The specification's corners pair slow transistors with slow passives and fast with fast, while a die can pair them the other way. ss with bcs gives the cores their least swing, because the bcs rppd loads are the smallest, and with it the weakest switch ratio (Crossings, below); ff with wcs is the other pairing, and it asks for the bank's smallest codes where ss with bcs asks for the largest. The band plan holds no prediction for a crossing, so the plan lists them with the mixer's hand-model VLO and divider at each, and a bench at a listed crossing first runs the lo bench's search there (up to four runs) and then runs at the code it found, with its gates started from the hand model at the crossing's own models. A header whose models, supply and temperature are neither a plan condition nor a listed crossing fails the bench with a message that names them, and no bench takes the code of a condition whose passives differ (*Design review of the plan*, finding 19).

Up to commit 88e577b the lock, sense and quad benches matched a corner to a plan condition by its transistor corner, supply and temperature only, and the lo bench by the corner's name: a corner of another name with the slow corner's models, supply and temperature was treated as a crossing, predicted from the mean of the plan's conditions and started its gates from the mean of the plan's levels, more than 10 mV off VLO, and at -40 C and 1.32 V it read as dead after one run, where the same condition under the name slow read 2.437 GHz. With commit f3d1842, ``signoff sim`` ran the lo, lock, sense and quad benches in a scratch copy whose limits file held one more corner, renamed, with the slow corner's models, supply and temperature, beside the slow corner itself, with two mismatch samples for the rows that have samples (``doc/results/renamed_corner.txt``). Every figure that the benches printed at renamed equals the one at slow: the lo bench at all nine supplies and temperatures (2.4365 GHz at -40 C and 1.32 V, each in band on its first run at the same code), the lock bench's eight starts (1.18 to 3.31 ns), the sense bench (2.63 ns), and the quad bench and the lo bench on the two mismatch samples, whose headers load the ``_mismatch`` sections.

Sign-off
--------

``signoff run signoff/qrxo.toml`` of commit b98a9e9 on this machine (held to cores 4 to 7, while two clean-clone runs of ``.ci/run`` used cores 0 to 3) drew and extracted lo_mixer with the other four cells, clean in DRC, LVS (146 devices, 18 ports), extraction, the LEF check and the rebuilt check, judged every row below on the extracted lo_mixer, and caught both planted faults. Every row of the specification that has a bench was met; the rows still open are the stretch rows that have no bench yet and the items of ``signoff/pending``.

==========================  ==============================  ======================================================
Row                         Limit                           Worst in the run
==========================  ==============================  ======================================================
frequency                   2.40 to 2.48 GHz                2.417 GHz (slow, 1.2 V, 27 C) and 2.459 GHz (slow, 1.32 V, 125 C)
core_current                at most 12 mA                   8.96 mA (tt, 1.2 V, 27 C), with the replica's 23.6 uA
quadrature                  -3 to 3 degrees, 3 sigma of 40  1.37 degrees at fast (mean -0.20, sigma 0.39)
lock_time                   at most 60 ns                   3.31 ns (slow, start 7)
lock_sense                  1 at every start                1 at all 32 starts
mixer_swing                 at least 400 mV                 441 mV (slow, 1.08 V, 125 C)
switch_ratio                at least 30                     50.6 (slow, 1.08 V, 125 C)
iq_coupling                 -0.5 to 0.5 fF                  +0.033 fF
wrong_sense                 at most 60 ns                   2.63 ns (slow)
crossing_frequency          2.40 to 2.48 GHz                2.459 GHz
crossing_mixer_swing        at least 400 mV                 418 mV
crossing_switch_ratio       at least 30                     40.2
==========================  ==============================  ======================================================

The faults, each rerunning its row on a copy of the checkout with the fault's patch, redrawn and extracted again: with the tail device halved (tail_half), the frequency row failed at 25 of 27 conditions (lo_mixer dead or out of band); with the coupling at a tenth of its width (coupling_tenth), the quadrature row failed with a bound of 22.7 degrees at slow.

The lo bench at every condition of the frequency row, each in band on its first run:

======  ======  =====  =====  ==========  =========  ============  ==========  ========  =======  ==========  ===========  ====
Corner  Supply  Temp   Place  Code (K,B)  Frequency  Output swing  Gate swing  Ratio     Current  Plan error  Gate offset  Runs
======  ======  =====  =====  ==========  =========  ============  ==========  ========  =======  ==========  ===========  ====
tt      1.08 V  -40 C  11     1, 3        2.427 GHz  844 mV        733 mV      5255.3    8.16 mA  +0.03 %     0.74 mV      1
tt      1.08 V  27 C   11     1, 3        2.450 GHz  806 mV        703 mV      1183.0    8.21 mA  +0.04 %     0.72 mV      1
tt      1.08 V  125 C  12     1, 4        2.423 GHz  643 mV        563 mV      104.8     8.15 mA  +0.02 %     0.60 mV      1
tt      1.2 V   -40 C  12     1, 4        2.451 GHz  938 mV        814 mV      13206.8   8.88 mA  +0.07 %     1.62 mV      1
tt      1.2 V   27 C   13     1, 5        2.444 GHz  926 mV        806 mV      3230.0    8.96 mA  +0.06 %     1.74 mV      1
tt      1.2 V   125 C  13     1, 5        2.453 GHz  817 mV        714 mV      349.6     8.96 mA  +0.04 %     1.77 mV      1
tt      1.32 V  -40 C  13     1, 5        2.434 GHz  993 mV        861 mV      23068.3   9.30 mA  +0.08 %     2.10 mV      1
tt      1.32 V  27 C   14     2, 0        2.425 GHz  984 mV        856 mV      5277.4    9.39 mA  -0.26 %     2.28 mV      1
tt      1.32 V  125 C  15     1, 6        2.450 GHz  903 mV        789 mV      639.5     9.45 mA  +0.21 %     2.49 mV      1
slow    1.08 V  -40 C  1      0, 1        2.424 GHz  796 mV        702 mV      7702.6    7.44 mA  +0.14 %     0.68 mV      1
slow    1.08 V  27 C   1      0, 1        2.446 GHz  747 mV        660 mV      1284.0    7.48 mA  +0.14 %     0.69 mV      1
slow    1.08 V  125 C  1      0, 1        2.457 GHz  495 mV        441 mV      50.6      7.40 mA  -0.31 %     0.47 mV      1
slow    1.2 V   -40 C  3      0, 3        2.449 GHz  956 mV        841 mV      49087.3   8.45 mA  +0.13 %     2.62 mV      1
slow    1.2 V   27 C   4      0, 4        2.417 GHz  949 mV        837 mV      9011.8    8.51 mA  +0.07 %     2.72 mV      1
slow    1.2 V   125 C  3      0, 3        2.455 GHz  822 mV        728 mV      607.7     8.43 mA  -0.27 %     2.57 mV      1
slow    1.32 V  -40 C  4      0, 4        2.437 GHz  1029 mV       904 mV      112672.0  8.99 mA  +0.10 %     3.61 mV      1
slow    1.32 V  27 C   4      0, 4        2.455 GHz  1019 mV       898 mV      17912.1   9.07 mA  +0.09 %     3.81 mV      1
slow    1.32 V  125 C  4      0, 4        2.459 GHz  949 mV        840 mV      1622.0    9.08 mA  -0.21 %     3.94 mV      1
fast    1.08 V  -40 C  25     2, 7        2.446 GHz  849 mV        725 mV      3583.5    8.75 mA  +0.15 %     0.38 mV      1
fast    1.08 V  27 C   26     3, 2        2.446 GHz  820 mV        702 mV      940.1     8.82 mA  -0.15 %     0.37 mV      1
fast    1.08 V  125 C  27     3, 3        2.433 GHz  669 mV        574 mV      97.9      8.77 mA  +0.13 %     0.26 mV      1
fast    1.2 V   -40 C  26     3, 2        2.442 GHz  909 mV        775 mV      6121.1    9.25 mA  -0.20 %     0.68 mV      1
fast    1.2 V   27 C   28     3, 4        2.430 GHz  895 mV        766 mV      1689.8    9.34 mA  +0.05 %     0.75 mV      1
fast    1.2 V   125 C  28     3, 4        2.450 GHz  779 mV        669 mV      201.5     9.38 mA  +0.14 %     0.82 mV      1
fast    1.32 V  -40 C  26     3, 2        2.452 GHz  950 mV        810 mV      9042.9    9.62 mA  -0.02 %     0.90 mV      1
fast    1.32 V  27 C   28     3, 4        2.441 GHz  935 mV        800 mV      2330.7    9.70 mA  +0.15 %     1.01 mV      1
fast    1.32 V  125 C  29     3, 5        2.445 GHz  841 mV        722 mV      301.4     9.76 mA  +0.13 %     1.16 mV      1
======  ======  =====  =====  ==========  =========  ============  ==========  ========  =======  ==========  ===========  ====

The gate offset is the largest distance of a gate's mean from VLO; the largest, 3.94 mV, is within the 10 mV of the check. The least gate swing and switch ratio are both at slow, 1.08 V and 125 C, where the review of the drive study asked that the ratio be judged first (*Design review*, Review of the LO drive choice, finding 1).

The quad bench, 40 mismatch samples at each corner, at the plan's code, at 25 ps:

======  ===========  ==========  ===========  =================
Corner  Mean         Sigma       Bound        Range
======  ===========  ==========  ===========  =================
tt      -0.193 deg   0.355 deg   1.258 deg    -0.960 to 0.514
slow    -0.235 deg   0.366 deg   1.334 deg    -1.292 to 0.375
fast    -0.201 deg   0.391 deg   1.374 deg    -0.887 to 0.555
======  ===========  ==========  ===========  =================

The lock bench locked every one of the eight starts with I leading Q at each of tt, slow, fast and fast_hot, in 0.82 to 3.31 ns, with final phases of 89.6 to 90.0 degrees, and the sense bench locked from the wrong sense in 1.17 ns (fast) to 2.63 ns (slow).

Earlier runs on the way: the first sign-off with the benches on lo_mixer (commit 55a1ba3's views, the mixer's ratio guard at 1.5) met every row but iq_coupling, which read 1.10 fF: the larger bank units had put the two banks 1 um apart across the axis, and ISN saw QSN through 1.08 fF. The banks now keep at least the cores' gap (``doc/qrxo.rst``, Load of the tables). Its lo runs ran 1.2 to 2.6 % slower than the plan predicted, and ``murqo calibrate`` took them into the calibration of commit 8d57974; in this run the error is -0.31 to +0.21 %. The sign-off run of commit 8d57974 passed every row with the guard at 1.5 (least ratio 51.4 and least gate swing 478 mV at slow, 1.08 V and 125 C; quadrature bound 2.00 degrees at fast).

Crossings
---------

``python3 -m murqo.cli crossings`` runs the lo bench's search on the extracted lo_mixer of a sign-off at every crossing that ``specs/qrxo.toml`` lists (The code for a corner, above): slow transistors with fast passives (ss with bcs) and fast transistors with slow passives (ff with wcs), each at the frequency row's nine supplies and temperatures, and reads the swing and ratio as the lo bench does (``doc/results/crossings.csv``). Up to commit 88e577b the gates started at the levels of the plan's condition of the same transistors; since then they start at the mixer's hand model at the crossing's own models, which the plan holds for each listed crossing.

On the sign-off of commit 8d57974, with the mixer's ratio guard at 1.5 and 36.3 uA into ILO, 17 of the 18 conditions met the frequency, mixer_swing and switch_ratio rows. At ss with bcs, 1.08 V and 125 C the switch ratio was 29.1 (gate swing 411 mV): the bcs rppd give the cores about 12 % less swing than wcs at the same supply and temperature. Runs of that condition's deck with less current into ILO, run outside the project's commands, read 36.4 at 25 uA, 42.1 at 18 uA and 48.0 at 12 uA, and at slow, 1.08 V and 125 C 65.2, 76.6 and 88.6, with the frequency within 0.2 %. The mend is a guard of 2.0 on the ratio in the mixer's sizing (``specs/qrxo.toml``), which lowers ILO to 23.6 uA and raises the largest on-resistance by hand from 200 to 257 ohm. The lag and band tables, whose stamps hold the mixer's current, were made again, and the plan moved its timing plates from 13.2 to 13.3 um.

The case became three rows of the project's own (crossing_frequency, crossing_mixer_swing and crossing_switch_ratio), read by the crossing bench (``python3 -m murqo.crossings``), which runs the lo bench's search at that crossing with a header of the kit's models that it writes itself. A corner in ``signoff/qrxo.toml`` would run every row there. At the time the lock, sense and quad benches took their code from the plan's condition of the same transistors, supply and temperature, and a first try with such a corner read every lock start there as not locked, because the lock bench took the slow corner's code, at which the cores with bcs passives do not run. Since commit f3d1842 a bench at a listed crossing searches for its code there first (The code for a corner, above), but the crossing stays a bench of its own, so that the rows of the specification run at its own corners only.

On the sign-off of commit b98a9e9 all 18 conditions meet the three rows: the least ratio is 40.2 and the least gate swing 418 mV, both at ss with bcs, 1.08 V and 125 C, and every frequency lies in band after two or three runs. The lo bench took two to three runs there because the plan holds no crossing and predicts it by the mean of its conditions.

Open
----

- The crossings were run with the lo bench only, as the architecture asks (each block's shortest bench); the lock, sense and quad benches were not run at the crossings.
- The coupling table's schematic rows were made with the 60 fF stand-in and were not made again with the mixer (``doc/qrxo.rst``, Load of the tables); the quadrature row on lo_mixer is met with a bound of 1.37 degrees.
- The least mixer_swing margin is 441 mV against 400 mV at slow, 1.08 V and 125 C, and 418 mV at the crossing: about 10 % and 5 %.
- The hand start-up margin at fast_hot on the smallest code is 1.45 against the design target of 1.5, a known miss (``doc/qrxo.rst``, Start-up).
