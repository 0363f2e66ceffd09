# Mixer sizing cases

Cut-down tables of a sign-off's values, written for the tests of `murqo.mixer`:

| File | Holds |
|---|---|
| values.csv | two output_swing rows among another row |
| values_garbled.csv | a row whose condition lacks its temperature |
| values_repeated.csv | one condition twice |
| values_negative.csv | a negative swing |
| values_none.csv | no output_swing row |
