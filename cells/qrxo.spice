* qrxo, written by murqo.netlist from the sized block; do not edit
.subckt qrxo VDD VSS IBIAS IP IN QP QN B0 B1 B2 K0 K1
XI VDD VSS IP IN IGP IGN ISP ISN IBIAS rxo_core
XQ VDD VSS QP QN QGP QGN QSP QSN IBIAS rxo_core
XBI ISP ISN B0 B1 B2 K0 K1 VSS cap_bank
XBQ QSP QSN B0 B1 B2 K0 K1 VSS cap_bank
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1
XRLI1 QP IGP VSS rppd w=1u l=2.615u b=0 ps=0.18u
XRLI2 QN IGN VSS rppd w=1u l=2.615u b=0 ps=0.18u
XRLQ1 IN QGP VSS rppd w=1u l=2.615u b=0 ps=0.18u
XRLQ2 IP QGN VSS rppd w=1u l=2.615u b=0 ps=0.18u
.ends qrxo
