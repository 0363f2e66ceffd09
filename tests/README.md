# Tests

You run the tests with `make test`, which sizes and draws the views and then runs pytest beside the whole sign-off. In the 2-core CI runs of commit b98a9e9 pytest took about nine minutes beside the sign-off; since commit dd497c8 it runs at the lowest priority, so that it takes the time that the sign-off leaves idle.

Test inputs that the project wrote are in `tests/cases/`, and the planted faults that `signoff run` applies are in `tests/faults/`. Files taken from elsewhere would go in `tests/fixtures/`, which holds none yet.

## Known misses

A case that fails stays in the suite, marked `xfail(strict=True)` with its reason, so that it turns into a failure once it passes and the mark must be removed.

| Test | Miss |
|---|---|
| `test_sizing.py::test_headroom_meets_target` | The tail leaves saturation at the bottom of the ramp at ss, 1.08 V and -40 C; the hand headroom is -147 mV against +50 mV. |
| `test_sizing.py::test_startup_margin_meets_target` | The hand start-up margin at fast_hot on the smallest code is 1.45 against 1.5 (1.40 before the plates were sized with the mixer's load). The plan never chooses that code at fast_hot, where the schematic cores die. |
