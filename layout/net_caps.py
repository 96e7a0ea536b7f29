import re
import sys

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}
GROUPS = {"code lines": r"unit_\d+", "trim bars": r"x\w+_yt_\d", "band lines": r"x\w+_(en|dis)_\d"}
NETS = ["node_a", "node_b", "a_sn", "a_sp", "b_sn", "b_sp", "out_b"]


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", text)
    if not match:
        raise ValueError(f"no capacitance in {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def capacitors(lines):
    """(net, net, fF) of every C line."""
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"line {number}: garbled capacitor {line.strip()!r}")
        yield words[1], words[2], farads(words[3]) * 1e15


def net_capacitance(lines):
    """Total capacitance on each net in fF, to ground and to every other net, from C lines."""
    total = {}
    for first, second, value in capacitors(lines):
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError("no capacitor in the netlist")
    return total


def neighbours(lines, net, groups=None):
    """Capacitance of one net to each other net in fF. Nets matching a pattern of groups are
    summed under its name, so 63 code lines read as one figure."""
    groups = groups or {}
    found = {}
    for first, second, value in capacitors(lines):
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        other = next((name for name, pattern in groups.items() if re.fullmatch(pattern, other)), other)
        found[other] = found.get(other, 0.0) + value
    if not found:
        raise ValueError(f"no capacitor on {net}")
    return found


def without_nets(lines, pattern):
    """The netlist with every capacitor on a net matching pattern left out, and how many were."""
    kept, removed = [], 0
    for line in lines:
        words = line.split()
        if line[:1] in ("C", "c") and len(words) >= 4 and any(re.fullmatch(pattern, word) for word in words[1:3]):
            removed += 1
        else:
            kept.append(line)
    if not removed:
        raise ValueError(f"no capacitor on a net matching {pattern!r}")
    return kept, removed


def stage_table(total, stages=("xs0", "xs1", "xs2", "xs3", "xs4", "xtail")):
    rows = []
    for stage in stages:
        row = {net: total.get(f"{stage}_{net}") for net in NETS}
        if all(value is None for value in row.values()):
            raise ValueError(f"no net of {stage} in the netlist")
        rows.append((stage, row))
    return rows


def main(argv):
    # net_caps.py NETLIST [NET ...] prints the stage table and the named nets' totals,
    # net_caps.py NETLIST --around NET its neighbours, and
    # net_caps.py NETLIST --without PATTERN OUT writes the netlist without those capacitors.
    if len(argv) > 2 and argv[2] == "--without":
        with open(argv[1]) as handle:
            kept, removed = without_nets(handle.readlines(), argv[3])
        with open(argv[4], "w") as handle:
            handle.writelines(kept)
        print(f"removed {removed} capacitors")
        return
    if len(argv) > 2 and argv[2] == "--around":
        with open(argv[1]) as handle:
            found = neighbours(handle.readlines(), argv[3], groups=GROUPS)
        for other, value in sorted(found.items(), key=lambda item: -item[1]):
            print(f"{other} = {value:.2f} fF")
        print(f"total = {sum(found.values()):.2f} fF")
        return
    with open(argv[1]) as handle:
        total = net_capacitance(handle)
    print("| Stage | " + " | ".join(NETS) + " |")
    print("|---" * (len(NETS) + 1) + "|")
    for stage, row in stage_table(total):
        print(f"| {stage} | " + " | ".join("-" if row[net] is None else f"{row[net]:.1f}" for net in NETS) + " |")
    for net in argv[2:]:
        print(f"{net} = {total.get(net, 0.0):.1f} fF")


if __name__ == "__main__":
    main(sys.argv)
