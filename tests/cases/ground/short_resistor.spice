* A resistor with one node, written for the tests of murqo.ground.
.subckt short VSS
Rw0 VSS 0.1
.ends short
