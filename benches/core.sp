* rxo_core alone on its fixed timing capacitor
.include $ROOT/cells/rxo_core.bench.spice

vdd vdd 0 {vdd}
iref vdd nb {ibias}
xbias nb 0 rxo_core_bias
xdut vdd 0 op on 0 0 sp sn nb rxo_core

* start off balance, with OP high
.ic v(op)={vdd} v(on)={vdd-0.3}

* KLU, as in the lo bench
.option klu
.tran 5p 10n
.meas tran idd_ma avg par('-1000*i(vdd)') from=5n to=10n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(op)-v(on)
.endc
