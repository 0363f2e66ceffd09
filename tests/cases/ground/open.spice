* A subcircuit without its .ends, written for the tests of murqo.ground.
.subckt open VSS
Rw0 VSS VSS__label0xn1 0.1
