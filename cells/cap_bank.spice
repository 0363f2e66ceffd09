* cap_bank, written by murqo.netlist from the sized block; do not edit
.subckt cap_bank SP SN B0 B1 B2 K0 K1 VSS
XCf0a_p SP f0a_p cap_cmim w=7.1u l=7.1u
XCf0a_n SN f0a_n cap_cmim w=7.1u l=7.1u
XMf0a f0a_p B0 f0a_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf0a_p f0a_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf0a_n f0a_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf1a_p SP f1a_p cap_cmim w=7.1u l=7.1u
XCf1a_n SN f1a_n cap_cmim w=7.1u l=7.1u
XMf1a f1a_p B1 f1a_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf1a_p f1a_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf1a_n f1a_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf1b_p SP f1b_p cap_cmim w=7.1u l=7.1u
XCf1b_n SN f1b_n cap_cmim w=7.1u l=7.1u
XMf1b f1b_p B1 f1b_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf1b_p f1b_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf1b_n f1b_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf2a_p SP f2a_p cap_cmim w=7.1u l=7.1u
XCf2a_n SN f2a_n cap_cmim w=7.1u l=7.1u
XMf2a f2a_p B2 f2a_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf2a_p f2a_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf2a_n f2a_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf2b_p SP f2b_p cap_cmim w=7.1u l=7.1u
XCf2b_n SN f2b_n cap_cmim w=7.1u l=7.1u
XMf2b f2b_p B2 f2b_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf2b_p f2b_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf2b_n f2b_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf2c_p SP f2c_p cap_cmim w=7.1u l=7.1u
XCf2c_n SN f2c_n cap_cmim w=7.1u l=7.1u
XMf2c f2c_p B2 f2c_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf2c_p f2c_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf2c_n f2c_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCf2d_p SP f2d_p cap_cmim w=7.1u l=7.1u
XCf2d_n SN f2d_n cap_cmim w=7.1u l=7.1u
XMf2d f2d_p B2 f2d_n VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRf2d_p f2d_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRf2d_n f2d_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCk0a_p SP k0a_p cap_cmim w=17.4u l=17.4u
XCk0a_n SN k0a_n cap_cmim w=17.4u l=17.4u
XMk0a k0a_p K0 k0a_n VSS sg13_lv_nmos w=60u l=0.13u ng=12
XRk0a_p k0a_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRk0a_n k0a_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCk1a_p SP k1a_p cap_cmim w=17.4u l=17.4u
XCk1a_n SN k1a_n cap_cmim w=17.4u l=17.4u
XMk1a k1a_p K1 k1a_n VSS sg13_lv_nmos w=60u l=0.13u ng=12
XRk1a_p k1a_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRk1a_n k1a_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XCk1b_p SP k1b_p cap_cmim w=17.4u l=17.4u
XCk1b_n SN k1b_n cap_cmim w=17.4u l=17.4u
XMk1b k1b_p K1 k1b_n VSS sg13_lv_nmos w=60u l=0.13u ng=12
XRk1b_p k1b_p VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
XRk1b_n k1b_n VSS VSS rppd w=0.5u l=20u b=0 ps=0.18u
.ends cap_bank
