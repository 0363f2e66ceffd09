* qrxo extracted, one capacitor of nan on a continued card
.subckt qrxo IP IN QP QN VSS
Cg0 ip__label3xt1 vss__label0 0.8f
Cg1 in__label4xt1 vss__label0 0.8f
Cg2 qp__label5xt1 vss__label0 0.8f
Cg3 qn__label6xt1 vss__label0 0.8f
Cg4 isp__label7xt1 vss__label0 0.8f
Cg5 isn__label8xt1 vss__label0 0.8f
Cg6 qsp__label9xt1 vss__label0 0.8f
Cg7 qsn__label10xt1 vss__label0 0.8f
Cg8 igp__label11xt1 vss__label0 0.8f
Cg9 ign__label12xt1 vss__label0 0.8f
Cg10 qgp__label13xt1 vss__label0 0.8f
Cg11 qgn__label14xt1 vss__label0 0.8f
Cx1 qn__label2 qgp__label5
+ nan
.ends
