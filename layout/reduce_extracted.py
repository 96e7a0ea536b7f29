import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RAILS = ("vdd", "vss", "0", "gnd")
GROUND = "vss"
# Static nets move only when a code is written, between edges, so their coupling acts as a
# capacitance to ground.
STATIC = re.compile(r"(band|fine|unit)_\d+|trim\d+_\d+|\w*_(en|dis|yt)_\d+", re.IGNORECASE)
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
TOLERANCE = 1e-9  # relative, of a node's total capacitance


class ReduceError(Exception):
    pass


def logical_lines(text):
    """(first line number, text) with + continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(text):
    """The netlist's parts: header comments, .global cards, .subckt line, transistors, other devices,
    capacitors and resistors. Comments inside the .subckt are left out."""
    netlist = {"comments": [], "cards": [], "subckt": None, "mos": [], "devices": [], "capacitors": [],
               "resistors": []}
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            if netlist["subckt"] is None:
                netlist["comments"].append(line)
        elif ended:
            raise ReduceError(f"line {number}: {line[:60]!r} after .ends")
        elif head == ".global" and netlist["subckt"] is None:
            netlist["cards"].append(line)
        elif head == ".subckt":
            if netlist["subckt"] is not None or len(words) < 3:
                raise ReduceError(f"line {number}: a second or empty .subckt")
            netlist["subckt"] = words[1:]
        elif head == ".ends":
            if netlist["subckt"] is None:
                raise ReduceError(f"line {number}: .ends before .subckt")
            ended = True
        elif netlist["subckt"] is None:
            raise ReduceError(f"line {number}: {line[:60]!r} outside the .subckt")
        elif head[0] == "x":
            device(netlist, number, words)
        elif head[0] == "c":
            if len(words) != 4:
                raise ReduceError(f"line {number}: a capacitor is name, two nodes and a value: {line[:60]!r}")
            netlist["capacitors"].append((words[1], words[2], value(number, words[3])))
        elif head[0] == "r":
            if len(words) != 4:
                raise ReduceError(f"line {number}: a resistor is name, two nodes and a value: {line[:60]!r}")
            value(number, words[3])
            netlist["resistors"].append(words)
        else:
            raise ReduceError(f"line {number}: cannot read {line[:60]!r}")
    if netlist["subckt"] is None or not ended:
        raise ReduceError("no whole .subckt ... .ends in the netlist")
    return netlist


def value(number, word):
    """A SPICE number with its scale letter and nothing after it (1e-15, 2.5f, 1m, 1meg)."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise ReduceError(f"line {number}: no value in {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(netlist, number, words):
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    nodes, settings = words[1:first], words[first:]
    if len(nodes) < 3 or any(not re.fullmatch(r"[^=]+=[^=]+", word) for word in settings):
        raise ReduceError(f"line {number}: cannot read the device {' '.join(words)[:60]!r}")
    model, nodes = nodes[-1], nodes[:-1]
    params = dict(word.split("=", 1) for word in settings)
    if not MOS.fullmatch(model):
        netlist["devices"].append(words)
        return
    if len(nodes) != 4 or not {"w", "l", *AREAS} <= set(params) or set(params) - {"w", "l", "m", *AREAS}:
        raise ReduceError(f"line {number}: a transistor needs four nodes and w, l, ad, as, pd, ps: "
                          f"{' '.join(words)[:60]!r}")
    numbers = {key: value(number, val) for key, val in params.items()}
    netlist["mos"].append((model, nodes, numbers))


def merged_mos(transistors):
    """One device a model, four nets (drain and source in either order) and length."""
    groups, turned = defaultdict(list), {}
    for model, (drain, gate, source, body), sizes in transistors:
        key = (model, min(drain, source), gate, max(drain, source), body, sizes["l"])
        turned.setdefault(key, source < drain)  # the first finger's drain stays the device's drain
        groups[key].append(swapped(sizes) if source < drain else sizes)
    devices = []
    for key, fingers in groups.items():
        model, drain, gate, source, body, length = key
        count = sum(finger.get("m", 1.0) for finger in fingers)
        totals = {key: sum(finger[key] * finger.get("m", 1.0) for finger in fingers) for key in AREAS}
        widths = {finger["w"] for finger in fingers}
        if len(widths) == 1:
            width, multiplier = widths.pop(), count
        else:
            width, multiplier = sum(finger["w"] * finger.get("m", 1.0) for finger in fingers), 1.0
        sizes = {"w": width, "l": length, **{key: total / multiplier for key, total in totals.items()}, "m": multiplier}
        nodes = [source, gate, drain, body] if turned[key] else [drain, gate, source, body]
        devices.append((model, nodes, swapped(sizes) if turned[key] else sizes))
    return devices


def swapped(sizes):
    """The same device seen with drain and source exchanged."""
    return {**sizes, "ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}


def is_rail(node):
    return node.lower() in RAILS


def is_static(node):
    return bool(STATIC.fullmatch(node))


def moved_capacitors(capacitors):
    """Signal-to-rail and signal-to-static capacitors to ground on each non-rail side, the rest by pair."""
    grounded, pairs = defaultdict(float), defaultdict(float)
    for first, second, farad in capacitors:
        if first == second:
            raise ReduceError(f"a capacitor from {first} to itself")
        kinds = {("rail" if is_rail(node) else "static" if is_static(node) else "signal") for node in (first, second)}
        if kinds in ({"signal"}, {"static"}, {"rail"}):
            pairs[tuple(sorted((first, second)))] += farad
        else:
            for node in (first, second):
                if not is_rail(node):
                    grounded[node] += farad
    return grounded, pairs


def node_totals(capacitors):
    totals = defaultdict(float)
    for first, second, farad in capacitors:
        for node in {first, second}:
            if not is_rail(node):
                totals[node] += farad
    return totals


def reduce(text):
    """(reduced netlist text, figures). Fails where a node's total capacitance would change."""
    netlist = read(text)
    devices = merged_mos(netlist["mos"])
    grounded, pairs = moved_capacitors(netlist["capacitors"])
    capacitors = [(node, GROUND, farad) for node, farad in sorted(grounded.items())]
    capacitors += [(first, second, farad) for (first, second), farad in sorted(pairs.items())]
    before, after = node_totals(netlist["capacitors"]), node_totals(capacitors)
    for node in set(before) | set(after):
        if abs(before.get(node, 0.0) - after.get(node, 0.0)) > TOLERANCE * max(before.get(node, 0.0), 1e-18):
            raise ReduceError(f"node {node} would hold {after.get(node, 0.0) * 1e15:.6g} fF, not {before[node] * 1e15:.6g}")
    name, ports = netlist["subckt"][0], netlist["subckt"][1:]
    if grounded and GROUND not in ports:
        raise ReduceError(f"{name} has no port {GROUND} for the capacitors moved to ground")
    lines = [*netlist["comments"], f"* reduced by layout/reduce_extracted.py: {len(netlist['mos'])} transistors "
             f"as {len(devices)}, {len(netlist['capacitors'])} capacitors as {len(capacitors)}",
             *netlist["cards"],
             f".subckt {name} {' '.join(ports)}"]
    lines += [f"Xm{n} {' '.join(nodes)} {model} " + " ".join(f"{key}={sizes[key]:.9g}" for key in ("w", "l", *AREAS, "m"))
              for n, (model, nodes, sizes) in enumerate(devices)]
    lines += [" ".join(words) for words in netlist["devices"] + netlist["resistors"]]
    lines += [f"Cr{n} {first} {second} {farad:.9g}" for n, (first, second, farad) in enumerate(capacitors)]
    lines += [f".ends {name}", ""]
    figures = {
        "transistors": (len(netlist["mos"]), len(devices)),
        "capacitors": (len(netlist["capacitors"]), len(capacitors)),
        "element_fF": tuple(sum(farad for *_, farad in caps) * 1e15 for caps in (netlist["capacitors"], capacitors)),
        "node_fF": tuple(sum(totals.values()) * 1e15 for totals in (before, after)),
        "width_um": tuple(sum(sizes["w"] * sizes.get("m", 1.0) for *_, sizes in mos)
                          for mos in (netlist["mos"], devices)),
    }
    return "\n".join(lines), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reduce_extracted", description="Reduce Magic's flat netlist of renquad_line for simulation, dropping nothing.")
    parser.add_argument("netlist", help="Magic's flat netlist (signoff extract)")
    parser.add_argument("out", help="the reduced netlist")
    options = parser.parse_args(argv)
    try:
        text = Path(options.netlist).read_text()
        reduced, figures = reduce(text)
    except (OSError, ReduceError) as error:
        print(f"reduce_extracted: {options.netlist}: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(reduced)
    print(f"transistors: {figures['transistors'][0]} before, {figures['transistors'][1]} after "
          f"(total width {figures['width_um'][0]:.6g} um, {figures['width_um'][1]:.6g} um)")
    print(f"capacitors: {figures['capacitors'][0]} before, {figures['capacitors'][1]} after")
    print(f"capacitance of the elements: {figures['element_fF'][0]:.6g} fF before, {figures['element_fF'][1]:.6g} fF after")
    print(f"capacitance on the nodes other than rails: {figures['node_fF'][0]:.6g} fF before, "
          f"{figures['node_fF'][1]:.6g} fF after")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
