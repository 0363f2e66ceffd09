"""ngspice runs on the kit's models"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from murqo.kits import ihp_sg13g2 as kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMPLAINT = re.compile(r"^\s*(error|fatal)\b|error:|no such|cannot open|can't|not found|singular matrix|aborted|"
                       r"timestep too small|could not find", re.IGNORECASE)


# KLU has no absolute pivot tolerance, so on the extracted netlists its operating point often reports
# a singular matrix that ngspice then solves by gmin stepping. Such a warning is no failure in a KLU
# run when the stepping completes; with the default solver, or where the stepping fails, it is.
SINGULAR = re.compile(r"warning: singular matrix:\s+check node \S+\s*$", re.IGNORECASE)
GMIN_DONE = re.compile(r"dynamic gmin stepping completed", re.IGNORECASE)
KLU = re.compile(r"using klu as direct linear solver", re.IGNORECASE)


def complaints(text):
    """Lines of a run's output that void it."""
    lines = [line.strip() for line in text.splitlines()]
    klu = any(KLU.search(line) for line in lines)
    found = []
    for index, line in enumerate(lines):
        if not COMPLAINT.search(line):
            continue
        if klu and SINGULAR.search(line) and any(GMIN_DONE.search(later) for later in lines[index + 1:index + 4]):
            continue
        found.append(line)
    return found


class NgspiceError(RuntimeError):
    """A run that failed or printed an error, so none of its figures may be used."""


def model_folder():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent"), kit.NAME, "libs.tech", "ngspice", "models")


def models(corner):
    """The .lib lines of a corner's transistors, resistors and capacitors."""
    folder = model_folder()
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {folder}/cornerRES.lib res_{corner.res}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}"]


def header(corner):
    return "\n".join(models(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"


def run(deck, folder, name="deck"):
    """Run a whole deck in batch mode in its own folder, one thread, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = model_folder().parent / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"{spiceinit} is missing")
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)

    # The machine's default PDK names another kit, and .spiceinit finds the OSDI models through $PDK.
    environment = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    found = complaints(text)
    if result.returncode != 0 or found:
        raise NgspiceError(f"ngspice failed in {folder}: " + ("; ".join(found[:3]) or f"exit code {result.returncode}"))
    return result.stdout


def simulate(corner, body, folder, includes=(), name="deck"):
    """Run a deck body at a corner: the title, models, temperature and vdd are added, and the files are included."""
    lines = [f"* {name} at {corner.name}", header(corner)]
    lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    lines += [body, ".end", ""]
    return run("\n".join(lines), folder, name)


def values(text):
    """{name: last value} of the lines 'name = number' that a run printed."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found
