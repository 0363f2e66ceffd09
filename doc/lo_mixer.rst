QRXO with its mixer
===================

``lo_mixer`` is the QRXO and its quadrature mixer laid out as one cell. The qrxo's outputs IP, IN, QP and QN drive the mixer's LO ports directly, as the drive study chose (``doc/qmixer.rst``), and they stay ports so that the benches can probe them.

Ports
-----

==========================  ===================================================================
Port                        Function
==========================  ===================================================================
VDD, VSS, IBIAS             the qrxo's supply, ground and reference (``doc/qrxo.rst``)
B0, B1, B2, K0, K1          the bank's code
IP, IN, QP, QN              the qrxo's outputs and the mixer's LO phases
RF, IFIP, IFIN, IFQP, IFQN  the mixer's RF and IF ports
ILO                         the mixer's replica current and gate level VLO
==========================  ===================================================================

Layout
------

The cell is 109.6 um by 238.8 um (``src/murqo/lo_mixer_layout.py``). The qmixer sits at the bottom and the qrxo 14 um above it, mirrored top to bottom so that its outputs face the mixer's LO pins, both on one axis with I on the left and Q on the right. The four LO routes are 22.56 um long each (20.76 um of Metal5 and 1.8 um of TopMetal1 at the LO pin), and a VSS track runs up the axis between the I and the Q routes, continuing the mixer's shield and tied to both cells' rings. The gate nets GIP, GIN, GQP and GQN are labelled in the top cell, without pins.

DRC, LVS (146 devices, 18 ports), extraction and the LEF check are clean in ``signoff run`` (Sign-off, below). The extraction names the inner nets after the subcell that holds them (``xmixer_gip``, ``xqrxo_isp``), and ``murqo.crosstalk --lo-mixer`` reads them so, with the mixer's gate nets in the sum. The ``lo_mixer_crosstalk`` bench prints that figure as the stretch row lo_mixer_iq. On the extraction of the sign-off run of commit 086ea8c it reads +0.044 fF (7.39 fF summed over the I-to-Q pairs), the same as the qrxo alone, so the LO routes and the mixer add no I-to-Q capacitance that the extraction reports.

Sign-off
--------

In the sign-off run of commit 086ea8c on this machine, lo_mixer was drawn and extracted with the other four cells, and its DRC, LVS (146 devices and 18 ports), extraction and LEF check passed, as did the rebuilt check of its committed netlist and LEF. The run ended in SIGNOFF OPEN, with only the rows of ``signoff/pending`` open.

Open
----

No bench runs on lo_mixer yet. Moving the lo, lock, sense, quad and crosstalk benches onto it, sizing the plates and the bank again for the mixer's load, and the mixer_swing and switch_ratio rows are still to be done, and ``signoff/pending`` lists them.
