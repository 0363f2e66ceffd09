# Coupling study cases

`qrxo.sizes.json` is the qrxo record that `murqo size` wrote for the 3.885 um lag (12.5 um timing plates, 6.4 um and 15.6 um bank plates), copied here so that the tests of `murqo.coupling` do not move when the sizing does. You write it again with `make size` and a copy of `build/qrxo.sizes.json`.
