import math
import os
import re
import sys

import gdstk

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

# SKY130 LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# DEVICE RULES
CONTACT = 0.17
GATE_SPACE = 0.055  # licon to gate
DIFF_ENCLOSURE = 0.06
SLOT = 0.47  # drain stub to gate stub, keeps a gate contact 0.235 from p diffusion
STUB = 0.26  # met1 stub width, holds a via1 with 0.055 each side
PAD_LOW = 0.2  # diffusion edge to the gate contact bar
PAD_HEIGHT = 0.33
WIDEST = {"n": 2.0, "p": 4.0}  # widest finger of each row

# CHANNEL
TRACK_PITCH = 0.42
TRACK_WIDTH = 0.26
BUS_ROW = 0.8  # height of a row of via stacks onto met3
RAIL_WIDTH = 0.61
RAIL_GAP = 0.39  # diffusion edge to rail
EDGE = 0.5  # rail to cell edge
PORT_REACH = 2.5  # track ends left of the first column

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NETLIST READER
def read_subckt(path, name):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            body.append(words)
    if ports is None:
        raise ValueError(f"{name} not found in {path}")
    return ports, body


def devices(body):
    found = []
    for words in body:
        if words[0][0] in "cC":
            continue
        if words[0][0] not in "xX" or words[5] not in MODELS:
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        kind, lvt = MODELS[words[5]]
        found.append({
            "name": words[0], "d": words[1], "g": words[2], "s": words[3], "kind": kind, "lvt": lvt,
            "w": float(values["w"]), "l": float(values["l"]), "m": int(values.get("m", 1)),
        })
    return found


def fingers(device):
    total = device["w"]
    count = math.ceil(total / WIDEST[device["kind"]] - 1e-9)
    width = snap(total / count)
    if abs(width * count - total) > 0.01 * total:
        raise ValueError(f"{device['name']}: {count} fingers of {width} miss w={total}")
    single = dict(device, w=width, l=snap(device["l"]))
    return [single] * (count * device["m"])


# FINGER CELL
# Drawn with the diffusion on y from 0 to w and the gate contact above it. The p row places it
# mirrored, so both gate contacts face the channel.
FINGER_CELLS = {}


def finger_geometry(width, length):
    drain = snap(2 * GATE_SPACE + CONTACT + length)
    return {"s": 0.0, "d": drain, "g": snap(drain + SLOT), "mid": snap(width / 2),
            "pad": snap(width + PAD_LOW + PAD_HEIGHT / 2)}


def finger_cell(library, kind, lvt, width, length):
    key = (kind, lvt, width, length)
    if key in FINGER_CELLS:
        return FINGER_CELLS[key]
    cell = gdstk.Cell(f"finger_{kind}{'lvt' if lvt else ''}_w{int(round(width * 1000))}_l{int(round(length * 1000))}")
    shape = finger_geometry(width, length)
    drain, gate, pad = shape["d"], shape["g"], shape["pad"]

    # DIFFUSION AND CONTACTS
    box(cell, "diff", -CONTACT / 2 - DIFF_ENCLOSURE, 0, drain + CONTACT / 2 + DIFF_ENCLOSURE, width)
    count = int((width - 2 * DIFF_ENCLOSURE - CONTACT) / 0.34 + 1e-6) + 1
    span = CONTACT + (count - 1) * 0.34
    first = snap((width - span) / 2)
    for x in (0.0, drain):
        for index in range(count):
            square(cell, "licon", x, first + CONTACT / 2 + index * 0.34, CONTACT)
        box(cell, "li", x - CONTACT / 2, first - 0.085, x + CONTACT / 2, first + span + 0.085)
        square(cell, "mcon", x, shape["mid"], CONTACT)
        box(cell, "met1", x - STUB / 2, shape["mid"] - 0.145, x + STUB / 2, shape["mid"] + 0.145)

    # GATE
    left = snap(GATE_SPACE + CONTACT / 2)
    box(cell, "poly", left, -0.13, left + length, width + PAD_LOW)
    box(cell, "poly", left, width + PAD_LOW, gate + 0.135, width + PAD_LOW + PAD_HEIGHT)
    square(cell, "licon", gate, pad, CONTACT)
    square(cell, "npc", gate, pad, CONTACT + 0.2)
    box(cell, "li", gate - CONTACT / 2, pad - 0.17, gate + CONTACT / 2, pad + 0.17)
    square(cell, "mcon", gate, pad, CONTACT)
    box(cell, "met1", gate - STUB / 2, pad - 0.145, gate + STUB / 2, pad + 0.145)
    if lvt:
        box(cell, "lvtn", -0.33, -0.18, drain + 0.33, width + 0.18)
    library.add(cell)
    FINGER_CELLS[key] = cell
    return cell


# COLUMNS
# A column holds an n finger, a p finger or an inverter pair that shares gate and drain. Every
# terminal leaves on a met1 stub: to its own rail when it sits on that rail, else to the channel.
def columns(device_list, rails):
    pending = []
    for device in device_list:
        pending.extend((device, finger) for finger in fingers(device))
    result, used = [], set()
    for index, (device, finger) in enumerate(pending):
        if index in used:
            continue
        partner = None
        if finger["kind"] == "n" and finger["s"] == rails["n"]:
            for other in range(index + 1, len(pending)):
                candidate = pending[other][1]
                if other in used or candidate["kind"] != "p":
                    continue
                if (candidate["g"], candidate["d"], candidate["s"], candidate["l"]) == (
                        finger["g"], finger["d"], rails["p"], finger["l"]):
                    partner = other
                    break
        used.add(index)
        if partner is not None:
            used.add(partner)
            result.append({"n": finger, "p": pending[partner][1]})
        else:
            result.append({finger["kind"]: finger})
    return result


def column_width(column):
    length = max(finger["l"] for finger in column.values())
    return snap(finger_geometry(1, length)["g"] + SLOT)


class Block:
    """A row of n fingers over a channel of met2 tracks under a row of p fingers."""

    def __init__(self, library, name, device_list, ports, buses=(), rails=None, order=None, pitch=None,
                 start=0.0):
        self.library, self.name = library, name
        self.rails = rails or {"n": "vss", "p": "vdd"}
        self.columns = columns(device_list, self.rails)
        self.ports = [port for port in ports if port not in self.rails.values()]
        self.buses = dict(buses)
        self.cell = gdstk.Cell(name)
        self.place(pitch, start)
        self.draw()
        library.add(self.cell)

    def place(self, pitch, start):
        x = start
        self.origins = []
        for index, column in enumerate(self.columns):
            if pitch and index in pitch:
                x = max(x, pitch[index])
            self.origins.append(snap(x))
            x += column_width(column)
        self.length = snap(x)

    def stubs(self):
        found = []
        for column, origin in zip(self.columns, self.origins):
            for kind, finger in column.items():
                shape = finger_geometry(finger["w"], finger["l"])
                for slot in "sdg":
                    net = finger[slot]
                    found.append({"x": origin + shape[slot], "net": net, "kind": kind, "finger": finger,
                                  "rail": net == self.rails[kind], "y": shape["mid" if slot != "g" else "pad"]})
        return found

    def draw(self):
        cell = self.cell
        stubs = self.stubs()
        channel = [stub for stub in stubs if not stub["rail"]]

        # TRACK ASSIGNMENT
        spots = {}
        for stub in channel:
            spots.setdefault(stub["net"], set()).add(round(stub["x"], 3))
        tracks = [net for net in spots if net not in self.buses and (len(spots[net]) > 1 or net in self.ports)]
        bus_rows = sorted({direction for direction in self.buses.values()})
        n_top = max(finger["w"] for column in self.columns for finger in column.values() if finger["kind"] == "n")
        channel_low = snap(n_top + PAD_LOW + PAD_HEIGHT + 0.3)
        self.track_y = {net: snap(channel_low + 0.2 + index * TRACK_PITCH) for index, net in enumerate(tracks)}
        row_y = snap(channel_low + len(tracks) * TRACK_PITCH + BUS_ROW / 2)
        self.bus_y = {}
        for direction in ("down", "both", "up"):
            if direction in bus_rows:
                self.bus_y[direction] = row_y
                row_y = snap(row_y + BUS_ROW)
        channel_high = snap(row_y - BUS_ROW / 2 + 0.2)
        p_top = max([finger["w"] for column in self.columns for finger in column.values()
                     if finger["kind"] == "p"] + [0.42])
        self.p_base = snap(channel_high + 0.3 + PAD_LOW + PAD_HEIGHT + p_top)
        self.bottom = snap(-RAIL_GAP - RAIL_WIDTH - EDGE)
        self.top = snap(self.p_base + RAIL_GAP + RAIL_WIDTH + EDGE)
        left, right = -PORT_REACH, self.length + 0.5

        # FINGERS
        for column, origin in zip(self.columns, self.origins):
            for kind, finger in column.items():
                reference = finger_cell(self.library, kind, finger["lvt"], finger["w"], finger["l"])
                if kind == "n":
                    cell.add(gdstk.Reference(reference, (origin, 0)))
                else:
                    cell.add(gdstk.Reference(reference, (origin, self.p_base), x_reflection=True))

        # IMPLANTS, WELL AND TAPS
        box(cell, "nsdm", -0.3, -0.125, self.length, n_top + 0.125)
        box(cell, "psdm", -0.3, self.p_base - p_top - 0.125, self.length, self.p_base + 0.125)
        box(cell, "nwell", -0.5, self.p_base - p_top - 0.2, self.length + 0.2, self.p_base + RAIL_GAP + RAIL_WIDTH + 0.3)
        self.rail_y = {}
        for kind, rail_low, implant in (("n", -RAIL_GAP - RAIL_WIDTH, "psdm"), ("p", self.p_base + RAIL_GAP, "nsdm")):
            self.rail_y[kind] = (rail_low, rail_low + RAIL_WIDTH)
            middle = snap(rail_low + RAIL_WIDTH / 2)
            box(cell, "met1", left, rail_low, right, rail_low + RAIL_WIDTH)
            box(cell, "tap", 0, middle - 0.205, self.length - 0.3, middle + 0.205)
            box(cell, implant, -0.125, middle - 0.33, self.length - 0.175, middle + 0.33)
            count = int((self.length - 0.3 - 0.24 - CONTACT) / 0.34) + 1
            for index in range(count):
                square(cell, "licon", 0.12 + CONTACT / 2 + index * 0.34, middle, CONTACT)
            li_end = 0.12 + CONTACT + (count - 1) * 0.34 + 0.08
            box(cell, "li", 0.04, middle - 0.085, li_end, middle + 0.085)
            count = int((li_end - 0.2 - CONTACT) / 0.5) + 1
            for index in range(count):
                square(cell, "mcon", 0.2 + CONTACT / 2 + index * 0.5, middle, CONTACT)

        # STUBS
        reach = {}
        for stub in stubs:
            kind = stub["kind"]
            y = stub["y"] if kind == "n" else self.p_base - stub["y"]
            if stub["rail"]:
                target = sum(self.rail_y[kind]) / 2
            elif stub["net"] in self.track_y:
                target = self.track_y[stub["net"]]
            else:
                target = self.bus_y[self.buses[stub["net"]]] if stub["net"] in self.buses else None
            key = (round(stub["x"], 3), stub["net"], stub["rail"] and kind)
            low, high = reach.get(key, (y, y))
            points = [y] if target is None else [y, target]
            reach[key] = (min([low] + points), max([high] + points))
        for (x, net, rail), (low, high) in reach.items():
            box(cell, "met1", x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)

        # TRACKS
        for net, y in self.track_y.items():
            xs = sorted(spots[net])
            for x in xs:
                square(cell, "via1", x, y, 0.15)
            start = left if net in self.ports else xs[0] - 0.16
            box(cell, "met2", start, y - TRACK_WIDTH / 2, xs[-1] + 0.16, y + TRACK_WIDTH / 2)

        # BUS STACKS
        # A bus net leaves on met3 across the whole cell: up, down or both ways from its row.
        self.bus_x = {}
        for net, direction in self.buses.items():
            xs = sorted(spots.get(net, ()))
            if not xs:
                continue
            y = self.bus_y[direction]
            for x in xs:
                square(cell, "via1", x, y, 0.15)
            box(cell, "met2", xs[0] - 0.16, y - 0.14, xs[-1] + 0.16, y + 0.14)
            x = xs[0]
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            low = self.bottom if direction in ("down", "both") else y - 0.165
            high = self.top if direction in ("up", "both") else y + 0.165
            box(cell, "met3", x - 0.15, low, x + 0.15, high)
            self.bus_x[net] = x

        # PORT ENDS
        # A port track ends left of the first column in a via2 under a met3 pad, at one of two
        # staggered places so that neighbouring pads keep their spacing.
        self.port_at = {}
        for index, net in enumerate(self.track_y):
            if net not in self.ports:
                continue
            y = self.track_y[net]
            x = snap(left + 0.3 + (index % 2) * 0.9)
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.port_at[net] = (x, y)
        self.left = left


def build(targets):
    library = gdstk.Library("renquad", unit=1e-6, precision=1e-9)
    ports, body = read_subckt(os.path.join(REPOSITORY, "analog/tap_load.spice"), "renquad_tap_load")
    tap_load = Block(library, "renquad_tap_load", devices(body), ports)
    top = tap_load.cell
    for net, (x, y) in tap_load.port_at.items():
        top.add(gdstk.Label(net, (x, y), layer=LABEL["met3"][0], texttype=LABEL["met3"][1]))
    for kind, net in (("n", "vss"), ("p", "vdd")):
        low, high = tap_load.rail_y[kind]
        top.add(gdstk.Label(net, (tap_load.left + 0.3, (low + high) / 2), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    return library


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join(REPOSITORY, "build/layout/renquad_line.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = build(None)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
