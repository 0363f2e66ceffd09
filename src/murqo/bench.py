"""What every command bench shares: its error, settings, JSON reading and the band plan's condition for a corner

A command bench takes its code and its gate starts from the band plan's condition whose transistor, resistor and
capacitor corners, supply and temperature are those of the sign-off corner, never from the corner's name. The model
corners are read from the .lib lines of $SIGNOFF_HEADER, with the kit's _mismatch suffix of a Monte Carlo sample
removed (Design review of the plan, finding 19). This module imports no bench, so that the benches form no circle.
"""

import dataclasses
import json
import math
from pathlib import Path

PLAN = "build/qrxo.plan.json"
PLACES = 32
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
# the kit's model files whose section sets a part of the corner: {file: (part, section prefix, allowed)}
MODEL_FILES = {"cornermoslv.lib": ("process", "mos_", PROCESSES),
               "cornerres.lib": ("res", "res_", PASSIVES),
               "cornercap.lib": ("cap", "cap_", PASSIVES)}
MISMATCH = "_mismatch"
PARTS = ("process", "res", "cap")


class BenchError(RuntimeError):
    """A bench that cannot run: a missing or garbled plan, header or setting, or a simulation that failed."""


# JSON and settings

def read_json(path, error=None, hint="run 'murqo size'"):
    """A JSON file that a step of the flow writes; a missing one names the step in the hint."""
    error = error or BenchError
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file; {hint}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as reason:
        raise error(f"{path}: cannot be read ({reason})") from None


def read_plan(path):
    """The band plan of murqo size."""
    path = Path(path)
    plan = read_json(path)
    needed = ("band_ghz", "reference_a", "load_f", "codes", "bits", "predicted_ghz", "start", "conditions", "crossings")
    if not isinstance(plan, dict) or any(key not in plan for key in needed):
        raise BenchError(f"{path}: not a band plan of murqo size")
    if len(plan["codes"]) != PLACES or len(plan["bits"]) != PLACES:
        raise BenchError(f"{path}: the plan does not hold {PLACES} codes")
    return plan


def settings(environment):
    """The header, netlist and run folder that signoff gives a command bench."""
    for setting in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(setting):
            raise BenchError(f"the setting {setting} is missing")
    return environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"]


# the corner's content

@dataclasses.dataclass(frozen=True)
class Condition:
    """A corner's content: transistor, resistor and capacitor corners, supply and temperature. name is the plan's
    name of a condition, and crossing is true for a crossing that the project lists and the plan holds no code for."""

    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    crossing: bool = False

    def same(self, other):
        """True where other has the same models, supply and temperature, whatever its name."""
        return all(getattr(self, part) == getattr(other, part) for part in PARTS) and \
            math.isclose(self.vdd, other.vdd, abs_tol=1e-9) and math.isclose(self.temp, other.temp, abs_tol=1e-9)

    def describe(self):
        return f"{self.process} transistors, {self.res} resistors, {self.cap} capacitors, {self.vdd:g} V, {self.temp:g} C"


def header_models(path):
    """{process, res, cap} of a header's .lib lines of the kit's low-voltage MOS, resistor and capacitor files, the
    _mismatch suffix of a Monte Carlo sample removed. A missing, repeated or unknown section fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such header") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() != ".lib":
            continue
        named = [word for word in words[1:2] if Path(word.strip("\"'")).name.lower() in MODEL_FILES]
        if not named:
            continue
        part, prefix, allowed = MODEL_FILES[Path(named[0].strip("\"'")).name.lower()]
        if len(words) != 3:
            raise BenchError(f"{path}: line {number} is not '.lib FILE SECTION': {line.strip()!r}")
        section = words[2].lower()
        value = section[len(prefix):] if section.startswith(prefix) else None
        if value is not None and value.endswith(MISMATCH):
            value = value[:-len(MISMATCH)]
        if value not in allowed:
            raise BenchError(f"{path}: line {number} loads the section {words[2]!r}, not one of "
                             f"{', '.join(prefix + name for name in allowed)} (with or without {MISMATCH})")
        if part in found:
            raise BenchError(f"{path}: line {number} loads a second {part} corner")
        found[part] = value
    missing = [part for part in PARTS if part not in found]
    if missing:
        raise BenchError(f"{path}: no .lib line sets the {', '.join(missing)} corner")
    return found


def corner(environment):
    """The sign-off corner's content: the models of $SIGNOFF_HEADER and the supply and temperature settings. A process
    setting that differs from the header's transistors fails."""
    try:
        header = environment["SIGNOFF_HEADER"]
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BenchError(f"the setting {error.args[0]} is missing") from None
    except ValueError as error:
        raise BenchError(f"a supply or temperature setting is not a number ({error})") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError(f"the supply {vdd} or temperature {temp} is not finite")
    models = header_models(header)
    process = environment.get("SIGNOFF_PROCESS")
    if process is not None and process != models["process"]:
        raise BenchError(f"SIGNOFF_PROCESS = {process!r} differs from the header's transistors, {models['process']}")
    return Condition(environment.get("SIGNOFF_CORNER", ""), models["process"], models["res"], models["cap"], vdd, temp)


def _conditions(plan, key, crossing):
    table = plan.get(key) if isinstance(plan, dict) else None
    if not isinstance(table, dict):
        raise BenchError(f"the plan has no {key}; run 'murqo size'")
    found = []
    for name, setting in table.items():
        try:
            if not isinstance(setting, dict) or not all(isinstance(setting.get(part), str) for part in PARTS):
                raise TypeError
            numbers = [setting[key] for key in ("vdd", "temp")]
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in numbers):
                raise TypeError
        except (TypeError, KeyError):
            raise BenchError(f"the plan's {key[:-1]} {name} is not a transistor, resistor and capacitor corner, "
                             f"a supply and a temperature") from None
        found.append(Condition(name, setting["process"], setting["res"], setting["cap"], float(numbers[0]),
                               float(numbers[1]), crossing))
    return found


def plan_condition(plan, content):
    """The plan's condition with the content's models, supply and temperature, or else the listed crossing with them.

    content is a Condition or a corner of the specification. Any other content fails, as does a plan that holds two
    conditions or two crossings of the same content."""
    for key, crossing in (("conditions", False), ("crossings", True)):
        same = [found for found in _conditions(plan, key, crossing) if found.same(content)]
        if len(same) > 1:
            raise BenchError(f"the plan's {key} {', '.join(found.name for found in same)} have the same content: "
                             f"{same[0].describe()}")
        if same:
            return same[0]
    label = f"the corner {content.name}" if getattr(content, "name", "") else "the corner"
    raise BenchError(f"{label} ({Condition('', content.process, content.res, content.cap, content.vdd, content.temp).describe()}) "
                     f"matches no condition of the band plan and no crossing that the project lists")


def condition(plan, environment):
    """The plan's condition or listed crossing of the sign-off corner that signoff gives a command bench."""
    return plan_condition(plan, corner(environment))


# the studies that run a bench's decks outside signoff

STUDY_NETLIST = "build/signoff/qrxo/spec/lo/tt_temp_27_vdd_1.2/cells.spice"


def study_arguments(parser, out_help="folder of the tables (default doc/results)"):
    """The options of a study of a bench: the extracted lo_mixer, the words that name its sign-off, the folder of the
    tables and the ngspice runs at a time."""
    import os

    parser.add_argument("--netlist", default=STUDY_NETLIST, help=f"extracted lo_mixer (default {STUDY_NETLIST})")
    parser.add_argument("--source", required=True, help="words that name the sign-off, written into the tables")
    parser.add_argument("--out", default="doc/results", help=out_help)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")

def study_setting(arguments, corner_name="tt"):
    """The specification, build folder, band plan, a corner of the specification and its plan condition, and the
    extracted lo_mixer that a study of a bench runs (arguments.spec, arguments.build, arguments.netlist)."""
    from murqo import spec as specification

    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    plan = read_plan(build / "qrxo.plan.json")
    corner = spec.corner(corner_name)
    source = Path(arguments.netlist)
    if not source.is_file():
        raise BenchError(f"{source}: no extracted lo_mixer; run 'make signoff'")
    return spec, build, plan, corner, plan_condition(plan, corner), source
