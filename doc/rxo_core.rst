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

You get the sizes with ``make views``, which runs ``murqo size`` on ``specs/qrxo.toml`` and writes ``build/rxo_core.sizes.json``. The tails mirror a diode of one 10 um finger at a ratio of 8 from the 300 uA reference, so I0 is 2.4 mA in each tail.

========  =============  ==========================  =====
Device    Model          Size                        Count
========  =============  ==========================  =====
M1, M2    sg13_lv_nmos   80 um / 0.13 um, 16 fingers  2
MC1, MC2  sg13_lv_nmos   20 um / 0.13 um, 4 fingers   2
MT1, MT2  sg13_lv_nmos   80 um / 0.5 um, 8 fingers    2
MD1, MD2  sg13_lv_nmos   10 um / 0.13 um, 2 fingers   2
R1, R2    rppd           4 um x 1.74 um, 130 ohm      2
C1, C2    cap_cmim       11.5 um x 11.5 um            2
========  =============  ==========================  =====

The swing target of 1000 mV (differential peak to peak, by the hand equation) is set well above the 400 mV limit at the mixer, because gm R grows with I0 R and the start-up margin at fast_hot needs it. The hand margin there is 1.54 against the target of 1.5. A target of 500 mV gave a core that died at the slow and fast_hot corners on the schematic and at every corner after extraction, and 900 mV gave a hand margin of 1.42.

The price is headroom. At ss, 1.08 V and -40 C the tail leaves saturation at the bottom of the ramp, and the sizing reports a headroom of -298 mV against the target of +50 mV. This is a known miss of the tests. Wider tails were tried in ngspice on the schematic at that condition, and the core's current rose only from 3.96 mA (80 um tails) to 4.07 mA (160 um) and 4.11 mA (240 um) of the 5.1 mA that the mirror sets, so the tail width is not the lever. The drop 2 I0 R of 0.62 V and the switch's Vgs leave too little of 1.08 V at -40 C on the ss models.

Hand equations against ngspice
------------------------------

``make study`` compares each hand figure with an ngspice run of the schematic core on its fixed capacitor, with the coupling gates grounded. The critical reference is the least IBIAS at which the core starts from 10 mV off balance, by bisection in ngspice and by the hand start-up margin.

=================  =================  ======  =======  =====
Condition          Figure             Hand    ngspice  Ratio
=================  =================  ======  =======  =====
tt                 frequency (GHz)    3.111   3.494    1.12
tt                 swing (mVpp)       1252    1123     0.90
tt                 current (mA)       5.10    4.68     0.92
tt                 lowest source (V)  0.184   0.170    0.93
ss, 1.08 V, -40 C  frequency (GHz)    2.367   2.869    1.21
ss, 1.08 V, -40 C  swing (mVpp)       1358    1120     0.82
ss, 1.08 V, -40 C  current (mA)       5.10    3.98     0.78
ss, 1.08 V, -40 C  lowest source (V)  -0.060  0.062    n/a
tt                 critical IBIAS     94 uA   130 uA   1.39
fast_hot           critical IBIAS     130 uA  199 uA   1.54
=================  =================  ======  =======  =====

The hand frequency reads 12 to 21 % low, so the fixed capacitor that it sizes is too small on the schematic. The hand start-up margin is optimistic by the ratio of the critical currents. On the schematic the core at fast_hot starts down to 199 uA of its 300 uA reference. At ss, 1.08 V and -40 C the tail leaves saturation at the bottom of the ramp: the core then draws 4.0 mA of the 5.1 mA that the mirror sets, and the lowest source voltage is held up by the tail instead of following the hand figure. The tests in ``tests/test_hand.py`` hold every figure at tt, and the critical current at tt and fast_hot, within 0.7 to 1.4 times ngspice.

After extraction
----------------

The core bench (``benches/core.sp``) feeds one core from a 300 uA IBIAS source through a diode of the bench and lets it oscillate on its fixed capacitor. ``signoff run signoff/qrxo.toml`` runs it on the RC-extracted netlist at the tt, slow and fast corners, each at 1.08, 1.2 and 1.32 V and at -40, 27 and 125 C. The fast corner's grid holds the conditions of fast_hot. Each cell of the table gives the least and the greatest value over the nine conditions of a corner:

======  ===============  ============  ==========
Corner  Frequency (GHz)  Swing (mVpp)  IDD (mA)
======  ===============  ============  ==========
tt      2.65 to 2.87     810 to 1139   3.96 to 4.69
slow    2.25 to 2.47     944 to 1238   3.67 to 4.51
fast    3.11 to 3.32     586 to 1029   4.24 to 4.84
======  ===============  ============  ==========

The least swing, 586 mV, is at the fast corner, 1.08 V and 125 C, where gm R is lowest. Over the 27 conditions the frequency spans 2.25 to 3.32 GHz, a ratio of 1.47. Extraction lowers the frequency by about 21 % at tt, 1.2 V and 27 C (3.49 GHz on the schematic, 2.77 GHz extracted). The fixed capacitor must therefore shrink when the bank is sized, because the bank's smallest code has to reach the top of the band at the slowest condition, where the extracted core alone runs at 2.25 GHz.
