Quadrature mixer
================

``qmixer`` is the four-switch passive quadrature mixer that the QRXO drives. Each sg13_lv_nmos switch joins the RF port to one IF port while its LO phase is high: IP to IFIP, IN to IFIN, QP to IFQP and QN to IFQN. Each LO port reaches its switch's gate through a cap_cmim coupling capacitor, and an rppd holds each gate at VLO. VLO is the ILO port itself: a diode-connected replica of the switches' fingers, fed with a current from ILO, so that the gate level follows the switches' threshold over process and temperature. Four dummies end the two rows of switches. The LO reaches the gates through the QRXO's own outputs, with no buffer (LO drive study, below).

Ports
-----

=========================  ==========================================================================
Port                       Function
=========================  ==========================================================================
RF                         common drain of the four switches, held at 0 V by the bench
IFIP, IFIN, IFQP, IFQN     the switches' sources, held at 0 V by the bench
LOIP, LOIN, LOQP, LOQN     the LO phases, from the qrxo's outputs IP, IN, QP and QN
ILO                        the replica's current, 23.6 uA, and the gates' bias level VLO
VSS                        substrate and the guard ring
=========================  ==========================================================================

The gate nets GIP, GIN, GQP and GQN are labelled in the layout, so that the benches can probe and start them.

Sizes
-----

``murqo size`` sizes the mixer after the QRXO, from the ``[mixer]`` section of ``specs/qrxo.toml``. The sizes below are those of commit 8a81467.

=====================  ==========================================  ===================================
Device                 Size                                        Role
=====================  ==========================================  ===================================
MIP, MIN, MQP, MQN     40 um in 16 fingers of 2.5 um, L 0.13 um    switches
CIP, CIN, CQP, CQN     cap_cmim 16 um by 16 um (387 fF)            LO coupling, Metal5 on the gate
RIP, RIN, RQP, RQN     rppd 0.5 um by 3.345 um (1.86 kohm)         gate bias from VLO
MR                     10 um in 4 fingers, L 0.13 um               replica, drain and gate on ILO
MD1 to MD4             5 um in 2 fingers, L 0.13 um                dummies, every terminal on VSS
=====================  ==========================================  ===================================

Divider and bias
----------------

Each gate sees its LO phase through the divider Cc / (Cc + Cg + Cp), where Cg is the switch's gate capacitance from the characterisation table and Cp is the coupling capacitor's Metal5 plate to the substrate (from the kit's Magic extraction rules, 4.0 fF) and 6 fF of wiring and bias resistor. The divider lies between 0.83 at fast and 0.87 at slow, and each LO output carries 55 to 58 fF, the series load of the coupling capacitor and the gate. That keeps the QRXO's load within the 60 fF of the bench capacitors that stood in for the mixer. The extracted qmixer holds 10.6 fF on each gate net besides the coupling capacitor, of which 1.2 fF goes straight to its own LO net, against the 10.0 fF that the hand model takes for Cp.

The bias resistor is the longest straight rppd whose time constant with everything on the gate stays within 1 ns at every condition of the frequency row, so that the gate means settle within a few nanoseconds from any start. That gives 1.86 kohm at typ and 27 C, a worst time constant of 1.00 ns, and a loss of 0.43 % of the gate swing at 2.44 GHz, under the 1 % that the specification allows.

The RF and IF ports sit at 0 V, the replica's own source level, so that the replica works at the switches' own gate-source voltage. Held higher, the switches' gate-source voltage lies below the replica's by that level and the body effect, and the replica needs much more current to reach it. The mixer sized again at other levels (``doc/results/qmixer_levels.csv``, from ``make study``) needs 154 uA at 0.1 V, 442 uA at 0.2 V and 880 uA at 0.3 V against 36 uA at 0 V, for about the same on-resistance.

Sizing
------

``murqo size`` runs ``scipy.optimize.differential_evolution`` (seed 1) over the switch's fingers, the coupling capacitor's side (up to the 16 um that the layout allows) and the replica's current density. At every one of the frequency row's 27 conditions, the hand model takes the qrxo's least output swing from ``specs/qrxo.swing.csv``, scales it by the mixer's own load, divides it onto the gate, places the two gate levels about VLO, and reads the switch's resistance at 50 mV from the characterisation table at both. It takes the mixer of the least on-resistance at its weakest condition for which

- the ratio of off- to on-resistance is at least 60 (the row's 30 times a guard of 2.0) at every condition,
- the load on each LO output stays within 60 fF, and
- the differential gate swing meets the mixer_swing row's 400 mV.

``specs/qrxo.swing.csv`` holds the output swing of the sign-off run of commit 8bef0a3, measured on the 60 fF bench capacitors (``python3 -m murqo.cli swing-table``). With the mixer as the load, the QRXO swings less: in the first run of the drive study the gates at slow, 1.08 V and 125 C saw 451 mV where the hand model gave 516 mV. The sizing therefore scales every swing by 0.875 (``loaded_swing``). The weakest condition is slow, 1.08 V and 125 C:

=====================================  ===================
Figure at slow, 1.08 V, 125 C          Hand model
=====================================  ===================
gate swing, each gate                  231 mV peak-to-peak
VLO                                    0.450 V
on-resistance at the high level        200 ohm
off-resistance at the low level        9.0 kohm
ratio                                  45.0
=====================================  ===================

At tt, 1.2 V and 27 C the hand model gives 91 ohm on and a ratio of 920. The guard was 1.3 in the study that the reviewer read. It is 1.5 because the reviewer found that the ratio at the weakest condition falls by about a third when the gate swing falls by a tenth, and lo_mixer's LO routing and extraction will cost some swing (``doc/design_review.rst``, Review of the LO drive choice). Since commit b98a9e9 the guard is 2.0, after the lo bench on the extracted lo_mixer read 29.1 at the crossing of ss transistors with bcs passives at 1.08 V and 125 C with the guard at 1.5 (``doc/lo_mixer.rst``, Crossings). With the same switches and coupling capacitor, the sizing then takes 23.6 uA into the replica, and the largest on-resistance by hand rises from 200 to 257 ohm. The drive study's tables below were made with the mixer of the 1.5 guard and were not run again.

Hand model against ngspice
--------------------------

``make study`` runs ``qmixer-check``, which compares the hand model with ngspice runs of the schematic qmixer (``doc/results/qmixer_hand.csv``). The divider is read by an AC run from LOIP to GIP, VLO from the operating point, and the IP switch's resistance with ILO held at the hand model's two gate levels:

==============  =======================  =======================
Figure          tt, 1.2 V, 27 C          slow, 1.08 V, 125 C
==============  =======================  =======================
divider         0.871 hand, 0.884 sim    0.887 hand, 0.901 sim
VLO             0.457 V, 0.469 V         0.450 V, 0.464 V
on-resistance   91 ohm, 104 ohm          200 ohm, 238 ohm
off-resistance  84 kohm, 120 kohm        9.0 kohm, 12.5 kohm
==============  =======================  =======================

The divider agrees within 2 %, VLO within 14 mV, and the resistances within 19 % (on) and 43 % (off), both high in ngspice. The table's 10 um reference device stands for a 16-finger switch here. Because both resistances read high, the ratio holds better than by hand at the same levels, but VLO also sits 14 mV higher in ngspice, which lowers it. The cell bench and the drive study read the ratio from ngspice alone.

LO drive study
--------------

The drive study (``murqo drive-study``, part of ``make study``) decides how the QRXO's outputs reach the mixer's LO ports. It runs the extracted qrxo of a sign-off at the band plan's code, with the schematic qmixer on its outputs, at every condition of the frequency row for 8 ns without mismatch. RF and the IF ports are held at 0 V and ILO is fed from a current source of the bench. Each gate starts at VLO plus its share of its output's step from the output's mean, so that the gate means start close to settled. The study reads the frequency, the supply current with the reference and ILO, the least differential peak-to-peak of the two gate pairs over the last two periods, and each gate's high and low level. An operating point of the schematic qmixer with ILO held at each level then gives the four switches' resistances at 50 mV, and the least ratio is reported. The quadrature at the gates (the phase of GQP-GQN behind GIP-GIN) comes from the quad bench's two starts over the quadrature row's 40 mismatch samples at tt, slow and fast, for 6.5 ns each. The options are:

- direct: the qrxo's outputs drive LOIP, LOIN, LOQP and LOQN, with the replica current that ``murqo size`` chose.
- rebiased: the same, with the replica current solved again by the hand model for the swing that direct drive gave at the weakest condition.
- buffer: an AC-coupled, self-biased inverter (``LoBuffer``: an 8 um cap_cmim into an sg13_lv_nmos and an sg13_lv_pmos twice as wide, with a 40 um rppd from output to input) between each output and its LO port. The study takes the narrowest of 2, 4, 6 and 8 um whose ratio holds with the guard at the weakest condition.

The first run (``doc/results/drive_first/``, made with the study of commit a6cf08f on the mixer sized at commit 01d09ca, before its sizing took the mixer's own load into account: 45 um switches and a 68.5 uA replica current, on the extracted qrxo of the sign-off run of commit 8bef0a3) found that direct drive reached a ratio of only 24.3 at slow, 1.08 V and 125 C. The gates saw 451 mV there, not the 516 mV of the hand model, because the QRXO swings less into the mixer than into the 60 fF bench capacitors. With the replica current lowered to 39.6 uA the ratio was 41.3. The sizing now scales the swing table by that loss (Sizing, above). The final run (``doc/results/drive_study.csv`` and ``drive_quadrature.csv``) is that of the mixer of commit 8a81467, on the extracted qrxo of the sign-off run of commit b37364b, whose qrxo is the same:

=================================  ===============================  ===============================
Figure over the 27 conditions      Direct drive, 36.3 uA replica    Buffer, 4 um nmos
=================================  ===============================  ===============================
least ratio                        46.7 (slow, 1.08 V, 125 C)       92.6 (slow, 1.08 V, 125 C)
least differential gate swing      470 mV (slow, 1.08 V, 125 C)     415 mV (slow, 1.08 V, -40 C)
current at tt, 1.2 V, 27 C         9.09 mA                          9.68 mA
largest current                    9.85 mA (fast, 1.32 V, 125 C)    11.13 mA (fast, 1.32 V, 125 C)
on-resistance, weakest condition   200 ohm                          182 ohm
frequency at the plan's code       2.547 to 2.597 GHz               2.586 to 2.621 GHz
quadrature at tt (mean, sigma)     -0.16, 0.47 degrees              -0.02, 0.82 degrees
quadrature at slow                 -0.21, 0.44 degrees              +0.76, 0.80 degrees
quadrature at fast                 -0.15, 0.51 degrees              -0.15, 0.86 degrees
quadrature bound, worst corner     1.69 degrees (fast)              3.15 degrees (slow)
=================================  ===============================  ===============================

The rebias returned the sized current in the final run (the gates saw 1.02 times the hand model's swing), so its rows equal those of direct drive. Every figure of direct drive is within its row, with the ratio 56 % above 30. The buffer of the study was chosen by one rule, the narrowest width whose ratio holds at the weakest swing, and that rule did not look at its swing or its quadrature. The 4 um buffer that it chose swings least at slow, 1.08 V and -40 C, and the 6 um buffer of the first run met both the swing and the quadrature rows there at about 0.8 mA more than direct drive. The buffer's quadrature runs had also not settled (the review's finding 4), so its quadrature figures are only indicative. What decides is that direct drive needs no further devices and no further current, and that its quadrature sigma is about half the buffer's, which passes its own mismatch to the gates.

The plan's way to direct drive, the QRXO sized for more swing at its weakest conditions, was not simulated. Placing the mixer's gate level for the swing that the QRXO really gives met the ratio without it, and it stays the fallback if the ratio falls short on lo_mixer, as does a lower replica current, which trades on-resistance for ratio.

The mixer is therefore driven directly by the QRXO, with no buffer. The cost is the on-resistance at the weakest condition, 200 ohm against 182 ohm with the 4 um buffer at the same replica current, and an 8 um buffer gave 108 ohm on the mixer of commit b37364b (the review's finding 5). The review of the choice is recorded in ``doc/design_review.rst`` (Review of the LO drive choice). The ``LoBuffer`` class stays in ``murqo.blocks`` for the study.

Layout
------

The cell is 89.2 um by 32.2 um inside a closed ptap guard ring (``src/murqo/qmixer_layout.py``). The I half lies on the left and the Q half on the right, as mirror images about a VSS strip on the axis. The strip is a ptap rung on Metal1 under a grounded shield on Metal2 to TopMetal1, and it is broken only for the replica, which sits on the axis. The same strip and shield run against the ring on both outer sides, so that the P and the N gate of each half see the same surroundings. In each half the row of switches reads dummy, P switch, N switch, dummy, the two switches mirrored about the half's centre. Sources run on a lower Metal2 bar and drains on an upper one. Each gate rises on its own stack into the Metal5 plate of its coupling capacitor, and each bias rppd stands beside its gate with its far head on a Metal2 bias line to ILO.

RF enters at the middle of the bottom edge and feeds a line across the cell, with a riser at each half's centre to the drain bar that both switches of that half share, so the four switches see the same RF wiring. The LO pins are the capacitors' TopMetal1 plates, carried over the ring at the top edge. The IF pins lie on Metal2 at the bottom edge under their switches, and ILO on Metal2 1.6 um right of RF. The drawer checks the distance from every active area to a substrate tie against the kit's 20 um (6.5 um at most here).

In the extraction of the sign-off run of commit 8a81467, no capacitance at all joins an I net (LOIP, LOIN, GIP, GIN, IFIP, IFIN) to a Q net, so the ``qmixer_crosstalk`` bench reads 0 fF of net I-to-Q coupling. Without the axis shield, a trial extraction had read 0.13 fF, nearly all between GIN and GQN. Every gate net carries 10.63 fF, every LO net 3.93 fF and every IF net 8.38 fF. DRC, LVS, extraction and the LEF check are clean.

Cell bench
----------

The ``qmixer`` bench (``murqo.qmixer``) runs the extracted qmixer at every corner with sources of the bench: RF and the IF ports at 0 V, ILO at the sized current, and the four LO phases at 2.44 GHz with the QRXO's weakest swing under the mixer's load (530 mV differential, the swing table's 606 mV at slow, 1.08 V and 125 C times 0.875). An AC run and an operating point first give the divider and VLO, and the transient starts each gate where its settled waveform passes at the first step, then runs 5 ns at a 5 ps step. The gate means are taken over whole LO periods after the first nanosecond, and the gate levels over the last two periods. An operating point with ILO held at each switch's high and then its low level gives the on- and off-resistance at 50 mV from RF to IF. The bench prints them, the least ratio of the four switches, the gate means, VLO, the largest distance of a gate's mean from VLO and the least gate swing. All are stretch rows.

In the sign-off run of commit 8a81467 on this machine, the bench gave:

==========================  =========  =========  =========  =========
Figure                      tt         slow       fast       fast_hot
==========================  =========  =========  =========  =========
on-resistance (largest)     181 ohm    214 ohm    162 ohm    213 ohm
off-resistance (least)      13.3 kohm  9.49 kohm  16.7 kohm  6.15 kohm
ratio (least)               73.4       44.4       103        28.8
gate swing (least)          230 mV     234 mV     225 mV     226 mV
VLO                         0.469 V    0.464 V    0.456 V    0.352 V
gate means, spread          0.469 to   0.463 to   0.456 to   0.352 to
                            0.470 V    0.464 V    0.456 V    0.352 V
largest gate offset         0.46 mV    0.59 mV    0.34 mV    0.34 mV
==========================  =========  =========  =========  =========

The gates sit within 0.6 mV of VLO at every corner. The bench applies the weakest swing, that of slow at 1.08 V and 125 C, at every corner. At fast_hot (ff transistors at 1.08 V and 125 C) the ratio is 28.8 with that swing, because VLO sits lower there and the off-resistance is lowest. With its own swing at the same condition (the fast corner at 1.08 V and 125 C of the frequency row, 590 mV at the gates) the drive study read 80.8, and the hand model gives 62. The switch_ratio row is judged on lo_mixer with each condition's own swing, so it stays listed in ``signoff/pending`` until lo_mixer is drawn, and so does mixer_swing.

Mixer bench
-----------

The ``mixer`` bench (``murqo.conversion``) measures what the mixer delivers on the QRXO's own LO: the conversion_gain and image_rejection rows, both stretch rows without a limit, on the extracted lo_mixer at every corner. It takes the code that the corner's content gives (``doc/lo_mixer.rst``, The code for a corner), so the LO runs at the frequency that the lo bench finds there, with each gate started where its settled waveform passes. It makes two runs, each with one RF tone: above the plan's predicted LO frequency at that code by the IF offset (the wanted tone) and below it by the same offset (the image). The LO frequency that each run reads from its own I output sets the IF at which its outputs are fitted, so no separate lo run is needed (*Design review of the plan*, finding 15).

The terminations, the level, the offset and the run length, and why:

- RF comes from a source of 50 ohm, a matched port as a lab source or an LNA with a 50 ohm output match would drive it, at 0 V DC, the level at which the mixer's sizing holds RF and IF (``specs/qrxo.toml``, ``if_level_v``, chosen so that the replica runs near the switches' own gate level).
- Each IF port sees 2 kohm in parallel with 0.5 pF to 0 V, standing in for the input of the next stage: a pole at 159 MHz, above the IF, with a resistance that is large against the switch's on-resistance over its conduction fraction (about 300 ohm), so that the load takes little of the gain.
- The source's open-circuit amplitude is 20 mV, which gives about 15 mV at the RF port. The switches' drain-source voltage then stays small against their gate overdrive at the high gate level (about 0.2 V). At half that level the gain moved by 0.01 dB and the rejection by 0.01 dB (the study below), so the gain is linear there.
- The IF offset is 100 MHz. The plan's prediction misses the LO by up to about half a percent, so the real IF lies between about 90 and 110 MHz. The fit starts after 6 ns, when the gates, which start within a few millivolts of their settled level and settle through the bias resistor's 1 ns, and the IF nodes, whose time constant is under 1 ns, have settled, and it takes every whole IF period from there to the end of the run, at least two (a reading of fewer fails). 30 ns holds two whole periods down to an IF of 83 MHz. In the trial runs at tt the two-period fit read 0.08 % less amplitude and 0.07 degrees of phase with the window's start moved from 7.4 to 9.4 ns, so the settling left in the window moves the gain by under 0.01 dB.
- Both runs use the lo bench's 10 ps step, which holds about 40 points in each RF period.

A reading fits each differential IF pair (IFIP - IFIN and IFQP - IFQN) and the RF port at their own frequencies over the same whole IF periods (``murqo.measure.tone``): the waveform is interpolated by a cubic spline onto a uniform grid and weighted by a Hann window, so that the IF nodes' mean, their settling and the IF harmonics leak nothing into the fit and the LO's ripple on the IF nodes, larger than the tone, very little. The bench prints ``gain_db``, the weaker pair's IF amplitude over the RF port's amplitude, the least over both runs and both pairs, and ``irr_db``: I and Q are joined after the bench with an ideal 90 degree shift, as I - jQ, which passes the tone above the LO when I leads Q at the LO, and the rejection is the wanted tone's joined output over the image tone's, each over its own RF amplitude. It also prints each pair's gain, Q's gain over I's, the IF phase error of the wanted run (the IF phase of Q ahead of I less 90 degrees) and the textbook rejection from those two. A run whose LO is dead, whose gates have not settled (a mean more than 10 mV from VLO, as in the lo bench), or that holds fewer than two whole IF periods prints -1000 dB for both figures, never a gain. ``tests/test_conversion.py`` holds the fit, the weaker pair in both orders, the rejection against the textbook relation, a run too short for the offset, missing and garbled files, and the failing value.

In the sign-off run of commit 951acfe (``make`` in a clone, on 8 cores), the bench gave:

==========================  =========  =========  =========  =========
Figure                      tt         slow       fast       fast_hot
==========================  =========  =========  =========  =========
conversion gain (weaker)    1.78 dB    -0.67 dB   1.83 dB    0.23 dB
I pair, Q pair (wanted)     1.94,      -0.62,     2.02,      0.33,
                            1.93 dB    -0.65 dB   2.01 dB    0.31 dB
image rejection             50.9 dB    49.1 dB    50.4 dB    50.8 dB
textbook, same run          50.6 dB    48.5 dB    50.2 dB    50.2 dB
Q gain over I               -0.011 dB  -0.033 dB  -0.011 dB  -0.020 dB
IF phase error              -0.33 deg  -0.37 deg  -0.35 deg  -0.33 deg
LO                          2.445 GHz  2.458 GHz  2.453 GHz  2.435 GHz
IF of the wanted run        97.0 MHz   107.1 MHz  98.8 MHz   95.1 MHz
RF port amplitude           14.8 mV    15.9 mV    14.4 mV    15.5 mV
largest gate offset         0.15 mV    0.11 mV    0.07 mV    0.07 mV
==========================  =========  =========  =========  =========

The gain is lowest at slow (-0.67 dB) and at fast_hot (0.23 dB), the two corners at 1.08 V and 125 C, where the QRXO's swing is least: the switches' peak on-resistance by the hand model is 232 and 172 ohm there against 88 ohm at tt, and the conduction is flatter, above half its peak for 0.34 and 0.32 of the period against 0.29 (``gain-check`` on those runs' levels, run outside ``make``; the hand model gives -0.31 and 0.78 dB there, following the bench's order). The rejection, 49 to 51 dB at every corner, is set by the phase: an IF phase error of a third of a degree alone gives 50.8 dB, and Q's gain over I's, a few hundredths of a dB, adds little. The textbook relation from the same run's gain ratio and phase error lies within 0.7 dB of the two-run rejection at every corner, which is the second calculation that the architecture asks for; the two differ because each run has its own small imbalance, and the relation takes the wanted run's. These are readings without mismatch; the quad bench's 3 sigma bounds of -1.26 to 0.87 degrees at tt (same sign-off) bound what a sample's LO adds (the study below).

The same drawing does not always give the same rejection. In the sign-off runs of commits 951acfe and 3993068 and the four timed clean-clone runs of commits 56e9b6c and 7f4f34c (``doc/budget.rst``), the rejection at tt read either 50.88 to 50.89 dB (three runs) or 53.26 to 53.30 dB (three runs), with the IF phase error at -0.33 or -0.24 degrees and the gain equal to four digits; the clean-clone run of commit 32e2a06 read 53.30, 50.66, 52.71 and 52.91 dB at tt, slow, fast and fast_hot. The mixer bench's decks were the same text in both kinds of run, and the quad row's 3 sigma bounds agreed to the fifth digit, so the extraction of the same cells differs between clones in a way that moves the mixer's I-to-Q phase by about 0.09 degrees. Where in the netlist it differs was not looked for. At about 50 dB the rejection is set by a few tenths of a degree, so it is the row's least robust figure.

The gain at tt against a hand calculation (``python3 -m murqo.cli gain-check``, ``doc/results/mixer_gain_check.csv``): each IF node holds over the LO period, so its IF voltage is the RF tone taken through the switch's conduction window against the load, ``2 |g1| / |g0 + 1/R + j w C|`` for a pair, where g0 is the switch's mean conductance over the period and g1 the amplitude of its fundamental. The conductance comes from the mixer's hand model of the switch (``murqo.mixer``, the characterised device at 50 mV from RF to IF) with each gate a sinusoid between the high and low levels that the same run reached (0.64 to 0.24 V). This gives 2.63 dB at the weakest gate against the bench's 1.78 dB, 1.10 times the bench in amplitude. As a rectangle, conducting for 0.293 of the period (where the conductance is above half its peak) at the peak's 88 ohm, it gives 3.52 dB, 1.22 times. The hand model leaves out that the IF node, with a time constant of about 0.15 ns through the switch, partly follows RF within the LO period instead of holding, that the RF port's voltage dips while the switches conduct, and the gates' coupling into the IF nodes, and each of these lowers the bench's gain against it.

Study
~~~~~

``python3 -m murqo.cli mixer-study`` (in ``make study``) runs the bench's two tone runs on the extracted lo_mixer of a sign-off at tt: the RF source at 20 and 10 mV, ILO held by a voltage source at the hand model's VLO plus -60 to +60 mV in place of the replica's current, and a capacitor of 5 to 40 fF across the Q core's timing nodes, or the I core's, in a copy of the netlist, which slows one core and sets a quadrature error on purpose. It writes ``doc/results/mixer_linearity.csv``, ``mixer_vlo.csv``, ``mixer_quadrature.csv`` and ``mixer_irr.png``, each naming the run that made it.

On the extracted lo_mixer of the sign-off run of commit 951acfe:

- Level: with the source at 10 mV in place of 20 mV the gain read 1.788 against 1.779 dB and the rejection 50.88 against 50.89 dB, so the bench's level is in the linear range.
- VLO: the replica holds VLO at 0.449 V in the bench, 15 mV above the hand model's 0.4345 V. Held from 0.375 to 0.495 V, the gain reads 1.75, 1.88, 1.91, 1.86, 1.74, 1.57 and 1.33 dB at -60 to +60 mV from the hand model's VLO: it peaks 20 mV below it, and the bench's own VLO gives up about 0.13 dB of it. A lower VLO shortens the conduction window, which raises the gain (a narrower window gives more, up to 2 sinc(pi d) for a window d), until the higher on-resistance at the high gate level takes it back below -40 mV; a higher VLO widens the window and lowers the gain. The rejection stays between 50.9 and 51.9 dB, because VLO moves the four gates together.
- Quadrature error: 40 and 20 fF on the I core's timing nodes and 5 to 40 fF on the Q core's move the LO's quadrature error from -1.60 to +1.20 degrees, and the rejection follows the textbook relation at the IF phase error that each run reads, within 1.6 dB (``mixer_irr.png``): 36.6 dB at -1.60 degrees, 41.0 at -0.92, 50.9 at -0.21 (no skew), 62.6 at +0.15 and 40.7 at +1.20. The IF phase error lies 0.08 to 0.17 degrees below the LO's quadrature error, the mixer's own share. At the quad bench's 3 sigma bounds at tt in the same sign-off, -1.26 and +0.87 degrees, the sweep gives about 39 and 42 dB: a sample of the QRXO at its 3 sigma bound still rejects the image by about 39 dB.

Crossing corners
----------------

``python3 -m murqo.cli crossings --qmixer`` runs the cell bench on the extracted qmixer of a sign-off at the conditions that the specification's ranges allow but its corners do not hold: ss transistors with bcs passives and ff transistors with wcs passives, at the frequency row's supplies and temperatures (``doc/results/crossings_qmixer.csv``, on the netlist of the sign-off run of commit 8a81467). The mixer has no supply, so the supply does not move its figures. The least ratio is 40.3 at ss with bcs passives and 125 C, and 31.6 at ff with wcs passives and 125 C, with the weakest swing at every condition as in the sign-off, and the on-resistance is 220 ohm at most. The gate means lie within 0.6 mV of VLO.

