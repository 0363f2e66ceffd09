* A device whose model the count does not know, written for the tests of murqo.ground.
.subckt unknown A VSS
X0 A A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends unknown
