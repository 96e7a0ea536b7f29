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
    key = (id(library), kind, lvt, width, length)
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
        box(cell, "lvtn", -0.33, -0.18, gate + SLOT - 0.33, width + 0.18)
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

    def __init__(self, library, name, device_list, ports, buses=(), anchors=None, slots=None, track_at=None):
        self.library, self.name = library, name
        self.rails = {"n": "vss", "p": "vdd"}
        self.columns = columns(device_list, self.rails)
        self.ports = [port for port in ports if port not in self.rails.values()]
        self.buses = dict(buses)
        self.slots, self.track_at = slots, dict(track_at or {})
        self.cell = gdstk.Cell(name)
        self.place(anchors or {})
        self.draw()
        library.add(self.cell)

    def place(self, anchors):
        x = 0.0
        self.origins, self.named = [], {}
        for column in self.columns:
            name = next(iter(column.values()))["name"]
            if name in anchors and name not in self.named:
                if anchors[name] < x - 1e-6:
                    raise ValueError(f"{self.name}: {name} anchored at {anchors[name]} overlaps x={x}")
                x = anchors[name]
            self.named.setdefault(name, snap(x))
            self.origins.append(snap(x))
            x += column_width(column)
        self.length = snap(x)

    def assign_tracks(self, spots):
        # A port takes two slots, so that its met4 wire and met3 pad keep their spacing.
        wanted = [net for net in spots if net not in self.buses and (len(spots[net]) > 1 or net in self.ports)]
        taken, order = {}, {}
        for net, index in self.track_at.items():
            if net in wanted:
                taken[index] = net
                order[net] = index
        index = 0
        for net in wanted:
            if net in order:
                continue
            size = 2 if net in self.ports else 1
            while any(index + step in taken or (index + step - 1 in taken and taken[index + step - 1] in self.ports)
                      for step in range(size)) or (index - 1 in taken and taken[index - 1] in self.ports):
                index += 1
            for step in range(size):
                taken[index + step] = net if step == 0 else "-"
            order[net] = index
            index += size
        count = max(taken) + 2 if taken else 0
        if self.slots:
            if count > self.slots:
                raise ValueError(f"{self.name}: {count} track slots, {self.slots} allowed")
            count = self.slots
        return order, count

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
        order, count = self.assign_tracks(spots)
        self.order = order
        bus_rows = sorted({direction for direction in self.buses.values()})
        n_top = WIDEST["n"]
        channel_low = snap(n_top + PAD_LOW + PAD_HEIGHT + 0.3)
        self.track_y = {net: snap(channel_low + 0.2 + index * TRACK_PITCH) for net, index in order.items()}
        row_y = snap(channel_low + count * TRACK_PITCH + BUS_ROW / 2)
        self.bus_y = {}
        for direction in ("down", "both", "up"):
            if direction in bus_rows:
                self.bus_y[direction] = row_y
                row_y = snap(row_y + BUS_ROW)
        channel_high = snap(row_y - BUS_ROW / 2 + 0.2)
        p_top = WIDEST["p"]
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
            box(cell, "met1", x - STUB / 2, low - 0.16, x + STUB / 2, high + 0.16)

        # TRACKS
        for net, y in self.track_y.items():
            xs = sorted(spots[net])
            for x in xs:
                square(cell, "via1", x, y, 0.15)
            start = left if net in self.ports else xs[0] - 0.16
            if net in self.rails.values():
                # A gate tied to the other row's rail reaches it on met1 left of the first column.
                kind = "n" if net == self.rails["n"] else "p"
                x = -1.95 if kind == "n" else -1.5
                rail = sum(self.rail_y[kind]) / 2
                square(cell, "via1", x, y, 0.15)
                box(cell, "met1", x - STUB / 2, min(y, rail) - 0.16, x + STUB / 2, max(y, rail) + 0.16)
                start = x - 0.16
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
            box(cell, "met3", x - 0.17, low, x + 0.17, high)
            self.bus_x[net] = x

        # PORT ENDS
        # A port track ends left of the first column in a via2 under a met3 pad, at one of two
        # staggered places so that neighbouring pads keep their spacing.
        self.port_at = {}
        for index, net in enumerate(self.track_y):
            if net not in self.ports:
                continue
            y = self.track_y[net]
            x = snap(left + 0.3)
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.port_at[net] = (x, y)
        self.left = left


# TOP LEVEL
def analog(name, subckt):
    return read_subckt(os.path.join(REPOSITORY, "analog", name), subckt)


def stage_order(device):
    name = device["name"]
    groups = (("xa_in", 0), ("xb_in", 0), ("xa_", 1), ("xb_", 1), ("xo", 2), ("xf", 3), ("xtrim", 4), ("xb", 5))
    rank = next(rank for prefix, rank in groups if name.startswith(prefix))
    number = re.search(r"\d+", name)
    return (rank, int(number.group()) if rank in (3, 4) and number else 0)


def dummy_devices(body, tap, pin=None):
    found = [device for device in devices(body) if re.match(rf"x[np]({pin or 'det|aux'}){tap}_", device["name"])]
    for device in found:
        for slot in "dgs":
            device[slot] = re.sub(rf"^(det|aux){tap}", r"\1", device[slot])
    return found


def label(cell, net, layer, x, y, size=0.3):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via_stack(cell, x, y, low, high):
    sizes = {"met1": 0.15, "met2": 0.2, "met3": 0.2}
    cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
    names = ["met1", "met2", "met3", "met4"]
    for layer in names[names.index(low):names.index(high)]:
        square(cell, cuts[layer], x, y, sizes[layer])
    for layer in names[names.index(low):names.index(high) + 1]:
        square(cell, layer, x, y, 0.5)


def wire(cell, layer, points, width=0.3):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def build():
    library = gdstk.Library("renquad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("renquad_line")

    # STAGE AND FIXED STAGE
    # The units of S1 to S4 sit at one pitch, so the code bus runs straight from the driver.
    ports, body = analog("stage.spice", "renquad_stage")
    stage_devices = sorted(devices(body), key=stage_order)
    buses = {net: "both" for net in ports if net.startswith(("unit_", "band_"))}
    probe = Block(gdstk.Library("probe"), "probe", stage_devices, ports, buses)
    unit_pitch = snap(max(column_width(column) for column in probe.columns
                          if next(iter(column.values()))["name"].startswith("xf")))
    unit_start = probe.named["xf0_u"]
    anchors = {f"xf{k}_u": snap(unit_start + k * unit_pitch) for k in range(63)}
    trim_start = snap(anchors["xf62_u"] + unit_pitch)
    anchors["xtrim0_bn"] = trim_start
    probe = Block(gdstk.Library("probe"), "probe", stage_devices, ports, buses, anchors)
    band_start = snap(probe.named["xben0_n"] + 1.0)
    anchors["xben0_n"] = band_start
    stage = Block(library, "renquad_stage", stage_devices, ports, buses, anchors)

    ports, body = analog("fixed_stage.spice", "renquad_fixed_stage")
    fixed_devices = sorted(devices(body), key=stage_order)
    fixed = Block(library, "renquad_fixed_stage", fixed_devices, ports,
                  {net: "both" for net in ports if net.startswith("band_")}, {"xben0_n": band_start})

    # CODE DRIVER
    ports, body = analog("code_driver.spice", "renquad_code_driver")
    driver_anchors = {f"xn{k}": snap(anchors[f"xf{k}_u"] - finger_geometry(1, 0.15)["d"]) for k in range(63)}
    driver_buses = {net: ("up" if net.startswith("unit_") else "down") for net in ports if net.startswith(("unit_", "fine_"))}
    driver = Block(library, "renquad_code_driver", devices(body), ports, driver_buses, driver_anchors)

    # STACK
    stack, y = [], 0.0
    for name, block in (("driver", driver), ("s0", fixed), ("s1", stage), ("s2", stage), ("s3", stage), ("s4", stage),
                        ("tail", fixed)):
        y = snap(y - block.bottom)
        top.add(gdstk.Reference(block.cell, (0, y)))
        stack.append((name, block, y))
        y = snap(y + block.top)
    s0_y = stack[1][2]
    for k in range(63):
        x = anchors[f"xf{k}_u"]
        box(top, "met3", x - 0.17, s0_y + fixed.bottom, x + 0.17, s0_y + fixed.top)

    # TAP ROWS
    # Each tap row holds the tap load and the dummies of its det and aux pins, with shared rails,
    # and every pin meets its dummy on one track height.
    ports, body = analog("tap_load.spice", "renquad_tap_load")
    slots = 14
    tap_load = Block(library, "renquad_tap_load", devices(body), ports, slots=slots)
    ports, line_body = analog("line.spice", "renquad_line")
    line_ports = ports
    det_dummy = Block(library, "renquad_det_dummy", dummy_devices(line_body, 90, "det"), ["det"], slots=slots,
                      track_at={"det": tap_load.order["det"]})
    aux_dummy = Block(library, "renquad_aux_dummy", dummy_devices(line_body, 90, "aux"), ["aux"], slots=slots,
                      track_at={"aux": tap_load.order["aux"]})
    aux360_dummy = Block(library, "renquad_aux360_dummy", dummy_devices(line_body, 360, "aux"), ["aux"], slots=slots,
                         track_at={"aux": tap_load.order["aux"]})

    # STAGE CHAIN
    # Every out pad meets the next in pad and its own tap row through the same met4 path.
    connector = -3.3
    gap = 1.0
    tap_x = snap(connector - gap - tap_load.length - 0.5)
    chain = [item for item in stack if item[0] != "driver"]
    names = {"s0": "0", "s1": "90", "s2": "180", "s3": "270", "s4": "360"}
    pad = -PORT_REACH + 0.3
    rows = []
    for (name, block, y), (_, following, y_next) in zip(chain, chain[1:]):
        out_y = y + block.track_y["out"]
        in_y = y_next + following.track_y["in"]
        for level in (out_y, in_y):
            via_stack(top, pad, level, "met3", "met4")
        wire(top, "met4", [(pad, out_y), (connector, out_y), (connector, in_y), (pad, in_y)])
        row_y = snap(out_y - tap_load.track_y["tap"])
        rows.append((names[name], row_y))
        top.add(gdstk.Reference(tap_load.cell, (tap_x, row_y)))
        via_stack(top, tap_x + pad, out_y, "met3", "met4")
        wire(top, "met4", [(tap_x + pad, out_y), (connector, out_y)])

    # TIES OF THE FIXED STAGES
    for name, block, y in chain:
        if block is not fixed:
            continue
        ties = {"lower": "vss", "upper": "vdd"} if name == "s0" else {"lower": "vdd", "upper": "vdd"}
        for net, rail in ties.items():
            level = y + block.track_y[net]
            x = -1.05 if rail == "vss" else -0.6
            end = y + sum(block.rail_y["n" if rail == "vss" else "p"]) / 2
            box(top, "met1", x - STUB / 2, min(level, end) - 0.16, x + STUB / 2, max(level, end) + 0.16)
            square(top, "via1", x, level, 0.15)
            box(top, "met2", x - 0.16, level - 0.13, x + 0.16, level + 0.13)

    # DUMMIES AND THE SAMPLER LOAD
    left_end = tap_x
    for tap, row_y in rows:
        x = tap_x
        chain_blocks = []
        if tap in ("90", "180", "270"):
            chain_blocks = [(det_dummy, "det"), (aux_dummy, "aux")]
        elif tap == "360":
            chain_blocks = [(aux360_dummy, "aux")]
        for block, net in chain_blocks:
            x = snap(x - block.length - PORT_REACH - 0.5)
            top.add(gdstk.Reference(block.cell, (x, row_y)))
            level = row_y + block.track_y[net]
            via_stack(top, x + pad, level, "met3", "met4")
            via_stack(top, tap_x + pad, level, "met3", "met4")
            wire(top, "met4", [(x + pad, level), (tap_x + pad, level)])
        if tap == "360":
            level = row_y + tap_load.track_y["out"]
            center = snap(x - PORT_REACH - 3.0)
            mim(top, center, level, row_y + sum(tap_load.rail_y["n"]) / 2)
            via_stack(top, tap_x + pad, level, "met3", "met4")
            wire(top, "met4", [(center, level), (tap_x + pad, level)])
            x = snap(center - 3.0)
        left_end = min(left_end, x)

    # SUPPLY STRAPS
    low = snap(stack[0][2] + driver.bottom - 3.5)
    high = snap(stack[-1][2] + stack[-1][1].top)
    right = snap(max(block.length for _, block, _ in stack) + 1.5)
    far_left = snap(left_end - PORT_REACH - 2.5)
    straps = {"vss": (low + 0.3, low + 0.9), "vdd": (low + 1.8, low + 2.4)}
    for net, (y0, y1) in straps.items():
        box(top, "met1", far_left - 2.0, y0, right + 3.0, y1)
    for side, x0 in (("left", far_left), ("right", right)):
        for net, offset in (("vss", 0.0), ("vdd", 1.2)):
            x = x0 + offset if side == "right" else x0 - offset
            box(top, "met2", x - 0.2, low + 0.3, x + 0.2, high)
            contacts = [sum(straps[net]) / 2]
            blocks = stack if side == "right" else [(None, tap_load, row_y) for _, row_y in rows]
            for _, block, y in blocks:
                kind = "n" if net == "vss" else "p"
                level = y + sum(block.rail_y[kind]) / 2
                contacts.append(level)
                edge = block.length + 0.5 if side == "right" else tap_x - PORT_REACH
                if side == "right":
                    box(top, "met1", edge - 0.1, y + block.rail_y[kind][0], x + 0.4, y + block.rail_y[kind][1])
                else:
                    box(top, "met1", x - 0.4, y + block.rail_y[kind][0], tap_x - PORT_REACH + 0.1, y + block.rail_y[kind][1])
            for level in contacts:
                for dx in (-0.1, 0.1):
                    square(top, "via1", x, level + dx * 1.6, 0.15)
            if side == "right":
                label(top, net, "met2", x, high - 1.0)

    # PORT LABELS
    s0_name, s0, s0_y = chain[0]
    label(top, "in", "met3", pad, s0_y + s0.track_y["in"])
    for k in range(9):
        label(top, f"band_{k}", "met3", fixed.bus_x[f"band_{k}"], s0_y + fixed.bottom + 0.3)
    for k in range(63):
        label(top, f"fine_{k}", "met3", driver.bus_x[f"fine_{k}"], stack[0][2] + driver.bottom + 0.3)
    for index, (name, block, y) in enumerate(chain[1:5], start=1):
        for k in range(5):
            label(top, f"trim{index}_{k}", "met3", pad, y + block.track_y[f"trim_{k}"])
    for tap, row_y in rows:
        if tap != "360":
            label(top, f"clk{tap}", "met3", tap_x + pad, row_y + tap_load.track_y["out"])
        if tap in ("0", "360"):
            label(top, f"det{tap}", "met3", tap_x + pad, row_y + tap_load.track_y["det"])
            label(top, f"aux{tap}", "met3", tap_x + pad, row_y + tap_load.track_y["aux"])
    library.add(top)
    return library


def mim(cell, x, y, ground):
    # 25 fF sampler load: 3.34 um square of capm, top plate on met4 and bottom plate on met3
    side = 3.34
    box(cell, "met3", x - side / 2 - 0.14, y - side / 2 - 0.14, x + side / 2 + 0.14, y + side / 2 + 0.14)
    box(cell, "capm", x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    box(cell, "met4", x - side / 2 + 0.1, y - side / 2 + 0.1, x + side / 2 - 0.1, y + side / 2 - 0.1)
    count = 7
    for row in range(count):
        for column in range(count):
            square(cell, "via3", x + (column - 3) * 0.42, y + (row - 3) * 0.42, 0.2)
    box(cell, "met3", x - 0.3, ground, x + 0.3, y - side / 2)
    via_stack(cell, x, ground, "met1", "met3")


def missing_labels(gds_path, ports, top_name="renquad_line"):
    library = gdstk.read_gds(gds_path)
    tops = [cell for cell in library.top_level() if cell.name == top_name]
    if not tops:
        raise ValueError(f"{gds_path} has no top cell {top_name}")
    metal = {LABEL[layer] for layer in LABEL}
    found = {label.text for label in tops[0].labels if (label.layer, label.texttype) in metal}
    return [port for port in ports if port not in found]


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join(REPOSITORY, "build/layout/renquad_line.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = build()
    library.write_gds(out)
    ports, _ = analog("line.spice", "renquad_line")
    missing = missing_labels(out, ports)
    if missing:
        raise SystemExit(f"{out}: no label for {', '.join(missing)}")
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
