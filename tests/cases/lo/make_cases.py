"""LO bench cases from ngspice"""

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "src"))

from murqo import band, blocks, spec as specification  # noqa: E402
from murqo.devices import CapCmim, Nmos  # noqa: E402

# A fixed core, so that the cases do not move when the sizing does.
CORE = {
    "cell": "rxo_core",
    "switch": {"kind": "nmos", "w": 80.0, "l": 0.13, "ng": 16},
    "coupling": {"kind": "nmos", "w": 20.0, "l": 0.13, "ng": 4},
    "tail": {"kind": "nmos", "w": 80.0, "l": 0.5, "ng": 8},
    "dummy": {"kind": "nmos", "w": 10.0, "l": 0.13, "ng": 2},
    "load": {"kind": "rppd", "w": 4.0, "l": 1.68, "b": 0, "ps": 0.18},
    "timing": {"kind": "cmim", "w": 26.0, "l": 26.0},
}
DIODE = Nmos("diode", 10.0, 0.5, 1)
LOAD = 60e-15

# The wrong-sense case starts with the Q outputs balanced and the timing nodes free, a start
# from which this core settles with Q leading I.
BALANCED_Q = {"ip": "{vdd}", "in": "{vdd-0.4}", "qp": "{vdd-0.2}", "qn": "{vdd-0.2}"}

# name: (timing side in um, reference in A, start)
CASES = {
    "steady": (26.0, 300e-6, band.START),
    "wrong_sense": (16.0, 300e-6, BALANCED_Q),
    "dead": (26.0, 30e-6, band.START),
}


def main(names):
    spec = specification.load(HERE.parents[2] / "specs" / "qrxo.toml")
    corner = spec.corner("tt")
    core = blocks.from_record(CORE)
    for name in names or CASES:
        side, reference, start = CASES[name]
        sized = blocks.RelaxationCore(**{**{field: getattr(core, field) for field in
                                            ("switch", "coupling", "tail", "dummy", "load")},
                                         "timing": CapCmim("timing", side, side)})
        folder = HERE / "runs" / name
        print(f"make_cases: {name}, side {side:g} um, {reference * 1e6:g} uA", flush=True)
        band.run_coupled(corner, sized, DIODE, reference, LOAD, folder, start)
        (HERE / name).mkdir(exist_ok=True)
        for wave in ("i.txt", "q.txt"):
            shutil.copy(folder / wave, HERE / name / wave)
        shutil.rmtree(HERE / "runs")


if __name__ == "__main__":
    main(sys.argv[1:])
