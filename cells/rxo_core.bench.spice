* rxo_core bench bias, written by murqo.cli views from the sizing; do not edit
.param ibias=0.0003
.subckt rxo_core_bias NB VSS
XMB NB NB VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1
.ends rxo_core_bias
