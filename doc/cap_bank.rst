Capacitor bank
==============

``cap_bank`` tunes the timing capacitance of one relaxation core. It sits between the core's timing nodes SP and SN and holds ten switched units: seven fine units on a 3-bit binary code (B0 switches one unit, B1 two, B2 four) and three band units on a 2-bit band select (K0 one unit, K1 two). Each unit is a cap_cmim from SP to an inner plate, a cap_cmim from SN to a second inner plate, and an sg13_lv_nmos switch between the two inner plates. An rppd ties each inner plate to VSS, so an open switch leaves no floating node. The repeated units of a bit are repeated instances, never a multiplier.

With its switch closed, a unit adds the two cap_cmim in series between SP and SN. With the switch open, each inner plate sits behind the switch's junction to ground, so the unit adds only a small capacitance from each timing node to VSS, which a differential signal sees at half its value.

Ports
-----

====  ==========================================================
Port  Function
====  ==========================================================
SP    timing node of the core's M1 side, top plate of every unit
SN    timing node of the core's M2 side
B0    fine bit 0, one unit; CMOS level, high closes the switch
B1    fine bit 1, two units
B2    fine bit 2, four units
K0    band bit 0, one band unit
K1    band bit 1, two band units
VSS   ground and substrate ring
====  ==========================================================

Sizes
-----

The band plan of ``murqo size`` sets the cap_cmim sides (``doc/qrxo.rst``). The switches scale with each unit's capacitance from a 10 um fine switch, and the tie resistors are 0.5 um by 20 um of rppd (about 10 kohm, against about 1.5 kohm of a fine plate at 2.4 GHz).

==============  ============  ===========================  =====
Device          Model         Size                         Count
==============  ============  ===========================  =====
fine plates     cap_cmim      6.8 um x 6.8 um              14
band plates     cap_cmim      16.6 um x 16.6 um            6
fine switches   sg13_lv_nmos  10 um / 0.13 um, 2 fingers   7
band switches   sg13_lv_nmos  60 um / 0.13 um, 12 fingers  3
tie resistors   rppd          0.5 um x 20 um               20
==============  ============  ===========================  =====

Closing a fine unit adds 32.2 fF between SP and SN by the hand model (two plates of 6.8 um at 1.5 fF/um2 in series, 34.7 fF, less the unit's open-state share), and closing a band unit 5.90 times as much, so neighbouring bands overlap by a little more than one fine step. The test ``tests/test_band.py::test_fine_step_against_ngspice`` compares the hand model of one fine step with an ngspice AC run of the bank at 2.4 GHz, driven differentially, at 9.6 um plates: 65.5 fF in ngspice against 66.8 fF by hand, and 85 fF against 78 fF with every switch open.

Code order
----------

The 32 codes (band, fine) are ordered by their capacitance, from (0, 0) to (3, 7), and the frequency falls along that order. Because a band unit is less than six fine steps, the bands interleave: place 6 is (1, 0), just below (0, 6) at place 7. ``CapBank.codes()`` gives the order, and ``CapBank.bits_at(place)`` gives the five bits of a place, which the lo bench drives onto B0 to K1.

Layout
------

Each unit is one row, with its SP plate on the left and its SN plate mirrored on the right, so that SP and SN see the same wiring. The switch lies turned on the axis between the plates, and a Metal1 to Metal5 stack on each side joins its drain or source comb to the plate's Metal5 bottom plate. The tie resistors lie under their plates. A ptap strip runs between every pair of rows and joins the closed ptap ring, so every N+ area lies within 20 um of a substrate tie. A TopMetal1 bus on each side runs over every top plate and comes down to SP and SN pins on Metal3 and Metal4 at the top edge. The five bit lines run up the axis on Metal3 and fan out to Metal2 pins at the bottom edge.

The cell is 53.7 um by 123.2 um (6,627 um2 by the signoff figure). In an extraction of the bank at 9.6 um and 23.2 um plates, SP and SN carried 33.69 fF of wiring each. The inner plates of a single unit (f0a, k0a) differ between its SP and SN side, 6.2 fF against 7.5 fF at those plates, because a two-finger switch puts both outer strips on one side. The repeated units alternate their strips to balance it.
