* A bipolar card, which the count does not read, written for the tests of murqo.ground.
.subckt bipolar A VSS
Q0 A A VSS npn13G2
.ends bipolar
