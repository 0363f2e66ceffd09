Shunt-coupled QRXO
==================

``qrxo`` is the quadrature LO of the receiver. It holds two relaxation cores (``doc/rxo_core.rst``), the I core and the Q core, a capacitor bank on each core's timing nodes (``doc/cap_bank.rst``), four lag resistors and the diode of the bias mirror. The coupling devices of the I core take their gates from the Q outputs (QP, QN), and those of the Q core from the I outputs crossed (IN, IP), each through its own lag rppd. Both banks share one code, and every tail mirrors the diode that IBIAS feeds.

Sense of rotation
-----------------

Without a lag, the coupled cores have two steady modes (*Murqo architecture*, section Shunt coupling). In the intended one I leads Q by a quarter period, as the lock_sense row asks, and in the other Q leads I. With a short lag of 1 um (328 ohm), cores started settled in the wrong sense still stay there at tt and fast on 18 to 22 um plates and at fast_hot on 22 um (``specs/qrxo.lag.csv``).

Each core is pulled by the other's outputs through its coupling pair. Let θ be the phase of Q behind I, and β the phase delay of the coupling path at the oscillation frequency. To first order in the coupling strength K, the phases of the two cores then obey

.. math::

   \frac{d\theta}{dt} = 2 K \sin\beta \cos\theta

because the I core is pulled towards Q, and the Q core towards the inverted I. The quarter-period states θ = +90 and -90 degrees are the only equilibria. The first is stable where K sin β > 0 and the second where K sin β < 0, so a delay in the coupling path leaves exactly one sense stable. With no delay the first-order term vanishes, and the higher harmonics of the relaxation waveform decide, which is why both senses were stable. In this circuit the sign of K is such that a delay makes I leading Q the stable state, as every run below shows.

The lag is an rppd in series with each coupling gate. With the gate's capacitance of about 28 fF (20 um by 0.13 um at tt and 27 C, from the characterisation table), it forms a low-pass whose delay at 2.44 GHz is arctan(2π f R C): 25 degrees for the chosen 1074 ohm.

How much lag each corner needs comes from ``specs/qrxo.lag.csv``, written by ``make lag-table``. At each corner and at six timing plates from 12 to 22 um, which hold the capacitances that the band plan uses at its chosen codes (about 14 um at slow, 17.5 um at tt and 20 to 21 um at fast, as plates of equal capacitance), the two coupled schematic cores with 60 fF on each output start settled in the wrong sense: the intended settled state with the Q core's nodes swapped, and the I core's positive output 10 mV lower. The table gives the lock time in 30 ns for lag lengths of 1 to 6 um at a width of 1 um. ``murqo size`` takes, in each row, the shortest length from which no longer one fails to lock (a length at which the cores die says nothing about the sense), and draws the lag at 1.27 times the resistance of the weakest row's length. The margin is the most that the band plan can hold with this core: at 1.5 times (4.64 um) the cores run too slowly for the plan to find a code in band at every condition, and ``murqo size`` stops.

==============================  ===============================================
Figure                          Value
==============================  ===============================================
weakest row                     tt, 22 um plates: 3.0 um, 845 ohm, 20 degrees
chosen lag                      1 um by 3.885 um, 1074 ohm at tt and 27 C
rows that need 2 um or more     tt at 18 to 22 um, fast at 22 um
==============================  ===============================================

The slow corner holds the intended sense from the wrong-sense start even at 1 um. The lag costs speed: on the same plates the cores run about 17 % slower (4.20 GHz without a lag against 3.49 GHz with it at tt, 1.2 V and 27 C on 14 um plates, ``specs/qrxo.band.csv`` before and after), so the plan draws smaller capacitors than before.

The sense margin study (``make study``, ``doc/results/sense_margin.csv``) runs 64 starts drawn with a fixed seed at each corner on the schematic qrxo at the band plan's code, for the chosen lag and three shorter ones, with the lock bench's judgement over 12 ns. Each cell gives the starts that ended locked with I leading Q, and every other start ended with Q leading I:

=========  ================  ===============  ===============  ===============
Corner     3.885 um, 1074 Ω  3.0 um, 845 Ω    2.0 um, 587 Ω    1.0 um, 328 Ω
=========  ================  ===============  ===============  ===============
tt         64 of 64          64 of 64         64 of 64         63 of 64
slow       64 of 64          64 of 64         64 of 64         64 of 64
fast       64 of 64          64 of 64         58 of 64         50 of 64
fast_hot   64 of 64          64 of 64         64 of 64         64 of 64
=========  ================  ===============  ===============  ===============

The fast corner (ff, bcs, 1.32 V, -40 C) is where random starts first end in the wrong sense as the lag shrinks: 6 of 64 at about half the chosen lag and 14 at a quarter, none at the weakest row's threshold or above. Its bcs rppd and cold temperature give the lowest resistance, and it runs on the largest codes. The single wrong-sense start of the lag table is milder than random starts there: at 2 um it locked at fast on every plate. The lag's margin over the fast corner's edge for random starts is therefore between 1.27 and 1.83 (1074 ohm against an edge between 587 and 845 ohm). The schematic runs about 1.2 times faster than the extracted qrxo at the same code, so its delay in degrees is larger than in the extracted netlist by that ratio, and the extracted coupling wires add delay of their own.

Ports
-----

=====  ============================================================
Port   Function
=====  ============================================================
VDD    supply, 1.08 to 1.32 V
VSS    ground and substrate ring
IBIAS  reference current into the mirror's diode, 300 uA
IP     I output, drain of the I core's M1
IN     I output, drain of the I core's M2
QP     Q output, drain of the Q core's M1
QN     Q output, drain of the Q core's M2
B0     fine bit 0 of both banks
B1     fine bit 1
B2     fine bit 2
K0     band bit 0
K1     band bit 1
=====  ============================================================

The timing nodes ISP, ISN, QSP and QSN and the coupling gates IGP, IGN, QGP and QGN are labelled in the top cell, so that the extracted netlist keeps their names for the benches' ``.ic`` and probes.

Band plan
---------

``murqo size`` sets the fixed timing capacitor of the core and the plate sides of the bank with ``scipy.optimize.differential_evolution`` (seed 1, 40 generations). It predicts the frequency of every code at every one of the 27 conditions of the frequency row from three parts:

- ``specs/qrxo.band.csv``, the frequency of the two coupled schematic cores without banks, with their lag resistors, at fifteen timing capacitors (8 um to 44 um plates), with 60 fF on each output standing in for the mixer's gate load, written by ``make band-table``. The plan refuses a table made for another core or lag.
- the capacitance of each code by the bank's hand model at the condition's cap_cmim corner;
- ``specs/qrxo.calibration.csv``, the ratio of the extracted qrxo's period to the table's at each condition, written by ``murqo calibrate`` from the lo runs of a sign-off.

The plan scores a sizing by the least margin by which the slowest condition's fastest code lies above the band and the fastest condition's slowest code below it, and it stops before layout where a condition has no code within the band less a guard of 0.3 % at each edge, or where a step near the band (within 5 % of it) is not narrower than that guarded band. Codes whose capacitance lies where the schematic cores did not settle are not predicted there, and the bench never tries them.

==========================  ========================
Figure                      Plan
==========================  ========================
core timing plates          2 x 12.5 um x 12.5 um
fine and band plates        6.4 um and 15.6 um
widest step near the band   2.69 % (limit 2.71 %)
margin above the band       0.07 %
margin below the band       -0.37 %
calibration                 1.173 to 1.257
==========================  ========================

The extracted qrxo ran 10 to 14 % slower than the first plan predicted with a single guessed ratio of 1.10, and the error varied with supply and temperature. The calibration is therefore kept for each condition. It was made in three steps: from the lo runs of the first extracted qrxo (18.9 um timing plates, at a 5 ps step), from those of the second (14.9 um, at the 10 ps step that the bench uses), and, after the lag resistors were added, from those of the first qrxo with them (3.14 um lags on 12.5 um plates), which ran 1.2 to 4.7 % faster than that plan predicted. The lag was then lengthened to 3.885 um, and in the sign-off run of those views the measured frequency differed from the prediction at the code found by -0.10 to +0.66 %, so the calibration was kept.

The negative margin below the band means that at the fastest condition even the largest code does not reach below the guarded band. Every condition still has a code inside the guarded band, which is what ``murqo size`` checks, but the plan has almost no room left at either end, because the lag costs the cores speed.

After extraction
----------------

The lo bench (``murqo.lo``, a command bench of ``signoff run``) runs the extracted qrxo for 8 ns at a 10 ps step, with a 300 uA source into IBIAS, 60 fF bench capacitors on the outputs standing in for the mixer's gates, and both cores started in the intended sense. It first runs the code that the plan predicts nearest the band's centre, and where that run lies outside the band it moves along the code order by the corrected prediction, at most four runs in all. A dead, decaying or wrong-sense run prints ``f_ghz = 0``. It prints the frequency, the current (VDD with the reference), the least output swing of I and Q, the code's place and the plan's error.

In the sign-off run of the final views on this machine (``signoff run signoff/qrxo.toml``), every condition landed in the band on its first run:

======  ======  =====  =====  ==========  ==========  ============  ========  ==========
Corner  Supply  Temp   Place  Code (K,B)  Frequency   Output swing  Current   Plan error
======  ======  =====  =====  ==========  ==========  ============  ========  ==========
tt      1.08 V  -40 C  11     1, 3        2.452 GHz   898 mV        8.35 mA   +0.31 %
tt      1.08 V  27 C   12     1, 4        2.440 GHz   876 mV        8.42 mA   +0.31 %
tt      1.08 V  125 C  12     1, 4        2.441 GHz   714 mV        8.36 mA   +0.18 %
tt      1.2 V   -40 C  12     1, 4        2.463 GHz   982 mV        8.99 mA   +0.66 %
tt      1.2 V   27 C   13     1, 5        2.456 GHz   971 mV        9.08 mA   +0.47 %
tt      1.2 V   125 C  13     1, 5        2.468 GHz   868 mV        9.09 mA   +0.52 %
tt      1.32 V  -40 C  13     1, 5        2.443 GHz   1035 mV       9.38 mA   +0.56 %
tt      1.32 V  27 C   14     2, 0        2.435 GHz   1026 mV       9.47 mA   +0.13 %
tt      1.32 V  125 C  15     1, 6        2.461 GHz   947 mV        9.53 mA   +0.39 %
slow    1.08 V  -40 C  1      0, 1        2.428 GHz   864 mV        7.66 mA   +0.52 %
slow    1.08 V  27 C   1      0, 1        2.442 GHz   819 mV        7.71 mA   -0.02 %
slow    1.08 V  125 C  1      0, 1        2.439 GHz   591 mV        7.65 mA   -0.10 %
slow    1.2 V   -40 C  3      0, 3        2.439 GHz   1009 mV       8.60 mA   +0.35 %
slow    1.2 V   27 C   3      0, 3        2.452 GHz   990 mV        8.64 mA   +0.28 %
slow    1.2 V   125 C  3      0, 3        2.447 GHz   886 mV        8.60 mA   +0.13 %
slow    1.32 V  -40 C  3      0, 3        2.465 GHz   1066 mV       9.08 mA   +0.15 %
slow    1.32 V  27 C   4      0, 4        2.440 GHz   1067 mV       9.17 mA   +0.37 %
slow    1.32 V  125 C  4      0, 4        2.448 GHz   1001 mV       9.19 mA   +0.21 %
fast    1.08 V  -40 C  26     3, 2        2.455 GHz   897 mV        8.89 mA   +0.42 %
fast    1.08 V  27 C   27     3, 3        2.460 GHz   873 mV        8.96 mA   +0.40 %
fast    1.08 V  125 C  28     3, 4        2.448 GHz   738 mV        8.94 mA   +0.40 %
fast    1.2 V   -40 C  27     3, 3        2.450 GHz   953 mV        9.34 mA   +0.52 %
fast    1.2 V   27 C   28     3, 4        2.460 GHz   934 mV        9.43 mA   +0.49 %
fast    1.2 V   125 C  29     3, 5        2.460 GHz   832 mV        9.48 mA   +0.36 %
fast    1.32 V  -40 C  27     3, 3        2.458 GHz   992 mV        9.69 mA   +0.54 %
fast    1.32 V  27 C   29     3, 5        2.446 GHz   978 mV        9.77 mA   +0.63 %
fast    1.32 V  125 C  30     3, 6        2.452 GHz   889 mV        9.83 mA   +0.51 %
======  ======  =====  =====  ==========  ==========  ============  ========  ==========

The frequency row (2.40 to 2.48 GHz) is met at all 27 conditions, from 2.428 to 2.468 GHz, and the core_current row (12 mA at most, at tt, 1.2 V and 27 C) with 9.08 mA. The least output swing, 591 mV, is at slow, 1.08 V and 125 C. It is no figure of the specification yet: the mixer_swing row is measured at the mixer's gates once the mixer is drawn.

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
tt        2.456 GHz           0.64 to 1.44 ns   0.99 ns      88.9 to 89.0  13
slow      2.439 GHz           1.18 to 3.72 ns   2.24 ns      88.6 to 88.7  1
fast      2.458 GHz           0.72 to 1.56 ns   1.19 ns      89.0 to 89.1  27
fast_hot  2.448 GHz           1.15 to 1.99 ns   1.82 ns      88.9         28
========  ==================  ================  ===========  ============  ===========

The lock_time row (60 ns at most) and the lock_sense row are met at all four corners for each of the eight starts, and the wrong-sense row at all four corners. The final phase, the mean over the last four cycles, sits 0.9 to 1.4 degrees under 90 in every run, with no mismatch in the netlist. This offset comes from the extracted layout and is the quadrature row's business.

Quadrature
----------

The quadrature error is the phase of Q behind I minus 90 degrees. Mismatch between the I and Q sections sets it, through two paths. A difference between the two cores' free-running frequencies is pulled in by the coupling, and leaves a phase error that grows as the coupling weakens. An offset in the coupling path itself, such as a lag resistor or a coupling device's threshold, shifts the phase directly.

Mismatch budget
~~~~~~~~~~~~~~~

In each core the load resistors and the timing capacitance set the frequency, the pair's and the coupling devices' thresholds set when the outputs switch, and the tails' threshold sets the current. The kit's mismatch figures for the sized devices are:

====================  ==================  ===========================================
Devices               Size                Sigma of one device
====================  ==================  ===========================================
loads (rppd)          4 um x 1.68 um      0.54 % of R, measured
lags (rppd)           1 um x 3.885 um     0.84 % of R, measured
timing halves (cmim)  12.5 um x 12.5 um   0.08 % of C, from 1 % at 1 um2
switches              80 um / 0.13 um     1.2 mV of threshold, from 3.9 mV at 1 um2
coupling devices      20 um / 0.13 um     2.4 mV of threshold
tails                 80 um / 0.5 um      0.6 mV of threshold
====================  ==================  ===========================================

How the kit's rppd mismatch scales with size was not known, so ``murqo mismatch`` (part of ``make study``) runs 40 seeds of two rppd at each of three sizes at typ and 27 C (``doc/results/rppd_mismatch.csv``). The load at 4 um by 1.68 um has a sigma of 0.539 %, and one of twice its width and length 0.273 %, so the sigma times the square root of the area is 1.40 % um at both, and it scales with the area as the threshold does. The narrow lag gives 1.66 % um, because its width error counts for more.

``murqo budget`` (part of ``make study``) runs the quad bench's two starts on the schematic qrxo at tt, 1.2 V and 27 C with the mismatch of one device class at a time and of all of them, over 40 seeds each (``doc/results/quadrature_budget.csv``):

==================  =====================
Mismatch            Sigma of the error
==================  =====================
all devices         0.49 degrees
transistors only    0.52 degrees
resistors only      0.16 degrees
capacitors only     0.02 degrees
==================  =====================

The transistors dominate. The three classes add in quadrature to 0.54 degrees, against 0.49 for all of them together, which agrees within the sampling error of 40 samples (about 11 %). The frequency path is small at the chosen coupling: the coupling sweep below gives 0.10 degrees for a 1 % difference of the Q core's loads, so the loads' 0.54 % difference between the cores contributes about 0.05 degrees. The strong coupling pulls in a frequency difference, and the direct offsets of the transistors are what remain. The capacitors do not matter at these sizes.

Quad bench
~~~~~~~~~~

The quad bench (``murqo.quad``) runs each mismatch sample twice on the extracted qrxo, at the code that the band plan gives for the corner, for 8 ns each, from two starts built from a settled schematic run at tt (``benches/quad_starts.py`` writes ``benches/quad_starts.csv``): both cores at one moment, with the Q core's nodes taken 20 degrees of a period later and earlier, so that Q starts 110 and 70 degrees behind I. Both runs approach 90 + e along the same decay, so the mean of their final errors (the mean phase over the last four cycles of each) is e (1 - r), where r is the ratio of the final to the starting difference of the two. The bench prints the mean error over (1 - r), and prints 1000 degrees where |r| exceeds 0.3 or where an output is dead or decaying, so that such a sample fails the row.

``signoff run`` judges the row over 40 samples with fixed seeds at each corner:

======  ============  ==========  =================  ========
Corner  Mean error    Sigma       Mean +- 3 sigma    Worst r
======  ============  ==========  =================  ========
tt      -1.08 deg     0.42 deg    -2.33 to +0.18     0.0007
slow    -1.29 deg     0.39 deg    -2.46 to -0.12     0.0008
fast    -0.96 deg     0.47 deg    -2.36 to +0.44     0.0007
======  ============  ==========  =================  ========

The quadrature row (3 degrees at 3 sigma) is met at all three corners, the closest at slow with -2.46 degrees. The mean error of about -1 degree is there without mismatch too (the lock runs end 0.9 to 1.4 degrees under 90), and the schematic has none (-0.001 degrees in the coupling sweep), so it comes from the extracted layout. It uses a third of the row's room, and finding its cause in the layout is the first step to more margin. The sigma agrees with the schematic budget's 0.49 degrees.

Two starts settle within the first cycle: r is under 0.001 after 8 ns, so the correction changes the reading by less than 0.1 %.

Coupling width
~~~~~~~~~~~~~~

``murqo coupling`` (part of ``make study``) sweeps the width of the coupling devices of both cores on the schematic qrxo at tt, 1.2 V and 27 C at the plan's code, from a tenth to four times the chosen 20 um, with the Q core's loads 1 % higher in resistance (``doc/results/coupling_sweep.csv`` and ``coupling_sweep.svg``). *Quadrature Generation Techniques in CMOS Relaxation Oscillators*, Section III.A, puts its 1 % on the primary active devices. Murqo puts it on the loads, because they set the frequency most directly, so the skew is a known frequency difference. Each point is the quad bench's corrected reading of 40 ns runs, less the same without the skew:

=========  ===============  =============
Coupling   Error from skew  Frequency
=========  ===============  =============
2 um       +6.40 deg        2.254 GHz
4 um       +2.34 deg        2.386 GHz
7 um       +1.04 deg        2.550 GHz
10 um      +0.58 deg        2.675 GHz
15 um      +0.25 deg        2.818 GHz
20 um      +0.10 deg        2.908 GHz
30 um      -0.04 deg        3.014 GHz
40 um      -0.11 deg        3.080 GHz
60 um      -0.14 deg        3.103 GHz
80 um      dead             
=========  ===============  =============

The error falls steeply as the coupling grows, about as the width to the power -1.5 below the chosen one, and then flattens, as in the paper. It crosses zero near 1.3 times the chosen width and stays under 0.15 degrees beyond it, where the coupling no longer sets the error. At four times the width the coupling devices take so much of the tail current that the cores do not start. The frequency rises with the coupling, so the plan's code is not the one that would put every point in band.

Three points were repeated on extracted netlists, each with and without the skew on the Q core's two extracted loads: the sign-off run's qrxo (20 um), the coupling_tenth fault's (2 um), and a qrxo built the same way with half the coupling (10 um, drawn and extracted in ``build/coupling_half`` with ``signoff run --only pex``):

=========  ================  ==================  =====================
Coupling   Without the skew  Error from skew     Schematic, from skew
=========  ================  ==================  =====================
2 um       -5.96 deg         +6.63 deg           +6.40 deg
10 um      -1.51 deg         +0.60 deg           +0.58 deg
20 um      -1.08 deg         +0.08 deg           +0.10 deg
=========  ================  ==================  =====================

The error that the skew adds on the extracted netlist follows the schematic's within 0.25 degrees, so the trend holds after extraction. The error without the skew is the layout's own, and it grows as the coupling weakens.

The coupling width is still the one that ``specs/qrxo.toml`` asks for (a quarter of the switch), not one that ``scipy.optimize`` chose from this budget. The budget bounds that choice. At the chosen width the frequency term is about 0.05 degrees of the 0.49 degree sigma, so a wider coupling buys little against that term and takes tail current from the switches (at four times the width the cores do not start). How the transistors' direct offsets change with the width was not measured. A narrower one raises the frequency term and the layout's own error: at 10 um the layout's -1.51 degrees and a sigma of about 0.5 degrees would put the row's 3 sigma bound at its -3 degree limit.

The fault ``tests/faults/coupling_tenth.patch`` cuts the coupling devices of both cores to a tenth (2 um), as netlisted and drawn, after sizing. ``signoff run`` reruns the quadrature row on the extracted faulty qrxo: the error spreads to a sigma of 4.2, 7.8 and 3.5 degrees at tt, slow and fast (means of -5.9, -10.5 and -4.2 degrees), and the row fails, so the fault is caught. Its r stays under 0.04, so the catch is by the error itself, not by an unsettled reading.

Halved tails
------------

The fault ``tests/faults/tail_half.patch`` halves the width of both cores' tails in every view written from the sizes, after sizing, and leaves the diode as sized. ``signoff run`` reruns the frequency row on the extracted halved qrxo. At 24 of the 27 conditions the first code tried is dead or decaying (the swing falls under the 100 mV floor or keeps shrinking, or fewer than eleven periods appear in 8 ns), so the bench prints ``f_ghz = 0``. Only at the slow corner and -40 C, at all three supplies, does the halved qrxo still oscillate, and there the search finds a code in band on its second run. The row fails, so the fault is caught by dead oscillators, not by a shift of frequency.

Crossings
---------

``python3 -m murqo.cli crossings`` runs the lo bench's search, with up to eight runs, on the extracted qrxo of a sign-off at the conditions that the specification's ranges allow but its corners do not hold: ss transistors with bcs passives and ff transistors with wcs passives, each at the frequency row's three supplies and three temperatures. It writes ``doc/results/crossings.csv``. On the final views, every one of the 18 conditions found a code in the band (2.402 to 2.476 GHz), in two runs at 15 of them and three at three, because the plan holds no prediction for these corners and the bench starts from the mean of its predictions. The least output swing there is 578 mV, at ss with bcs passives, 1.08 V and 125 C, and the current lies between 8.04 and 9.70 mA. The ss transistors with bcs passives need the largest codes (places 21 to 28), close to the fast corner's. The lock benches were not run at these conditions.

Start-up
--------

The hand start-up margin at fast_hot on the smallest code (499 fF between the timing nodes at bcs, with the 60 fF mixer load and the other core's coupling gate on each drain) is 1.36, against the design target of 1.5. This is a known miss. The lag slows the cores by about 17 % on the same plates, so the plan draws a smaller timing capacitor (2 x 12.5 um against 14.9 um before the lag, when the margin was 1.54), and the smallest code falls under the capacitance at which the hand margin reaches 1.5 (about 635 fF at bcs). The schematic cores with their lag die at fast_hot on 13 um plates and less (``specs/qrxo.band.csv``), so the plan does not predict those codes there and the bench never runs them. Every code that the benches chose started, at all 27 conditions and at the four lock corners. The hand model is of one core and does not hold the coupling or the lag.

Layout
------

The Q core is the mirror image of the I core about the vertical axis, with a 9.2 um gap between them. The middle 4 um of the gap holds the diode and the IBIAS and VDD risers, and each side holds an inner lag resistor. A bank sits below each core, also mirrored, and its SP and SN pins join the core's timing nodes through 2 um Metal3 jogs.

Each coupling path runs from its output through a Metal5 stub, a TopMetal1 track and a Metal5 column to the lower head of its lag rppd, and from the upper head 6.39 um of Metal5 to the coupling gate's pad. The four paths are equal: 38.905 um of Metal5 and 40.89 um of TopMetal1 before the resistor. The four rppd stand upright beside their cores, at one height and in one orientation, in mirror pairs about the cell's axis, and the gate nets IGP, IGN, QGP and QGN are labelled in the top cell. The tracks do not pass over the leads after the resistors, which keeps the gate nodes' extracted loads within about 0.14 fF of each other. The bits of both banks join at the bottom edge, and a closed ptap ring tied to VSS surrounds the whole cell, with every subcell's ring strapped to it.

The cell is 109.6 um by 186.37 um, 20,444 um2 by the signoff figure, and it passes DRC, LVS (with the cores and banks flattened against ``cells/qrxo.spice``), extraction and the LEF check in ``signoff run``.
