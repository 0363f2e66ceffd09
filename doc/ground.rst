Ground net
==========

Every bench runs the RC extraction that ``signoff run`` writes, and in the extraction of lo_mixer at commit cb3683c 4,524 of the 6,309 resistors touched a piece of VSS. A run of one quad deck with those pieces joined took 2.88 against 5.05 CPU seconds (``doc/budget.rst``). This page finds where those pieces come from and says how the ground net is now drawn.

Counting the pieces
-------------------

``murqo.ground`` counts, in one extracted netlist, the resistors that touch a net, the net's nodes of the resistor network and its device terminals by the device's pin. ``signoff``'s extraction names each piece NET__BASE with ``n`` and a number for a node or ``t`` and a number for a device terminal, and the piece that bears the net's own name is the port:

.. code-block:: sh

   PYTHONPATH=src python3 -m murqo.ground build/signoff/qrxo/netlists/*.spice

``tests/test_ground.py`` holds it to a small netlist whose header says what it holds, to the same resistor in both orders, and to netlists that must stop it: a missing file, no subcircuit, no ``.ends``, two subcircuits, a resistor with one node, a device model it does not know and a card it does not read.

Where the pieces come from
--------------------------

``signoff`` extracts the resistance with Magic's ``extresist``, unsimplified, and then takes out every node of the network that is not a device terminal, a port or a node that carries capacitance, as an exact star-to-mesh step, wherever that adds no more links among the kept nodes than the node had. The Magic script that it leaves in the run folder (``build/signoff/qrxo/cells/CELL/rc/extract.tcl``) shows the first step, and its source under ``/opt/signoff`` the second. What stays is a mesh between the device terminals of each net, and in the sign-off of commit 500ad2c (the netlists of the sign-off in a clean-clone CI run) the VSS terminals were:

==========  =========  =====  =========  ======================================================================
Cell        Resistors  Nodes  Terminals  Terminals by pin
==========  =========  =====  =========  ======================================================================
rxo_core    285        6      82         64 transistor bodies, 16 sources, drains and gates, 2 rppd bodies
cap_bank    135        9      23         20 rppd ends, 2 rppd bodies, 1 body shared by all 50 switches
qrxo        2105       39     216        131 bodies, 40 rppd ends, 33 sources, drains and gates, 12 rppd bodies
qmixer      394        8      95         76 bodies, 15 sources, drains and gates, 4 rppd bodies
lo_mixer    4524       48     311        207 bodies, 40 rppd ends, 48 sources, drains and gates, 16 rppd bodies
==========  =========  =====  =========  ======================================================================

In lo_mixer 3,373 of the resistors ran between a node and a terminal, 561 between two nodes and 555 between two terminals, and 1,194 of them were over 10 kohm, in parallel with paths of a few ohm.

The bodies are the largest part, and they are joined through the substrate. The kit's Magic extraction style takes the p-well and the bare substrate as part of the VSS net with a sheet resistance of 3 kohm per square (``resist (pwell,digisub)/well`` in ``ihp-sg13g2-extract.tech``), and its p-well is every Activ grown by 0.13 um with gaps under 0.84 um closed (``ihp-sg13g2-cifin.tech``). Each transistor's body is a node on that sheet, and the network runs through the sheet's tiles from the body to every tie and ring around it: the body of a qmixer switch at y = 5.85 um was joined by 0.43 ohm to a node of the qrxo's guard ring at y = 244.2 um in the same column, which is the sheet's 3 kohm over 0.035 um across a tile 245 um high. So the rings, taps, straps and shields of every subcell meet each other through the substrate as well as through their metal, and each join adds links to every body near it.

To see what each kind of shape adds, each was taken out or changed in a copy of the tree at commit 500ad2c and extracted again with ``signoff extract``, outside the project's commands. A VSS resistor count of each cell so drawn (the base row is the sign-off's):

=======================================================================  ========  ========  =====  ======  ========
Change in the copy                                                       rxo_core  cap_bank  qrxo   qmixer  lo_mixer
=======================================================================  ========  ========  =====  ======  ========
none (commit 500ad2c)                                                    285       135       2105   394     4524
the Metal1 straps from the cores' rings to the guard ring left out                           1614           4253
the TopMetal1 shields' ties to the ring left out (LVS not judged)                            1606           4137
the shields tied at their left ends only                                                     1902           4346
one 1 um strap a side and the shields tied at one end                                        1844           4281
the two Metal1 joins of the rings at the mixer's corners left out                                           4373
the rings' contacts at a pitch of 0.72 um instead of 0.36 um             302       289       2147   335     3561
every ptap contact (rings, rungs and strips) at 0.72 um                  302       418       2112   250     2935
PWell block over the 14 um between the qmixer's ring and the qrxo's                                         3149
PWell block beyond the corridors below, on each flattened cell           223       337       843    334     2368
PWell block 0.35 um from every Activ, cutting bodies off their ties                                          1111
=======================================================================  ========  ========  =====  ======  ========

The straps and the shields' second ties each close loops of the metal, and together they add about 250 resistors to lo_mixer. The contacts move the count both ways from cell to cell, because the mesh that stays depends on which nodes the star-to-mesh step may take out, and they are the rings' function, so their pitch is kept. The substrate is the largest maker: blocking it between the two blocks alone takes 1,375 resistors off lo_mixer, and blocking it wherever no transistor needs it takes off about half. The cells draw no VSS plane, so there is no plane to merge.

The drawing
-----------

The ground net is now drawn in four changes, all in the views that ``make`` writes:

- **PWell block** (``murqo.substrate``). The rxo_core, the qrxo, the qmixer and lo_mixer each draw the kit's PWell block (46/21), which takes the p-well implant away and which Magic takes out of the substrate sheet, over the substrate inside their outline and outside their subcells that lies on no straight path of 20 um or less from one of their N+ areas to one of their ties. 20 um is the kit's LU.b tie distance, which the latchup rows hold, so every transistor keeps p-well on every straight path to each tie that the rule counts. The corridors are grown in squares, in steps of 1 um with one step to spare, so they hold every such path and more (``tests/test_substrate.py`` checks a grid of points against the straight paths). The block keeps 1 um from every Activ (PWB.e asks 0.31 um from N+ and PWB.f 0.24 um from P+), 0.5 um from GatPoly, which holds the gates and the rppd bodies, and 1 um from MIM, under which it would make a cap_cmim a cap_rfcmim, and it is opened and closed by half of 0.62 um, PWB.a and PWB.b. The cap_bank draws none: there the block lay between the rows of switches and gave each switch's body a terminal of its own, and its VSS resistors rose from 135 to 337.
- **Joins across the gap** in lo_mixer: the Metal1 between the mixer's ring and the qrxo's is now drawn across the whole gap, in wide pieces that keep 2 um from the LO routes above them, in place of two 1 um straps at the mixer's corners. With the substrate between the cells blocked, the qrxo's ground returns to the port on the mixer's ring through this metal alone, and with the two narrow straps the qrxo's swing at slow, 125 C and 1.08 V fell by 4 % (below).
- **Straps**: one Metal1 strap 2 um wide from each core's ring to the guard ring, at the middle of its outer side, in place of five 1 um straps at a 15 um pitch. Each core's ring meets the guard ring along its top side, and the strap adds a second path at the middle of its outer side.
- **Shields**: the TopMetal1 shields between the I and the Q wires are tied to the ring at their left ends only. A shield tied at both ends closed a loop through the ring, and at the shields' width of 1.64 um of TopMetal1 the far end lies a fraction of an ohm from the tie.

The guard rings and their contacts, the rungs and strips and the shields themselves are unchanged.

The order of the changes, each extracted with ``signoff extract`` and the lo deck at slow, 125 C and 1.08 V at code place 1 (the worst condition of the mixer_swing row) run on the new lo_mixer in a copy of the sign-off's deck, outside the project's commands:

===============================================================  =========  ==========  ==============  ==============
Drawing                                                          lo_mixer   Terminals   Swing of Q      Frequency
                                                                 VSS        of VSS      (mVpp)          (GHz)
                                                                 resistors
===============================================================  =========  ==========  ==============  ==============
commit 500ad2c                                                   4524       311         495.1           2.4570
straps and shields alone (one 1 um strap a side)                 4281       311         495.0           2.4571
block in every cell, 2 um straps and shields (commit 67d40ef)    2126       425         474.6           2.4511
the same without the block of the rxo_core                       2039       425         474.0           2.4510
the same without the block of the cap_bank                       1950       311         474.1           2.4510
the same without the block of the qmixer                         2020       425         474.6           2.4512
the same without the qrxo's own block                            2032       425         473.9           2.4510
the same without lo_mixer's own block                            2323       425         493.8           2.4565
commit 67d40ef with 4 um straps at the mixer's corners           2002       425         486.4           2.4545
commit 67d40ef with the joins across the gap                     2261       425         491.8           2.4559
the joins across the gap, no block in the cap_bank (drawn now)   2192       311         491.9           2.4560
===============================================================  =========  ==========  ==============  ==============

Only lo_mixer's own block, the one between the two cells, moved the swing, and the wider the metal between the cells, the more of it came back. The swing is that of the Q output, the lower of the two, as the lo bench reads it.

What the block changes in the silicon: the p-well implant is left out only where no transistor's short path to a tie runs, so the substrate there keeps the wafer's own light p-type doping and a higher resistance. Magic treats it as no conductor, so the extraction leaves out paths of kilohms that lay in parallel with the metal of the ground net. The supply current of the lock deck at tt, 1.2 V and 27 C from start 1 moved from 8.942 to 8.911 mA with the new lo_mixer (a run outside the project's commands, before the sign-off below).

Results
-------

A sign-off run of commit 4591c87 on this machine (``signoff run signoff/qrxo.toml`` on cores 6 and 7) ended SIGNOFF PASS: DRC, LVS, the LEF and every row met, and the three faults caught. The VSS pieces of its netlists, against the sign-off of commit 500ad2c:

==========  ==================  ==================  ======================  =====================
Cell        VSS resistors       VSS nodes           VSS device terminals    All resistors
==========  ==================  ==================  ======================  =====================
rxo_core    285 to 223          6 to 6              82 to 82                525 to 463
cap_bank    135 to 135          9 to 9              23 to 23                652 to 652
qrxo        2105 to 930         39 to 34            216 to 85               3809 to 2634
qmixer      394 to 330          8 to 10             95 to 95                598 to 534
lo_mixer    4524 to 2192        48 to 63            311 to 311              6309 to 3977
==========  ==================  ==================  ======================  =====================

lo_mixer keeps 48 % of its VSS resistors, under the half that was the goal. In the qrxo alone the bodies of its 229 transistors now share 6 terminals, against 131 before, while lo_mixer keeps 207 body terminals as before (one for each transistor outside the banks, and one for each bank's 50 switches); why Magic merges them in the one and not in the other was not found.

The rows that moved, worst figure of each, from the sign-off of commit 500ad2c to that of commit 4591c87:

=====================  ==================================  ==================================
Row                    Before                              After
=====================  ==================================  ==================================
frequency              2.41718 GHz (slow, 27 C, 1.2 V)     2.41651 GHz
core_current           8.96473 mA (tt)                     8.95876 mA
quadrature             -1.3741 degrees (fast)              -1.3813 degrees
lock_time              3.3055 ns (slow, start 7)           3.3072 ns
mixer_swing            441.16 mV (slow, 125 C, 1.08 V)     438.09 mV
switch_ratio           50.64 (slow, 125 C, 1.08 V)         49.17
crossing_mixer_swing   418.39 mV                           415.97 mV
crossing_switch_ratio  40.16                               39.42
crossing_frequency     2.45894 GHz                         2.45816 GHz
wrong_sense            2.6272 ns (slow)                    2.6286 ns
=====================  ==================================  ==================================

The frequency moved by 0.03 % at most, and the lo bench found a code in band on its first run at all 27 conditions, as before, so the band plan was not calibrated again. iq_coupling (0.0329 fF), lock_sense and the rules' rows did not move. The faults were caught as before: tail_half by the frequency row with 25 of 27 conditions outside, ring_gap by guard_ring_qrxo with 1 at every corner, and coupling_tenth by the quadrature row at 22.77 degrees at slow.

The run rate of the new lo_mixer and the CI time are in ``doc/budget.rst`` (Ground net).
