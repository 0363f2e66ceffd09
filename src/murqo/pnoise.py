"""Phase noise bench of lo_mixer: trnoise sources sized by .noise, the cycle jitter, and the 1/f part from sensitivities

ngspice has no periodic noise analysis, so the bench estimates L(1 MHz) in three steps (Murqo architecture, Phase noise
bench):

1. A transient of the extracted lo_mixer at the corner's code gives each device class's terminal voltages over the
   cycle. Each class's schematic device is biased at the mean of its conducting samples, and .noise gives the white
   and the 1/f parts of its drain current noise there (for a resistor, the current through it).
2. One run with a trnoise current source across every device of the extracted netlist, each carrying its finger's
   share of its device's width, times the class's conducting fraction, all scaled by K in amplitude. The cycle jitter
   sigma_c of that run gives the white part, L = f^3 sigma_c^2 / df^2, lowered by 20 log K.
3. For each class with a 1/f part, two short runs with a small DC current of each sign across the devices of one
   instance give the frequency's sensitivity K_f, and L = N K_f^2 S_1/f(df) / (2 df^2) over its N instances.
"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from murqo import bench, blocks, lo, measure, ngspice

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
# The white part is read where the device's 1/f part has fallen far under it, and below the LO.
WHITE_HZ = 1e9
# trnoise draws a sample every NT and interpolates between them: its one-sided density is 2 NA^2 NT, falling as
# sinc^4(f NT) towards 1 / (2 NT). At 20 ps it keeps 98 % of the density at the LO and 87 % at its third harmonic, and
# a noisy run of lo_mixer took 0.64 of the time at 10 ps; the study compares the two over five seeds.
NT_PS = 20.0
# the sources' amplitude over the devices' noise, and the noisy run's length and the part of it that the jitter skips
K = 10.0
NOISY_NS = 48.0
SKIP_NS = 6.0
SEED = 1
# The sources, scaled by K, move the swing by several percent between groups of five periods (5.2 % at slow, 1.08 V
# and 125 C), where the lo bench holds a live oscillator to 2 %; the noiseless run of the operating points holds the
# oscillator to 2 % first, so the noisy run is read as dead only where its swing falls by more than a quarter.
NOISY_TOLERANCE = 0.25
# The 1/f sensitivity runs: a DC current of each sign across one instance, this share of its mean current, and the
# frequency read as the lo bench reads it.
SENSE_SHARE = 0.02
SENSE_NS = lo.STOP_NS
LEAST_PERIODS = 40
# Printed for a run that cannot give a figure (a dead oscillator, too few cycles): far above any limit.
FAILED_DBC = 0.0
CLASSES = ("core", "coupling", "tail", "diode", "load", "lag", "bank", "mixer", "replica")
OUTPUTS = ("ip", "in", "qp", "qn")
COUPLING_GATES = ("xqrxo_igp", "xqrxo_ign", "xqrxo_qgp", "xqrxo_qgn")
TIMING = ("xqrxo_isp", "xqrxo_isn", "xqrxo_qsp", "xqrxo_qsn")
BITS = ("b0", "b1", "b2", "k0", "k1")
MIXER_GATES = ("xmixer_gip", "xmixer_gin", "xmixer_gqp", "xmixer_gqn")


class BenchError(bench.BenchError):
    """A phase noise bench that cannot run or read its runs."""


# the extracted netlist's devices and their classes

@dataclasses.dataclass(frozen=True)
class Device:
    """One device line of the extracted lo_mixer: its name, model, terminal nets and width and length in um."""

    name: str
    model: str
    nets: tuple
    w: float
    l: float

    @property
    def bases(self):
        """The terminal nets without the extraction's piece suffix, in lower case."""
        return tuple(base(net) for net in self.nets)


MODELS = ("sg13_lv_nmos", "rppd", "cap_cmim")


def base(net):
    return net.split("__")[0].lower()


def _micro(text):
    text = text.lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def devices(text):
    """The devices of the lo_mixer subcircuit of an extracted netlist."""
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lo_mixer"
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.lower() in MODELS]
        if len(models) != 1:
            raise BenchError(f"line {number}: {line.strip()[:80]!r} names no single model of {', '.join(MODELS)}")
        index = models[0]
        settings = dict(word.lower().split("=", 1) for word in words[index + 1:] if "=" in word)
        try:
            w, l = _micro(settings["w"]), _micro(settings["l"])
        except (KeyError, ValueError):
            raise BenchError(f"line {number}: {words[0]} has no width and length") from None
        found.append(Device(words[0], words[index].lower(), tuple(words[1:index]), w, l))
    if not found:
        raise BenchError("the netlist holds no device of a lo_mixer subcircuit")
    return found


def classify(found, bits):
    """{class: [device]} of the devices that carry a noise source, and [(device, reason)] of those left out.

    bits holds the code's bank bits by name ({"B0": 1, ...}); a bank switch whose bit is off carries no source."""
    classes = {name: [] for name in CLASSES}
    left = []
    on = {name.lower() for name, value in bits.items() if int(value)}
    for device in found:
        if device.model == "cap_cmim":
            continue
        if device.model == "rppd":
            ends = set(device.bases[:2])
            if "vdd" in ends and ends & set(OUTPUTS):
                classes["load"].append(device)
            elif ends & set(OUTPUTS) and ends & set(COUPLING_GATES):
                classes["lag"].append(device)
            else:
                left.append((device, "a bias resistor of the bank or the mixer, outside the oscillator's loop"))
            continue
        drain, gate, source = device.bases[:3]
        if gate in OUTPUTS:
            classes["core"].append(device)
        elif gate in COUPLING_GATES:
            classes["coupling"].append(device)
        elif gate == "ibias":
            classes["diode" if "ibias" in (drain, source) else "tail"].append(device)
        elif gate in BITS:
            if gate in on:
                classes["bank"].append(device)
            else:
                left.append((device, f"a bank switch whose bit {gate.upper()} is off"))
        elif gate in MIXER_GATES:
            classes["mixer"].append(device)
        elif gate == "ilo":
            classes["replica"].append(device)
        elif {drain, gate, source} == {"vss"}:
            left.append((device, "a dummy, every terminal on VSS"))
        else:
            raise BenchError(f"{device.name} ({device.model}, gate {gate}) fits no device class")
    empty = [name for name, members in classes.items() if not members and name != "bank"]
    if empty:
        raise BenchError(f"no device of the class {', '.join(empty)} in the netlist")
    return classes, left


# each class's operating point in the running oscillator

# the nets of one instance of each class, as the lo deck saves them: (gate, drain, source) of a transistor class and
# (from, to) of a resistor class; "vdd" and "0" are the supply and ground, and a bank switch's plates sit at VSS
INSTANCE = {"core": ("in", "ip", "xqrxo_isp"), "coupling": ("xqrxo_igp", "ip", "xqrxo_isp"),
            "tail": ("ibias", "xqrxo_isp", "0"), "diode": ("ibias", "ibias", "0"), "bank": ("vdd", "0", "0"),
            "mixer": ("xmixer_gip", "0", "0"), "replica": ("ilo", "ilo", "0"), "load": ("vdd", "ip"),
            "lag": ("qp", "xqrxo_igp")}
# instances of each class in lo_mixer
INSTANCES = {"core": 4, "coupling": 4, "tail": 4, "diode": 1, "bank": None, "mixer": 4, "replica": 1, "load": 4,
             "lag": 4}
TOP_NETS = ("ip", "in", "qp", "qn", "ibias", "ilo")
PROBED = ("ip", "qp", "xqrxo_isp", "xqrxo_igp", "ibias", "xmixer_gip", "ilo", "in")


def vector(net):
    return f"v({net})" if net in TOP_NETS else f"v(xdut.{net})"


def schematic(name, qrxo, mixer):
    """The schematic device of a class: a transistor or a resistor of the sized blocks."""
    return {"core": qrxo.core.switch, "coupling": qrxo.core.coupling, "tail": qrxo.core.tail, "diode": qrxo.diode,
            "bank": qrxo.bank.fine_switch, "mixer": mixer.switch, "replica": mixer.replica, "load": qrxo.core.load,
            "lag": qrxo.lag}[name]


@dataclasses.dataclass(frozen=True)
class Bias:
    """A class's operating point while it conducts, and the share of the period in which it does."""

    name: str
    voltages: tuple
    fraction: float


def uniform(folder, net, f_ghz, vdd, periods=4):
    """A probed net over the last whole LO periods of a run on a uniform grid; vdd and ground as constants."""
    if net == "vdd":
        return None, vdd
    if net == "0":
        return None, 0.0
    times, values = measure.read_waveform(Path(folder, f"{net}.txt"))
    span = periods / (f_ghz * 1e9)
    if times[-1] - times[0] < span:
        raise BenchError(f"{folder}: the run is shorter than {periods} LO periods")
    grid = np.linspace(times[-1] - span, times[-1], 400 * periods, endpoint=False)
    return grid, np.interp(grid, times, values)


def conduction(current):
    """The share of the samples in which a transistor carries more than half its largest current."""
    current = np.asarray(current, dtype=float)
    if not current.size or not np.all(np.isfinite(current)) or current.max() <= 0:
        raise BenchError("a class's current over the period is empty, not a number or never positive")
    return float(np.mean(current > 0.5 * current.max()))


def biases(folder, f_ghz, vdd, table, condition, qrxo, mixer):
    """{class: Bias} from the probed nets of a finished run."""
    found = {}
    for name, nets in INSTANCE.items():
        values = [uniform(folder, net, f_ghz, vdd)[1] for net in nets]
        count = max(np.size(value) for value in values)
        values = [np.broadcast_to(np.asarray(value, dtype=float), (count,)) for value in values]
        if len(nets) == 2:
            found[name] = Bias(name, tuple(float(np.mean(value)) for value in values), 1.0)
            continue
        gate, drain, source = values
        device = schematic(name, qrxo, mixer)
        current = np.array([table.current(condition.process, condition.temp, device.l, device.w, g - s,
                                          max(d - s, 0.05), s) for g, d, s in zip(gate, drain, source)])
        fraction = conduction(current)
        on = current > 0.5 * current.max()
        found[name] = Bias(name, (float(np.mean(gate[on])), float(np.mean(drain[on])), float(np.mean(source[on]))),
                           fraction)
    return found


# .noise of each class at its operating point

@dataclasses.dataclass(frozen=True)
class Density:
    """One-sided current noise densities of a class's schematic device in A^2/Hz: white, and 1/f at the offset."""

    name: str
    white: float
    flicker: float
    current_a: float


def noise_deck(header, device, bias):
    """A .noise deck of one schematic device at its bias: the current through the source that holds its drain (for a
    resistor its first end), read as a voltage by a noiseless current-controlled source of 1 ohm."""
    lines = [f"* noise density of the {bias.name} class", f'.include "{header}"']
    if len(bias.voltages) == 2:
        first, second = bias.voltages
        lines += [f"va na 0 {first:.6g}", f"vb nb 0 dc {second:.6g} ac 1", "vsense na nsense 0",
                  f"xr nsense nb 0 rppd w={device.w:g}u l={device.l:g}u b={device.b:g}", "hout out 0 vsense 1",
                  ".noise v(out) vb dec 10 1e3 1e10"]
    else:
        gate, drain, source = bias.voltages
        lines += [f"vd nd 0 {drain:.6g}", f"vg ng 0 dc {gate:.6g} ac 1", f"vs ns 0 {source:.6g}", "vsense nd nsense 0",
                  f"xm nsense ng ns 0 sg13_lv_nmos w={device.w:g}u l={device.l:g}u ng={device.ng}",
                  "hout out 0 vsense 1", ".noise v(out) vg dec 10 1e3 1e10"]
    lines += [".control", "set num_threads=1", "run", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
              "wrdata noise.txt onoise_spectrum", "op", "let isense = i(vsense)", "print isense", ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_density(name, path, printed):
    """The white density at WHITE_HZ, the 1/f part at OFFSET_HZ above it, and the device's current."""
    try:
        frequencies, values = measure.read_waveform(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if "isense" not in printed:
        raise BenchError(f"{path}: the noise run printed no current")
    density = values ** 2
    if not (frequencies[0] <= OFFSET_HZ and frequencies[-1] >= WHITE_HZ):
        raise BenchError(f"{path}: the densities do not span {OFFSET_HZ:g} to {WHITE_HZ:g} Hz")
    white = float(np.interp(math.log(WHITE_HZ), np.log(frequencies), density))
    total = float(np.interp(math.log(OFFSET_HZ), np.log(frequencies), density))
    return Density(name, white, max(total - white, 0.0), abs(printed["isense"]))


def densities(header, folder, found, qrxo, mixer):
    """{class: Density} of every class at its bias."""
    result = {}
    for name, bias in found.items():
        run_folder = Path(folder, f"noise_{name}")
        try:
            text = ngspice.run(noise_deck(header, schematic(name, qrxo, mixer), bias), run_folder, name="noise")
        except ngspice.NgspiceError as error:
            raise BenchError(str(error)) from None
        result[name] = read_density(name, run_folder / "noise.txt", ngspice.values(text))
    return result


# the noisy run

def share(device, members, name, qrxo, mixer):
    """The part of its class's schematic device that one extracted device is: its width over the device's for a
    transistor, 1 for a resistor, which the extraction keeps whole."""
    if device.model == "rppd":
        return 1.0
    return device.w / schematic(name, qrxo, mixer).w


def sources(classes, found, noise, qrxo, mixer, k=K, nt_ps=NT_PS):
    """A trnoise current source across every classed device: its share of the class's white density, times the class's
    conducting fraction, times k^2, as NA = sqrt(S / (2 NT))."""
    lines = []
    for name, members in classes.items():
        for index, device in enumerate(members):
            density = noise[name].white * share(device, members, name, qrxo, mixer) * found[name].fraction * k ** 2
            amplitude = math.sqrt(density / (2 * nt_ps * 1e-12))
            first, second = (device.nets[0], device.nets[2]) if device.model == "sg13_lv_nmos" else device.nets[:2]
            lines.append(f"inoise_{name}{index} {first} {second} dc 0 trnoise({amplitude:.6g} {nt_ps:g}p 0 0)")
    return lines


def inserted(text, lines):
    """The extracted netlist with lines added at the end of the lo_mixer subcircuit."""
    rows = text.splitlines()
    starts = [index for index, row in enumerate(rows) if row.lower().startswith(".subckt lo_mixer")]
    if len(starts) != 1:
        raise BenchError("the netlist holds no single .subckt lo_mixer")
    ends = [index for index, row in enumerate(rows) if index > starts[0] and row.lower().startswith(".ends")]
    if not ends:
        raise BenchError("the lo_mixer subcircuit has no .ends")
    return "\n".join(rows[:ends[0]] + list(lines) + rows[ends[0]:]) + "\n"


def seeded(deck, seed):
    """The deck with its transient noise seeded: setseed before the run."""
    if "\nrun\n" not in deck:
        raise BenchError("the deck has no run line to seed")
    return deck.replace("\nrun\n", f"\nsetseed {seed}\nrun\n", 1)


def cycle_jitter(times, values, skip_s, least=LEAST_PERIODS):
    """The LO frequency and the cycle jitter (the standard deviation of the period) of a differential output after
    skip_s, from its rising and its falling zero crossings, each read apart and their variances averaged."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    variances, means, counts = [], [], []
    for sign in (1, -1):
        try:
            edges = measure.crossings(times, sign * values)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        periods = np.diff(edges[edges >= skip_s])
        if len(periods) < least:
            raise BenchError(f"{len(periods)} periods after {skip_s * 1e9:g} ns, fewer than {least}")
        variances.append(float(np.var(periods, ddof=1)))
        means.append(float(np.mean(periods)))
        counts.append(len(periods))
    return 1 / float(np.mean(means)), math.sqrt(float(np.mean(variances))), min(counts)


def white_dbc(f_hz, sigma_s, k=K, offset_hz=OFFSET_HZ):
    """L(offset) of white noise from the cycle jitter: f^3 sigma^2 / df^2, lowered by 20 log k."""
    if not (f_hz > 0 and sigma_s > 0 and k > 0):
        raise BenchError(f"a frequency of {f_hz:g} Hz, a jitter of {sigma_s:g} s and k = {k:g} give no phase noise")
    return 10 * math.log10(f_hz ** 3 * sigma_s ** 2 / offset_hz ** 2) - 20 * math.log10(k)


def flicker_dbc(sensitivity, density, instances, offset_hz=OFFSET_HZ):
    """L(offset) of one class's 1/f noise: N K_f^2 S(df) / (2 df^2) over its N instances, in dBc/Hz."""
    power = instances * sensitivity ** 2 * density / (2 * offset_hz ** 2)
    return 10 * math.log10(power) if power > 0 else -math.inf


def added(*levels):
    """Phase noise levels in dBc/Hz added in power."""
    power = sum(10 ** (level / 10) for level in levels if math.isfinite(level))
    return 10 * math.log10(power) if power > 0 else -math.inf


def fom_db(l_dbc, f_hz, power_w, offset_hz=OFFSET_HZ):
    """-L + 20 log(f / df) - 10 log(P / 1 mW)."""
    return -l_dbc + 20 * math.log10(f_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


# the 1/f part: the frequency's sensitivity to a DC current across one instance of a class

def instance(classes, name):
    """[(device, from_net, to_net, part)] of the one instance of a class that INSTANCE names: a current from from_net
    to to_net adds to the device's own, and part is the device's share of the instance."""
    nets = INSTANCE[name]
    wanted = ["vss" if net == "0" else net for net in nets]
    found = []
    for device in classes[name]:
        bases = device.bases
        if len(nets) == 2:
            if set(bases[:2]) == set(wanted):
                first = 0 if bases[0] == wanted[0] else 1
                found.append((device, device.nets[first], device.nets[1 - first], 1.0))
            continue
        gate, drain, source = wanted
        if bases[1] == gate and {bases[0], bases[2]} == {drain, source}:
            first = 0 if bases[0] == drain else 2
            found.append((device, device.nets[first], device.nets[2 - first], device.w))
    if not found:
        raise BenchError(f"no device of the {name} class on the nets {', '.join(nets)}")
    total = sum(part for *_, part in found)
    return [(device, first, second, part / total) for device, first, second, part in found]


def injected(members, current_a):
    """DC current sources that add current_a to one instance, split by its devices' shares."""
    return [f"isense{index} {first} {second} dc {current_a * part:.6g}"
            for index, (_, first, second, part) in enumerate(members)]


# the bench

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.pnoise", description="Phase noise bench of the extracted "
                                                                                  "lo_mixer.")
    parser.add_argument("--plan", default=bench.PLAN, help=f"band plan of murqo size (default {bench.PLAN})")
    parser.add_argument("--build", default="build", help="the build folder with the sizes (default build)")
    parser.add_argument("--k", type=float, default=K, help=f"amplitude scale of the noise sources (default {K:g})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the transient noise (default {SEED})")
    parser.add_argument("--stop", type=float, default=NOISY_NS, help=f"length of the noisy run in ns (default {NOISY_NS:g})")
    parser.add_argument("--nt", type=float, default=NT_PS, help=f"trnoise sample time in ps (default {NT_PS:g})")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        found = run_bench(arguments, os.environ, log)
    except bench.BenchError as error:
        log(f"pnoise: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


@dataclasses.dataclass
class Prepared:
    """What every run of the bench at one condition shares: the plan, the code, the netlist's classes, and each
    class's operating point and densities."""

    plan: dict
    place: int
    condition: bench.Condition
    header: str
    text: str
    classes: dict
    bias: dict
    noise: dict
    qrxo: object
    mixer: object
    f_ghz: float


def prepare(plan, header, cells, folder, condition, build, log):
    """The code, the classes and the operating points and densities at a condition; None where the oscillator is dead
    in the operating point's run."""
    from murqo import sizing

    lo.check_nodes(cells, lo.inner_nodes("lo_mixer", plan["start"]) + [net for net in PROBED if net not in TOP_NETS])
    place, _ = lo.code(plan, condition, header, cells, Path(folder, "search"), log)
    build = Path(build)
    try:
        qrxo = blocks.read(build / "qrxo.sizes.json")
        mixer = blocks.read(build / "qmixer.sizes.json")
        table = sizing.load_table()
    except (blocks.BlockError, OSError, ValueError) as error:
        raise BenchError(f"the sizes or the characterisation cannot be read ({error}); run 'make views'") from None
    text = Path(cells).read_text()
    classes, _ = classify(devices(text), plan["bits"][place])
    op_folder = Path(folder, "op")
    deck = lo.deck(plan, place, header, cells, name="op", condition=condition.name,
                   written_more={f"{net}.txt": vector(net) for net in PROBED},
                   saved_more=[vector(net) for net in PROBED])
    run(deck, op_folder, "op")
    oscillation = measure.oscillation(*measure.read_waveform(op_folder / "i.txt"))
    if not oscillation.alive:
        log(f"pnoise: {condition.name}: the oscillator is dead ({oscillation.reason})")
        return None
    bias = biases(op_folder, oscillation.f_ghz, condition.vdd, table, condition, qrxo, mixer)
    noise = densities(header, folder, bias, qrxo, mixer)
    for name in CLASSES:
        log(f"pnoise: {name}: {len(classes[name])} devices, conducting {bias[name].fraction:.3f} of the period at "
            + ", ".join(f"{value:.3f}" for value in bias[name].voltages) + f" V; white {noise[name].white:.4g} A2/Hz, "
            f"1/f at {OFFSET_HZ:g} Hz {noise[name].flicker:.4g} A2/Hz, {noise[name].current_a * 1e3:.4g} mA")
    return Prepared(plan, place, condition, header, text, classes, bias, noise, qrxo, mixer, oscillation.f_ghz)


def noisy(prepared, folder, k=K, nt_ps=NT_PS, seed=SEED, stop_ns=NOISY_NS, only=None):
    """One noisy run: (f in Hz, cycle jitter in s, periods, supply current in mA), or None and the reason where the run
    is dead or holds too few periods. k = 0 leaves the sources out, for the numerical floor, and only, where given,
    keeps the sources of those classes alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_noisy.spice"
    kept = {name: members for name, members in prepared.classes.items() if only is None or name in only}
    lines = sources(kept, prepared.bias, prepared.noise, prepared.qrxo, prepared.mixer, k, nt_ps) if k > 0 else []
    cells.write_text(inserted(prepared.text, lines))
    deck = lo.deck(prepared.plan, prepared.place, prepared.header, cells.resolve(), stop_ns=stop_ns, name="pnoise",
                   condition=prepared.condition.name)
    printed = run(seeded(deck, seed), folder, "pnoise")
    times, values = measure.read_waveform(folder / "i.txt")
    alive = measure.oscillation(times, values, tolerance=NOISY_TOLERANCE)
    if not alive.alive:
        return None, f"the noisy run is dead ({alive.reason})"
    try:
        f_hz, sigma, count = cycle_jitter(times, values, SKIP_NS * 1e-9)
    except BenchError as error:
        return None, str(error)
    return (f_hz, sigma, count, printed["idd_ma"]), "read"


def sensitivities(prepared, folder, log):
    """{class: (K_f in Hz/A, the step in A, L of its 1/f part)} of every class with a 1/f part and a current."""
    parts = {}
    for name in CLASSES:
        flicker = prepared.noise[name].flicker * prepared.bias[name].fraction ** 2
        if flicker <= 0 or prepared.noise[name].current_a <= 0 or INSTANCES[name] is None:
            continue
        step = SENSE_SHARE * prepared.noise[name].current_a
        members = instance(prepared.classes, name)
        frequencies = []
        for sign in (1, -1):
            sense_folder = Path(folder, f"sense_{name}_{'plus' if sign > 0 else 'minus'}")
            sense_cells = sense_folder / "cells_sense.spice"
            sense_folder.mkdir(parents=True, exist_ok=True)
            sense_cells.write_text(inserted(prepared.text, injected(members, sign * step)))
            run(lo.deck(prepared.plan, prepared.place, prepared.header, sense_cells.resolve(), stop_ns=SENSE_NS,
                        name="sense", condition=prepared.condition.name), sense_folder, "sense")
            reading = measure.oscillation(*measure.read_waveform(sense_folder / "i.txt"))
            if not reading.alive:
                raise BenchError(f"the sensitivity run of {name} is dead ({reading.reason})")
            frequencies.append(reading.f_ghz * 1e9)
        sensitivity = (frequencies[0] - frequencies[1]) / (2 * step)
        parts[name] = (sensitivity, step, flicker_dbc(sensitivity, flicker, INSTANCES[name]))
        log(f"pnoise: {name}: K_f {sensitivity:.4g} Hz/A from +-{step * 1e6:.4g} uA, 1/f part {parts[name][2]:.2f} dBc/Hz")
    return parts


def run_bench(arguments, environment, log):
    plan = bench.read_plan(arguments.plan)
    header, cells, folder = bench.settings(environment)
    condition = bench.condition(plan, environment)
    prepared = prepare(plan, header, cells, folder, condition, arguments.build, log)
    failed = {"l1m_dbc": FAILED_DBC, "l1m_white_dbc": FAILED_DBC, "l1m_flicker_dbc": FAILED_DBC, "fom_db": 0.0,
              "f_ghz": 0.0}
    if prepared is None:
        return failed
    found, reason = noisy(prepared, Path(folder, "noisy"), arguments.k, arguments.nt, arguments.seed, arguments.stop)
    if found is None:
        log(f"pnoise: {condition.name}: {reason}")
        return dict(failed, code_place=prepared.place)
    f_hz, sigma, count, idd_ma = found
    white = white_dbc(f_hz, sigma, arguments.k)
    parts = sensitivities(prepared, folder, log)
    flicker_total = added(*(part[2] for part in parts.values()))
    total = added(white, flicker_total)
    power = condition.vdd * idd_ma * 1e-3
    log(f"pnoise: {condition.name}, code place {prepared.place}: {count} periods, jitter {sigma * 1e15:.1f} fs at K = "
        f"{arguments.k:g}, white {white:.2f}, 1/f {flicker_total:.2f}, total {total:.2f} dBc/Hz, {power * 1e3:.3g} mW")
    return {"l1m_dbc": total, "l1m_white_dbc": white,
            "l1m_flicker_dbc": flicker_total if math.isfinite(flicker_total) else -1000.0,
            "fom_db": fom_db(total, f_hz, power), "jitter_fs": sigma / arguments.k * 1e15, "f_ghz": f_hz * 1e-9,
            "idd_ma": idd_ma, "periods": count, "code_place": prepared.place}


# the method checks, made once (make study)

SEEDS = (1, 2, 3, 4, 5)


def resistor_check(header, folder, device, bias, nt_ps=NT_PS, stop_ns=2000.0):
    """The kit resistor's density by .noise, against the density that a trnoise source set from it drives into a
    noiseless 1 kohm resistor, read by Welch's method over 10 MHz to 1 GHz: (noise, trnoise) in A^2/Hz."""
    from scipy import signal

    noise_folder = Path(folder, "resistor_noise")
    density = read_density("load", noise_folder / "noise.txt",
                           ngspice.values(ngspice.run(noise_deck(header, device, bias), noise_folder, name="noise")))
    amplitude = math.sqrt(density.white / (2 * nt_ps * 1e-12))
    tran_folder = Path(folder, "resistor_trnoise")
    deck = "\n".join(["* trnoise into a noiseless resistor", f"in 0 a dc 0 trnoise({amplitude:.6g} {nt_ps:g}p 0 0)",
                      "r1 a 0 1k noisy=0", f".tran {nt_ps:g}p {stop_ns:g}n 0 {nt_ps:g}p", ".control", "setseed 1",
                      "run", "set wr_singlescale", "set wr_vecnames", "wrdata a.txt v(a)", ".endc", ".end", ""])
    ngspice.run(deck, tran_folder, name="trnoise")
    times, values = measure.read_waveform(tran_folder / "a.txt")
    grid = np.arange(times[0], times[-1], nt_ps * 1e-12)
    frequencies, power = signal.welch(np.interp(grid, times, values) / 1e3, fs=1 / (nt_ps * 1e-12), nperseg=8192)
    band = (frequencies >= 1e7) & (frequencies <= 1e9)
    return density.white, float(np.mean(power[band]))


def finger_check(header, folder, device, bias):
    """.noise of a multi-finger device against the sum of its fingers, each a device of one finger of its own, as the
    extraction writes them: (device, fingers) white densities in A^2/Hz."""
    from murqo.devices import Nmos

    whole = read_density(bias.name, *_noise(header, Path(folder, "finger_whole"), device, bias))
    finger = Nmos(device.name, round(device.w / device.ng, 6), device.l, 1)
    one = read_density(bias.name, *_noise(header, Path(folder, "finger_one"), finger, bias))
    return whole.white, one.white * device.ng


def _noise(header, folder, device, bias):
    text = ngspice.run(noise_deck(header, device, bias), folder, name="noise")
    return Path(folder, "noise.txt"), ngspice.values(text)


def hand_dbc(prepared, f_hz, offset_hz=OFFSET_HZ):
    """A hand estimate of the white part: on each ramp the off side's tail charges the timing capacitor C, so its
    current noise S, integrated over the half period T/2, gives a noise voltage at the switching point of
    (S/2) (T/2) / C^2 in power, and over the ramp's slope I0 / C a timing error of S T / (4 I0^2) in power, whatever
    C is. A period holds two ramps, so sigma_c^2 = S T / (2 I0^2) and L = f^2 S / (2 I0^2 df^2)."""
    tail = prepared.noise["tail"]
    return 10 * math.log10(f_hz ** 2 * tail.white / (2 * tail.current_a ** 2 * offset_hz ** 2))


def study(arguments):
    import concurrent.futures
    import csv

    _, build, plan, corner, condition, source = bench.study_setting(arguments)
    folder = build / "pnoise_study"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
    prepared = prepare(plan, str(header.resolve()), str(source.resolve()), folder, condition, build, print)
    if prepared is None:
        raise BenchError(f"the oscillator is dead at {condition.name}")
    cases = {"bench": (K, NT_PS, 1), "repeat": (K, NT_PS, 1), "half_k": (K / 2, NT_PS, 1), "twice_k": (2 * K, NT_PS, 1),
             "quiet": (0.0, NT_PS, 1)}
    cases.update({f"seed_{seed}": (K, NT_PS, seed) for seed in SEEDS[1:]})
    cases.update({f"half_nt_seed_{seed}": (K, NT_PS / 2, seed) for seed in SEEDS})
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(noisy, prepared, folder / name, k, nt, seed) for name, (k, nt, seed) in
                   cases.items()}
        futures["sense"] = pool.submit(sensitivities, prepared, folder, print)
        checks = {"resistor": pool.submit(resistor_check, str(header.resolve()), folder, prepared.qrxo.core.load,
                                          prepared.bias["load"]),
                  "finger": pool.submit(finger_check, str(header.resolve()), folder, prepared.qrxo.core.switch,
                                        prepared.bias["core"])}
        results = {name: future.result() for name, future in futures.items()}
        checked = {name: future.result() for name, future in checks.items()}
    parts = results.pop("sense")
    for name, (found, reason) in results.items():
        print(f"murqo pnoise-study: {name}: " + (f"{found[1] * 1e15:.1f} fs over {found[2]} periods at "
                                                f"{found[0] * 1e-9:.4f} GHz" if found else reason), flush=True)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    said = (f"the extracted lo_mixer of {arguments.source} at tt, 1.2 V and 27 C, code place {prepared.place}")
    path = out / "pnoise_densities.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo pnoise-study (make study): each class's schematic device, biased at the mean "
                     f"of its conducting samples in an {lo.STOP_NS:g} ns run of {said}; white at {WHITE_HZ:g} Hz and "
                     f"1/f at {OFFSET_HZ:g} Hz above it, one-sided drain current densities of .noise; k_f_hz_per_a "
                     f"from two runs with +-{SENSE_SHARE * 100:g} % of the current across one instance, empty where "
                     f"the class has no 1/f part or no current\n")
        writer = csv.writer(stream)
        writer.writerow(["class", "devices", "instances", "fraction", "bias_v", "current_ma", "white_a2hz",
                         "flicker_1mhz_a2hz", "k_f_hz_per_a", "l1m_flicker_dbc"])
        for name in CLASSES:
            sensed = parts.get(name)
            writer.writerow([name, len(prepared.classes[name]), INSTANCES[name] or "", f"{prepared.bias[name].fraction:.3f}",
                             " ".join(f"{value:.3f}" for value in prepared.bias[name].voltages),
                             f"{prepared.noise[name].current_a * 1e3:.4g}", f"{prepared.noise[name].white:.4g}",
                             f"{prepared.noise[name].flicker:.4g}", f"{sensed[0]:.4g}" if sensed else "",
                             f"{sensed[2]:.2f}" if sensed else ""])
    print(f"murqo pnoise-study: wrote {path}")

    path = out / "pnoise_checks.csv"
    base = results["bench"][0]
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo pnoise-study (make study): the method checks of the phase noise bench on "
                     f"{said}; each noisy run is {NOISY_NS:g} ns, its cycle jitter read after {SKIP_NS:g} ns\n")
        writer = csv.writer(stream)
        writer.writerow(["check", "case", "value", "unit", "against", "ratio"])
        resistor = checked["resistor"]
        writer.writerow(["trnoise against .noise", "load rppd, white density", f"{resistor[1]:.4g}", "A2/Hz",
                         f"{resistor[0]:.4g}", f"{resistor[1] / resistor[0]:.4f}"])
        finger = checked["finger"]
        writer.writerow(["fingers against the device", "core switch, white density", f"{finger[1]:.4g}", "A2/Hz",
                         f"{finger[0]:.4g}", f"{finger[1] / finger[0]:.4f}"])
        for name, (k, nt, seed) in cases.items():
            found, reason = results[name]
            if found is None:
                writer.writerow(["noisy run", f"{name}: K {k:g}, NT {nt:g} ps, seed {seed}", "", "fs", "", reason])
                continue
            against = f"{base[1] * 1e15:.2f}" if base else ""
            ratio = f"{found[1] / base[1]:.4f}" if base else ""
            writer.writerow(["noisy run", f"{name}: K {k:g}, NT {nt:g} ps, seed {seed}", f"{found[1] * 1e15:.2f}", "fs",
                             against, ratio])
        if base:
            white = white_dbc(base[0], base[1])
            hand = hand_dbc(prepared, base[0])
            writer.writerow(["hand estimate", "white L(1 MHz), tails on the ramp", f"{hand:.2f}", "dBc/Hz",
                             f"{white:.2f}", f"{10 ** ((hand - white) / 10):.4f}"])
            for label, names, nt in (("seeds", ["bench"] + [f"seed_{seed}" for seed in SEEDS[1:]], NT_PS),
                                     ("seeds at half NT", [f"half_nt_seed_{seed}" for seed in SEEDS], NT_PS / 2)):
                spread = [white_dbc(results[name][0][0], results[name][0][1]) for name in names if results[name][0]]
                writer.writerow([label, f"white L(1 MHz) over {len(spread)} seeds, NT {nt:g} ps",
                                 f"{np.mean(spread):.2f}", "dBc/Hz",
                                 f"{np.std(spread, ddof=1):.2f}" if len(spread) > 1 else "", "mean, and sigma"])
    print(f"murqo pnoise-study: wrote {path}")
    return 0


# what sets the phase noise: each class alone at tt, and the whole bench at slow and fast (make study)

def split_study(arguments):
    import concurrent.futures
    import csv

    spec, build, plan, _, _, source = bench.study_setting(arguments)
    folder = build / "pnoise_split"
    prepared = {}
    for name in ("tt", "slow", "fast"):
        corner = spec.corner(name)
        header = folder / name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
        prepared[name] = prepare(plan, str(header.resolve()), str(source.resolve()), folder / name,
                                 bench.plan_condition(plan, corner), build, print)
        if prepared[name] is None:
            raise BenchError(f"the oscillator is dead at {name}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        whole = {name: pool.submit(noisy, prepared[name], folder / name / "all") for name in prepared}
        alone = {kind: pool.submit(noisy, prepared["tt"], folder / "tt" / f"only_{kind}", only=(kind,))
                 for kind in CLASSES}
        sensed = {name: pool.submit(sensitivities, prepared[name], folder / name, print) for name in prepared}
        whole = {name: future.result() for name, future in whole.items()}
        alone = {kind: future.result() for kind, future in alone.items()}
        sensed = {name: future.result() for name, future in sensed.items()}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    said = f"the extracted lo_mixer of {arguments.source}"
    found, reason = whole["tt"]
    if found is None:
        raise BenchError(f"the noisy run at tt gives no jitter: {reason}")
    total_white = white_dbc(found[0], found[1])
    flicker = {kind: part[2] for kind, part in sensed["tt"].items()}
    total = added(total_white, added(*flicker.values()))
    path = out / "pnoise_split.csv"
    rows = []
    for kind in CLASSES:
        one, why = alone[kind]
        white = white_dbc(one[0], one[1]) if one else math.nan
        rows.append((kind, white, flicker.get(kind, -math.inf), why))
    white_sum = added(*(white for _, white, _, _ in rows if math.isfinite(white)))
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo pnoise-split (make study): at tt, 1.2 V and 27 C on {said}, the white part of "
                     f"L(1 MHz) with each class's sources alone ({NOISY_NS:g} ns, K {K:g}, NT {NT_PS:g} ps, seed "
                     f"{SEED}) and its 1/f part from the class's sensitivity; share is of the whole L, "
                     f"{total:.2f} dBc/Hz with every source in one run; the white parts alone add up to "
                     f"{white_sum:.2f} against {total_white:.2f} dBc/Hz with every source\n")
        writer = csv.writer(stream)
        writer.writerow(["class", "white_dbc", "white_share", "flicker_dbc", "flicker_share", "reason"])
        for kind, white, part, why in rows:
            writer.writerow([kind, f"{white:.2f}" if math.isfinite(white) else "",
                             f"{10 ** ((white - total) / 10):.3f}" if math.isfinite(white) else "",
                             f"{part:.2f}" if math.isfinite(part) else "",
                             f"{10 ** ((part - total) / 10):.3f}" if math.isfinite(part) else "", why])
    print(f"murqo pnoise-split: wrote {path}")

    path = out / "pnoise_corners.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by murqo pnoise-split (make study): the phase noise bench at each corner on {said}, "
                     f"its one noisy run ({NOISY_NS:g} ns, K {K:g}, NT {NT_PS:g} ps, seed {SEED}) and its sensitivity "
                     f"runs\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "code_place", "f_ghz", "power_mw", "jitter_fs", "white_dbc", "flicker_dbc",
                         "l1m_dbc", "fom_db", "reason"])
        for name in prepared:
            one, why = whole[name]
            if one is None:
                writer.writerow([name, prepared[name].place, "", "", "", "", "", "", "", why])
                continue
            white = white_dbc(one[0], one[1])
            part = added(*(entry[2] for entry in sensed[name].values()))
            level = added(white, part)
            power = prepared[name].condition.vdd * one[3] * 1e-3
            writer.writerow([name, prepared[name].place, f"{one[0] * 1e-9:.4f}", f"{power * 1e3:.3f}",
                             f"{one[1] / K * 1e15:.1f}", f"{white:.2f}", f"{part:.2f}", f"{level:.2f}",
                             f"{fom_db(level, one[0], power):.2f}", why])
    print(f"murqo pnoise-split: wrote {path}")
    return 0


def register(commands):
    parser = commands.add_parser("pnoise-study", help="the phase noise bench's method checks on the extracted lo_mixer "
                                                      "at tt")
    bench.study_arguments(parser)
    parser = commands.add_parser("pnoise-split", help="the phase noise with each class's sources alone at tt, and the "
                                                      "bench at slow and fast")
    bench.study_arguments(parser)


def run(deck, folder, name):
    try:
        text = ngspice.run(deck, folder, name=name)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    return ngspice.values(text)


if __name__ == "__main__":
    sys.exit(main())
