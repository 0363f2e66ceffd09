* lo_mixer, written by murqo.netlist from the sized block; do not edit
.subckt lo_mixer VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1 RF IFIP IFIN IFQP IFQN ILO
XQRXO VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1 qrxo
XMIXER RF IFIP IFIN IFQP IFQN IP IN QP QN ILO VSS qmixer
.ends lo_mixer
