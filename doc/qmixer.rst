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
ILO                        the replica's current, 40.5 uA, and the gates' bias level VLO
VSS                        substrate and the guard ring
=========================  ==========================================================================

The gate nets GIP, GIN, GQP and GQN are labelled in the layout, so that the benches can probe and start them.

Sizes
-----

``murqo size`` sizes the mixer after the QRXO, from the ``[mixer]`` section of ``specs/qrxo.toml``. The sizes below are those of commit b37364b.

=====================  ==========================================  ===================================
Device                 Size                                        Role
=====================  ==========================================  ===================================
MIP, MIN, MQP, MQN     42.5 um in 17 fingers of 2.5 um, L 0.13 um  switches
CIP, CIN, CQP, CQN     cap_cmim 15.4 um by 15.4 um (359 fF)        LO coupling, Metal5 on the gate
RIP, RIN, RQP, RQN     rppd 0.5 um by 3.56 um (1.97 kohm)          gate bias from VLO
MR                     10 um in 4 fingers, L 0.13 um               replica, drain and gate on ILO
MD1 to MD4             5 um in 2 fingers, L 0.13 um                dummies, every terminal on VSS
=====================  ==========================================  ===================================

Divider and bias
----------------

Each gate sees its LO phase through the divider Cc / (Cc + Cg + Cp), where Cg is the switch's gate capacitance from the characterisation table and Cp is the coupling capacitor's Metal5 plate to the substrate (from the kit's Magic extraction rules, 3.7 fF) and 6 fF of wiring and bias resistor. The divider lies between 0.81 at fast and 0.86 at slow, and each LO output carries 56 to 60 fF, the series load of the coupling capacitor and the gate. That keeps the QRXO's load within the 60 fF of the bench capacitors that stood in for the mixer. The extracted qmixer holds 10.8 fF on each gate net besides the coupling capacitor, of which 1.4 fF goes straight to its own LO net, against the 9.7 fF that the hand model takes for Cp.

The bias resistor is the longest straight rppd whose time constant with everything on the gate stays within 1 ns at every condition of the frequency row, so that the gate means settle within a few nanoseconds from any start. That gives 1.97 kohm at typ and 27 C, a worst time constant of 1.00 ns, and a loss of 0.43 % of the gate swing at 2.44 GHz, under the 1 % that the specification allows.

The RF and IF ports sit at 0 V, the replica's own source level, so that the replica works at the switches' own gate-source voltage. Held higher, the switches' gate-source voltage lies below the replica's by that level and the body effect, and the replica needs much more current to reach it. The mixer sized again at other levels (``doc/results/qmixer_levels.csv``, from ``make study``) needs 184 uA at 0.1 V, 458 uA at 0.2 V and 907 uA at 0.3 V, for about the same on-resistance.

Sizing
------

``murqo size`` runs ``scipy.optimize.differential_evolution`` (seed 1) over the switch's fingers, the coupling capacitor's side (up to the 16 um that the layout allows) and the replica's current density. At every one of the frequency row's 27 conditions, the hand model takes the qrxo's least output swing from ``specs/qrxo.swing.csv``, scales it by the mixer's own load, divides it onto the gate, places the two gate levels about VLO, and reads the switch's resistance at 50 mV from the characterisation table at both. It takes the mixer of the least on-resistance at its weakest condition for which

- the ratio of off- to on-resistance is at least 39 (the row's 30 times a guard of 1.3) at every condition,
- the load on each LO output stays within 60 fF, and
- the differential gate swing meets the mixer_swing row's 400 mV.

``specs/qrxo.swing.csv`` holds the output swing of the sign-off run of commit 8bef0a3, measured on the 60 fF bench capacitors (``python3 -m murqo.cli swing-table``). With the mixer as the load, the QRXO swings less: in the first run of the drive study the gates at slow, 1.08 V and 125 C saw 451 mV where the hand model gave 516 mV. The sizing therefore scales every swing by 0.875 (``loaded_swing``). The weakest condition is slow, 1.08 V and 125 C:

=====================================  ===================
Figure at slow, 1.08 V, 125 C          Hand model
=====================================  ===================
gate swing, each gate                  227 mV peak-to-peak
VLO                                    0.457 V
on-resistance at the high level        180 ohm
off-resistance at the low level        7.0 kohm
ratio                                  39.0
=====================================  ===================

At tt, 1.2 V and 27 C the hand model gives 84 ohm on and a ratio of 731.

Hand model against ngspice
--------------------------

``make study`` runs ``qmixer-check``, which compares the hand model with ngspice runs of the schematic qmixer (``doc/results/qmixer_hand.csv``). The divider is read by an AC run from LOIP to GIP, VLO from the operating point, and the IP switch's resistance with ILO held at the hand model's two gate levels:

==============  =======================  =======================
Figure          tt, 1.2 V, 27 C          slow, 1.08 V, 125 C
==============  =======================  =======================
divider         0.855 hand, 0.869 sim    0.873 hand, 0.887 sim
VLO             0.463 V, 0.475 V         0.457 V, 0.471 V
on-resistance   84 ohm, 96 ohm           180 ohm, 213 ohm
off-resistance  61 kohm, 87 kohm         7.0 kohm, 9.7 kohm
==============  =======================  =======================

The divider agrees within 2 %, VLO within 14 mV, and the resistances within 18 % (on) and 41 % (off), both high in ngspice. The table's 10 um reference device stands for a 17-finger switch here. Because both resistances read high, the ratio holds better than by hand at the same levels, but VLO also sits 14 mV higher in ngspice, which lowers it. The cell bench and the drive study read the ratio from ngspice alone.
