* Two subcircuits in one file, written for the tests of murqo.ground.
.subckt one VSS
Rw0 VSS VSS__label0xn1 0.1
.ends one
.subckt two VSS
Rw0 VSS VSS__label0xn1 0.1
.ends two
