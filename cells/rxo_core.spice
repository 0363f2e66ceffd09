* rxo_core, written by murqo.netlist from the sized block; do not edit
.subckt rxo_core VDD VSS OP ON CP CN SP SN NB
XM1 OP ON SP VSS sg13_lv_nmos w=80u l=0.13u ng=16
XM2 ON OP SN VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMC1 OP CP SP VSS sg13_lv_nmos w=22.5u l=0.13u ng=6
XMC2 ON CN SN VSS sg13_lv_nmos w=22.5u l=0.13u ng=6
XMT1 SP NB VSS VSS sg13_lv_nmos w=80u l=0.5u ng=8
XMT2 SN NB VSS VSS sg13_lv_nmos w=80u l=0.5u ng=8
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XR1 VDD OP VSS rppd w=4u l=1.73u b=0 ps=0.18u
XR2 VDD ON VSS rppd w=4u l=1.73u b=0 ps=0.18u
XC1 SP SN cap_cmim w=13.3u l=13.3u
XC2 SN SP cap_cmim w=13.3u l=13.3u
.ends rxo_core
