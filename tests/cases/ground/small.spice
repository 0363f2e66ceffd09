* A small extracted cell in the form of signoff's RC netlists, written for the tests of murqo.ground.
* VSS: 6 resistors (one to the port, three between a node and a terminal, one between two terminals, one
* between two nodes), the nodes n1 and n2, and the terminals t0 and t2 (sources), t1 (both bodies), t3 (an rppd
* end) and t4 (the rppd's body, on no resistor). A: one resistor, between two terminals.
.subckt small A VSS
X0 A__label1xt0 A__label1xt1 VSS__label0xt0 VSS__label0xt1 sg13_lv_nmos ad=0.1p w=1u l=0.13u
X1 A__label1xt2 A__label1xt1 VSS__label0xt2 VSS__label0xt1 sg13_lv_nmos ad=0.1p w=1u l=0.13u
X2 A__label1xt3 VSS__label0xt3 VSS__label0xt4 rppd w=0.5u l=2u
Rw0 VSS VSS__label0xn1 0.1
Rw1 VSS__label0xn1 VSS__label0xt0 1
Rw2 VSS__label0xt1 VSS__label0xn1 1
Rw3 VSS__label0xt0 VSS__label0xt2 5
Rw4 VSS__label0xn2 VSS__label0xt3 2
Rw5 VSS__label0xn1 VSS__label0xn2 3
Rw6 A__label1xt0 A__label1xt2 4
Cw0 A VSS 1f
.ends small
