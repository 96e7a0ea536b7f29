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


def fingers(device, merge=False, double=False, widest=None, array=None):
    # A merged device is drawn by its total width, m included, so a buffer of 16 minimum
    # devices becomes a few wide fingers. LVS sees the same parallel sum. A doubled device is
    # drawn as fingers in pairs that share one drain, when its fingers can stay 0.42 wide. An
    # array is one diffusion of gates at most `array` wide, every contact on one net, for
    # devices whose source and drain are joined.
    total = device["w"] * device["m"] if merge or array else device["w"]
    if array:
        count = math.ceil(total / array - 1e-9)
        width = snap(total / count)
        if abs(width * count - total) > 0.01 * total:
            raise ValueError(f"{device['name']}: {count} gates of {width} miss w={total}")
        if device["d"] != device["s"]:
            raise ValueError(f"{device['name']}: an array needs its source on its drain")
        return [dict(device, w=width, l=snap(device["l"]), double=False, gates=count)]
    copies = 1 if merge else device["m"]
    count = math.ceil(total / (widest or WIDEST)[device["kind"]] - 1e-9)
    if double and count % 2 and total / (count + 1) >= 0.42 - 1e-9:
        count += 1
    width = snap(total / count)
    if abs(width * count - total) > 0.01 * total:
        raise ValueError(f"{device['name']}: {count} fingers of {width} miss w={total}")
    single = dict(device, w=width, l=snap(device["l"]), double=False)
    if not double or count < 2:
        return [single] * (count * copies)
    pair = dict(single, double=True)
    return ([pair] * (count // 2) + [single] * (count % 2)) * copies


# FINGER CELL
# Drawn with the diffusion on y from 0 to w and the gate contact above it. The p row places it
# mirrored, so both gate contacts face the channel.
FINGER_CELLS = {}


def contact_names(count):
    # s, d, s2, d2, s3 ... from the left
    return [("s" if index % 2 == 0 else "d") + (str(index // 2 + 1) if index > 1 else "") for index in range(count)]


def finger_geometry(width, length, slot=SLOT, double=False, gates=None):
    drain = snap(2 * GATE_SPACE + CONTACT + length)
    count = gates or (2 if double else 1)
    last = snap(count * drain)
    shape = {"s": 0.0, "d": drain, "g": snap(last + slot), "mid": snap(width / 2),
             "pad": snap(width + PAD_LOW + PAD_HEIGHT / 2)}
    for index, name in enumerate(contact_names(count + 1)):
        shape[name] = snap(index * drain)
    return shape


def contact_slots(shape):
    return ["s", "d", "g"] + [name for name in shape if name[0] in "sd" and name not in ("s", "d")]


def finger_cell(library, kind, lvt, width, length, slot=SLOT, double=False, gates=None):
    key = (id(library), kind, lvt, width, length, slot, double, gates)
    if key in FINGER_CELLS:
        return FINGER_CELLS[key]
    wide = ("" if slot == SLOT else f"_s{int(round(slot * 1000))}") + ("_x2" if double else "")
    wide += f"_g{gates}" if gates else ""
    cell = gdstk.Cell(f"finger_{kind}{'lvt' if lvt else ''}_w{int(round(width * 1000))}_l{int(round(length * 1000))}{wide}")
    shape = finger_geometry(width, length, slot, double, gates)
    drain, gate, pad = shape["d"], shape["g"], shape["pad"]
    contacts = tuple(shape[name] for name in contact_slots(shape) if name != "g")
    contacts = tuple(sorted(contacts))

    # DIFFUSION AND CONTACTS
    box(cell, "diff", -CONTACT / 2 - DIFF_ENCLOSURE, 0, contacts[-1] + CONTACT / 2 + DIFF_ENCLOSURE, width)
    count = int((width - 2 * DIFF_ENCLOSURE - CONTACT) / 0.34 + 1e-6) + 1
    span = CONTACT + (count - 1) * 0.34
    first = snap((width - span) / 2)
    for x in contacts:
        for index in range(count):
            square(cell, "licon", x, first + CONTACT / 2 + index * 0.34, CONTACT)
        box(cell, "li", x - CONTACT / 2, first - 0.085, x + CONTACT / 2, first + span + 0.085)
        square(cell, "mcon", x, shape["mid"], CONTACT)
        box(cell, "met1", x - STUB / 2, shape["mid"] - 0.145, x + STUB / 2, shape["mid"] + 0.145)

    # GATE
    left = snap(GATE_SPACE + CONTACT / 2)
    for start in contacts[:-1]:
        box(cell, "poly", start + left, -0.13, start + left + length, width + PAD_LOW)
    box(cell, "poly", left, width + PAD_LOW, gate + 0.135, width + PAD_LOW + PAD_HEIGHT)
    square(cell, "licon", gate, pad, CONTACT)
    square(cell, "npc", gate, pad, CONTACT + 0.2)
    box(cell, "li", gate - CONTACT / 2, pad - 0.17, gate + CONTACT / 2, pad + 0.17)
    square(cell, "mcon", gate, pad, CONTACT)
    box(cell, "met1", gate - STUB / 2, pad - 0.145, gate + STUB / 2, pad + 0.145)
    if lvt:
        box(cell, "lvtn", -0.33, -0.18, gate + slot - 0.33, width + 0.18)
    library.add(cell)
    FINGER_CELLS[key] = cell
    return cell


# COLUMNS
# A column holds an n finger, a p finger or an inverter pair that shares gate and drain. Every
# terminal leaves on a met1 stub: to its own rail when it sits on that rail, else to the channel.
def columns(device_list, rails, merged=(), split_sources=False, double=False, widest=None, arrays=None):
    # An n finger shares a column with a p finger of the same gate and drain: an inverter with its
    # sources on the rails, or with split_sources a pair whose sources are two channel nets. The
    # latter needs the n source's track below the p source's, which Block checks.
    pending = []
    for device in device_list:
        array = (arrays or {}).get(device["name"])
        doubled = double if isinstance(double, bool) else device["name"] in double
        pending.extend((device, finger) for finger in fingers(device, device["name"] in merged, doubled, widest, array))
    result, used = [], set()
    for index, (device, finger) in enumerate(pending):
        if index in used:
            continue
        partner = None
        split = split_sources and finger["s"] not in rails.values()
        if finger["kind"] == "n" and (finger["s"] == rails["n"] or split) and not finger.get("gates"):
            for other in range(index + 1, len(pending)):
                candidate = pending[other][1]
                if other in used or candidate["kind"] != "p":
                    continue
                source = candidate["s"] if split and candidate["s"] not in rails.values() else rails["p"]
                if (candidate["g"], candidate["d"], candidate["s"], candidate["l"], candidate["double"]) == (
                        finger["g"], finger["d"], source, finger["l"], finger["double"]):
                    partner = other
                    break
        used.add(index)
        if partner is not None:
            used.add(partner)
            result.append({"n": finger, "p": pending[partner][1]})
        else:
            result.append({finger["kind"]: finger})
    return result


def column_width(column, slot=SLOT):
    length = max(finger["l"] for finger in column.values())
    double = any(finger.get("double") for finger in column.values())
    gates = max((finger.get("gates") or 0 for finger in column.values()), default=0) or None
    return snap(finger_geometry(1, length, slot, double, gates)["g"] + slot)


class Block:
    """A row of n fingers over a channel of met2 tracks under a row of p fingers."""

    def __init__(self, library, name, device_list, ports, buses=(), anchors=None, slots=None, track_at=None,
                 merged=(), bus_at=None, right_ports=(), slot=SLOT, split_sources=False, track_end=None,
                 outer=None, exits=None, double=False, hug=False, fit=False, spare=2, flip=False,
                 reach=PORT_REACH, widest=None, arrays=None):
        self.library, self.name, self.slot = library, name, slot
        self.outer = dict(outer or {})  # net to row: tracks beyond that row, between it and its rail
        self.exits = dict(exits or {})  # net to direction: a channel track that leaves on met3
        self.hug = hug  # fingers sit against the channel, so a narrow finger's stubs stay short
        self.flip = flip  # gate stub at a column's left, next to the drain of the column before
        self.reach = reach  # port track ends beyond the first or last column
        self.spare = spare  # slots from the last track to the top of the channel
        self.right_ports = set(right_ports)
        self.track_end = dict(track_end or {})
        self.rails = {"n": "vss", "p": "vdd"}
        self.columns = columns(device_list, self.rails, merged, split_sources, double, widest, arrays)
        # Row heights: the widest finger allowed, or with fit the widest one drawn.
        self.row = dict(WIDEST)
        if fit:
            for kind in "np":
                drawn = [column[kind]["w"] for column in self.columns if kind in column]
                self.row[kind] = max(drawn) if drawn else WIDEST[kind]
        self.bus_at = dict(bus_at or {})
        self.ports = [port for port in list(ports) + list(right_ports) if port not in self.rails.values()]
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
            x += column_width(column, self.slot)
        self.length = snap(x)

    def assign_tracks(self, spots):
        # A port takes two slots, so that its met4 wire and met3 pad keep their spacing.
        wanted = [net for net in spots if net not in self.buses
                  and (len(spots[net]) > 1 or net in self.ports or net in self.track_end)]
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
        count = max(taken) + self.spare if taken else 0
        if self.slots:
            if count > self.slots:
                raise ValueError(f"{self.name}: {count} track slots, {self.slots} allowed")
            count = self.slots
        return order, count

    def lift(self, finger):
        return snap(self.row[finger["kind"]] - finger["w"]) if self.hug else 0.0

    def stubs(self):
        found = []
        for column, origin in zip(self.columns, self.origins):
            for kind, finger in column.items():
                shape = finger_geometry(finger["w"], finger["l"], self.slot, finger.get("double", False),
                                        finger.get("gates"))
                for slot in contact_slots(shape):
                    net = finger[slot[0]]
                    x = origin + shape["g"] - shape[slot] if self.flip else origin + shape[slot]
                    found.append({"x": snap(x), "net": net, "kind": kind, "finger": finger,
                                  "rail": net == self.rails[kind], "y": shape["mid" if slot != "g" else "pad"]})
        return found

    def draw(self):
        cell = self.cell
        stubs = self.stubs()
        channel = [stub for stub in stubs if not stub["rail"] and self.outer.get(stub["net"]) != stub["kind"]]

        # TRACK ASSIGNMENT
        spots = {}
        for stub in channel:
            spots.setdefault(stub["net"], set()).add(round(stub["x"], 3))
        order, count = self.assign_tracks(spots)
        self.order = order
        for column in self.columns:
            if "n" in column and "p" in column and column["n"]["s"] != self.rails["n"]:
                low, high = column["n"]["s"], column["p"]["s"]
                if self.outer.get(low) == "n" and self.outer.get(high) == "p":
                    continue
                if low not in order or high not in order:
                    raise ValueError(f"{self.name}: {low} and {high} need tracks")
                if order[high] - order[low] < 2:
                    raise ValueError(f"{self.name}: track of {low} not two below {high}")
        bus_rows = sorted({direction for direction in self.buses.values()})
        n_top = self.row["n"]
        channel_low = snap(n_top + PAD_LOW + PAD_HEIGHT + 0.3)
        self.track_y = {net: snap(channel_low + 0.2 + index * TRACK_PITCH) for net, index in order.items()}
        row_y = snap(channel_low + count * TRACK_PITCH + BUS_ROW / 2)
        self.bus_y = {}
        for direction in ("down", "both", "up"):
            if direction in bus_rows:
                self.bus_y[direction] = row_y
                row_y = snap(row_y + BUS_ROW)
        channel_high = snap(row_y - BUS_ROW / 2 + 0.2)
        p_top = self.row["p"]
        self.p_base = snap(channel_high + 0.3 + PAD_LOW + PAD_HEIGHT + p_top)

        # OUTER TRACKS
        # A stub to an outer track stops 0.14 short of the rail, which moves out to make room.
        self.outer_y, gap = {}, {}
        for kind, sign, base in (("n", -1, 0.0), ("p", 1, self.p_base)):
            nets = [net for net in self.outer if self.outer[net] == kind]
            for index, net in enumerate(nets):
                self.outer_y[net] = snap(base + sign * (0.25 + index * TRACK_PITCH))
            gap[kind] = snap(0.25 + (len(nets) - 1) * TRACK_PITCH + 0.3) if nets else RAIL_GAP
        self.track_y.update(self.outer_y)
        self.bottom = snap(-gap["n"] - RAIL_WIDTH - EDGE)
        self.top = snap(self.p_base + gap["p"] + RAIL_WIDTH + EDGE)
        left, right = -self.reach, self.length + 0.5

        # FINGERS
        for column, origin in zip(self.columns, self.origins):
            for kind, finger in column.items():
                reference = finger_cell(self.library, kind, finger["lvt"], finger["w"], finger["l"], self.slot,
                                        finger.get("double", False), finger.get("gates"))
                if self.flip:
                    gate = finger_geometry(finger["w"], finger["l"], self.slot, finger.get("double", False),
                                           finger.get("gates"))["g"]
                    if kind == "n":
                        cell.add(gdstk.Reference(reference, (origin + gate, self.lift(finger)), rotation=math.pi,
                                                 x_reflection=True))
                    else:
                        cell.add(gdstk.Reference(reference, (origin + gate, self.p_base - self.lift(finger)),
                                                 rotation=math.pi))
                elif kind == "n":
                    cell.add(gdstk.Reference(reference, (origin, self.lift(finger))))
                else:
                    cell.add(gdstk.Reference(reference, (origin, self.p_base - self.lift(finger)), x_reflection=True))

        # IMPLANTS, WELL AND TAPS
        box(cell, "nsdm", -0.3, -0.125, self.length, n_top + 0.125)
        box(cell, "psdm", -0.3, self.p_base - p_top - 0.125, self.length, self.p_base + 0.125)
        box(cell, "nwell", -0.5, self.p_base - p_top - 0.2, self.length + 0.2, self.p_base + gap["p"] + RAIL_WIDTH + 0.3)
        self.rail_y = {}
        for kind, rail_low, implant in (("n", -gap["n"] - RAIL_WIDTH, "psdm"), ("p", self.p_base + gap["p"], "nsdm")):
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
            lift = self.lift(stub["finger"])
            y = lift + stub["y"] if kind == "n" else self.p_base - lift - stub["y"]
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
        outer_spots = {}
        for stub in stubs:
            if self.outer.get(stub["net"]) == stub["kind"]:
                outer_spots.setdefault(stub["net"], set()).add(round(stub["x"], 3))
        for net, y in self.track_y.items():
            xs = sorted(spots.get(net) or outer_spots[net])
            for x in xs:
                square(cell, "via1", x, y, 0.15)
            start = left if net in self.ports and net not in self.right_ports else xs[0] - 0.16
            end = self.length + self.reach if net in self.right_ports else xs[-1] + 0.16
            end = max(end, self.track_end.get(net, end))
            start = min(start, self.track_end.get(net, start))
            if net in self.rails.values():
                # A gate tied to the other row's rail reaches it on met1 left of the first column.
                kind = "n" if net == self.rails["n"] else "p"
                x = -1.95 if kind == "n" else -1.5
                rail = sum(self.rail_y[kind]) / 2
                square(cell, "via1", x, y, 0.15)
                box(cell, "met1", x - STUB / 2, min(y, rail) - 0.16, x + STUB / 2, max(y, rail) + 0.16)
                start = x - 0.16
            box(cell, "met2", start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)

        # EXITS
        # A track that leaves on met3, up or down across the whole cell, from a via2 on the track.
        self.bus_x = {}
        for net, direction in self.exits.items():
            y = self.track_y[net]
            x = self.bus_at.get(net, min(spots[net]))
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            low = self.bottom if direction == "down" else y - 0.165
            high = self.top if direction == "up" else y + 0.165
            box(cell, "met3", x - 0.17, low, x + 0.17, high)
            self.bus_x[net] = x

        # BUS STACKS
        # A bus net leaves on met3 across the whole cell: up, down or both ways from its row.
        for net, direction in self.buses.items():
            xs = sorted(spots.get(net, ()))
            if not xs:
                continue
            y = self.bus_y[direction]
            for x in xs:
                square(cell, "via1", x, y, 0.15)
            x = self.bus_at.get(net, xs[0])
            box(cell, "met2", min(xs[0], x) - 0.16, y - 0.14, max(xs[-1], x) + 0.16, y + 0.14)
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            low = self.bottom if direction in ("down", "both") else y - 0.165
            high = self.top if direction in ("up", "both") else y + 0.165
            box(cell, "met3", x - 0.17, low, x + 0.17, high)
            self.bus_x[net] = x

        # PORT ENDS
        # A port track ends left of the first column (right of the last for a right port) in a
        # via2 under a met3 pad.
        self.port_at = {}
        for index, net in enumerate(self.track_y):
            if net not in self.ports:
                continue
            y = self.track_y[net]
            x = snap(self.length + self.reach - 0.3) if net in self.right_ports else snap(left + 0.3)
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
            box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.port_at[net] = (x, y)
        self.left = left


# UNIT STRIPS
# A strip is a row of unit transistors under one horizontal poly gate. Poly tabs at both ends and
# after every eighth unit carry the gate to one met1 strap, so a slow node is a short strap rather
# than a long channel track.
UNIT_PITCH = 0.72  # 0.42 diffusion and a 0.3 gap that holds a 0.15 poly tab
TAB_EVERY = 8
STRAP_HALF = 0.07  # minimum met1 between the tab pads, for less area and sidewall charge
DIFF_REACH = 0.285  # diffusion past the gate: licon space, licon and enclosure
PAD_RISE = 1.0  # gate edge to the strap, keeps the poly licon clear of diffusion and the strap 0.5 from unit met1
FIRST_UNIT = 2.9  # first unit and first bus line, right of both node risers, so no code line passes over one


def unit_xs(first, count, pitch=UNIT_PITCH):
    return [snap(first + index * pitch) for index in range(count)]


def tab_xs(xs):
    gaps = {snap(right - left) for left, right in zip(xs, xs[1:])}
    if gaps - {UNIT_PITCH}:
        raise ValueError(f"units must sit {UNIT_PITCH} um apart, found {sorted(gaps)}")
    inner = [snap((xs[index] + xs[index + 1]) / 2) for index in range(len(xs) - 1) if (index + 1) % TAB_EVERY == 0]
    return [snap(xs[0] - UNIT_PITCH / 2)] + inner + [snap(xs[-1] + UNIT_PITCH / 2)]


def tap_rail(cell, x0, x1, low):
    middle = snap(low + RAIL_WIDTH / 2)
    box(cell, "met1", x0, low, x1, low + RAIL_WIDTH)
    box(cell, "tap", x0 + 0.3, middle - 0.205, x1 - 0.3, middle + 0.205)
    box(cell, "psdm", x0 + 0.175, middle - 0.33, x1 - 0.175, middle + 0.33)
    count = int((x1 - x0 - 0.6 - 0.24 - CONTACT) / 0.34) + 1
    for index in range(count):
        square(cell, "licon", x0 + 0.42 + CONTACT / 2 + index * 0.34, middle, CONTACT)
    li_end = x0 + 0.42 + CONTACT + (count - 1) * 0.34 + 0.08
    box(cell, "li", x0 + 0.34, middle - 0.085, li_end, middle + 0.085)
    count = int((li_end - x0 - 0.5 - CONTACT) / 0.5) + 1
    for index in range(count):
        square(cell, "mcon", x0 + 0.5 + CONTACT / 2 + index * 0.5, middle, CONTACT)


def bus_stack(cell, x, y):
    # unit to its code line: met1 pad, then via1, via2 and via3 on one spot
    square(cell, "via1", x, y, 0.15)
    square(cell, "met2", x, y, 0.37)
    square(cell, "via2", x, y, 0.2)
    box(cell, "met3", x - 0.19, y - 0.32, x + 0.19, y + 0.32)  # 0.24 um2 of met3
    square(cell, "via3", x, y, 0.2)
    box(cell, "met4", x - 0.17, y - 0.25, x + 0.17, y + 0.25)


# A unit: source and drain meet on met1 across the gate, which keeps li and the via stack off it.
# In a stage the via stack reaches the unit's met4 code line; in a fixed stage a met2 bar joins a
# group of units. The li pads enclose their licon sideways, so two pads stay 0.17 apart down to a
# 0.15 gate.
UNIT_CELLS = {}


def unit_cell(library, length, mode):
    key = (id(library), length, mode)
    if key in UNIT_CELLS:
        return UNIT_CELLS[key]
    cell = gdstk.Cell(f"unit_l{int(round(length * 1000))}_{mode}")
    centre = snap(length + 0.14)  # over the drain contact, off the gate
    box(cell, "diff", -0.21, -DIFF_REACH, 0.21, length + DIFF_REACH)
    for y in (-0.14, length + 0.14):
        square(cell, "licon", 0, y, CONTACT)
        box(cell, "li", -0.165, y - 0.085, 0.165, y + 0.085)
        square(cell, "mcon", 0, y, CONTACT)
    box(cell, "met1", -0.145, -0.285, 0.145, length + 0.305)
    if mode == "bus":
        bus_stack(cell, 0, centre)
    else:
        square(cell, "via1", 0, centre, 0.15)
    library.add(cell)
    UNIT_CELLS[key] = cell
    return cell


class Strip:
    """Unit segments under one strap, with a vss rail on the far side of the gate."""

    def __init__(self, library, name, segments, reach=()):
        self.cell = gdstk.Cell(name)
        cell = self.cell
        self.pad_y = snap(max(segment["l"] for segment in segments) + PAD_RISE)
        self.centre, self.bars, tabs, all_xs = {}, {}, [], []
        for segment in segments:
            xs, length = segment["xs"], segment["l"]
            centre = snap(length + 0.14)
            self.centre[segment["name"]] = centre
            all_xs += xs

            # UNITS
            unit = unit_cell(library, length, segment["mode"])
            cell.add(gdstk.Reference(unit, (xs[0], 0), columns=len(xs), rows=1, spacing=(UNIT_PITCH, 0)))
            for first, last, net in segment.get("groups", ()):
                box(cell, "met2", xs[first] - 0.185, centre - 0.185, xs[last] + 0.185, centre + 0.185)
                self.bars[net] = (xs[first], xs[last], centre)
            box(cell, "nsdm", xs[0] - 0.335, -DIFF_REACH - 0.125, xs[-1] + 0.335, length + DIFF_REACH + 0.125)

            # GATE AND TABS
            segment_tabs = tab_xs(xs)
            box(cell, "poly", segment_tabs[0] - 0.075, 0, segment_tabs[-1] + 0.075, length)
            for x in segment_tabs:
                box(cell, "poly", x - 0.075, length, x + 0.075, self.pad_y)
                box(cell, "poly", x - 0.135, self.pad_y - 0.165, x + 0.135, self.pad_y + 0.165)
                square(cell, "licon", x, self.pad_y, CONTACT)
                square(cell, "npc", x, self.pad_y, CONTACT + 0.2)
                box(cell, "li", x - 0.085, self.pad_y - 0.165, x + 0.085, self.pad_y + 0.165)
                square(cell, "mcon", x, self.pad_y, CONTACT)
            tabs += segment_tabs

        # STRAP AND RAIL
        ends = tabs + list(reach)
        box(cell, "met1", min(ends) - 0.145, self.pad_y - STRAP_HALF, max(ends) + 0.145, self.pad_y + STRAP_HALF)
        for x in ends:
            box(cell, "met1", x - 0.145, self.pad_y - 0.145, x + 0.145, self.pad_y + 0.145)
        self.rail_low = snap(-DIFF_REACH - RAIL_GAP - RAIL_WIDTH)
        self.rail_x = (snap(min(all_xs) - 1.2), snap(max(all_xs) + 1.2))
        tap_rail(cell, *self.rail_x, self.rail_low)
        self.bottom = snap(self.rail_low - EDGE)
        self.top = snap(self.pad_y + 0.145 + EDGE)
        library.add(cell)


def stack_down(cell, x, y):
    # met3 onto a met1 strap or rail
    square(cell, "via2", x, y, 0.2)
    square(cell, "met2", x, y, 0.37)
    square(cell, "via1", x, y, 0.15)
    box(cell, "met1", x - 0.145, y - 0.185, x + 0.145, y + 0.185)


def met3_line(cell, x, y0, y1, width=0.34):
    box(cell, "met3", x - width / 2, min(y0, y1) - 0.19, x + width / 2, max(y0, y1) + 0.19)


# TOP LEVEL
def analog(name, subckt):
    return read_subckt(os.path.join(REPOSITORY, "analog", name), subckt)


def core_order(device):
    name = device["name"]
    groups = (("xa_in", 0), ("xb_in", 1), ("xo1", 2), ("xo2", 3), ("xa_", 4), ("xb_", 5), ("xb", 6))
    return next(rank for prefix, rank in groups if name.startswith(prefix))


def line_unit(line):
    # Lines 0 to 31 carry half cell A's units (even positions), 32 to 62 half cell B's (odd).
    return 2 * line if line < 32 else 2 * (line - 32) + 1


def line_x(line):
    return snap(FIRST_UNIT + line * UNIT_PITCH)


def unit_lengths(stage_devices, fixed_devices):
    """Gate length of the node A and node B units, the same in a line stage and a fixed stage."""
    lengths = {}
    for node, first in (("a", "xf0_u"), ("b", "xf1_u")):
        found = {device["l"] for device in stage_devices if device["name"].startswith("xf") and device["g"] == f"node_{node}"}
        found |= {device["l"] for device in fixed_devices if device["name"] in (f"x{node}_lower", f"x{node}_upper")}
        if len(found) != 1:
            raise ValueError(f"node {node} units of unlike length: {sorted(found)}")
        lengths[node] = found.pop()
    return lengths


LOWER_HEIGHT = 1.61  # a rail between two edge clearances, under half cell B's strip
GAP = 0.6
RAIL_CLEAR = 0.5  # rail to rail where two rails run side by side
LIMITER_X = 54.4  # limiter row's origin, clear of the strips and the source turns
TURN_X = 48.6  # first met4 turn of the limiter sources, right of the last code line
# The sources run beyond the pair row's fingers, and each column's gate stub sits next to the drain
# of the column before, so node A, node B and out_b share one short track level between in and out.
PAIR_TRACKS = {"in": 0, "node_a": 1, "node_b": 1, "out_b": 1, "out": 2}
TAP_TRACKS = {"tap": 0, "out_b": 1, "out": 2, "det_b": 3, "det": 4, "aux_b": 5, "aux": 6}
WIDE_SLOT = 0.7  # drain stub to gate stub in the tap rows, for less Miller charge
PAIR_REACH = 1.0  # in and out pads just clear of node A's riser, so the tap nets stay short
TRIM_BITS = 5
TRIM_GATE = 2.88  # trim unit array gate, 4/3 of a unit, so every bit from 2 up is whole gates
TRIM_WIDEST = {"n": TRIM_GATE, "p": 1.68}  # keeps the trim row inside the gap between two tap rows
TRIM_SHIFT = 17.0  # trim row origin left of its tap load's; a multiple of 8.5 um lines up both rails' contacts


class Stage:
    """A lower band (a vdd tie rail in a fixed stage, empty in a line stage), half cell B's
    strip row, the input pairs and output inverters beside the limiters, and half cell A's strip, bottom
    to top."""

    def __init__(self, library, name, pair, limiters, lengths, fixed=False):
        self.cell = gdstk.Cell(name)
        cell = self.cell
        self.pair, self.limiters = pair, limiters
        a_xs, b_xs = unit_xs(line_x(0), 32), unit_xs(line_x(32), 31)
        node_a, node_b = pair.bus_x["node_a"], pair.bus_x["node_b"]
        if fixed:
            a_segment = {"name": "a", "xs": a_xs, "l": lengths["a"], "mode": "bars",
                         "groups": [(0, 15, "lower"), (16, 31, "upper")]}
            b_segment = {"name": "b", "xs": b_xs, "l": lengths["b"], "mode": "bars",
                         "groups": [(0, 15, "lower"), (16, 30, "upper")]}
        else:
            a_segment = {"name": "a", "xs": a_xs, "l": lengths["a"], "mode": "bus"}
            b_segment = {"name": "b", "xs": b_xs, "l": lengths["b"], "mode": "bus"}
        self.a_strip = Strip(library, f"{name}_units_a", [a_segment], reach=[node_a])
        self.b_strip = Strip(library, f"{name}_units_b", [b_segment], reach=[node_b])

        # ROWS
        self.rails = []
        lower_height = snap(LOWER_HEIGHT)
        if fixed:
            high = snap(lower_height - EDGE)
            self.tie_rail = (snap(high - RAIL_WIDTH), high)
            box(cell, "met1", -PORT_REACH, self.tie_rail[0], self.b_strip.rail_x[1], high)
            self.rails.append(("p", self.tie_rail[0], high, self.b_strip.rail_x[1]))
        self.b_y = snap(lower_height + GAP - self.b_strip.bottom)
        cell.add(gdstk.Reference(self.b_strip.cell, (0, self.b_y)))
        self.core_y = snap(self.b_y + self.b_strip.top + GAP - pair.bottom)
        cell.add(gdstk.Reference(pair.cell, (0, self.core_y)))

        # LIMITER ROW
        # Its vss rail lies on half cell B's strip rail, and half cell A's strip rail passes above
        # its vdd rail, so every rail still reaches the supply strap on the right in a straight line.
        self.limiter_y = snap(self.b_y + self.b_strip.rail_low - limiters.rail_y["n"][0])
        cell.add(gdstk.Reference(limiters.cell, (LIMITER_X, self.limiter_y)))
        self.a_y = snap(self.core_y + pair.top + GAP + self.a_strip.top)
        a_rail = self.a_y - self.a_strip.rail_low - RAIL_WIDTH
        clear = snap(self.limiter_y + limiters.rail_y["p"][1] + RAIL_CLEAR - a_rail)
        self.a_y = snap(self.a_y + max(clear, 0.0))
        cell.add(gdstk.Reference(self.a_strip.cell, (0, self.a_y), x_reflection=True))
        self.height = snap(max(self.a_y - self.a_strip.bottom, self.limiter_y + limiters.top))
        for strip, y, sign in ((self.b_strip, self.b_y, 1), (self.a_strip, self.a_y, -1)):
            low, high = sorted((y + sign * strip.rail_low, y + sign * (strip.rail_low + RAIL_WIDTH)))
            self.rails.append(("n", low, high, strip.rail_x[1]))
        for kind in "np":
            low, high = limiters.rail_y[kind]
            self.rails.append((kind, self.limiter_y + low, self.limiter_y + high, LIMITER_X + limiters.length + 0.5))

        # PAIR RAILS
        # The pair row's rails run right, past half cell B's strip, and step onto the limiter row's
        # rails left of its gate ties. On its way the vdd rail passes under half cell A's units,
        # where a fixed stage ties them.
        step = snap(LIMITER_X - PORT_REACH - 0.5)
        for kind in "np":
            low, _ = pair.rail_y[kind]
            to_low, _ = limiters.rail_y[kind]
            start, level = self.core_y + low, self.limiter_y + to_low
            box(cell, "met1", pair.length, start, step + RAIL_WIDTH / 2, start + RAIL_WIDTH)
            box(cell, "met1", step - RAIL_WIDTH / 2, min(start, level), step + RAIL_WIDTH / 2, max(start, level) + RAIL_WIDTH)
            box(cell, "met1", step - RAIL_WIDTH / 2, level, LIMITER_X - PORT_REACH + 0.1, level + RAIL_WIDTH)

        # LIMITER SOURCES
        # Each source runs on a track beyond the fingers of both rows, the pair row's to its right
        # and the limiter row's to its left, and the two meet on met4 beside the code lines.
        ends = {net: (pair.track_end[net], self.core_y + pair.track_y[net], self.limiter_y + limiters.track_y[net])
                for net in ("a_sn", "a_sp", "b_sn", "b_sp")}
        levels = sorted(level for _, *pair_levels in ends.values() for level in pair_levels)
        if min(high - low for low, high in zip(levels, levels[1:])) < TRACK_PITCH - 1e-6:
            raise ValueError(f"{name}: source tracks closer than one track pitch")
        for net, (turn, start, end) in ends.items():
            if abs(LIMITER_X + limiters.track_end[net] - turn) > 1e-6:
                raise ValueError(f"{name}: {net} turns at {turn} in the pair row, elsewhere in the limiter row")
            for level in (start, end):
                square(cell, "via2", turn, level, 0.2)
                box(cell, "met2", turn - 0.185, level - 0.14, turn + 0.185, level + 0.14)
                square(cell, "met3", turn, level, 0.5)
                square(cell, "via3", turn, level, 0.2)
                square(cell, "met4", turn, level, 0.5)
            wire(cell, "met4", [(turn, start), (turn, end)], width=0.34)

        # SLOW NODES
        # Each node leaves the pair row on met3 and lands on its strip's strap.
        strap_a = snap(self.a_y - self.a_strip.pad_y)
        met3_line(cell, node_a, self.core_y + pair.top - 0.2, strap_a)
        stack_down(cell, node_a, strap_a)
        strap_b = snap(self.b_y + self.b_strip.pad_y)
        met3_line(cell, node_b, self.core_y + pair.bottom + 0.2, strap_b)
        stack_down(cell, node_b, strap_b)

        # BAND LINES
        # A fixed stage's lines stop short of its top edge. The tail still meets S4's lines at its
        # bottom edge, while S0's lines stay off S1's and are tied to vss at the top level.
        top_end = self.height - (0.7 if fixed else 0.19)
        for k in range(9):
            met3_line(cell, LIMITER_X + limiters.bus_x[f"band_{k}"], 0.19, top_end)

    def tie_points(self):
        """Where the fixed stage's lower and upper groups meet a rail: (x, bar y, vss y, vdd y)."""
        a_bar = snap(self.a_y - self.a_strip.centre["a"])
        b_bar = snap(self.b_y + self.b_strip.centre["b"])
        a_vss = self.a_y - (self.a_strip.rail_low + RAIL_WIDTH / 2)
        a_vdd = self.core_y + sum(self.pair.rail_y["p"]) / 2
        b_vss = self.b_y + self.b_strip.rail_low + RAIL_WIDTH / 2
        b_vdd = sum(self.tie_rail) / 2
        # Half cell A's lower group ties at its last unit, clear of node A's riser at the first.
        points = {}
        for net, end in (("lower", 1), ("upper", 0)):
            points.setdefault(net, []).append((self.a_strip.bars[net][end], a_bar, a_vss, a_vdd))
            points[net].append((self.b_strip.bars[net][0], b_bar, b_vss, b_vdd))
        return points


class Driver:
    """Two rows of code drivers, each under its own code line, the lines leaving on met4 at the top."""

    def __init__(self, library, body):
        self.cell = gdstk.Cell("renquad_code_driver")
        cell = self.cell
        found = {device["name"]: device for device in devices(body)}
        rows = []
        for parity in (0, 1):
            lines = [line for line in range(63) if line % 2 == parity]
            chosen, anchors, buses, bus_at = [], {}, {}, {}
            for line in lines:
                k = line_unit(line)
                chosen += [found[f"xn{k}"], found[f"xp{k}"]]
                anchors[f"xn{k}"] = snap(line_x(line) - finger_geometry(1, 0.15)["g"])
                buses[f"unit_{k}"], buses[f"fine_{k}"] = "up", "down"
                bus_at[f"unit_{k}"] = line_x(line)
            rows.append((lines, Block(library, f"renquad_code_driver_{parity}", chosen, [], buses, anchors,
                                      bus_at=bus_at)))
        (even_lines, even), (odd_lines, odd) = rows
        even_y = snap(-even.bottom)
        odd_y = snap(even_y + even.top + GAP - odd.bottom)
        self.via_y = snap(odd_y + odd.top + 0.6)
        self.height = snap(self.via_y + 0.8)
        self.rails = []
        for block, y in ((even, even_y), (odd, odd_y)):
            cell.add(gdstk.Reference(block.cell, (0, y)))
            for kind in "np":
                low, high = block.rail_y[kind]
                self.rails.append((kind, y + low, y + high, block.length + 0.5))
        for line in even_lines:
            met3_line(cell, line_x(line), even_y + even.top - 0.2, self.via_y)
        for line in odd_lines:
            met3_line(cell, line_x(line), odd_y + odd.bottom + 0.2, 0.19)
            met3_line(cell, line_x(line), odd_y + odd.top - 0.2, self.via_y)
        for line in range(63):
            x = line_x(line)
            square(cell, "met3", x, self.via_y, 0.38)
            square(cell, "via3", x, self.via_y, 0.2)
            box(cell, "met4", x - 0.17, self.via_y - 0.25, x + 0.17, self.via_y + 0.25)
        self.length = max(even.length, odd.length)
        library.add(cell)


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


def tap_ties(line_body, load_ports):
    """Each tap load's trim inputs that line.spice ties to a rail, by tap name."""
    found = {}
    for words in line_body:
        if words[0].startswith("xtl") and words[-1] == "renquad_tap_load":
            nets = dict(zip(load_ports, words[1:-1]))
            found[words[0][3:]] = {port: net for port, net in nets.items()
                                   if port.startswith("trim") and net in ("vss", "vdd")}
    if not found:
        raise ValueError("line.spice holds no tap load")
    return found


def trim_row(library, name, trim_devices, tied):
    buffers = [dict(device, g=tied.get(device["g"], device["g"])) for device in trim_devices
               if device["name"].endswith(("_bn", "_bp"))]
    units = sorted([device for device in trim_devices if device["name"].endswith("_u")], key=lambda device: -device["m"])
    # A bit's buffer is drawn in finger pairs only when both its devices can be.
    doubled = {device["name"] for device in buffers
               if all(other["w"] * other["m"] / 2 >= 0.42 - 1e-9 for other in buffers
                      if other["name"].split("_")[0] == device["name"].split("_")[0])}
    inputs = {f"trim_{k}": "up" for k in range(TRIM_BITS) if f"trim_{k}" not in tied}
    return Block(library, name, buffers + units, [], inputs, merged={device["name"] for device in buffers},
                 double=doubled, hug=True, fit=True, spare=1, widest=TRIM_WIDEST,
                 arrays={device["name"]: TRIM_GATE for device in units}, outer={"out_b": "n"},
                 track_at={f"yt_{k}": k for k in range(TRIM_BITS)})


def track_span(block, net):
    xs = [stub["x"] for stub in block.stubs() if stub["net"] == net and not stub["rail"]]
    return min(xs), max(xs)


def out_b_riser(block):
    # the middle of the trim units' gate stubs
    low, high = track_span(block, "out_b")
    return snap((low + high) / 2)


def build():
    library = gdstk.Library("renquad", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("renquad_line")

    # HALF CELLS
    # The input pairs and output inverters form a short row at the port end, so the taps and slow
    # nodes cross few tracks. The limiters and band buffers form their own row to its right. S0
    # and the tail use the same two cells.
    ports, body = analog("stage.spice", "renquad_stage")
    stage_devices = devices(body)
    core_devices = sorted([device for device in stage_devices if not device["name"].startswith("xf")],
                          key=core_order)
    sources = ["a_sn", "a_sp", "b_sn", "b_sp"]
    turns = {net: snap(TURN_X + index * 0.9) for index, net in enumerate(["a_sn", "b_sn", "a_sp", "b_sp"])}
    outer = {"a_sn": "n", "b_sn": "n", "a_sp": "p", "b_sp": "p"}
    pair = Block(library, "renquad_pairs", [device for device in core_devices if core_order(device) < 4],
                 ["in", "out"], slot=SLOT, split_sources=True, track_end=turns, track_at=PAIR_TRACKS,
                 outer=outer, exits={"node_a": "up", "node_b": "down"}, double=True, hug=True, spare=1, flip=True,
                 reach=PAIR_REACH)
    limiter_devices = [device for device in core_devices if core_order(device) >= 4]
    band_buses = {f"band_{k}": "both" for k in range(9)}
    probe = Block(gdstk.Library("probe"), "probe", limiter_devices, [], band_buses)
    band_start = snap(probe.named["xben0_n"] + 1.0)
    limiters = Block(library, "renquad_limiters", limiter_devices, [], band_buses, {"xben0_n": band_start},
                     outer=outer, track_end={net: snap(turns[net] - LIMITER_X) for net in sources})

    _, fixed_body = analog("fixed_stage.spice", "renquad_fixed_stage")
    lengths = unit_lengths(stage_devices, devices(fixed_body))
    stage = Stage(library, "renquad_stage", pair, limiters, lengths)
    fixed = Stage(library, "renquad_fixed_stage", pair, limiters, lengths, fixed=True)
    for block in (stage, fixed):
        library.add(block.cell)

    # CODE DRIVER
    _, body = analog("code_driver.spice", "renquad_code_driver")
    driver = Driver(library, body)

    # STACK
    stack, y = [], 0.0
    for name, block in (("driver", driver), ("s0", fixed), ("s1", stage), ("s2", stage), ("s3", stage), ("s4", stage),
                        ("tail", fixed)):
        top.add(gdstk.Reference(block.cell, (0, y)))
        stack.append((name, block, y))
        y = snap(y + block.height)

    # CODE LINES
    # Each line runs straight on met4 from its driver to the last stage that holds its unit.
    s4_y = stack[5][2]
    for line in range(63):
        x = line_x(line)
        end = s4_y + (stage.a_y - stage.a_strip.centre["a"] if line < 32 else stage.b_y + stage.b_strip.centre["b"])
        box(top, "met4", x - 0.17, driver.via_y, x + 0.17, end + 0.25)

    # TAP ROWS
    # Each tap row holds the tap load and the dummies of its det and aux pins, with shared rails,
    # and every pin meets its dummy on one track height.
    load_ports, body = analog("tap_load.spice", "renquad_tap_load")
    ports = load_ports
    # The tap pin leaves on the right, next to the stage it hangs on, and the first buffer of each
    # pin sits at that end, so the tap net is short. Ports on one side sit two tracks apart, which
    # keeps their pads clear with seven tracks in all. The trim bit buffers and units are a row of
    # their own under the tap load.
    slots = 7
    drawn = [device for device in devices(body) if not device["name"].startswith("xtrim")]
    ordered = sorted(drawn, key=lambda device: device["name"].endswith("1"))
    tap_load = Block(library, "renquad_tap_load", ordered,
                     [port for port in ports if port != "tap" and not port.startswith("trim")],
                     slots=slots, slot=WIDE_SLOT, right_ports=["tap"], track_at=TAP_TRACKS, hug=True, spare=1)
    ports, line_body = analog("line.spice", "renquad_line")
    det_dummy = Block(library, "renquad_det_dummy", dummy_devices(line_body, 90, "det"), ["det"], slots=slots, spare=1,
                      track_at={"det": tap_load.order["det"]})
    aux_dummy = Block(library, "renquad_aux_dummy", dummy_devices(line_body, 90, "aux"), ["aux"], slots=slots, spare=1,
                      track_at={"aux": tap_load.order["aux"]})
    aux360_dummy = Block(library, "renquad_aux360_dummy", dummy_devices(line_body, 360, "aux"), ["aux"], slots=slots, spare=1,
                         track_at={"aux": tap_load.order["aux"]})

    # TRIM ROWS
    # A tap load's trim bit buffers and trim units form a row under it, mirrored so that the two
    # share the vss rail. The units sit under the out buffer, and out_b runs on a track between
    # them and that rail, then up on met3 to the tap load's out_b track. A load whose trim inputs
    # line.spice ties to the rails gets a row with those gates tied.
    trim_devices = [device for device in devices(body) if device["name"].startswith("xtrim")]
    ties = tap_ties(line_body, load_ports)
    trim_rows_drawn = {}
    for tap, tied in ties.items():
        key = tuple(sorted(tied.items()))
        if key not in trim_rows_drawn:
            name = "renquad_trim" if not tied else f"renquad_trim_{tap}"
            trim_rows_drawn[key] = trim_row(library, name, trim_devices, tied)
    trim_of = {tap: trim_rows_drawn[tuple(sorted(tied.items()))] for tap, tied in ties.items()}
    trim = trim_rows_drawn[()]
    for block in trim_rows_drawn.values():
        riser = out_b_riser(block)
        shift = snap(riser - TRIM_SHIFT)
        low, high = track_span(tap_load, "out_b")
        if not low <= shift <= high:
            raise ValueError(f"{block.name}: out_b riser at {shift} misses the tap load's out_b track")

    # STAGE CHAIN
    # Every out pad meets the next in pad and its own tap row through the same met4 path.
    row_pad = -PORT_REACH + 0.3  # a tap row's left pads
    pad = -pair.reach + 0.3
    connector = pad - 1.1
    gap = 1.0
    tap_x = snap(connector - gap - tap_load.length - PORT_REACH)
    chain = [item for item in stack if item[0] != "driver"]
    names = {"s0": "0", "s1": "90", "s2": "180", "s3": "270", "s4": "360"}
    trim_x = snap(tap_x - TRIM_SHIFT)
    rows, trim_rows = [], []
    for (name, block, y), (_, following, y_next) in zip(chain, chain[1:]):
        out_y = y + block.core_y + pair.track_y["out"]
        in_y = y_next + following.core_y + pair.track_y["in"]
        for level in (out_y, in_y):
            via_stack(top, pad, level, "met3", "met4")
        wire(top, "met4", [(pad, out_y), (connector, out_y), (connector, in_y), (pad, in_y)])
        row_y = snap(out_y - tap_load.track_y["tap"])
        rows.append((names[name], row_y))
        top.add(gdstk.Reference(tap_load.cell, (tap_x, row_y)))

        # trim row, mirrored under the tap load, and out_b's riser
        row_trim = trim_of[names[name]]
        trim_y = snap(row_y + tap_load.rail_y["n"][0] + row_trim.rail_y["n"][1])
        top.add(gdstk.Reference(row_trim.cell, (trim_x, trim_y), x_reflection=True))
        trim_rows.append((names[name], trim_y))
        riser = snap(trim_x + out_b_riser(row_trim))
        levels = (row_y + tap_load.track_y["out_b"], trim_y - row_trim.track_y["out_b"])
        for level in levels:
            square(top, "via2", riser, level, 0.2)
            box(top, "met2", riser - 0.185, level - 0.14, riser + 0.185, level + 0.14)
        met3_line(top, riser, *levels)
        tap_pad = tap_x + tap_load.port_at["tap"][0]
        via_stack(top, tap_pad, out_y, "met3", "met4")
        wire(top, "met4", [(tap_pad, out_y), (connector, out_y)])

    # TIES OF THE FIXED STAGES
    for name, block, y in chain:
        if block is not fixed:
            continue
        if name == "s0":
            # band 0: every band line on the limiter row's vss rail
            rail = y + block.limiter_y + sum(limiters.rail_y["n"]) / 2
            for k in range(9):
                stack_down(top, LIMITER_X + limiters.bus_x[f"band_{k}"], rail)
        ties = {"lower": "vss", "upper": "vdd"} if name == "s0" else {"lower": "vdd", "upper": "vdd"}
        for net, rail in ties.items():
            for x, bar, vss_y, vdd_y in block.tie_points()[net]:
                level = y + (vss_y if rail == "vss" else vdd_y)
                square(top, "via2", x, y + bar, 0.2)
                met3_line(top, x, y + bar, level)
                stack_down(top, x, level)

    # DUMMIES AND THE SAMPLER LOAD
    left_end = tap_x
    row_left = {}
    for tap, row_y in rows:
        x = tap_x
        chain_blocks = []
        if tap in ("90", "180", "270"):
            chain_blocks = [(det_dummy, "det"), (aux_dummy, "aux")]
        elif tap == "360":
            chain_blocks = [(aux360_dummy, "aux")]
        for index, (block, net) in enumerate(chain_blocks):
            # The dummy beside the tap load sits on the trim row's vss rail too, so its rail contacts
            # keep the same grid.
            x = snap(tap_x - TRIM_SHIFT) if index == 0 else snap(x - block.length - PORT_REACH - 0.5)
            if x + block.length + 0.5 > tap_x - PORT_REACH + 0.3:
                raise ValueError(f"{block.name} overlaps the tap load")
            top.add(gdstk.Reference(block.cell, (x, row_y)))
            level = row_y + block.track_y[net]
            via_stack(top, x + row_pad, level, "met3", "met4")
            via_stack(top, tap_x + row_pad, level, "met3", "met4")
            wire(top, "met4", [(x + row_pad, level), (tap_x + row_pad, level)])
        if tap == "360":
            level = row_y + tap_load.track_y["out"]
            center = snap(x - PORT_REACH - 3.0)
            mim(top, center, level, row_y + sum(tap_load.rail_y["n"]) / 2)
            via_stack(top, tap_x + row_pad, level, "met3", "met4")
            wire(top, "met4", [(center, level), (tap_x + row_pad, level)])
            x = snap(center - 3.0)
        left_end = min(left_end, x)
        row_left[tap] = x

    # WELLS BETWEEN TAP ROWS
    # A trim row's nwell stops closer to the tap row below than the well spacing, so the two are
    # drawn as one well.
    for (lower, lower_y), (tap, trim_y) in zip(rows, trim_rows[1:]):
        row_trim = trim_of[tap]
        well_low = lower_y + tap_load.rail_y["p"][1] + 0.3
        well_high = trim_y - row_trim.rail_y["p"][1] - 0.3
        if well_high - well_low > 1.27:
            continue
        box(top, "nwell", min(trim_x, row_left[lower]) - 0.5, well_low - 0.1, max(trim_x + row_trim.length + 0.2,
            tap_x + tap_load.length + 0.2), well_high + 0.1)

    # SUPPLY STRAPS
    low = snap(-3.5)
    high = snap(stack[-1][2] + stack[-1][1].height)
    right = snap(max(LIMITER_X + limiters.length, driver.length) + 1.5)
    far_left = snap(left_end - PORT_REACH - 2.5)
    straps = {"vss": (low + 0.3, low + 0.9), "vdd": (low + 1.8, low + 2.4)}
    for net, (y0, y1) in straps.items():
        box(top, "met1", far_left - 2.0, y0, right + 3.0, y1)
    for side, x0 in (("left", far_left), ("right", right)):
        for net, offset in (("vss", 0.0), ("vdd", 1.2)):
            kind = "n" if net == "vss" else "p"
            x = x0 + offset if side == "right" else x0 - offset
            box(top, "met2", x - 0.2, low + 0.3, x + 0.2, high)
            contacts = [sum(straps[net]) / 2]
            if side == "right":
                for _, block, y in stack:
                    for rail_kind, y0, y1, edge in block.rails:
                        if rail_kind == kind:
                            box(top, "met1", edge - 0.1, y + y0, x + 0.4, y + y1)
                            contacts.append(y + (y0 + y1) / 2)
            else:
                for _, row_y in rows:
                    y0, y1 = tap_load.rail_y[kind]
                    box(top, "met1", x - 0.4, row_y + y0, tap_x - PORT_REACH + 0.1, row_y + y1)
                    contacts.append(row_y + (y0 + y1) / 2)
                if kind == "p":
                    # the trim rows' own vdd rails; their vss rail is the tap row's
                    for tap, trim_y in trim_rows:
                        y0, y1 = trim_of[tap].rail_y["p"]
                        box(top, "met1", x - 0.4, trim_y - y1, trim_x - PORT_REACH + 0.1, trim_y - y0)
                        contacts.append(trim_y - (y0 + y1) / 2)
            for level in contacts:
                for dx in (-0.1, 0.1):
                    square(top, "via1", x, level + dx * 1.6, 0.15)
            if side == "right":
                label(top, net, "met2", x, high - 1.0)

    # PORT LABELS
    s0_name, s0, s0_y = chain[0]
    label(top, "in", "met3", pad, s0_y + s0.core_y + pair.track_y["in"])
    s1_y = chain[1][2]
    for k in range(9):
        label(top, f"band_{k}", "met3", LIMITER_X + limiters.bus_x[f"band_{k}"], s1_y + 0.4)
    for line in range(63):
        label(top, f"fine_{line_unit(line)}", "met3", line_x(line), 0.4)
    for tap, trim_y in trim_rows:
        if tap == "360":
            continue
        index = ("0", "90", "180", "270").index(tap)
        for k in range(TRIM_BITS):
            label(top, f"trim{index}_{k}", "met3", trim_x + trim.bus_x[f"trim_{k}"], trim_y - trim.top + 0.4)
    for tap, row_y in rows:
        if tap != "360":
            label(top, f"clk{tap}", "met3", tap_x + row_pad, row_y + tap_load.track_y["out"])
        if tap in ("0", "360"):
            label(top, f"det{tap}", "met3", tap_x + row_pad, row_y + tap_load.track_y["det"])
            label(top, f"aux{tap}", "met3", tap_x + row_pad, row_y + tap_load.track_y["aux"])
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
