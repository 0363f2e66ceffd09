* No subcircuit at all, written for the tests of murqo.ground.
Rw0 VSS VSS__label0xn1 0.1
