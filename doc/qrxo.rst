Shunt-coupled QRXO
==================

``qrxo`` is the quadrature LO of the receiver. It holds two relaxation cores (``doc/rxo_core.rst``), the I core and the Q core, a capacitor bank on each core's timing nodes (``doc/cap_bank.rst``), four lag resistors and the diode of the bias mirror. The coupling devices of the I core take their gates from the Q outputs (QP, QN), and those of the Q core from the I outputs crossed (IN, IP), each through its own lag rppd. Both banks share one code, and every tail mirrors the diode that IBIAS feeds.

Sense of rotation
-----------------

Without a lag, the coupled cores have two steady modes (*Murqo architecture*, section Shunt coupling). In the intended one I leads Q by a quarter period, as the lock_sense row asks, and in the other Q leads I. With a short lag of 1 um (328 ohm), cores started settled in the wrong sense still stay there at tt on 16.5 and 18 um plates and at fast on 18 um (``specs/qrxo.lag.csv``).

Each core is pulled by the other's outputs through its coupling pair. Let θ be the phase of Q behind I, and β the phase delay of the coupling path at the oscillation frequency. To first order in the coupling strength K, the phases of the two cores then obey

.. math::

   \frac{d\theta}{dt} = 2 K \sin\beta \cos\theta

because the I core is pulled towards Q, and the Q core towards the inverted I. The quarter-period states θ = +90 and -90 degrees are the only equilibria. The first is stable where K sin β > 0 and the second where K sin β < 0, so a delay in the coupling path leaves exactly one sense stable. With no delay the first-order term vanishes, and the higher harmonics of the relaxation waveform decide, which is why both senses were stable. In this circuit the sign of K is such that a delay makes I leading Q the stable state, as every run below shows.

The lag is an rppd in series with each coupling gate. With the gate's capacitance of about 28 fF (20 um by 0.13 um at tt and 27 C, from the characterisation table), it forms a low-pass whose delay at 2.44 GHz is arctan(2π f R C): 21 degrees for the chosen 882 ohm.

How much lag each corner needs comes from ``specs/qrxo.lag.csv``, written by ``make lag-table``. At each corner and at five timing plates from 12 to 18 um, which hold the capacitances that the band plan uses, the two coupled schematic cores with 60 fF on each output start settled in the wrong sense: the intended settled state with the Q core's nodes swapped, and the I core's positive output 10 mV lower. The table gives the lock time in 30 ns for lag lengths of 1 to 6 um at a width of 1 um. ``murqo size`` takes, in each row, the shortest length from which no longer one fails to lock (a length at which the cores die says nothing about the sense), and draws the lag at 1.5 times the resistance of the weakest row's length.

==============================  ===============================================
Figure                          Value
==============================  ===============================================
weakest row                     tt, 18 um plates: 2.0 um, 587 ohm, 14 degrees
chosen lag                      1 um by 3.14 um, 882 ohm at tt and 27 C
rows that need more than 1 um   tt at 16.5 and 18 um, fast at 18 um
==============================  ===============================================

The slow corner holds the intended sense even at 1 um, and the fast corner with a cold supply is the next weakest after tt. The lag costs speed: on the same plates the cores run about 15 % slower (4.20 against 3.58 GHz at tt, 1.2 V and 27 C on 14 um plates), so the plan draws smaller capacitors than before.

The sense margin study (``make study``, ``doc/results/sense_margin.csv``) runs 64 starts drawn with a fixed seed at each corner on the schematic qrxo at the band plan's code, for the chosen lag and two shorter ones, with the lock bench's judgement over 12 ns:

=========  ===============  ================  ================
Corner     3.14 um, 882 Ω   2.0 um, 587 Ω     1.0 um, 328 Ω
=========  ===============  ================  ================
tt         64 of 64         64 of 64          64 of 64
slow       64 of 64         64 of 64          64 of 64
fast       64 of 64         63 of 64          50 of 64
fast_hot   64 of 64         64 of 64          64 of 64
=========  ===============  ================  ================

The fast corner (ff, bcs, 1.32 V, -40 C) is where random starts first end in the wrong sense as the lag shrinks: 14 of 64 at a third of the chosen lag, one at two thirds, none at the chosen lag. The schematic runs about 1.2 times faster than the extracted qrxo at the same code, so its delay in degrees is larger than on silicon by that ratio. The extracted coupling wires add delay of their own.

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

The timing nodes ISP, ISN, QSP and QSN are labelled in the top cell, so that the extracted netlist keeps their names for the benches' ``.ic`` and probes.

Band plan
---------

``murqo size`` sets the fixed timing capacitor of the core and the plate sides of the bank with ``scipy.optimize.differential_evolution`` (seed 1, 40 generations). It predicts the frequency of every code at every one of the 27 conditions of the frequency row from three parts:

- ``specs/qrxo.band.csv``, the frequency of the two coupled schematic cores without banks at eleven timing capacitors (14 um to 44 um plates), with 60 fF on each output standing in for the mixer's gate load, written by ``make band-table``. The plan refuses a table made for another core.
- the capacitance of each code by the bank's hand model at the condition's cap_cmim corner;
- ``specs/qrxo.calibration.csv``, the ratio of the extracted qrxo's period to the table's at each condition, written by ``murqo calibrate`` from the lo runs of a sign-off.

The plan scores a sizing by the least margin by which the slowest condition's fastest code lies above the band and the fastest condition's slowest code below it, and it stops before layout where a condition has no code within the band less a guard of 0.3 % at each edge, or where a step near the band (within 5 % of it) is not narrower than that guarded band. Codes whose capacitance lies where the schematic cores did not settle are not predicted there, and the bench never tries them.

==========================  ========================
Figure                      Plan
==========================  ========================
core timing plates          2 x 14.9 um x 14.9 um
fine and band plates        8.3 um and 20.3 um
widest step near the band   2.70 % (limit 2.71 %)
margin above the band       1.30 %
margin below the band       1.03 %
calibration                 1.223 to 1.281
==========================  ========================

The extracted qrxo ran 10 to 14 % slower than the first plan predicted with a single guessed ratio of 1.10, and the error varied with supply and temperature. The calibration is therefore kept for each condition. It was made in two steps: from the lo runs of the first extracted qrxo (18.9 um timing plates, at a 5 ps step), and then from those of the second (14.9 um, at the 10 ps step that the bench uses), whose layout the plan kept. In the sign-off run that followed, the measured frequency differed from the prediction at the code found by -0.18 to +0.54 %.

After extraction
----------------

The lo bench (``murqo.lo``, a command bench of ``signoff run``) runs the extracted qrxo for 8 ns at a 10 ps step, with a 300 uA source into IBIAS, 60 fF bench capacitors on the outputs standing in for the mixer's gates, and both cores started in the intended sense. It first runs the code that the plan predicts nearest the band's centre, and where that run lies outside the band it moves along the code order by the corrected prediction, at most four runs in all. A dead, decaying or wrong-sense run prints ``f_ghz = 0``. It prints the frequency, the current (VDD with the reference), the least output swing of I and Q, the code's place and the plan's error.

In the sign-off run of the final views on this machine, every condition landed in the band on its first run:

======  ======  =====  =====  ==========  ==========  ============  ========  ==========
Corner  Supply  Temp   Place  Code (K,B)  Frequency   Output swing  Current   Plan error
======  ======  =====  =====  ==========  ==========  ============  ========  ==========
tt      1.08 V  -40 C  12     1, 4        2.456 GHz   887 mV        8.47 mA   +0.00 %
tt      1.08 V  27 C   12     1, 4        2.441 GHz   860 mV        8.52 mA   +0.17 %
tt      1.08 V  125 C  10     1, 2        2.438 GHz   688 mV        8.42 mA   -0.00 %
tt      1.2 V   -40 C  15     1, 6        2.446 GHz   967 mV        9.03 mA   +0.24 %
tt      1.2 V   27 C   14     2, 0        2.433 GHz   950 mV        9.13 mA   -0.15 %
tt      1.2 V   125 C  12     1, 4        2.439 GHz   840 mV        9.14 mA   +0.14 %
tt      1.32 V  -40 C  16     2, 1        2.437 GHz   1018 mV       9.43 mA   -0.14 %
tt      1.32 V  27 C   16     2, 1        2.429 GHz   1003 mV       9.52 mA   -0.15 %
tt      1.32 V  125 C  13     1, 5        2.438 GHz   912 mV        9.58 mA   +0.12 %
slow    1.08 V  -40 C  3      0, 3        2.456 GHz   875 mV        7.89 mA   -0.00 %
slow    1.08 V  27 C   3      0, 3        2.427 GHz   846 mV        7.90 mA   -0.08 %
slow    1.08 V  125 C  1      0, 1        2.443 GHz   634 mV        7.73 mA   -0.00 %
slow    1.2 V   -40 C  6      1, 0        2.425 GHz   1004 mV       8.70 mA   -0.11 %
slow    1.2 V   27 C   5      0, 5        2.441 GHz   982 mV        8.75 mA   -0.00 %
slow    1.2 V   125 C  3      0, 3        2.446 GHz   868 mV        8.69 mA   -0.00 %
slow    1.32 V  -40 C  8      1, 1        2.418 GHz   1065 mV       9.14 mA   -0.13 %
slow    1.32 V  27 C   6      1, 0        2.433 GHz   1048 mV       9.22 mA   -0.00 %
slow    1.32 V  125 C  4      0, 4        2.450 GHz   968 mV        9.26 mA   -0.00 %
fast    1.08 V  -40 C  26     3, 2        2.439 GHz   876 mV        8.93 mA   -0.14 %
fast    1.08 V  27 C   26     3, 2        2.434 GHz   848 mV        9.01 mA   -0.15 %
fast    1.08 V  125 C  21     2, 5        2.452 GHz   684 mV        8.97 mA   +0.00 %
fast    1.2 V   -40 C  27     3, 3        2.447 GHz   929 mV        9.37 mA   +0.00 %
fast    1.2 V   27 C   27     3, 3        2.446 GHz   905 mV        9.47 mA   +0.00 %
fast    1.2 V   125 C  25     2, 7        2.446 GHz   785 mV        9.51 mA   +0.08 %
fast    1.32 V  -40 C  28     3, 4        2.445 GHz   974 mV        9.74 mA   +0.54 %
fast    1.32 V  27 C   28     3, 4        2.444 GHz   949 mV        9.82 mA   +0.00 %
fast    1.32 V  125 C  26     3, 2        2.441 GHz   838 mV        9.87 mA   -0.18 %
======  ======  =====  =====  ==========  ==========  ============  ========  ==========

The frequency row (2.40 to 2.48 GHz) is met at all 27 conditions, from 2.418 to 2.456 GHz, and the core_current row (12 mA at most, at tt, 1.2 V and 27 C) with 9.13 mA. The least output swing, 634 mV, is at slow, 1.08 V and 125 C. It is no figure of the specification yet: the mixer_swing row is measured at the mixer's gates once the mixer is drawn.

The fast corner at its smallest codes lies outside the band plan's table, because the schematic cores did not settle there (a plate of 14 um at ff and bcs). The plan does not predict those codes, and the bench never runs them.

Halved tails
------------

The fault ``tests/faults/tail_half.patch`` halves the width of both cores' tails in every view written from the sizes, after sizing, and leaves the diode as sized. ``signoff run`` reruns the frequency row on the extracted halved qrxo. At 24 of the 27 conditions the first code tried is dead or decaying (the swing falls under the 100 mV floor or keeps shrinking, or fewer than eleven periods appear in 8 ns), so the bench prints ``f_ghz = 0``. Only at the slow corner and -40 C, at all three supplies, does the halved qrxo still oscillate, and there the search finds a code in band (2.427 to 2.473 GHz at places 0 and 1). The row fails, so the fault is caught by dead oscillators, not by a shift of frequency.

Crossings
---------

``python3 -m murqo.cli crossings`` runs the lo bench's search, with up to eight runs, on the extracted qrxo of a sign-off at the conditions that the specification's ranges allow but its corners do not hold: ss transistors with bcs passives and ff transistors with wcs passives, each at the frequency row's three supplies and three temperatures. It writes ``doc/results/crossings.csv``. On the final views, every one of the 18 conditions found a code in the band (2.402 to 2.449 GHz), in two runs at 17 of them and three at one, because the plan holds no prediction for these corners and the bench starts from the mean of its predictions. The least output swing there is 551 mV, at ss with bcs passives, 1.08 V and 125 C, and the current lies between 8.07 and 9.77 mA. The ss transistors with bcs passives need the largest codes (places 18 to 26), close to the fast corner's.

Start-up
--------

The hand start-up margin at fast_hot on the smallest code (680 fF between the timing nodes at bcs, with the 60 fF mixer load and the other core's coupling gate on each drain) is 1.54, against the design target of 1.5. The core's own search judged start-up on its hand timing capacitor of 414 fF, where the margin peaked at 1.16; the plan draws a larger capacitor. The hand model is of one core and does not hold the coupling, which in the intended mode helps the switching.

Layout
------

The Q core is the mirror image of the I core about the vertical axis, with a 4 um gap between them that holds the diode. A bank sits below each core, also mirrored, and its SP and SN pins join the core's timing nodes through 2 um Metal3 jogs. The four coupling wires are each 17.52 um of Metal5 and 37.04 um of TopMetal1, equal for I and Q. The P and N outputs differ in extracted load by up to 2.1 fF (37.3 to 39.4 fF in an extraction at earlier sizes), because the wires pass over different wiring. The bits of both banks join at the bottom edge, and a closed ptap ring tied to VSS surrounds the whole cell, with every subcell's ring strapped to it.

The cell is 112.24 um by 218.57 um, 24,552 um2 by the signoff figure, and it passes DRC, LVS (with the cores and banks flattened against ``cells/qrxo.spice``), extraction and the LEF check in ``signoff run``.
