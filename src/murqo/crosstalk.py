"""I-to-Q coupling of an extracted netlist"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys
from pathlib import Path

# Each net counts with the phase and the sign of the signal that it carries. A coupling gate carries the output that
# drives it through its lag, so the I core's gates count as Q nets and the Q core's as I nets.
OUTPUTS = {"IP": ("I", +1), "IN": ("I", -1), "QP": ("Q", +1), "QN": ("Q", -1)}
TIMING = {"ISP": ("I", +1), "ISN": ("I", -1), "QSP": ("Q", +1), "QSN": ("Q", -1)}
GATES = {"IGP": ("Q", +1), "IGN": ("Q", -1), "QGP": ("I", -1), "QGN": ("I", +1)}
MIXER_GATES = {"GIP": ("I", +1), "GIN": ("I", -1), "GQP": ("Q", +1), "GQN": ("Q", -1)}
MIXER_PORTS = {"LOIP": ("I", +1), "LOIN": ("I", -1), "LOQP": ("Q", +1), "LOQN": ("Q", -1),
               "IFIP": ("I", +1), "IFIN": ("I", -1), "IFQP": ("Q", +1), "IFQN": ("Q", -1)}
NETS = {**OUTPUTS, **TIMING, **GATES, **MIXER_GATES, **MIXER_PORTS}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?f?$", re.IGNORECASE)


class CrosstalkError(RuntimeError):
    """A netlist that cannot be read, or one that lacks a net that the figure needs."""


def value(text):
    """A SPICE number in farads, with or without a scale suffix."""
    found = VALUE.match(text.strip())
    if not found:
        raise ValueError(text)
    number = float(found.group(1))
    if found.group(2):
        number *= SCALE[found.group(2).lower()]
    if not math.isfinite(number):
        raise ValueError(text)
    return number


# Magic names the inner nets of lo_mixer after the subcell that holds them.
SUBCELLS = ("XQRXO_", "XMIXER_")


def net(node, inner=False):
    """The net of an extracted node: Magic names a net's pieces NET__something, and with inner the subcell's prefix
    of a net inside lo_mixer is dropped."""
    name = node.split("__", 1)[0].upper()
    if inner:
        for prefix in SUBCELLS:
            if name.startswith(prefix):
                return name[len(prefix):]
    return name


def capacitors(path, inner=False):
    """[(net, net, farads)] of every two-terminal capacitor card; a garbled card fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CrosstalkError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CrosstalkError(f"{path}: cannot be read ({error})") from None
    found = []
    joined = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(joined.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise CrosstalkError(f"{path}: capacitor card {number} has no two nodes and a value: {line.strip()!r}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise CrosstalkError(f"{path}: capacitor card {number} has no value that can be read: {line.strip()!r}") from None
        found.append((net(fields[1], inner), net(fields[2], inner), farads))
    if not found:
        raise CrosstalkError(f"{path}: no capacitor cards; is it an extracted netlist?")
    return found


def pairs(cards, nets=NETS):
    """{(I net, Q net): farads} summed over every capacitor between an I net and a Q net."""
    found = {}
    for first, second, farads in cards:
        if first not in nets or second not in nets or nets[first][0] == nets[second][0]:
            continue
        key = (first, second) if nets[first][0] == "I" else (second, first)
        found[key] = found.get(key, 0.0) + farads
    return found


def net_coupling(found, nets=NETS):
    """The net I-to-Q coupling in fF: same-sign pairs count plus, opposite-sign pairs minus."""
    return sum(nets[i_net][1] * nets[q_net][1] * farads for (i_net, q_net), farads in found.items()) * 1e15


def missing(cards, needed):
    """The needed nets that no capacitor card names."""
    seen = {name for first, second, _ in cards for name in (first, second)}
    return [name for name in needed if name not in seen]


def measure(path, needed, inner=False):
    """(net coupling in fF, {pair: farads}) of a netlist that names every needed net."""
    cards = capacitors(path, inner)
    absent = missing(cards, needed)
    if absent:
        raise CrosstalkError(f"{path}: no capacitor names the net{'s' if len(absent) > 1 else ''} {', '.join(absent)}")
    nets = {name: NETS[name] for name in needed}
    found = pairs(cards, nets)
    return net_coupling(found, nets), found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m murqo.crosstalk",
                                     description="Net I-to-Q coupling of the extracted netlist that signoff gives.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--mixer", action="store_true", help="count the mixer's gate nets GIP, GIN, GQP and GQN too")
    parser.add_argument("--lo-mixer", action="store_true",
                        help="read the extracted lo_mixer, whose inner nets carry their subcell's name; implies --mixer")
    parser.add_argument("--qmixer", action="store_true",
                        help="read the qmixer cell alone: its gate nets and its LO and IF ports")
    arguments = parser.parse_args(argv)

    def log(text):
        print(text, file=sys.stderr, flush=True)

    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        log("crosstalk: no netlist given and the setting SIGNOFF_NETLIST is missing")
        return 1
    if arguments.qmixer:
        needed = list(MIXER_GATES) + list(MIXER_PORTS)
    else:
        mixer = arguments.mixer or arguments.lo_mixer
        needed = list(OUTPUTS) + list(TIMING) + list(GATES) + (list(MIXER_GATES) if mixer else [])
    try:
        coupling, found = measure(path, needed, inner=arguments.lo_mixer)
    except CrosstalkError as error:
        log(f"crosstalk: {error}")
        return 1

    for (i_net, q_net), farads in sorted(found.items(), key=lambda item: -item[1]):
        sign = "+" if NETS[i_net][1] * NETS[q_net][1] > 0 else "-"
        log(f"crosstalk: {i_net:4s} {q_net:4s} {sign} {farads * 1e15:.3f} fF")
    print(f"iq_ff = {coupling:.6g}")
    print(f"iq_total_ff = {sum(found.values()) * 1e15:.6g}")
    return 0


# study: the quad bench with the I-to-Q capacitance as extracted and moved to ground

NETLIST = "build/signoff/qrxo/netlists/qrxo.spice"
CORNERS = ("tt", "slow", "fast")


def grounded(text, nets=NETS):
    """(netlist, farads moved) with every capacitor between an I net and a Q net split into one from each net to
    ground, so that each net keeps its load and loses its coupling."""
    lines, moved = [], 0.0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc":
            first, second = net(fields[1]), net(fields[2])
            if first in nets and second in nets and nets[first][0] != nets[second][0]:
                farads = value(fields[3])
                lines += [f"{fields[0]}_i {fields[1]} 0 {fields[3]}", f"{fields[0]}_q {fields[2]} 0 {fields[3]}"]
                moved += farads
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def study(arguments):
    from murqo import bench, coupling, lo, ngspice, quad, spec as specification

    spec = specification.load(arguments.spec)
    build = Path(arguments.build)
    plan = bench.read_plan(build / "qrxo.plan.json")
    starts = quad.read_starts(quad.STARTS)
    source = Path(arguments.netlist)
    coupling_ff, found = measure(source, list(OUTPUTS) + list(TIMING) + list(GATES))
    text = source.read_text()
    folder = build / arguments.name
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {"as extracted": text, "I-Q to ground": grounded(text)[0]}
    for label, body in netlists.items():
        (folder / f"{label.replace(' ', '_')}.spice").write_text(body)
    print(f"murqo crosstalk: {source}: net I-to-Q coupling {coupling_ff:+.3f} fF, "
          f"{sum(found.values()) * 1e15:.3f} fF in all", flush=True)

    # both netlists at each corner, without mismatch
    def run(corner, label):
        condition = bench.plan_condition(plan, corner).name
        place = lo.best_place(plan, condition)
        run_folder = folder / f"{corner.name}_{label.replace(' ', '_')}"
        header = run_folder / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(f"* {corner.name}\n" + ngspice.header(corner))
        cells = (folder / f"{label.replace(' ', '_')}.spice").resolve()
        error, ratio, frequency = coupling.run_pair(plan, place, header.resolve(), cells, starts, run_folder, arguments.stop)
        print(f"murqo crosstalk: {corner.name}, {label}: error {error:+.3f} degrees (r {ratio:.3g}), {frequency:.3f} GHz",
              flush=True)
        return condition, place, error, ratio, frequency

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(name, label): pool.submit(run, spec.corner(name), label) for name in CORNERS for label in netlists}
        results = {key: future.result() for key, future in futures.items()}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    command = f"murqo crosstalk (make study) from {arguments.netlist}"
    if arguments.name != "crosstalk" or arguments.netlist != NETLIST:
        command = f"murqo crosstalk --netlist {arguments.netlist} --name {arguments.name}"
    path = out / f"{arguments.name}_pairs.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by {command}: capacitance between every I net "
                     f"and every Q net, with the sign that it takes in iq_ff; {arguments.source}\n")
        writer = csv.writer(stream)
        writer.writerow(["i_net", "q_net", "sign", "c_ff"])
        for (i_net, q_net), farads in sorted(found.items(), key=lambda item: -item[1]):
            writer.writerow([i_net, q_net, "+" if NETS[i_net][1] * NETS[q_net][1] > 0 else "-", f"{farads * 1e15:.4f}"])
        writer.writerow(["iq_ff", "", "", f"{coupling_ff:.4f}"])
        writer.writerow(["all", "", "", f"{sum(found.values()) * 1e15:.4f}"])
    print(f"murqo crosstalk: wrote {path}")
    path = out / f"{arguments.name}_quad.csv"
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by {command}: quadrature error without "
                     f"mismatch, the quad bench's two starts of {arguments.stop:g} ns corrected by 1 - r, on the netlist "
                     f"as extracted and with every I-to-Q capacitor moved to ground on both nets; {arguments.source}\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "condition", "code_place", "netlist", "error_deg", "ratio", "f_ghz"])
        for name in CORNERS:
            for label in netlists:
                condition, place, error, ratio, frequency = results[name, label]
                writer.writerow([name, condition, place, label, f"{error:.4f}", f"{ratio:.4g}", f"{frequency:.4f}"])
    print(f"murqo crosstalk: wrote {path}")
    return 0


def register(commands):
    from murqo import quad

    parser = commands.add_parser("crosstalk", help="I-to-Q capacitance of an extracted qrxo and the quadrature without it")
    parser.add_argument("--netlist", default=NETLIST, help=f"extracted qrxo (default {NETLIST}, of 'make signoff')")
    parser.add_argument("--source", default="the extracted qrxo of 'make signoff' in this checkout",
                        help="words that name the netlist's layout, written into the tables")
    parser.add_argument("--stop", type=float, default=quad.STOP_NS, help=f"length of each run in ns (default {quad.STOP_NS:g})")
    parser.add_argument("--out", default="doc/results", help="folder of the tables (default doc/results)")
    parser.add_argument("--name", default="crosstalk", help="first part of the tables' names (default crosstalk)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs at a time, one thread each")


if __name__ == "__main__":
    sys.exit(main())
