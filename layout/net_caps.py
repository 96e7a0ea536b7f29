import re
import sys

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}
NETS = ["node_a", "node_b", "a_sn", "a_sp", "b_sn", "b_sp", "out_b"]


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpa]?)", text)
    if not match:
        raise ValueError(f"no capacitance in {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_capacitance(lines):
    """Total capacitance on each net in fF, to ground and to every other net, from C lines."""
    total = {}
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"line {number}: garbled capacitor {line.strip()!r}")
        value = farads(words[3]) * 1e15
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError("no capacitor in the netlist")
    return total


def stage_table(total, stages=("xs0", "xs1", "xs2", "xs3", "xs4", "xtail")):
    rows = []
    for stage in stages:
        row = {net: total.get(f"{stage}_{net}") for net in NETS}
        if all(value is None for value in row.values()):
            raise ValueError(f"no net of {stage} in the netlist")
        rows.append((stage, row))
    return rows


def main(argv):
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
