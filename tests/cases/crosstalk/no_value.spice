* qrxo extracted, one capacitor without a value
.subckt qrxo IP IN QP QN VSS
Cg0 IP__label3xt1 VSS__label0 0.8f
Cg1 IN__label4xt1 VSS__label0 0.8f
Cg2 QP__label5xt1 VSS__label0 0.8f
Cg3 QN__label6xt1 VSS__label0 0.8f
Cg4 ISP__label7xt1 VSS__label0 0.8f
Cg5 ISN__label8xt1 VSS__label0 0.8f
Cg6 QSP__label9xt1 VSS__label0 0.8f
Cg7 QSN__label10xt1 VSS__label0 0.8f
Cg8 IGP__label11xt1 VSS__label0 0.8f
Cg9 IGN__label12xt1 VSS__label0 0.8f
Cg10 QGP__label13xt1 VSS__label0 0.8f
Cg11 QGN__label14xt1 VSS__label0 0.8f
Cx1 IP__label16xt11 QP__label2
.ends
