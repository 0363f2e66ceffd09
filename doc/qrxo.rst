Shunt-coupled QRXO
==================

``qrxo`` is the quadrature LO of the receiver. It holds two relaxation cores (``doc/rxo_core.rst``), the I core and the Q core, a capacitor bank on each core's timing nodes (``doc/cap_bank.rst``), four lag resistors and the diode of the bias mirror. The coupling devices of the I core take their gates from the Q outputs (QP, QN), and those of the Q core from the I outputs crossed (IN, IP), each through its own lag rppd. Both banks share one code, and every tail mirrors the diode that IBIAS feeds.

Sense of rotation
-----------------

Without a lag, the coupled cores have two steady modes (*Murqo architecture*, section Shunt coupling). In the intended one I leads Q by a quarter period, as the lock_sense row asks, and in the other Q leads I. With a short lag of 1 um (328 ohm), cores started settled in the wrong sense still stay there at tt on 18 to 22 um plates and at fast and fast_hot on 22 um (``specs/qrxo.lag.csv``).

Each core is pulled by the other's outputs through its coupling pair. Let θ be the phase of Q behind I, and β the phase delay of the coupling path at the oscillation frequency. To first order in the coupling strength K, the phases of the two cores then obey

.. math::

   \frac{d\theta}{dt} = 2 K \sin\beta \cos\theta

because the I core is pulled towards Q, and the Q core towards the inverted I. The quarter-period states θ = +90 and -90 degrees are the only equilibria. The first is stable where K sin β > 0 and the second where K sin β < 0, so a delay in the coupling path leaves exactly one sense stable. With no delay the first-order term vanishes, and the higher harmonics of the relaxation waveform decide, which is why both senses were stable. In this circuit the sign of K is such that a delay makes I leading Q the stable state, as every run below shows.

The lag is an rppd in series with each coupling gate. With the gate's capacitance of about 31.5 fF (22.5 um by 0.13 um at tt and 27 C, from the characterisation table), it forms a low-pass whose delay at 2.44 GHz is arctan(2π f R C): 20 degrees for the chosen 746 ohm.

How much lag each corner needs comes from ``specs/qrxo.lag.csv``, written by ``make lag-table``. At each corner and at six timing plates from 12 to 22 um, which hold the capacitances that the band plan uses at its chosen codes (14.5 to 21.7 um as plates of equal capacitance in the plan of commit b98a9e9), the two coupled schematic cores with the schematic qmixer as their load start settled in the wrong sense: the intended settled state with the Q core's nodes swapped, and the I core's positive output 10 mV lower. The table gives the lock time in 30 ns for lag lengths of 1 to 6 um at a width of 1 um. ``murqo size`` takes, in each row, the shortest length from which no longer one fails to lock (a length at which the cores die says nothing about the sense), and draws the lag at 1.27 times the resistance of the weakest row's length. The margin of 1.27 was the most that the band plan could hold with the 20 um coupling of an earlier sizing: at 1.5 times the cores ran too slowly for the plan to find a code in band at every condition. The lag that the sense needs falls steeply as the coupling widens (Coupling width, below), so the lag table is made again after every change of the coupling.

==============================  ===============================================
Figure                          Value
==============================  ===============================================
weakest row                     tt, 22 um plates: 2.0 um, 587 ohm, 16 degrees
chosen lag                      1 um by 2.615 um, 746 ohm at tt and 27 C
rows that need 1.5 um or more   tt at 18 to 22 um, fast and fast_hot at 22 um
==============================  ===============================================

The slow corner holds the intended sense from the wrong-sense start even at 1 um. The lag costs speed, so the plan draws smaller capacitors than it would without one. On 14 um plates at tt, 1.2 V and 27 C, the cores of an earlier sizing ran 17 % slower with a 3.885 um lag than without a lag (4.20 against 3.49 GHz), and the chosen cores run at 3.59 GHz (``specs/qrxo.band.csv``).

The sense margin study (``make study``, ``doc/results/sense_margin.csv``) runs 64 starts drawn with a fixed seed at each corner on the schematic qrxo at the band plan's code, for the chosen lag, the weakest row's threshold and a shorter one, with the lock bench's judgement over 12 ns. Each cell gives the starts that ended locked with I leading Q, and every other start ended with Q leading I:

=========  ================  ===============  ===============
Corner     2.615 um, 746 Ω   2.0 um, 587 Ω    1.0 um, 328 Ω
=========  ================  ===============  ===============
tt         64 of 64          64 of 64         64 of 64
slow       64 of 64          64 of 64         64 of 64
fast       64 of 64          64 of 64         52 of 64
fast_hot   64 of 64          64 of 64         64 of 64
=========  ================  ===============  ===============

The fast corner (ff, bcs, 1.32 V, -40 C) is where random starts first end in the wrong sense as the lag shrinks: 12 of 64 at 1 um, none at the weakest row's threshold or above. Its bcs rppd and cold temperature give the lowest resistance, and it runs on the largest codes. The lag's margin over the fast corner's edge for random starts is therefore more than 1.27 (746 ohm against an edge between 328 and 587 ohm). The schematic runs about 1.2 times faster than the extracted qrxo at the same code, so its delay in degrees is larger than in the extracted netlist by that ratio, and the extracted coupling wires add delay of their own.

Ports
-----

=====  ===============================================================================================================
Port   Function
=====  ===============================================================================================================
VDD    supply, 1.08 to 1.32 V
VSS    ground and substrate ring
IBIAS  reference current into the mirror's diode, 300 uA
IP     I output, drain of the I core's M1
IN     I output, drain of the I core's M2
QP     Q output, drain of the Q core's M1
QN     Q output, drain of the Q core's M2
B0     fine bit 0 of both banks; B0 to K1 are the bank's code, chosen at the supply and temperature of use (Band plan)
B1     fine bit 1
B2     fine bit 2
K0     band bit 0
K1     band bit 1
=====  ===============================================================================================================

The timing nodes ISP, ISN, QSP and QSN and the coupling gates IGP, IGN, QGP and QGN are labelled in the top cell, so that the extracted netlist keeps their names for the benches' ``.ic`` and probes.

Band plan
---------

``murqo size`` sets the fixed timing capacitor of the core and the plate sides of the bank with ``scipy.optimize.differential_evolution`` (seed 1, 40 generations). It predicts the frequency of every code at every one of the 27 conditions of the frequency row from three parts:

- ``specs/qrxo.band.csv``, the frequency of the two coupled schematic cores without banks, with their lag resistors, at fifteen timing capacitors (8 um to 44 um plates), with the schematic qmixer on the outputs as lo_mixer joins them, written by ``make band-table``. The plan refuses a table made for another core, lag or mixer (Load of the tables, below).
- the capacitance of each code by the bank's hand model at the condition's cap_cmim corner;
- ``specs/qrxo.calibration.csv``, the ratio of the extracted qrxo's period to the table's at each condition, written by ``murqo calibrate`` from the lo runs of a sign-off.

The code that puts the LO in band moves with the supply and the temperature, and nothing on the chip tracks them, so you choose the code at the supply and temperature of use and choose it again when either moves. A code chosen at 1.2 V and 27 C and held fails the frequency row at 1.08 V.

The plan scores a sizing by the least margin by which the slowest condition's fastest code lies above the band and the fastest condition's slowest code below it, and it stops before layout where a condition has no code within the band less a guard of 0.3 % at each edge, or where a step near the band (within 5 % of it) is not narrower than that guarded band. Codes whose capacitance lies where the schematic cores did not settle are not predicted there, and the bench never tries them.

==========================  ========================  ========================
Figure                      Plan with 60 fF           Plan with the mixer
==========================  ========================  ========================
core timing plates          2 x 12.7 um x 12.7 um     2 x 13.3 um x 13.3 um
fine and band plates        6.8 um and 16.6 um        7.1 um and 17.4 um
widest step near the band   2.709 % (limit 2.71 %)    2.606 % (limit 2.72 %)
margin above the band       0.86 %                    0.30 %
margin below the band       0.59 %                    0.45 %
calibration                 1.184 to 1.267            1.201 to 1.296
==========================  ========================  ========================

Load of the tables
~~~~~~~~~~~~~~~~~~

Up to commit 01ef818 the lag and band tables were made with 60 fF on each output standing in for the mixer's gates, and the benches ran the qrxo alone with the same bench capacitors. The mixer's real load raised the schematic frequency by about 5.6 % over that stand-in (*Design review of the plan*, the checks after finding 14; 3.164 against 2.996 GHz at tt, 1.2 V and 27 C on 17 um plates, in two runs of the tables' deck run outside the project's commands), more than the slowest code at the fastest condition can absorb. Since commit 55a1ba3 both tables are made with the schematic qmixer of ``murqo size`` on the four outputs, as lo_mixer joins them, with RF and the IF ports held at 0 V, a current source from VDD into ILO at the replica's sized current (23.6 uA since the mixer's ratio guard went to 2.0, ``doc/lo_mixer.rst``, Crossings), and each gate started at VLO plus the divided step of its output from the outputs' mean (``murqo.band.MixerLoad``; VLO and the divider from the mixer's hand model at each condition, the outputs' mean drop I0 R from the core's sizing). The tables' stamps hold the mixer's record, so a table made with the capacitors or with another mixer is refused. The 60 fF stays the hand model's output load in the core's own sizing and in its start-up margin, where it is the larger load, and the coupling table was not made again (below).

What moved, in the sizing of commit 55a1ba3, the calibration of commit 8d57974 and the mixer's guard of commit b98a9e9 (the plan with the mixer in the table above is that of b98a9e9):

- the lag table moved by a few per cent in its lock times, but its weakest row (tt on 22 um plates, 2.0 um, 587 ohm) and so the lag (2.615 um, 746 ohm) did not move;
- the band plan drew larger timing plates and bank units (table above); with the calibration from the first lo runs on lo_mixer its margin above the band is 0.30 %, and every condition of the sign-off run of commit b98a9e9 landed in band on its first run;
- the band plan's optimiser let a step 0.01 % wider than the guarded band through with the new table, because its penalty for a step over 0.99 of the guarded band was weighted 10; it is now weighted 1000, and the plan of commit 55a1ba3 keeps its widest step at 2.62 %;
- the hand start-up margin at fast_hot on the smallest code rose from 1.40 to 1.45 (556 fF), still under the target of 1.5;
- the core, its coupling width and the lag did not move, and of the mixer only the replica's current, by its own guard.

The coupling table's schematic rows (``make coupling-table``) were made with the 60 fF stand-in and were not made again: each width sizes its own lag and band plan and runs 40 mismatch samples at three corners, hours of this machine, and the coupling width is judged by the quadrature row on the extracted lo_mixer itself, which reads a bound of 1.37 degrees at fast against the budget's 2.21 (``doc/lo_mixer.rst``).

The larger bank units put the two banks 1 um apart across the axis, and the extracted qrxo then read 1.10 fF from ISN to QSN, which failed the iq_coupling row in the first sign-off with the mixer's load. The banks now keep at least the cores' gap between them (``src/murqo/qrxo_layout.py``), and the row reads 0.033 fF.

The extracted qrxo ran 10 to 14 % slower than the first plan predicted with a single guessed ratio of 1.10, and the error varied with supply and temperature. The calibration is therefore kept for each condition. It was made in five steps, each from the lo runs of a sign-off: of the first extracted qrxo (18.9 um timing plates, at a 5 ps step), of the second (14.9 um, at the 10 ps step that the bench uses), of the first qrxo with lag resistors (3.14 um lags on 12.5 um plates), of the first qrxo with the 22.5 um coupling (12.8 um plates), which ran 0.90 to 1.51 % slower than its plan predicted, and of the first qrxo with shielded coupling channels (commit 820688d), which ran 0.15 to 0.51 % faster, because its outputs carry less wiring capacitance. In the sign-off run of commit a8c1315 the measured frequency differs from the prediction at the code found by -0.12 to +0.19 %.

After extraction
----------------

This section and the two after it give the qrxo's own sign-off with bench capacitors on its outputs, the runs of commit a8c1315. Since commit 55a1ba3 the lo, lock, sense, quad and crosstalk benches run on the extracted lo_mixer with the mixer as the load, and ``doc/lo_mixer.rst`` gives their sign-off.

The lo bench (``murqo.lo``, a command bench of ``signoff run``) runs the extracted qrxo for 8 ns at a 10 ps step, with a 300 uA source into IBIAS, 60 fF bench capacitors on the outputs standing in for the mixer's gates, and both cores started in the intended sense. It first runs the code that the plan predicts nearest the band's centre, and where that run lies outside the band it moves along the code order by the corrected prediction, at most four runs in all. A dead, decaying or wrong-sense run prints ``f_ghz = 0``. It prints the frequency, the current (VDD with the reference), the least output swing of I and Q, the code's place and the plan's error.

In the sign-off run of commit a8c1315 in a clean clone on this machine (``.ci/run``, held to two cores), every condition landed in the band on its first run:

======  ======  =====  =====  ==========  =========  ============  =======  ==========
Corner  Supply  Temp   Place  Code (K,B)  Frequency  Output swing  Current  Plan error
======  ======  =====  =====  ==========  =========  ============  =======  ==========
tt      1.08 V  -40 C  11     1, 3        2.436 GHz  908 mV        8.34 mA  +0.01 %
tt      1.08 V  27 C   11     1, 3        2.453 GHz  876 mV        8.39 mA  +0.01 %
tt      1.08 V  125 C  11     1, 3        2.450 GHz  715 mV        8.33 mA  +0.00 %
tt      1.2 V   -40 C  12     1, 4        2.450 GHz  992 mV        8.98 mA  -0.00 %
tt      1.2 V   27 C   13     1, 5        2.440 GHz  983 mV        9.07 mA  -0.00 %
tt      1.2 V   125 C  13     1, 5        2.445 GHz  886 mV        9.08 mA  -0.00 %
tt      1.32 V  -40 C  13     1, 5        2.432 GHz  1046 mV       9.37 mA  -0.01 %
tt      1.32 V  27 C   13     1, 5        2.457 GHz  1030 mV       9.46 mA  +0.19 %
tt      1.32 V  125 C  14     2, 0        2.433 GHz  960 mV        9.52 mA  -0.00 %
slow    1.08 V  -40 C  1      0, 1        2.434 GHz  866 mV        7.65 mA  -0.02 %
slow    1.08 V  27 C   1      0, 1        2.445 GHz  823 mV        7.68 mA  -0.02 %
slow    1.08 V  125 C  1      0, 1        2.442 GHz  606 mV        7.61 mA  -0.03 %
slow    1.2 V   -40 C  3      0, 3        2.448 GHz  1014 mV       8.58 mA  -0.01 %
slow    1.2 V   27 C   3      0, 3        2.456 GHz  995 mV        8.63 mA  -0.01 %
slow    1.2 V   125 C  3      0, 3        2.444 GHz  895 mV        8.58 mA  -0.01 %
slow    1.32 V  -40 C  4      0, 4        2.431 GHz  1083 mV       9.07 mA  -0.01 %
slow    1.32 V  27 C   4      0, 4        2.445 GHz  1073 mV       9.15 mA  -0.01 %
slow    1.32 V  125 C  4      0, 4        2.445 GHz  1009 mV       9.18 mA  -0.01 %
fast    1.08 V  -40 C  25     2, 7        2.453 GHz  906 mV        8.88 mA  +0.18 %
fast    1.08 V  27 C   27     3, 3        2.428 GHz  888 mV        8.96 mA  -0.00 %
fast    1.08 V  125 C  27     3, 3        2.433 GHz  753 mV        8.92 mA  -0.00 %
fast    1.2 V   -40 C  26     3, 2        2.446 GHz  961 mV        9.33 mA  -0.01 %
fast    1.2 V   27 C   28     3, 4        2.430 GHz  949 mV        9.42 mA  -0.01 %
fast    1.2 V   125 C  28     3, 4        2.446 GHz  845 mV        9.47 mA  -0.12 %
fast    1.32 V  -40 C  27     3, 3        2.433 GHz  1006 mV       9.69 mA  -0.01 %
fast    1.32 V  27 C   28     3, 4        2.440 GHz  988 mV        9.77 mA  -0.01 %
fast    1.32 V  125 C  29     3, 5        2.439 GHz  901 mV        9.82 mA  -0.01 %
======  ======  =====  =====  ==========  =========  ============  =======  ==========

The frequency row (2.40 to 2.48 GHz) is met at all 27 conditions, from 2.428 to 2.457 GHz, and the core_current row (12 mA at most, at tt, 1.2 V and 27 C) with 9.07 mA. The least output swing, 606 mV, is at slow, 1.08 V and 125 C. It is no figure of the specification yet: the mixer_swing row is measured at the mixer's gates once the mixer is drawn.

The fast corner at its smallest codes lies outside the band plan's table, because the schematic cores die there (plates of 13 um and less at ff and bcs at 125 C). The plan does not predict those codes, and the bench never runs them.

Lock
----

The lock bench (``murqo.lock``) runs the extracted qrxo for 12 ns at the code that the band plan predicts nearest the band's centre for the corner, with the lo bench's sources, step and loads, from one of eight starts. The starts are ``.ic`` values on the four outputs and the four labelled timing nodes, drawn once with a fixed seed by ``benches/lock_starts.py`` into ``benches/lock_starts.csv``. Every start has at least 50 mV of differential on each core's outputs and timing nodes, because an exactly balanced start is a metastable point that a simulation never leaves. Start 1 puts the Q core in the I core's state (in phase), the start from which the architecture saw the wrong sense.

The phase of Q behind I is read at every rising and falling zero crossing of the I output, against the next crossing of Q in the same direction (``murqo.measure.phase_track``). The lock time is the time after which it stays within 3 degrees of 90 to the end of the run. The last four cycles must lie in that window, and both outputs must keep crossing with at least 100 mV of swing, or the run has not locked. Such a run prints ``lock_ns = 1000`` and ``i_leads_q = 0``, so a run shorter than the 60 ns limit can only be stricter than the row. The bench also prints the frequency it ran at and the code's place.

The wrong-sense row is the project's own. The sense bench, the same module with ``--wrong-sense``, starts the qrxo settled with Q leading I (the intended settled state with the Q core's nodes swapped, and IP 10 mV lower as a small asymmetry) at every corner, and the row asks that it lock with I leading Q within the lock time limit of 60 ns.

In the same sign-off run, every start locked with I leading Q at every corner:

========  ==================  ================  ===========  ============  ===========
Corner    Frequency           Lock, 8 starts    Wrong sense  Final phase   Code place
========  ==================  ================  ===========  ============  ===========
tt        2.440 GHz           0.84 to 1.62 ns   1.59 ns      89.7 to 89.8  13
slow      2.441 GHz           1.07 to 2.49 ns   1.83 ns      89.7 to 89.8  1
fast      2.432 GHz           0.83 to 1.78 ns   1.19 ns      89.7 to 89.8  27
fast_hot  2.433 GHz           1.15 to 2.10 ns   1.81 ns      89.7 to 89.8  27
========  ==================  ================  ===========  ============  ===========

The lock_time row (60 ns at most) and the lock_sense row are met at all four corners for each of the eight starts, and the wrong-sense row at all four corners. The final phase, the mean over the last four cycles, sits 0.2 to 0.3 degrees under 90 in every run, with no mismatch in the netlist. In the layout of commit bccb2a9 it sat 0.9 to 1.3 degrees under 90, and the quadrature row (I-to-Q coupling, below) gives the cause.

Quadrature
----------

The quadrature error is the phase of Q behind I minus 90 degrees. Mismatch between the I and Q sections sets it, through two paths. A difference between the two cores' free-running frequencies is pulled in by the coupling, and leaves a phase error that grows as the coupling weakens. An offset in the coupling path itself, such as a lag resistor or a coupling device's threshold, shifts the phase directly.

Mismatch budget
~~~~~~~~~~~~~~~

In each core the load resistors and the timing capacitance set the frequency, the pair's and the coupling devices' thresholds set when the outputs switch, and the tails' threshold sets the current. The kit's mismatch figures for the sized devices are:

====================  ==================  ===========================================
Devices               Size                Sigma of one device
====================  ==================  ===========================================
loads (rppd)          4 um x 1.73 um      0.53 % of R, from 1.40 % at 1 um2
lags (rppd)           1 um x 2.615 um     1.03 % of R, from 1.66 % at 1 um2
timing halves (cmim)  12.7 um x 12.7 um   0.08 % of C, from 1 % at 1 um2
switches              80 um / 0.13 um     1.2 mV of threshold, from 3.9 mV at 1 um2
coupling devices      22.5 um / 0.13 um   2.3 mV of threshold
tails                 80 um / 0.5 um      0.6 mV of threshold
====================  ==================  ===========================================

How the kit's rppd mismatch scales with size was not known, so ``murqo mismatch`` (part of ``make study``) runs 40 seeds of two rppd at each of three sizes at typ and 27 C (``doc/results/rppd_mismatch.csv``). The load at 4 um by 1.68 um has a sigma of 0.539 %, and one of twice its width and length 0.273 %, so the sigma times the square root of the area is 1.40 % um at both, and it scales with the area as the threshold does. The narrow lag gives 1.66 % um, because its width error counts for more.

``murqo budget`` (part of ``make study``) runs the quad bench's two starts on the schematic qrxo at tt, 1.2 V and 27 C with the mismatch of one device class at a time and of all of them, over 40 seeds each (``doc/results/quadrature_budget.csv``):

==================  =====================
Mismatch            Sigma of the error
==================  =====================
all devices         0.49 degrees
transistors only    0.50 degrees
resistors only      0.16 degrees
capacitors only     0.01 degrees
==================  =====================

The transistors dominate. The three classes add in quadrature to 0.52 degrees, against 0.49 for all of them together, which agrees within the sampling error of 40 samples (about 11 %). The frequency path is small at the chosen coupling: ``specs/qrxo.coupling.csv`` gives -0.05 degrees for a 1 % difference of the Q core's loads at 22.5 um, so the loads' 0.53 % difference between the cores contributes about 0.03 degrees. The strong coupling pulls in a frequency difference, and the direct offsets of the transistors are what remain. The loads' frequency term is only a fifth of the resistors' 0.16 degrees. The rest was not split further, and the lags, whose mismatch shifts the phase in the coupling path directly, are its likely source. The capacitors do not matter at these sizes.

Quad bench
~~~~~~~~~~

The quad bench (``murqo.quad``) runs each mismatch sample twice on the extracted qrxo, at the code that the band plan gives for the corner, for 6.5 ns each at a 20 ps step, from two starts built from a settled schematic run at tt (``benches/quad_starts.py`` writes ``benches/quad_starts.csv``): both cores at one moment, with the Q core's nodes taken 20 degrees of a period later and earlier, so that Q starts 110 and 70 degrees behind I. Both runs approach 90 + e along the same decay, so the mean of their final errors (the mean phase over the last four cycles of each) is e (1 - r), where r is the ratio of the final to the starting difference of the two. The bench prints the mean error over (1 - r), and prints 1000 degrees where ``|r|`` exceeds 0.3 or where an output is dead or decaying, so that such a sample fails the row.

``signoff run`` judges the row over 40 samples with fixed seeds at each corner. In the sign-off run of commit a8c1315:

======  ============  ==========  =================  ========
Corner  Mean error    Sigma       Mean +- 3 sigma    Worst r
======  ============  ==========  =================  ========
tt      -0.17 deg     0.46 deg    -1.55 to +1.21     0.0011
slow    -0.23 deg     0.43 deg    -1.53 to +1.06     0.0007
fast    -0.16 deg     0.50 deg    -1.67 to +1.35     0.0010
======  ============  ==========  =================  ========

The quadrature row (3 degrees at 3 sigma) is met at all three corners, the closest at fast with -1.67 degrees. In the sign-off of commit bccb2a9, before the coupling wires were shielded, the means were -0.92, -1.18 and -0.81 degrees and the closest bound -2.63 degrees at slow. The mean now lies within the project's goal of 0.3 degrees at every corner. The sigma agrees with the schematic budget's within the sampling error of 40 samples.

The two starts settle within the first cycle, so the run length is set by the final phase's slow drift and by the cycles that the bench's measurement needs. ``make quad-length`` runs the two starts for 8 ns at tt over 40 seeds and reads every sample again cut at shorter lengths (``doc/budget.rst``, Quad run length). At 5 ns the reading lies within 0.019 degrees of the 8 ns one, and the bench's own 6.5 ns at its 20 ps step within 0.014 degrees, but 5 ns holds too few cycles of the coupling_tenth fault's slower cores for the bench to read them. The runs are therefore 6.5 ns long. The 20 ps step, twice the lo bench's, moves the frequency but hardly the phase between the two cores, which take the same steps.

I-to-Q coupling
~~~~~~~~~~~~~~~

Capacitance between an I net and a Q net couples the two cores without the lag's delay, so it moves the settled phase. Its net effect is (IP-QP + IN-QN) - (IP-QN + IN-QP), because a pair of the same sign pulls Q towards I and a pair of opposite signs pushes it away. A coupling gate counts with the phase that drives it through its lag: IGP and IGN as QP and QN, QGP and QGN as IN and IP. The command bench ``crosstalk`` (``murqo.crosstalk``) sums this over the output, timing and coupling-gate nets of the extracted netlist that ``signoff run`` gives it, and prints ``iq_ff`` for the project's iq_coupling row (-0.5 to 0.5 fF). With ``--mixer`` it adds the mixer's gate nets GIP, GIN, GQP and GQN, for lo_mixer.

``murqo crosstalk`` (part of ``make study``) lists the capacitance between every I net and every Q net of an extracted qrxo, and runs the quad bench's two starts without mismatch at tt, slow and fast on the netlist as extracted and on a copy in which every such capacitor is split into one from each of its nets to ground. Each net keeps its load, and only the coupling goes. You can run it on another layout with ``--netlist`` and ``--name``. The layout of commit bccb2a9 (extracted with ``signoff extract signoff/qrxo.toml qrxo`` from a checkout of that commit) held 5.13 fF of net coupling, 16.6 fF in all (``doc/results/crosstalk_bccb2a9_pairs.csv``). Most of it lay between the coupling tracks, which ran side by side at a 3.28 um pitch in the order IP, IN, QN, QP: IN and QN were neighbours over 41 um (4.51 fF), and IP's Metal5 return to its lag ran under QP's track (2.07 fF). The rest came from the ends of the runs over the other core's timing plates and from the gate-drain capacitance inside each core, and nearly cancelled.

The layout change (Layout, below) put the I and Q wires in channels of their own with a VSS track between them:

======  =========================  =========================  =========================  =========================
Corner  bccb2a9, as extracted      bccb2a9, I-Q to ground     0c8eee4, as extracted      0c8eee4, I-Q to ground
======  =========================  =========================  =========================  =========================
tt      -1.03 deg                  -0.23 deg                  -0.25 deg                  -0.23 deg
slow    -1.27 deg                  -0.23 deg                  -0.32 deg                  -0.30 deg
fast    -0.94 deg                  -0.24 deg                  -0.24 deg                  -0.23 deg
======  =========================  =========================  =========================  =========================

Each figure is the quad bench's corrected reading of two 6.5 ns runs without mismatch at the corner's code (``doc/results/crosstalk_bccb2a9_quad.csv`` with that commit's band plan, and ``crosstalk_quad.csv`` on the netlist of the sign-off of commit 0c8eee4). On the old layout the I-to-Q capacitance accounted for 0.7 to 1.0 degrees. On the new one the crosstalk bench reads 0.044 fF (7.39 fF in all), the signed sum of the study's table to within its rounding (``tests/test_crosstalk.py`` sums it again). Moving what is left to ground changes the reading by at most 0.014 degrees. The largest pairs between wires now are IN-QN, IN-QP and IP-QN (0.57, 0.33 and 0.25 fF), mostly where the Q wires pass under the I channel, and they nearly cancel. Then come IN-QSP and IN-QSN (0.53 and 0.50 fF, from IN's run over the Q core, which cancel), and the gate-drain capacitance inside each core (IP-IGP 0.83 fF, IN-IGN 0.80 fF, QGN-QN and QGP-QP 0.78 fF each), which the two cores cancel between them.

About -0.25 degrees (-0.32 at slow) remains without mismatch, in the old layout and the new, and it does not come from I-to-Q capacitance. Nor does it come from the outputs' wiring capacitance, which differs between the nets (36.8, 41.3, 42.9 and 39.9 fF on IP, IN, QP and QN in the extraction of commit 820688d): a run of the quad bench's two starts at tt, 1.2 V and 27 C on that netlist with 6.12 fF added from IP and 1.41 fF from QN to ground, which evens them out, read -0.32 degrees against -0.25 as extracted (run outside the project's commands). Its cause was not found. It leaves the quadrature row's mean within the goal of 0.3 degrees at every corner, and at 0.32 degrees without mismatch at slow.

Coupling width
~~~~~~~~~~~~~~

``murqo size`` sets the width of the coupling devices with ``scipy.optimize.differential_evolution`` (seed 1) over widths in 0.5 um steps, once the switch and the mirror are chosen at a first coupling of a quarter of the switch. A wider coupling takes more of the pair's current and puts more capacitance on the outputs, so it lowers the hand start-up margin at fast_hot and raises the headroom miss. The optimiser takes the width of the best start-up margin whose predicted quadrature bound stays within the row's 3 degrees. At every width the load is sized again for the swing target at the coupling's share of the pair's width, and the lag and the band plan follow as described above.

The prediction comes from ``specs/qrxo.coupling.csv``, written by ``make coupling-table``. For each coupling width from 2 to 40 um the table sizes the qrxo as ``murqo size`` would, with a lag table, lag, band table and plan of its own, and runs it on the schematic at the plan's codes. It gives the lag, the error that a 1 % higher resistance of the Q core's loads adds at tt, 1.2 V and 27 C (the skew reading), and the mean and sigma of the error at tt, slow and fast over the 40 mismatch seeds with the quad bench's two starts. Three extracted netlists give the layout's own error: the sign-off's qrxo, the coupling_tenth fault's and the one that ``make coupling-half`` draws with half the coupling, each without mismatch at the three corners and with the load skew at tt. The layout's error is fitted at each corner as a fixed offset plus a share of the skew reading, by least squares over the three extracted rows. The fit is within 0.05 degrees of each row. With the extracted rows of the shielded layout (the sign-off of commit 820688d), the offset at tt is -0.20 degrees and the share +0.16, so the layout acts as a direct phase offset of a fifth of a degree plus a Q core 0.16 % slower than the I core. At slow they are -0.33 and +0.42, and at fast -0.21 and +0.16. Before the shield (the sign-off of commit bccb2a9) they were -1.02 and -0.66 at tt, -1.34 and -1.35 at slow, and -0.95 and -0.41 at fast.

The bound at a corner is the magnitude of the schematic mean plus the layout's error, plus 3 times 1.26 times the sigma. The guard of 1.26 covers the sampling error of two 40-sample sigmas, the table's and the sign-off's, at about 95 % on one side (1 + 1.645 x 1.414 / 8.83). Between the table's widths the figures are interpolated in the logarithm of the width.

=======  ========  ===========  ============  =======================  ===================
Width    Lag       Plan margin  Skew reading  Sigma, tt / slow / fast  Bound, worst corner
=======  ========  ===========  ============  =======================  ===================
15 um    none      none         none          none                     none
17.5 um  none      none         none          none                     none
20 um    3.885 um  -0.37 %      +0.10 deg     0.49 / 0.44 / 0.54       not live
22.5 um  2.615 um  +0.82 %      -0.05 deg     0.49 / 0.44 / 0.54       2.21 deg at fast
25 um    1.345 um  +0.66 %      -0.22 deg     0.52 / 0.46 / 0.57       2.34 deg at fast
30 um    1.345 um  +0.16 %      -0.30 deg     0.49 / 0.43 / 0.53       2.20 deg at fast
40 um    none      none         none          none                     none
=======  ========  ===========  ============  =======================  ===================

Under 20 um no lag of up to 6 um (the lag table's longest) holds the sense from the wrong-sense start at every corner, and the narrower the coupling the more rows fail. At 17.5 um the lag would be 7.7 um. At 40 um even the 6 um lag leaves the wrong sense standing at fast and slow on 12 um plates and at fast_hot on 14 um plates. The sense of rotation therefore bounds the width on both sides. A width also counts as live only where its own plan reaches past both ends of the band, as the band plan's test asks of the sized plan (``tests/test_band.py``), so 20 um, whose plan falls 0.37 % short, is not, and the live span of the table is 22.5 to 30 um.

Within that span the sigma stays between 0.43 and 0.57 degrees. The wider coupling pulls harder, but the lag that the sense needs shrinks as it widens (from 25 degrees of delay at 20 um to 20 degrees at 22.5 um), and at 25 um it reaches the table's shortest length of 1 um. The quadrature's restoring force goes as the coupling times the sine of the lag's delay, so the two changes roughly cancel. The skew reading changes sign near 22 um, and the coupling-width study below shows that where it crosses zero depends on the lag. Before the shield, the layout's own error was what fell with the width, and it set the bound.

The optimiser chose 22.5 um in six fingers of 3.75 um, the narrowest live step. Its bound is 2.21 degrees at fast, well within the row, and the hand start-up margin on the core's own timing capacitor is 1.14 there. The loads' mismatch adds 0.03 degrees and the timing capacitor's 0.004 degrees at this width (the skew reading times the difference between the cores, from the kit's mismatch), far under a fifth of the sigma, so neither binds, and their sizes stay as the swing and the band plan set them.

With the layout's error of about a degree, 22.5 um was also the narrowest step whose bound held (22.0 um predicted 3.0004 degrees at slow). The shield moved that error, so the part of the sizing chain that reads it was run again: ``make coupling-extracted`` keeps the table's schematic rows and runs its three extracted rows again, on the sign-off of commit 820688d, the coupling_tenth fault of that run and ``make coupling-half``. Every width from 20 to 30 um then met the bound, and the optimiser, whose cost holds the hand start-up margin on the core's own timing capacitor, took 21.0 um (1.147 against 1.142 at 22.5 um). At 21 um the sense needs a 3.885 um lag (the lag table made again for that core asks 845 ohm at tt on 22 um plates), which slows the cores. The plan then drew 12.2 um timing plates, reached only to 0.16 % under the band's top and 0.51 % over its bottom at its worst conditions, and lowered the start-up margin on the smallest code from 1.40 to 1.34. The band plan's test of the sized plan failed, and the table's own plan margin at 20 um had warned of it. With the live span narrowed to the widths whose plan reaches past the band, ``murqo size`` takes 22.5 um again, and the lag and band tables of that core stand.

So the extraction moved the layout's fitted offset and share, the bound (from 2.95 degrees at slow to 2.21 at fast), and, through a calibration from the lo runs of that sign-off, the bank's plates (6.7 and 16.4 um to 6.8 and 16.6 um) and the plan's margins beyond the band (0.51 and 0.33 % to 0.86 and 0.59 %). It did not move the coupling width, the lag (2.615 um), the timing plates (12.7 um) or any device of the core. In the sign-off of commit a8c1315 the quadrature row reads -0.17, -0.23 and -0.16 degrees of mean error at tt, slow and fast against the table's -0.17, -0.37 and -0.16, and sigmas of 0.46, 0.43 and 0.50 degrees against 0.49, 0.44 and 0.54.

Coupling-width study
~~~~~~~~~~~~~~~~~~~~

``murqo coupling`` (part of ``make study``) sweeps the width of the coupling devices of both cores on the schematic qrxo at tt, 1.2 V and 27 C at the plan's code, from a tenth to four times the chosen 22.5 um, with the Q core's loads 1 % higher in resistance (``doc/results/coupling_sweep.csv`` and ``coupling_sweep.svg``). Unlike the coupling table, the sweep keeps the lag, the timing capacitor and the bank of the chosen design, so that only the coupling changes. *Quadrature Generation Techniques in CMOS Relaxation Oscillators*, Section III.A, puts its 1 % on the primary active devices. Murqo puts it on the loads, because they set the frequency most directly, so the skew is a known frequency difference. Each point is the quad bench's corrected reading of 40 ns runs, less the same without the skew:

=========  ===============  =============
Coupling   Error from skew  Frequency
=========  ===============  =============
2.25 um    +5.26 deg        2.122 GHz
4.5 um     +1.98 deg        2.269 GHz
7.86 um    +0.79 deg        2.460 GHz
11.25 um   +0.37 deg        2.612 GHz
16.86 um   +0.09 deg        2.795 GHz
22.5 um    -0.03 deg        2.917 GHz
33.75 um   -0.16 deg        3.060 GHz
45 um      -0.22 deg        3.144 GHz
67.5 um    -0.25 deg        3.150 GHz
90 um      dead
=========  ===============  =============

The error falls steeply as the coupling grows, about as the width to the power -1.5 below half the chosen width, and then flattens, as in the paper. Unlike the paper's, it crosses zero between 0.75 and 1 times the chosen width and settles at about -0.25 degrees rather than at zero. With the longer lag of the 20 um sizing (3.885 um) the crossing lay near 1.3 times that width and the floor at -0.14 degrees, so the floor depends on the lag. Its mechanism was not studied. At four times the width the coupling devices take so much of the tail current that the cores do not start. The frequency rises with the coupling, so the plan's code is not the one that would put every point in band.

Three points were repeated on extracted netlists of the shielded layout, each with and without the skew on the Q core's two extracted loads: the qrxo of the sign-off run of commit 0c8eee4 (22.5 um), the coupling_tenth fault's (2.25 um), and the qrxo of ``make coupling-half`` (11.25 um, drawn and extracted in ``build/coupling_half`` with ``signoff run --only pex``):

=========  ================  ==================  =====================
Coupling   Without the skew  Error from skew     Schematic, from skew
=========  ================  ==================  =====================
2.25 um    +0.50 deg         +5.27 deg           +5.26 deg
11.25 um   -0.14 deg         +0.42 deg           +0.37 deg
22.5 um    -0.22 deg         -0.05 deg           -0.03 deg
=========  ================  ==================  =====================

The error that the skew adds on the extracted netlist follows the schematic's within 0.06 degrees, so the trend holds after extraction. The error without the skew is the layout's own. Before the shield it grew as the coupling weakened (-1.00, -1.34 and -4.71 degrees at the three widths in the layout of commit bccb2a9), and now it stays within half a degree. The coupling table's extracted rows came from the three netlists of the sign-off of commit 820688d, before the last calibration, and differ from these by up to 0.17 degrees without the skew and 0.03 degrees from it.

The fault ``tests/faults/coupling_tenth.patch`` cuts the coupling devices of both cores to a tenth (2.25 um), as netlisted and drawn, after sizing. ``signoff run`` reruns the quadrature row on the extracted faulty qrxo. In the sign-off run of commit a8c1315 the error spreads to a sigma of 3.2, 5.7 and 2.8 degrees at tt, slow and fast (means of -0.07, +1.14 and -0.04 degrees, where the layout of commit bccb2a9 gave -5.3, -9.4 and -3.8), and the row fails, so the fault is caught. Its r stays under 0.06, so the catch is by the error itself, not by an unsettled reading. The faulty cores run at 1.75 to 1.84 GHz, and the quad bench's 6.5 ns holds the 11 rising crossings that its measurement needs there (``doc/budget.rst``, Quad run length).

Halved tails
------------

The fault ``tests/faults/tail_half.patch`` halves the width of both cores' tails in every view written from the sizes, after sizing, and leaves the diode as sized. ``signoff run`` reruns the frequency row on the extracted halved qrxo. In the sign-off run of commit a8c1315, at 23 of the 27 conditions the first code tried is dead or decaying (the swing falls under the 100 mV floor or keeps shrinking, or fewer than eleven periods appear in 8 ns), so the bench prints ``f_ghz = 0``, and at tt, 1.2 V and -40 C the second code tried is. Only at the slow corner and -40 C, at all three supplies, does the halved qrxo still oscillate, and there the search finds a code in band on its second run. The row fails, so the fault is caught by dead oscillators, not by a shift of frequency.

Crossings
---------

``python3 -m murqo.cli crossings`` runs the lo bench's search, with up to eight runs, on the extracted qrxo of a sign-off at the conditions that the specification's ranges allow but its corners do not hold: ss transistors with bcs passives and ff transistors with wcs passives, each at the frequency row's three supplies and three temperatures. It writes ``doc/results/crossings.csv``. On the extracted qrxo of the sign-off run of commit 0c8eee4, every one of the 18 conditions found a code in the band (2.401 to 2.465 GHz), in two runs at 13 of them and three at five, because the plan holds no prediction for these corners and the bench starts from the mean of its predictions. The least output swing there is 608 mV, at ss with bcs passives, 1.08 V and 125 C, and the current lies between 8.02 and 9.69 mA. The ss transistors with bcs passives need the largest codes (places 20 to 27), close to the fast corner's. The lock and quad benches were not run at these conditions.

Start-up
--------

The hand start-up margin at fast_hot on the smallest code (556 fF between the timing nodes at bcs in the plan of commit b98a9e9, with the 60 fF mixer load and the other core's coupling gate on each drain) is 1.45, against the design target of 1.5 (1.40 on 513 fF before the plates were sized with the mixer's load). This is a known miss. The lag slows the cores, so the plan draws a smaller timing capacitor than without it (2 x 12.7 um against 14.9 um before the lag, when the margin was 1.54), and the smallest code falls under the capacitance at which the hand margin reaches 1.5 (about 600 fF at bcs). The schematic cores with their lag die at fast_hot on 13 um plates and less (``specs/qrxo.band.csv``), so the plan does not predict those codes there and the bench never runs them. Every code that the benches chose started, at all 27 conditions and at the four lock corners. The hand model is of one core and does not hold the coupling or the lag.

Layout
------

The Q core is the mirror image of the I core about the vertical axis, with a 9.2 um gap between them. The middle 4 um of the gap holds the diode and the IBIAS and VDD risers, and each side holds an inner lag resistor. A bank sits below each core, also mirrored, and its SP and SN pins join the core's timing nodes through 2 um Metal3 jogs.

Each coupling path runs from its output on Metal5 down to a TopMetal1 track, across, and on Metal5 to the lower head of its lag rppd, and from the upper head 6.9 um of Metal5 to the coupling gate's pad. The tracks lie in five slots at a 3.28 um pitch above the cores' timing plates. The I wires run in the upper two and the Q wires in the lower two, and the middle slot holds a VSS track across the whole cell, tied to the guard ring at both ends, so that no I wire runs beside a Q wire. Where a Q wire must pass the I channel (QP and QN on their way down from their taps, and QN on its way up to IGN) it crosses on Metal5 under both I tracks, so that its coupling to IP and to IN cancels. QP's track passes over the I core's timing plate on its way to IGP, and a second VSS track on the lowest slot, from the left edge to short of QN's track, keeps it off that plate, as QN's track keeps it off the Q core's plate on the right. QP and IN reach the outer lag resistors and set the TopMetal1 length of 54.94 um, and each trades the last few micrometres of its run for Metal5. IP and QN reach the inner resistors, so each takes a TopMetal1 hairpin over its own core, and the two I wires take two loops of Metal5 beside their taps, because the Q wires' way down past the I channel is longer. Every path then holds 32.895 um of Metal5 and 54.94 um of TopMetal1 before the resistor (``murqo views`` prints both for each wire). The four rppd stand upright beside their cores, at one height and in one orientation, in mirror pairs about the cell's axis, and the gate nets IGP, IGN, QGP and QGN are labelled in the top cell. The tracks do not pass over the leads after the resistors, which keeps the gate nodes' extracted wiring capacitance within 0.08 fF of each other (3.52 to 3.60 fF in the sign-off of commit a8c1315). A longer lag would put the inner resistors' lower heads inside the upper I slot; the layout then still draws, and QN's way up to IGN crosses IP's track only in part. The bits of both banks join at the bottom edge, and a closed ptap ring tied to VSS surrounds the whole cell, with every subcell's ring strapped to it.

The cell is 109.6 um by 192.62 um, 21,129 um2 by the signoff figure, and it passes DRC, LVS (with the cores and banks flattened against ``cells/qrxo.spice``), extraction and the LEF check in ``signoff run``.
