Simulation budget
=================

Every bench is budgeted in nanoseconds of simulated time, so the CI time follows from the measured rate of each extracted cell.

Measured rates
--------------

The extracted ``qrxo`` (two cores, two banks, four lag resistors and the diode, the RC netlist that ``signoff run`` writes) simulates at **1.41 ns per CPU second** on one ngspice thread with the KLU solver, a 10 ps maximum step, and only the four outputs and the supply current saved. Five runs of the lock bench's deck at tt, 1.2 V and 27 C from start 1 (place 13, 12 ns of transient), taken from the sign-off run of the views with 3.14 um lags before the lag was lengthened, started together on an idle 8-core AMD EPYC machine of the chip kind with ngspice 45, took 8.20, 8.48, 8.52, 8.70 and 8.85 s of user and system CPU, and the median sets the rate. Five runs of the lo deck of the same sign-off run (8 ns) took a median of 5.72 s, the same rate. The rate was not measured again after the coupling widened to 22.5 um, and the CI time below is the check that it still holds.

Saving only the probed nodes is what doubled the rate. The lo deck of the qrxo before the lag, which saved every node, ran at 0.70 ns per CPU second (median of five runs of 10.83 to 12.17 s for 8 ns). The default solver took 66 s for that deck at a 5 ps step, and KLU 15 s, with the same supply current to seven digits. You can repeat the measurement after ``make`` with:

.. code-block:: sh

   cp -r build/signoff/qrxo/spec/lock/tt_start_1/lock /tmp/rate
   cd /tmp/rate
   TIMEFORMAT='cpu %U user %S sys'
   time (PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b lock.sp > out.txt 2>&1)

The deck includes its header and netlist from the run folder by absolute path, so keep the run folder while you time it.

The extracted ``lo_mixer`` (the qrxo, the qmixer and the LO routes) simulates at **0.58 ns per CPU second** at the lo and lock benches' 10 ps step: five runs of the lock bench's deck at tt, 1.2 V and 27 C from start 1 (8 ns, place 13), from the sign-off run of commit b98a9e9, started together on cores 3 to 7 of this machine with nothing else running, took 12.09, 13.25, 13.87, 15.35 and 15.81 CPU seconds, and the median sets the rate. This machine was not equally fast through the session: the lo deck of the first lo_mixer, which took 9.2 CPU seconds at 23:05, took 13.7 at 02:15, when the five runs were made, so at the earlier speed lo_mixer ran at about 0.87 ns per CPU second. In the same minute at that earlier speed, the lo deck of the extracted qrxo took 6.3 CPU seconds and that of lo_mixer 8.8, 1.4 times as long. Its extraction holds 305 sg13_lv_nmos against the qrxo's 229, and 6309 resistors against 3809, of which 4524 join pieces of VSS (2105 in the qrxo alone): the RC extraction makes the ground net a dense mesh between its 359 nodes. A run of one quad deck with those resistors removed and the pieces of VSS joined, run outside the project's commands only to find where the time goes, took 2.88 against 5.05 CPU seconds, so the ground mesh costs about two fifths of every run. The extraction is the sign-off's, and the mesh is what it reports, so the benches run it as it is. Since the ground net was redrawn the mesh is about half as large and the same deck runs in about 0.7 of the time (Ground net, below).

The extracted ``rxo_core`` on its fixed capacitor simulated at 1.55 ns per CPU second with the default solver at a 5 ps step, in an earlier measurement on the 11.7 um capacitor (the median of five runs of the core bench at tt). The core bench still runs that way.

Time step
---------

The lo bench's maximum step was chosen against a run at 1 ps, on the same deck as the rate, with KLU:

=========  ===============  ======================  ==========  =========
Max step   Frequency (GHz)  Error against 1 ps      Swing (mV)  CPU (s)
=========  ===============  ======================  ==========  =========
1 ps       2.43743          0                       950.69      75.1
2 ps       2.43729          -0.006 %                950.68      38.7
5 ps       2.43633          -0.045 %                950.42      15.3
10 ps      2.43289          -0.186 %                949.86      11.0
15 ps      2.42727          -0.42 %                 948.51      10.3
20 ps      2.41929          -0.74 %                 945.96      5.7
=========  ===============  ======================  ==========  =========

The largest step whose frequency and swing stay within 0.2 % of the 1 ps run is 10 ps, and the lo bench uses it. It reads the frequency about 0.19 % low, which the band plan's calibration takes up, because the calibration was made from runs at the same step. The six runs ran at once, so their CPU times are a little higher than alone.

Quad run length and step
------------------------

The quad bench's two starts settle within the first cycle (r about 0.001), so its run length is set by the slow drift of the final phase and by the cycles that its measurement needs. ``make quad-length`` runs the bench's two starts for 8 ns at the lo bench's 10 ps step on the extracted qrxo of a sign-off, at tt and the plan's code, with the kit's mismatch at seeds 1 to 40, and reads each sample again with both starts cut at 3, 4, 5, 6 and 6.5 ns. It also runs each sample as the bench does, for 6.5 ns at a 20 ps step. This is the second simulation against which the bench is compared (``doc/results/quad_length.csv``, on the netlist of the sign-off of commit 0c8eee4):

=========================  ===================================  =========  ===================
Run                        Largest difference from 8 ns         Largest r  Samples not read
=========================  ===================================  =========  ===================
3 ns at 10 ps              none                                 none       40
4 ns at 10 ps              none                                 none       40
5 ns at 10 ps              0.019 degrees                        0.0012     0
6 ns at 10 ps              0.018 degrees                        0.0010     0
6.5 ns at 10 ps            0.014 degrees                        0.0009     0
6.5 ns at 20 ps (bench)    0.014 degrees                        0.0010     0
8 ns at 10 ps              0                                    0.0007     0
=========================  ===================================  =========  ===================

No run of 3 or 4 ns can be read, because the bench's measurement of the outputs needs 11 rising crossings (finding 1 of the design review), which take about 4.6 ns at 2.4 GHz. A first cut to 5 ns lost the coupling_tenth fault: its qrxo runs at 1.75 to 1.84 GHz, and 5 ns holds only 8 or 9 rising crossings there, so every sample printed the failing value of 1000 degrees. ``signoff run`` does not count a row in which all 40 samples give the same figure as a catch, because nothing then shows that the mismatch acts. At 6.5 ns the faulty qrxo is read at every corner, with r under 0.06, within 0.16 degrees of a 7 ns run (four samples at tt and fast and one at slow, run outside the project's commands), so the quad bench runs for 6.5 ns.

A 20 ps step moves the frequency by about half a percent (Time step, above), but both cores take the same steps, so the phase between them hardly moves. On 8 seeds at each of tt, slow and fast, two 6.5 ns runs at 20 ps read within 0.022 degrees of the same at 10 ps, and took 180 CPU seconds against 291 for the 48 runs (run outside the project's commands, four at a time). The quad bench uses 20 ps, and the lo, lock and sense benches keep 10 ps, because they read the frequency and the lock time.

CI time
-------

Ground net
~~~~~~~~~~

Since commit 4591c87 every cell but the cap_bank draws a PWell block over the substrate that no transistor's path to a tie crosses, lo_mixer joins its two rings across the whole gap in wide Metal1 pieces, each core has one strap a side to the guard ring, and the shields are tied at one end (``doc/ground.rst``). Commit 67d40ef before it drew the block in the cap_bank too and joined the rings with two 1 um straps. The VSS pieces of the sign-off's netlists, counted by ``murqo.ground``, in the sign-off of a clean-clone CI run of commit 500ad2c, a sign-off of commit 67d40ef and one of commit 4591c87, both on this machine:

==========  ==========================  ======================  ======================  ==========================
Cell        VSS resistors               VSS nodes               VSS device terminals    All resistors
==========  ==========================  ======================  ======================  ==========================
rxo_core    285, 223, 223               6, 6, 6                 82, 82, 82              525, 463, 463
cap_bank    135, 337, 135               9, 13, 9                23, 26, 23              652, 854, 652
qrxo        2105, 768, 930              39, 32, 34              216, 91, 85             3809, 2472, 2634
qmixer      394, 330, 330               8, 10, 10               95, 95, 95              598, 534, 534
lo_mixer    4524, 2126, 2192            48, 71, 63              311, 425, 311           6309, 3911, 3977
==========  ==========================  ======================  ======================  ==========================

The rate: the lock deck at tt, 1.2 V and 27 C from start 1 (8 ns of lo_mixer at code place 13) was copied from each sign-off, the decks differing only in the extracted lo_mixer, and the copies were run five times each, side by side, a run of each at once on as many cores, the cores turned round between the rounds (CPU seconds, median last):

=============================================  ================================  ================================  ================================
Set                                            500ad2c                           67d40ef                           4591c87
=============================================  ================================  ================================  ================================
cores 4 to 7, a fault of a sign-off beside     8.67 to 11.46, **10.67**          6.72 to 7.61, **7.14**            
cores 0 to 2, two faults of a sign-off beside  9.01 to 11.12, **10.21**          5.99 to 7.23, **6.75**            6.01 to 8.23, **7.72**
cores 0 to 3 (with a fourth netlist)           10.21 to 12.61, **12.29**         6.43 to 9.37, **8.33**            7.55 to 9.46, **8.81**
=============================================  ================================  ================================  ================================

So the lo_mixer of commit 4591c87 runs in 0.72 to 0.76 of the old time, about 1.05 ns per CPU second against 0.75 ns in the same minutes, and that of commit 67d40ef in 0.66 to 0.68. The fourth netlist of the last set, commit 67d40ef with the joins across the gap and the block in the cap_bank, took 9.11 s (0.74). The wide joins cost some of the speed, and they bring back the swing that the block between the cells had taken (``doc/ground.rst``). The spread between the rounds is about a tenth, so each ratio is good to a few hundredths. The deck's supply current was 8.942 mA on the old netlist, 8.911 mA on 67d40ef's and 8.936 mA on 4591c87's.

Two whole runs of ``.ci/run`` on clean clones of commit 67d40ef with an empty HOME, held to cores 0 and 1 and to cores 2 and 3, and one of commit cb3683c held to cores 4 and 5, started 70 s apart, with a sign-off run of commit 67d40ef's tree and the swing studies of ``doc/ground.rst`` on cores 6 and 7, took:

===========  =====  =========  =========  ==========  ==========================
Commit       Cores  Total (s)  Spec (s)   Faults (s)  pytest (s, beside them)
===========  =====  =========  =========  ==========  ==========================
cb3683c      4, 5   2414       1149       1199        1509 (1100 passed)
67d40ef      0, 1   1950       930        952         1265 (1163 passed)
67d40ef      2, 3   1952       933        952         1241 (1163 passed)
===========  =====  =========  =========  ==========  ==========================

All three ended SIGNOFF PASS with every row met and every fault caught, with the 2 known misses of pytest. The worse run of commit 67d40ef took 0.809 times cb3683c's, a little over the 0.8 that the issue asks for and well under the design figure of 1.0.

Two whole runs of ``.ci/run`` on clean clones of commit 4591c87, the drawing that lands (the commits after it change the docs and two docstrings), held to cores 0 and 1 and to cores 2 and 3, and one of commit cb3683c held to cores 4 and 5, started 70 s apart, with nothing else on the machine but a few short test runs, took:

===========  =====  =========  =========  ==========  ==========================
Commit       Cores  Total (s)  Spec (s)   Faults (s)  pytest (s, beside them)
===========  =====  =========  =========  ==========  ==========================
cb3683c      4, 5   2435       1128       1246        1538 (1100 passed)
4591c87      0, 1   1978       923        986         1303 (1170 passed)
4591c87      2, 3   1949       912        974         1294 (1170 passed)
===========  =====  =========  =========  ==========  ==========================

All three ended SIGNOFF PASS with every row met and every fault caught, with the 2 known misses of pytest. The worse run of commit 4591c87 took 0.812 times cb3683c's and the other 0.800: under the design figure of 1.0 times, but over the 0.8 times that the issue asked for, so that the mixer bench and the phase noise bench would fit. The spec check took 0.81 of cb3683c's and the faults check 0.79; the rest (installing, sizing, drawing, and DRC, LVS and extraction) is about the same in both. The faster netlist of commit 67d40ef gave 0.809 as its worse run, so the wide joins are not what holds the time over 0.8.

The faults check still runs coupling_tenth alone on one core after tail_half and ring_gap end (the last 690 of its 952 s in the first run above), because ``signoff`` runs each fault's rows on one core; pytest, at the lowest priority, uses the other core until it ends. No other lever was compared.

Rule benches and the ring_gap fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The five rules benches (``doc/rules.rst``) read a GDS and a netlist and simulate nothing, but ``signoff`` runs every command bench at each of its four corners, so they make 20 runs. On the views of commit 500ad2c, one run of the command took 0.41 s for rxo_core, 0.39 s for cap_bank, 0.77 s for qrxo, 0.43 s for qmixer and 0.82 s for lo_mixer on one core (wall time, most of it starting Python and KLayout), about 11 CPU seconds for the 20 runs. The ring_gap fault copies the tree, applies its patch and runs ``make redraw`` (13 s in the runs below), then extracts the cells and runs the rules bench of qrxo (49 s), about a CPU minute in all. It starts on the core that tail_half frees after about 330 s and ends long before coupling_tenth, so it adds no wall time to the faults check.

Two whole runs of ``.ci/run`` on clean clones of commit 500ad2c (the rules, their rows and the fault) with an empty HOME, held to cores 0 and 1 and to cores 2 and 3, and one of commit cb3683c held to cores 4 and 5, started 70 s apart so that their ``pip install`` steps did not meet, with only extraction and simulation studies of the next issue on cores 6 and 7, took:

===========  =====  =========  =========  ==========  ==========================
Commit       Cores  Total (s)  Spec (s)   Faults (s)  pytest (s, beside them)
===========  =====  =========  =========  ==========  ==========================
cb3683c      4, 5   2520       1136       1315        1536 (1100 passed)
500ad2c      0, 1   2520       1160       1300        1628 (1134 passed)
500ad2c      2, 3   2542       1188       1284        1637 (1134 passed)
===========  =====  =========  =========  ==========  ==========================

All three ended SIGNOFF PASS with every row met and every fault caught, with the 2 known misses of pytest. The worse of the two runs of the rules' commit is 1.009 times cb3683c's, 22 s over it; the other is equal. The spec check took 24 and 52 s longer, about 11 CPU seconds of it in the rules benches and the rest in how the spec check's runs and pytest shared the two cores, and the faults check 15 and 31 s less. The rules' tests take 1.3 s. The two runs of the same commit differ by 22 s, as much as the excess, but the limit of 1.0 times is not met by the worse run. The rules land together with the ground net, whose commit took 0.812 times cb3683c's at worst (Ground net, above).

Mixer bench
~~~~~~~~~~~

Since commit 951acfe the mixer bench (``doc/qmixer.rst``, Mixer bench) makes two tone runs of 30 ns of the extracted lo_mixer at the 10 ps step at each of the four corners, 240 ns in all, at the code that the corner's content gives and so with no search. No fault reruns its rows. The review of the plan had costed it at 68 ns a corner, 272 ns in all (*Design review of the plan*, finding 15); reading the LO frequency in the tone runs left out the lo run that the estimate held. In the sign-off run of commit 951acfe on 8 cores, beside the other benches, the four commands took 59, 62, 72 and 67 s of wall time, one ngspice thread each, about 4.3 CPU minutes; two runs at tt in a trial before it took 55 s of CPU time together, 1.09 ns of lo_mixer per CPU second on that day. Issue 22, which changed how each bench finds its condition, adds no run at a sign-off corner.

Two whole runs of ``.ci/run`` on clean clones of commit 56e9b6c (the code for a corner by its content and the mixer bench) with an empty HOME, held to cores 0 and 1 and to cores 2 and 3, and one of commit cb3683c held to cores 4 and 5, started 70 s apart, with the phase noise bench's study on cores 6 and 7 throughout, took:

===========  =====  =========  ========  ==========  =======================
Commit       Cores  Total (s)  Spec (s)  Faults (s)  pytest (s, beside them)
===========  =====  =========  ========  ==========  =======================
56e9b6c      0, 1   2560       1194      1269        1691
56e9b6c      2, 3   2581       1232      1258        1717
cb3683c      4, 5   3117       1400      1614        1936
===========  =====  =========  ========  ==========  =======================

All three ended SIGNOFF PASS with every row met and every fault caught, with the 2 known misses of pytest (1276 passed for commit 56e9b6c). The worse run of commit 56e9b6c took 0.828 times cb3683c's, the other 0.821, under the design figure of 1.0. For the last 480 s of cb3683c's run, after both runs of commit 56e9b6c had ended, a sign-off on cores 0 to 3 and a study on cores 6 and 7 ran beside it. How much they slowed it was not measured; had its last 480 s run a fifth faster, it would have taken about 3037 s, and the worse ratio would be 0.850.

Phase noise bench
~~~~~~~~~~~~~~~~~

The run rate with trnoise was measured before the run length and NT were fixed (``doc/pnoise.rst``): 48 ns of the extracted lo_mixer at tt took 56 s of wall time without sources, 117 s with a trnoise source across every device at NT = 20 ps and 190 s at NT = 10 ps, each run on one core beside another of the study's runs while three CI runs held six of the machine's eight cores. trnoise's breakpoints thus cost 2.1 times at 20 ps and 3.4 times at 10 ps. The bench runs at tt only, where the locked phase_noise row reads it: the 8 ns run of the operating points (10 s), nine ``.noise`` decks (about a second each), the noisy run (about 117 s), and two 8 ns sensitivity runs for each of the six classes with a 1/f part and a current (9 s each, 108 s), about 4 CPU minutes in one command. No fault reruns its rows. The runs at two K, without noise, at the smaller NT and over five seeds are in the study (``make study``), not in CI.

Two whole runs of ``.ci/run`` on clean clones of commit 7f4f34c (the phase noise bench besides the mixer bench and the code for a corner; the commits after it change docs and tests only) with an empty HOME, held to cores 0 and 1 and to cores 2 and 3, and one of commit cb3683c held to cores 4 and 5, started 70 s apart, with a ``signoff sim`` of the phase noise bench on cores 6 and 7 for 7 of their minutes, took:

===========  =====  =========  ========  ==========  =======================
Commit       Cores  Total (s)  Spec (s)  Faults (s)  pytest (s, beside them)
===========  =====  =========  ========  ==========  =======================
7f4f34c      0, 1   3098       1520      1466        2084
7f4f34c      2, 3   3104       1507      1485        2050
cb3683c      4, 5   3517       1526      1861        2124
===========  =====  =========  ========  ==========  =======================

All three ended SIGNOFF PASS with every row met and every fault caught, with the 2 known misses of pytest (1308 passed for commit 7f4f34c). The worse run of commit 7f4f34c took 0.883 times cb3683c's, the other 0.881, under the design figure of 1.0. The machine ran about a tenth slower than in the round before (cb3683c's spec check took 1526 against 1400 s). The spec check now takes as long as cb3683c's, the mixer and phase noise benches having used up what the ground net saved there, and the faults check keeps its saving; cb3683c's run went on alone for its last 273 s, after the second run of commit 7f4f34c ended.

On lo_mixer
~~~~~~~~~~~

Since commit 55a1ba3 the lo, lock, sense, quad and crosstalk benches run on the extracted lo_mixer. In the sign-off run of commit b98a9e9 the lo bench found a code in band on its first run at all 27 conditions, and the tail_half fault took 29 runs for its 27 conditions. The costs, with the rate above for the 10 ps benches and 1.16 ns per CPU second for the quad bench at 25 ps (1.6 times the 10 ps rate at 20 ps, Quad run length and step, and 1.25 times that at 25 ps, Quad step on lo_mixer, below); the core bench's row is at the earlier speed of the machine:

============================================================  ====  ==============  ===========
Row or step                                                   Runs  Simulated time  CPU minutes
============================================================  ====  ==============  ===========
frequency, core_current, mixer_swing, switch_ratio (lo)       27    216 ns          6.2
lock_time and lock_sense (lock)                               32    256 ns          7.4
wrong_sense (sense)                                           4     32 ns           0.9
quadrature (quad, 2 runs a sample, 25 ps)                     240   1560 ns         22.4
crossing rows (the lo bench's search at the crossing)         2     16 ns           0.5
iq_coupling (crosstalk)                                       0     0               0
tail_half fault, rerunning frequency                          29    232 ns          6.7
coupling_tenth fault, rerunning quadrature                    240   1560 ns         22.4
core stretch rows (core bench on rxo_core, KLU)               27    270 ns          2.3
total                                                                 4142 ns         68.8
============================================================  ====  ==============  ===========

The lo bench also runs eight operating points of the schematic qmixer for the switch ratio at each condition, and the qmixer cell bench four short runs; together under a CPU minute.

Two whole runs of ``.ci/run`` on clean clones of commit 463bcd5 (the benches on lo_mixer, 12 ns lock runs, the quad bench at 20 ps), held to cores 0 and 1 and to cores 2 and 3 at the same time, took 2854 s and 2891 s (47.6 and 48.2 minutes), over the design figure of 45 minutes, while sign-off runs and step studies of this issue ran on cores 4 to 7. Both ended SIGNOFF PASS with every row met. The spec check took 1380 and 1393 s and the faults check 1396 and 1419 s, with pytest beside the spec check (464 and 480 s). A second pair, of commit b98a9e9 (the lock runs at 8 ns and the quad bench at 25 ps, the crossing bench added), took 2846 s and 2859 s in the same way, with a sign-off run of the checkout and the crossing study on cores 4 to 7 for most of it: spec 1463 and 1467 s, faults 1301 and 1304 s, pytest 530 and 529 s.

Two things set the time. The faults check runs its two faults side by side on one core each, and coupling_tenth's 240 quad runs on the faulty lo_mixer take about 1300 s alone, while tail_half ends after a third of that, so one core idled for about 850 s. And pytest took half a core from the spec check for its whole length. Since commit dd497c8 ``make test`` runs pytest at the lowest priority (``nice -n 19``), so that it takes the time that the sign-off leaves idle (the single-threaded extraction and that idle core) instead of slowing the benches, and the core bench solves with KLU (4.5 against 5.7 CPU seconds for a run, with the same figures to five digits at tt, slow and fast). The lock runs went from 12 to 8 ns and the quad bench's step from 20 to 25 ps, each after the comparison below.

The pair of commit dd497c8, held to cores 0 and 1 and to cores 2 and 3 with nothing else running on the machine (the second started 50 s after the first, so that their ``pip install`` steps did not meet), took **2665 s (44.4 minutes) and 2673 s (44.6 minutes)**, both SIGNOFF PASS with every row met: spec 1210 and 1198 s, faults 1364 and 1380 s, and pytest, at the lowest priority beside them, ended after 1653 and 1643 s with 1100 passed and the 2 known misses. The worse is 0.4 minutes under the design figure of 45, a thin margin. The faults check is now the larger part: coupling_tenth's quad runs on one core make it, and the ground mesh of the extraction (Measured rates, above) makes those runs about two fifths slower than the circuit alone would. Commits e0ebfcc and 4387a04 after it change two file readers, the drive study's start reader and the docs, and were not timed again on two cores.

Lock run length on lo_mixer
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 36 lock and sense runs of 12 ns at tt, slow, fast and fast_hot on lo_mixer, with the mixer's ratio guard at 2.0 (a sign-off run of the tree after commit 463bcd5), read again with their waveforms cut at 8 ns and at 6 ns by a short script outside the project's commands, gave the same lock time to 0.1 ps in every run. The longest was 3.31 ns (slow, start 7). A lock needs its last four cycles, about 1.7 ns, inside the window, so an 8 ns run reads every lock up to about 6 ns and reads a later one as not locked, which is stricter than the row's 60 ns.

Quad step on lo_mixer
~~~~~~~~~~~~~~~~~~~~~

Samples 1 to 8 at each of tt, slow and fast of the quad bench's sign-off runs at 20 ps on lo_mixer were run again at 25 ps and at 30 ps, both starts of each, by a short script outside the project's commands. At 25 ps every sample read within 0.019 degrees of its 20 ps reading (largest at tt, sample 6), about as close as 20 ps was to 10 ps on the qrxo (0.022 degrees). At 30 ps the readings moved by up to 0.17 degrees at tt and fast, a third of a sigma, so the bench steps at 25 ps. A 25 ps run of the quad deck took 4.46 CPU seconds against 5.3 to 5.9 at 20 ps.

On the qrxo
~~~~~~~~~~~

In the sign-off run of commit a8c1315, the lo bench found a code in band on its first run at every one of the 27 conditions, so the frequency and current rows cost 27 runs of 8 ns. The lock rows cost one run of 12 ns for each of the eight starts at each of the four corners, and the wrong-sense row one run of 12 ns at each corner. The longest lock in those runs took 2.5 ns, so 12 ns leaves room for the last four cycles that must lie in the window, and a longer lock fails the row instead of passing it. The crosstalk bench only reads the extracted netlist. The tail_half fault reruns the frequency row on the halved qrxo, where 24 of the 27 conditions give no frequency in band, 23 conditions take one run and four take two.

==========================================  ====  ==============  ===========
Row or step                                 Runs  Simulated time  CPU minutes
==========================================  ====  ==============  ===========
frequency and current (lo on qrxo)          27    216 ns          2.6
lock_time and lock_sense (lock on qrxo)     32    384 ns          4.5
wrong_sense (sense on qrxo)                 4     48 ns           0.6
quadrature (quad on qrxo, 2 runs a sample)  240   1560 ns         11.4
iq_coupling (crosstalk on qrxo)             0     0               0
tail_half fault, rerunning frequency        31    248 ns          2.9
coupling_tenth fault, rerunning quadrature  240   1560 ns         11.4
core stretch rows (core bench on rxo_core)  27    270 ns          2.9
total                                             4286 ns         36.3
==========================================  ====  ==============  ===========

The mixer's cell bench adds four runs, one at each corner, on the extracted qmixer: an AC run, 5 ns of transient at a 5 ps step and eight operating points. The three decks of the tt run of the sign-off of commit 8a81467, run again outside the project's commands, took 0.63, 1.58 and 0.33 CPU seconds, so the bench costs about 10 CPU seconds in all. The qmixer_crosstalk bench only reads the netlist. ``murqo size`` now also sizes the mixer, which adds about 15 s to every sizing.

The CPU minutes follow from the rate above, and for the quad runs from a rate 1.6 times higher at their 20 ps step (2.28 ns per CPU second, from the 291 against 180 CPU seconds in Quad run length and step). Against the table of commit bccb2a9 (4998 ns, 58.8 minutes), the quad runs at 6.5 ns save 720 ns, and their step saves another 14 CPU minutes. The rest of a run is not simulation: Magic extracts the qrxo once for the sign-off and once for each fault, from scratch in a clean clone, because each fault changes the core, and it runs on one core.

With lo_mixer drawn and extracted as well (no bench runs on it yet but the crosstalk reading), two whole runs of ``.ci/run`` on clean clones of commit 2cf5cc1 with an empty HOME, held to cores 0 and 1 and to cores 2 and 3 at the same time, took 2055 s (34.2 minutes) and 2061 s (34.4 minutes), both SIGNOFF OPEN with only the pending rows open. pytest took 447 and 476 s (1057 passed, 2 known misses), the spec check 1040 s in both and the faults check 929 and 936 s. The second run started 45 s after the first, so that their ``pip install`` steps did not meet. A third run, of commit d1484f0 (which adds the lo_mixer crosstalk reading and its tests) on cores 4 to 7 at the same time, took 1085 s and ended the same way.

Before lo_mixer, with the mixer (its sizing, views, extraction, cell bench and tests), two whole runs of ``.ci/run`` on clean clones of commit 2118dcc with an empty HOME, each held to 2 cores with ``taskset`` (cores 0 and 1, and 2 and 3, at the same time, while a third run used cores 4 to 7), took 2040 s (34.0 minutes) and 2030 s (33.8 minutes). Both ended in SIGNOFF OPEN with only the pending rows open. The worse is 11 minutes under the design figure of 45. pytest took 445 and 451 s beside the sign-off (1034 passed, 2 known misses), the spec check 1059 and 1050 s, and the faults check 898 and 897 s. The second run was started again a minute after the first, because two ``pip install -e`` into the machine's one Python environment at the same moment collided on the ``murqo`` script, which the first attempt reported. The third run, of commit 3031dd8 on cores 4 to 7, took 1108 s and ended the same way.

Before the mixer, two whole runs of ``.ci/run`` on clean clones of commit a8c1315 with an empty HOME, each held to 2 cores of this 8-core machine with ``taskset`` (cores 4 and 5, and 6 and 7, at the same time, while other runs used cores 0 to 3), took 2211 s (36.9 minutes) and 2176 s (36.3 minutes), and both ended in SIGNOFF OPEN with only the pending rows open. The worse is 3.1 minutes under the issue's 40 minutes and 8.1 under the design figure of 45. In the first, pytest took 327 s beside the sign-off (935 passed, 2 known misses), and in the sign-off run extraction took 60 s, the spec check 1118 s and the faults check 1009 s. In the second they took 334, 55, 1086 and 1013 s.

Two runs of commit 0c8eee4 in the same way (cores 0 and 1, and 2 and 3, with studies on the other cores), with the quad runs at 6.5 ns but still at a 10 ps step and pytest before the sign-off, took 2959 s (49.3 minutes) and 3041 s (50.7 minutes): pytest 240 and 220 s, spec 1086 and 1121 s, faults 1567 and 1642 s. Each faulty quad run of 6.5 ns took 7.1 CPU seconds against 5.3 for the sized qrxo, so the coupling_tenth fault is the largest single part. The levers used beyond the run length are:

- the quad bench's 20 ps step (Quad run length and step, above), which took the faults check from about 1600 s to 1010 s;
- pytest beside the sign-off in ``make test``, on the views that ``make views`` built first, so that neither leaves a core idle for long;
- ``make redraw`` as the faults' build, which writes the views again from the copied sizes without ``murqo size`` (7 s against about a minute);
- each specification sized once for the whole pytest session (``tests/conftest.py``), in place of once in each of three test modules.

Every sample, corner, row and fault is still run.
