* qmixer, written by murqo.netlist from the sized block; do not edit
.subckt qmixer RF IFIP IFIN IFQP IFQN LOIP LOIN LOQP LOQN ILO VSS
XMIP RF GIP IFIP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XCIP LOIP GIP cap_cmim w=16u l=16u
XRIP GIP ILO VSS rppd w=0.5u l=3.345u b=0 ps=0.18u
XMIN RF GIN IFIN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XCIN LOIN GIN cap_cmim w=16u l=16u
XRIN GIN ILO VSS rppd w=0.5u l=3.345u b=0 ps=0.18u
XMQP RF GQP IFQP VSS sg13_lv_nmos w=40u l=0.13u ng=16
XCQP LOQP GQP cap_cmim w=16u l=16u
XRQP GQP ILO VSS rppd w=0.5u l=3.345u b=0 ps=0.18u
XMQN RF GQN IFQN VSS sg13_lv_nmos w=40u l=0.13u ng=16
XCQN LOQN GQN cap_cmim w=16u l=16u
XRQN GQN ILO VSS rppd w=0.5u l=3.345u b=0 ps=0.18u
XMR ILO ILO VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
.ends qmixer
