Own layout rules
================

Two layout rules of the project's own are judged on the drawn GDS of the cells, besides the kit's DRC deck that ``signoff run`` runs. The guard ring rule asks that every transistor of a block lie inside a closed substrate ring tied to ground. The latch-up rule asks that no part of an N+ area lie farther than 20 um from a substrate tie, which is what the kit's LU.b states but does not check in full. Both are measured by ``murqo.rules``, a KLayout Python script that reads a cell's GDS with KLayout's Python module, and a command bench for each drawn cell (``rules_<cell>`` in ``signoff/qrxo.toml``) prints the figures. Each row holds its figure at 0.

You can run the rules on a cell after ``make views``:

.. code-block:: sh

   PYTHONPATH=src python3 -m murqo.rules --cell qrxo --ring

The script flattens the cell and derives the wells as the kit's deck does: PWell is the cell's extent outside NWell and the PWell block, a substrate tie (ptap) is Activ under pSD in PWell, and N+ Activ is Activ outside pSD and the nSD block, in PWell.

Guard ring
----------

A transistor is a polygon of GatPoly over Activ, so a device of 16 fingers counts 16 times, as the extraction counts it. It is enclosed when it lies wholly inside the hole of a ring that is

- closed: a polygon of ptap under Metal1 with a hole, so a gap in either the diffusion or the Metal1 opens it,
- contacted: no part of it lies farther than 1 um in x or in y from a contact on it,
- joined to VSS: its Metal1 reaches a VSS label of the cell's top cell through Metal1 to TopMetal1 and the vias between them. The substrate and the devices are not counted as joins.

A device outside every such hole counts, and so does one that overlaps a ring, a device inside a ring with a gap, and one inside a ring on another net. A VSS label that lies on no metal of its layer stops the script with an error.

=====================  ========  ===============================  =====
Row                    Cell      Figure                           Limit
=====================  ========  ===============================  =====
guard_ring_qrxo        qrxo      ``rules_qrxo.open_devices``      0
guard_ring_qmixer      qmixer    ``rules_qmixer.open_devices``    0
guard_ring_lo_mixer    lo_mixer  ``rules_lo_mixer.open_devices``  0
=====================  ========  ===============================  =====

``rxo_core`` and ``cap_bank`` have no guard ring row, because neither is ever placed alone. Each is drawn to sit inside the qrxo's ring, and the qrxo's row counts their transistors with the ring that guards them there. Their own rings lie against the qrxo's and merge with it into one polygon of many holes, so the cores' and the banks' devices are enclosed in the qrxo whether their own rings or the outer one close around them. The bias diode between the cores lies only inside the outer ring.

The planted fault ``ring_gap`` (``tests/faults/ring_gap.patch``) cuts a gap 1 um wide through the top side of the qrxo's ring, in the diffusion, implant, contacts and Metal1, in a copy of the checkout, and ``signoff run`` must see it fail the guard_ring_qrxo row. With the gap, the diode's one finger lies outside every closed ring and the row reads 1. A run of the patched copy outside the project's commands read 1 on lo_mixer too, and 0 on qmixer.

Every part of LU.b
------------------

The kit's LU.b grows the ties by 20 um in forty steps of 0.5 um with cut corners and flags an N+ area only where it touches none of the grown ties (``not_interacting`` in the kit's latch-up deck). An N+ strip 30 um long that starts 15 um from a tie therefore passes, although 25 um of it lies beyond the rule. The project's check grows the ties by a disk of 20 um (each tie polygon, a band along each of its edges and a 256-sided polygon on each vertex, which lies inside the true circle by at most 1.5 nm) and measures the N+ area outside the grown ties. Its figure, ``far_nplus_um2``, must be 0 in every drawn cell.

=====================  ===========  ==================================  =====
Row                    Cell         Figure                              Limit
=====================  ===========  ==================================  =====
latchup_rxo_core       rxo_core     ``rules_rxo_core.far_nplus_um2``    0
latchup_cap_bank       cap_bank     ``rules_cap_bank.far_nplus_um2``    0
latchup_qrxo           qrxo         ``rules_qrxo.far_nplus_um2``        0
latchup_qmixer         qmixer       ``rules_qmixer.far_nplus_um2``      0
latchup_lo_mixer       lo_mixer     ``rules_lo_mixer.far_nplus_um2``    0
=====================  ===========  ==================================  =====

The item ``murqo:rule:latchup`` stays open in ``signoff/pending`` with a reason that starts with 'tool:', because it is the kit's rule in ``signoff``'s DRC that falls short, and these rows stand in for it.

The kit's deck needs no spacing rule of the project's own. ``signoff``'s DRC runs the whole deck with its precheck switched off, and the logs of a sign-off run (``build/signoff/qrxo/drc/front.log`` and ``back.log``) show it executing LU.b and the wide-metal spacing rules M1.e, M1.f, M2.e to M5.f and TM2.bR, each with its width and parallel-run conditions.

Checks against drawn cases
--------------------------

``tests/test_rules.py`` draws small cells at test time and compares each figure with what the drawing holds by construction:

- a closed ring with three devices (0), the same with the ring that the layouts draw (``murqo.drawing.Ring``), a gap of one grid step (both devices count), a device whose gate ends one grid step inside the hole (0), one grid step into the ring (1) and one grid step outside it (1),
- a device inside and one outside, drawn in both orders (1, the outer one), a ring labelled VDD beside a VSS pad (1), a cell without a VSS label (1), a ring joined to VSS through a via and a Metal2 strap (0) and the same strap without the via (1),
- a stretch without contacts 10 nm shorter and 10 nm longer than twice the reach (0 and 1), and a VSS label on no metal (an error),
- an N+ strip from 15 to 45 um from a tie, which touches the tie grown by 20 um as the kit's rule sees it and has 25 um2 beyond the line, strips that end one grid step inside and outside the line (0 and 0.005 um2), a strip between two ties in both orders (14 um2), a tie inside NWell, which is no tie, and pSD Activ, which is not counted,
- an N+ box off the axes of a small tie, whose far area is compared with the area outside the 20 um circle integrated by SciPy (within 0.02 um2 of 100 um2 less the part inside),
- a missing GDS, a garbled one and a GDS without the named top cell, each of which makes the command fail with a message and print no figure.

The drawers keep their own early stops: the qmixer drawer samples every active area against the nearest tie, and the bank drawer refuses a row whose switch would lie too far from the rungs. These stop a bad drawing before sign-off, and the rows above judge it.

Results
-------

The sign-off inside each of two clean-clone runs of ``.ci/run`` of commit 500ad2c met all eight rows, at each of the four corners at which ``signoff`` runs a command bench:

==========  ========================  =================================  =====================================
Cell        Gates (GDS and netlist)   open_devices (guard ring row)      far_nplus_um2 (latchup row)
==========  ========================  =================================  =====================================
rxo_core    64                        no row                             0 of 269.80 um2 of N+
cap_bank    50                        no row                             0 of 142.50 um2
qrxo        229                       0                                  0 of 836.40 um2
qmixer      76                        0                                  0 of 103.65 um2
lo_mixer    305                       0                                  0 of 940.05 um2
==========  ========================  =================================  =====================================

The areas of N+ are those that the command printed on the views of the same commit. In both runs the ring_gap fault failed guard_ring_qrxo with 1 at every corner: the bench printed one gate outside every ring, from (58.65, 165.19) to (59.15, 175.19), which is the 10 um by 0.5 um gate of the bias mirror's diode in the column between the cores, whose compartment the cut opens to the outside. The fault's run judges only that row. A run of the command on a patched copy of the tree before the commit, outside the project's commands, counted the same gate in lo_mixer and 0 in qmixer, which has a ring of its own.
