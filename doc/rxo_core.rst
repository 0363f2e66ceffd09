Relaxation core
===============

``rxo_core`` is one relaxation core of the QRXO. The cross-coupled pair M1 and M2 switches the current of two mirror tails through two rppd loads, and the timing capacitor between the sources ramps while one side is on. The coupling devices MC1 and MC2 sit in parallel with the pair and take their gates from the other core. The timing capacitor is drawn as two cap_cmim halves with their plates crossed, so that both sources see the same plate parasitics. A closed ptap ring tied to VSS surrounds the cell.

Ports
-----

====  ===========================================================
Port  Function
====  ===========================================================
VDD   supply, 1.08 to 1.32 V
VSS   ground and substrate ring
OP    positive output, drain of M1
ON    negative output, drain of M2
CP    coupling gate of the OP side, from the other core
CN    coupling gate of the ON side, from the other core
SP    source of M1, one plate of the timing capacitor
SN    source of M2, the other plate
NB    gate of both tails, from the mirror's diode outside the cell
====  ===========================================================

Sizes
-----

You get the sizes with ``make views``, which runs ``murqo size`` on ``specs/qrxo.toml`` and writes ``build/rxo_core.sizes.json`` and ``build/rxo_core.figures.json``. ``scipy.optimize.differential_evolution`` chooses the switch fingers and the mirror ratio over the hand equations with a first coupling of a quarter of the switch, and a check of every point of the grid gave the same choice. It then chooses the coupling width from the quadrature budget (``doc/qrxo.rst``, Coupling width), and the load follows from the swing target at the coupling's share of the pair's width. The band plan of the QRXO sets the timing capacitor (``doc/qrxo.rst``). The tails mirror a diode of one 10 um finger at a ratio of 8 from the 300 uA reference. The mirror ratio sets 2.4 mA in each tail, and the real mirror carries 2.23 mA at tt because the tails sit at a lower drain voltage than the diode.

========  ============  ==============================  =====
Device    Model         Size                            Count
========  ============  ==============================  =====
M1, M2    sg13_lv_nmos  80 um / 0.13 um, 16 fingers     2
MC1, MC2  sg13_lv_nmos  22.5 um / 0.13 um, 6 fingers    2
MT1, MT2  sg13_lv_nmos  80 um / 0.5 um, 8 fingers       2
MD1, MD2  sg13_lv_nmos  10 um / 0.13 um, 2 fingers      2
R1, R2    rppd          4 um x 1.73 um, 130 ohm         2
C1, C2    cap_cmim      12.7 um x 12.7 um               2
========  ============  ==============================  =====

Every sizing check runs with the real mirror. The hand model takes the tail current as the mean over the ramp of the tail's current at its drain voltage, with the diode carrying the reference.

Start-up and headroom
---------------------

The hand start-up margin at fast_hot is judged on the smallest code of the band plan, 556 fF between the timing nodes in the plan of commit b98a9e9, with 60 fF of mixer load and the other core's coupling gate on each drain. It is 1.45, a known miss against the design target of 1.5 (``doc/qrxo.rst``, Start-up). On the timing capacitor of the core's own hand frequency equation, which the band plan replaced, the best margin over every switch width and mirror ratio was 1.16 with the first coupling of 20 um (414 fF), and it is 1.14 with the chosen 22.5 um. The drain carries about 390 fF, of which 230 fF come from the switches: the other switch's gate and the gate-drain capacitance that joins the two drains, which counts twice because the drains move in opposite senses. The following attempts were made on the 414 fF capacitor with the 20 um coupling, each sized by ``murqo size``:

=====================================  ====================  ===============
Change                                 Start-up at fast_hot  Headroom (mV)
=====================================  ====================  ===============
swing target 700 mV                    1.08                  -85
swing target 800 mV                    1.14                  -115
swing target 900 mV (chosen)           1.16                  -141
swing target 1000 mV                   1.10                  -167
swing target 1100 mV                   0.96                  -192
current target 11.5 mA, 900 mV         1.12                  -167
=====================================  ====================  ===============

On the schematic without the mixer load, the core on its 12.7 um capacitor starts at fast_hot from near balance down to 175 uA of its 300 uA reference (185 uA on the 12.5 um capacitor, 155 uA on the 14.9 um capacitor and 203 uA on the 11.7 um capacitor of earlier sizings).

Two design targets of ``specs/qrxo.toml`` are missed, the start-up margin and the headroom (-147 mV against +50 mV at ss, 1.08 V and -40 C), and both are known misses of the tests (``tests/test_sizing.py``).

The headroom at ss, 1.08 V and -40 C is -147 mV against the target of +50 mV (-141 mV with the first coupling of 20 um). The tail leaves saturation at the bottom of the ramp there, and the core draws 4.04 mA where the hand model of an ideal tail would give 5.1 mA. Wider tails were tried in ngspice on the schematic at that condition with an earlier sizing (switch of 16 fingers, 4 um x 1.74 um loads): the core's current rose only from 3.96 mA (80 um tails) to 4.07 mA (160 um) and 4.11 mA (240 um), so the tail width is not the lever. The drop 2 I0 R and the switch's Vgs leave too little of 1.08 V at -40 C on the ss models.

Hand equations against ngspice
------------------------------

``make study`` compares each hand figure with an ngspice run of the schematic core on its fixed capacitor, with the coupling gates grounded and no output load. The critical reference is the least IBIAS at which the core starts from 10 mV off balance, by bisection in ngspice and by the hand start-up margin.

=================  =================  ======  =======  =====
Condition          Figure             Hand    ngspice  Ratio
=================  =================  ======  =======  =====
tt                 frequency (GHz)    2.615   3.073    1.18
tt                 swing (mVpp)       1141    1147     1.01
tt                 current (mA)       4.70    4.71     1.00
tt                 lowest source (V)  0.234   0.174    0.74
ss, 1.08 V, -40 C  frequency (GHz)    2.044   2.554    1.25
ss, 1.08 V, -40 C  swing (mVpp)       1049    1155     1.10
ss, 1.08 V, -40 C  current (mA)       4.03    4.04     1.00
ss, 1.08 V, -40 C  lowest source (V)  0.084   0.065    0.77
tt                 critical IBIAS     103 uA  116 uA   1.13
fast_hot           critical IBIAS     150 uA  175 uA   1.17
=================  =================  ======  =======  =====

The table comes from ``make study`` on the 12.7 um capacitor with the 22.5 um coupling (``doc/results/hand_equations.csv``). The hand frequency reads 15 to 20 % low, on the 12.5 um capacitor with the 20 um coupling it read 14 to 19 % low, on the 14.9 um capacitor of the sizing before the lag it read 21 to 26 % low, and on the 11.7 um capacitor of the first sizing 14 to 19 % low. The QRXO's frequency is not sized with it: the band plan uses ngspice runs of the coupled cores. The hand lowest source voltage is about 50 mV high, because the ramp runs on past the point of unity loop gain while the pair switches. In a study run made before the doubled gate-drain capacitance was added, the hand critical reference read up to 1.7 times low. The tests in ``tests/test_hand.py`` hold every figure at tt, and the critical reference at tt and fast_hot, within 0.7 to 1.4 times ngspice.

Over the 27 conditions of the frequency row the schematic core on its fixed capacitor spans 2.53 to 3.80 GHz, a ratio of 1.50 (``doc/results/frequency_spread.csv``).

After extraction
----------------

The core bench (``benches/core.sp``) feeds one core from a 300 uA IBIAS source through a diode of the bench and lets it oscillate on its fixed capacitor, with its coupling gates grounded. ``signoff run signoff/qrxo.toml`` runs it on the RC-extracted netlist at the tt, slow and fast corners, each at 1.08, 1.2 and 1.32 V and at -40, 27 and 125 C. The fast corner's grid holds the conditions of fast_hot. Each cell of the table gives the least and the greatest value over the nine conditions of a corner, in the sign-off run of the final views:

======  ===============  ============  ============
Corner  Frequency (GHz)  Swing (mVpp)  IDD (mA)
======  ===============  ============  ============
tt      2.61 to 2.80     903 to 1118   4.07 to 4.73
slow    2.22 to 2.38     996 to 1216   3.81 to 4.57
fast    3.07 to 3.27     743 to 1021   4.32 to 4.87
======  ===============  ============  ============

A lone core on the 12.7 um capacitor runs above the band at most conditions. In the QRXO the banks add their capacitance, and the coupling with its lag sets the mode that ``doc/qrxo.rst`` describes. With the 11.7 um capacitor of the first sizing, extraction lowered the frequency by 13 % at tt, 1.2 V and 27 C (3.53 GHz on the schematic, 3.08 GHz extracted).

Layout
------

The two halves are mirrored about the vertical axis. The switching row holds M1 and M2 nearest the axis, then the coupling devices and the dummies, and the tail row lies below it. M3 spines carry SP and SN from the sources down to the two capacitor halves and on to the bottom edge, where the bank joins them. Two M4 lines cross each drain over to the other switch's gate, and the OP and ON pins lie on these lines where both run. Each coupling gate rises through a via stack to a Metal5 pad, its CP or CN pin, and a Metal2 bar carries NB across the whole cell. The ptap ring on Metal1 is closed and tied to VSS.

The route from each drain to the other switch's gate sets much of the extracted frequency, because the delay of that route lets the ramp run on while the pair switches. With one cut of each via in that route, the extracted path from OP to the gates of M2 was 35 ohm and the core ran 21 % below the schematic at tt. Pads of several cuts on each level and wider crossing lines bring that path to 8 ohm, and the loss to 13 %. Shorting every wiring resistance of OP and ON in the extracted netlist gains a further 5 %.
