# Crosstalk cases

Each netlist names the twelve nets that `murqo.crosstalk` needs, with one capacitor card that it must refuse: a card with no value (`no_value.spice`), a value that is not a number (`unreadable_value.spice`), a value of `nan` on a continued card (`nan_value.spice`) and a value too large to be finite (`overflow_value.spice`). The tests also read each netlist with that card taken out, so that a case fails only on its own card. The good netlists are built in the tests themselves.
