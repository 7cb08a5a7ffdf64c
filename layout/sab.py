# Drawn biquad core

import math
import os
import re
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# routing pitches (um)
TRACK = 0.8
TRACK_WIDTH = 0.3
STUB = 0.28
VIA = 0.19
CHANNEL_MARGIN = 0.8
BAR_MARGIN = 0.7
BAR_PITCH = 0.8
DEVICE_GAP = 1.2
TAP_WIDTH = 0.5
MAX_FINGERS = 16


# Schematic reading

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def read_subcircuits(paths):
    """Every .subckt in the files, as ports, default parameters, .param lines and instances."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = {"ports": ports, "defaults": defaults, "params": [], "instances": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".param" and current is not None:
                name, expression = " ".join(words[1:]).split("=", 1)
                current["params"].append((name.strip(), expression.strip()))
            elif current is not None and keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0], nodes[:-1], nodes[-1], values))
    return subcircuits


def evaluate(expression, scope):
    expression = expression.strip("{}")
    expression = re.sub(r"(\d)(meg|[fpnumk])\b", lambda m: m[1] + {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6",
                                                                   "m": "e-3", "k": "e3", "meg": "e6"}[m[2]], expression)
    return eval(expression, {"sqrt": math.sqrt, "__builtins__": {}}, scope)


def flatten(subcircuits, name, nets, prefix="", values=None):
    """Kit devices of one subcircuit with flat net names, as (name, model, nodes, sizes)."""
    body = subcircuits[name]
    scope = {key: spice_number(value) for key, value in body["defaults"].items()}
    scope.update({key: spice_number(value) if not value.startswith("{") else evaluate(value, scope)
                  for key, value in (values or {}).items()})
    for key, expression in body["params"]:
        scope[key] = evaluate(expression, scope)
    mapping = dict(zip(body["ports"], nets))

    def net(node):
        if node in mapping:
            return mapping[node]
        return f"{prefix}{node}"

    devices = []
    for instance, nodes, model, sizes in body["instances"]:
        flat = [net(node) for node in nodes]
        if model in subcircuits:
            devices += flatten(subcircuits, model, flat, f"{prefix}{instance.lower()}_", sizes)
        else:
            numbers = {key: evaluate(value, scope) if value.startswith("{") else spice_number(value)
                       for key, value in sizes.items()}
            devices.append((f"{prefix}{instance.lower()}", model, flat, numbers))
    return devices


# Drawing helpers

class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        if "Via" in layer:
            # Snap a cut by its centre, so that its size stays exact.
            half_x, half_y = (right - left) / 2, (top - bottom) / 2
            x, y = snap((left + right) / 2), snap((bottom + top) / 2)
            left, bottom, right, top = x - half_x, y - half_y, x + half_x, y + half_y
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x, y):
        self.box("Metal3.pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cell.shapes(self.layers["Metal3.text"]).insert(db.DText(name, db.DTrans(x, y)))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def um(value):
    return f"{value * 1e6:.4g}u"


def pcell(layout, kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {kind}")
    return cell


# Devices with their pins

class Device:
    """A kit device or a tie with its extra shapes, its box and its pins.

    A pin is (net, x, lowest y, highest y, direction, stub layer, stub width); direction -1
    sends its stub to the channel below the row, +1 to the one above."""

    def __init__(self, name, kind, cell=None):
        self.name = name
        self.kind = kind
        self.cell = cell
        self.pins = []
        self.shapes = []


def make_mos(layout, name, model, nodes, sizes, fingers=None, width=None):
    drain, gate, source, _ = nodes
    fingers = fingers or int(sizes.get("ng", 1))
    width = width or sizes["w"]
    kind = "pmos" if "pmos" in model else "nmos"
    finger_width = width / fingers
    if finger_width < 0.3e-6 and abs(round(finger_width * 1e8) - finger_width * 1e8) > 1e-6:
        raise ValueError(f"{name}: finger {finger_width} not on the 10 nm grid")
    cell = pcell(layout, kind, {"w": um(width), "l": um(sizes["l"]), "ng": str(fingers)})
    device = Device(name, kind, cell)
    box = cell.dbbox()
    height = finger_width * 1e6
    strips = [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(layout.layer(8, 0)).each()]
    strips = sorted({(round(strip.left, 3), round(strip.right, 3)) for strip in strips})
    gates = sorted({(round(shape.bbox().to_dtype(layout.dbu).left, 3), round(shape.bbox().to_dtype(layout.dbu).right, 3))
                    for shape in cell.shapes(layout.layer(5, 0)).each()})
    strap_bottom, strap_top = height + 0.10, height + 0.48
    extra = []

    # Take each source and drain strip up through one via at its foot. A via column with Metal2
    # along the whole strip put 214 fF between the input pair's drains and its tail.
    for index, (left, right) in enumerate(strips):
        middle = (left + right) / 2
        extra.append(("Metal1", middle - 0.145, 0, middle + 0.145, 0.42))
        extra.append(("Via1", middle - VIA / 2, 0.145 - VIA / 2, middle + VIA / 2, 0.145 + VIA / 2))
        net = drain if index % 2 else source
        device.pins.append((net, middle, 0.0, 0.3, -1, "Metal2", STUB))

    # gate strap with contacts over the fingers' end caps
    first, last = gates[0][0], gates[-1][1]
    if last - first < 0.3:
        centre = (first + last) / 2
        first, last = centre - 0.15, centre + 0.15
    extra.append(("GatPoly", first, strap_bottom, last, strap_top))
    contacts = max(1, int((last - first - 0.14 + 0.2) / 0.36))
    span = last - first
    for step in range(contacts):
        x = first + span / 2 + (step - (contacts - 1) / 2) * 0.36
        extra.append(("Cont", x - 0.08, height + 0.25, x + 0.08, height + 0.41))
    extra.append(("Metal1", first + span / 2 - (contacts - 1) * 0.18 - 0.13, height + 0.20,
                  first + span / 2 + (contacts - 1) * 0.18 + 0.13, height + 0.55))
    if kind == "pmos":
        extra.append(("pSD", box.left, box.bottom + 0.01, box.right, strap_top + 0.31))
    middle = first + span / 2
    extra.append(("Via1", middle - VIA / 2, height + 0.375 - VIA / 2, middle + VIA / 2, height + 0.375 + VIA / 2))
    device.pins.append((gate, middle, height + 0.375, height + 0.375, +1, "Metal2", STUB))
    device.shapes = extra
    device.left, device.right = box.left, box.right
    device.bottom, device.top = min(box.bottom, -0.2), max(box.top, strap_top + (0.31 if kind == "pmos" else 0))
    return device


def make_rppd(layout, name, nodes, sizes):
    cell = pcell(layout, "rppd", {"w": um(sizes["w"]), "l": um(sizes["l"]), "b": "0"})
    device = Device(name, "rppd", cell)
    box = cell.dbbox()
    pads = sorted((shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(layout.layer(8, 0)).each()),
                  key=lambda pad: pad.bottom)
    extra = []
    for pad, net, direction in zip(pads, nodes[:2], (-1, +1)):
        x, y = pad.center().x, pad.center().y
        extra.append(("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        device.pins.append((net, x, y, y, direction, "Metal2", STUB))
    device.shapes = extra
    device.left, device.right, device.bottom, device.top = box.left, box.right, box.bottom, box.top
    return device


def make_cmim(layout, name, nodes, sizes):
    """A MIM unit: top plate raised to a Metal5 island above, bottom plate reached by a tab below."""
    side_w, side_l = snap(sizes["w"] * 1e6, 0.01), snap(sizes["l"] * 1e6, 0.01)
    cell = pcell(layout, "cmim", {"w": f"{side_w:.2f}u", "l": f"{side_l:.2f}u"})
    device = Device(name, "cmim", cell)
    middle = side_w / 2
    island = side_l + 2.1
    extra = [
        ("TopMetal1", middle - 0.82, side_l - 1.2, middle + 0.82, island + 0.82),
        ("TopVia1", middle - 0.21, island - 0.21, middle + 0.21, island + 0.21),
        ("Metal5", middle - 0.5, island - 0.5, middle + 0.5, island + 0.5),
        ("Via4", middle - VIA / 2, island - VIA / 2, middle + VIA / 2, island + VIA / 2),
        ("Metal5", middle - 0.5, -1.7, middle + 0.5, -0.5),
        ("Via4", middle - VIA / 2, -1.3 - VIA / 2, middle + VIA / 2, -1.3 + VIA / 2),
    ]
    device.pins.append((nodes[0], middle, island, island, +1, "Metal4", STUB))
    device.pins.append((nodes[1], middle, -1.3, -1.3, -1, "Metal4", STUB))
    device.shapes = extra
    device.left, device.right = -0.6, side_w + 0.6
    device.bottom, device.top = -1.7, island + 0.82
    return device


def make_tap(kind, height, net):
    """A substrate or well tie strip with a Metal2 strap down to the channel."""
    device = Device(f"tap_{net}", "tap")
    extra = [("Activ", 0, 0, TAP_WIDTH, height)]
    if kind == "ptap":
        extra.append(("pSD", -0.18, -0.18, TAP_WIDTH + 0.18, height + 0.18))
    count = int((height - 0.40) / 0.36) + 1
    for step in range(count):
        y = 0.17 + step * 0.36
        extra.append(("Cont", 0.17, y, 0.33, y + 0.16))
    extra.append(("Metal1", 0.1, 0.0, 0.4, height))
    vias = max(1, int((height - 0.4) / 0.5) + 1)
    for step in range(vias):
        y = 0.2 + step * 0.5
        extra.append(("Via1", 0.25 - VIA / 2, y - VIA / 2, 0.25 + VIA / 2, y + VIA / 2))
    device.pins.append((net, 0.25, 0.0, height, -1, "Metal2", TAP_WIDTH))
    device.shapes = extra
    device.left, device.right, device.bottom, device.top = -0.18, TAP_WIDTH + 0.18, -0.18, height + 0.18
    return device


# Placement and wiring

POSITIVE = re.compile(r"(^|_)(x1|z1|outp|inp|vgp|vip|xp|ed9)$|xcc1_|xc1p_|xc2p_")
NEGATIVE = re.compile(r"(^|_)(x2|z2|outn|inn|vgn|vin|xn|ed10)$|xcc2_|xc1n_|xc2n_")


def channel_order(nets):
    """Tracks of a channel with the two halves of the differential circuit kept apart.

    The positive side's nets go below, the negative side's above, and the shared nets in
    between, so no pair runs on neighbouring tracks."""
    positive = sorted(net for net in nets if POSITIVE.search(net))
    negative = sorted(net for net in nets if NEGATIVE.search(net) and net not in positive)
    shared = sorted(net for net in nets if net not in positive and net not in negative)
    if positive and negative and not shared:
        shared = [None]
    return positive + shared + negative


class Block:
    """Rows of devices, each with its own channel below and above, and a spine per net on the left."""

    def __init__(self, layout, name, track=TRACK, spine=None):
        self.track = track
        self.spine = spine or track
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.rows = []

    def add_row(self, devices, tap=None, tap_net=None, well=False, gap=DEVICE_GAP, pitch=None):
        self.rows.append((devices, tap, tap_net, well, gap, pitch))

    def build(self, ports):
        draw = self.draw
        y = 0.0
        tracks = []  # (net, y, left, right)
        stubs = []

        for devices, tap, tap_net, well, gap, pitch in self.rows:
            height = max(device.top - device.bottom for device in devices)
            below = channel_order({pin[0] for device in devices for pin in device.pins if pin[4] < 0} |
                                  ({tap_net} if tap else set()))
            above = channel_order({pin[0] for device in devices for pin in device.pins if pin[4] > 0})

            # Strips of one net in a multi-finger device join on a bar of their own just below
            # the row, and only the middle strip goes on to the channel. Parallel strips of the
            # source and the drain down to the channel added tens of fF across each trim switch.
            grouped = any(sum(pin[0] == net and pin[4] < 0 for pin in device.pins) > 1
                          for device in devices for net in {pin[0] for pin in device.pins})
            bar_zone = BAR_MARGIN + 2 * BAR_PITCH if grouped else 0.0

            # channel below the row
            track_y = {net: y + CHANNEL_MARGIN + index * self.track for index, net in enumerate(below) if net}
            y += CHANNEL_MARGIN * 2 + max(len(below) - 1, 0) * self.track + bar_zone
            row_bottom = y

            # devices left to right, ties between them
            x = 0.0
            placed = []
            if tap:
                placed.append(make_tap(tap, height - 0.4, tap_net))
            for device in devices:
                placed.append(device)
                if tap:
                    placed.append(make_tap(tap, height - 0.4, tap_net))
            pins = []
            for number, device in enumerate(placed):
                slot = pitch if pitch and device.kind != "tap" else device.right - device.left
                shift_x = snap(x + (slot - (device.right - device.left)) / 2 - device.left, 0.01)
                shift_y = snap(row_bottom - device.bottom, 0.01)
                if device.cell is not None:
                    self.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(shift_x, shift_y)))
                for layer, left, bottom, right, top in device.shapes:
                    draw.box(layer, left + shift_x, bottom + shift_y, right + shift_x, top + shift_y)
                for net, pin_x, pin_low, pin_high, direction, layer, width in device.pins:
                    pins.append((number, net, pin_x + shift_x, pin_low + shift_y, pin_high + shift_y, direction,
                                 layer, width))
                x += slot + gap
            row_right = x - gap
            row_top = row_bottom + height
            if well:
                draw.box("NWell", -0.5, row_bottom - 0.4, row_right + 0.5, row_top + 0.2)

            # channel above the row
            y = row_top
            top_y = {net: y + CHANNEL_MARGIN + index * self.track for index, net in enumerate(above) if net}
            y += CHANNEL_MARGIN * 2 + max(len(above) - 1, 0) * self.track

            # bars under multi-finger devices
            groups = {}
            for pin in pins:
                if pin[5] < 0:
                    groups.setdefault((pin[0], pin[1]), []).append(pin)
            bar_of = {}
            levels = {}
            for (number, net), members in sorted(groups.items()):
                if len(members) < 2:
                    continue
                level = levels.setdefault(number, 0)
                levels[number] += 1
                bar_y = row_bottom - BAR_MARGIN - level * BAR_PITCH
                xs = sorted(member[2] for member in members)
                draw.box("Metal3", xs[0] - 0.2, bar_y - TRACK_WIDTH / 2, xs[-1] + 0.2, bar_y + TRACK_WIDTH / 2)
                carrier = xs[len(xs) // 2]
                for member in members:
                    bar_of[id(member)] = (bar_y, member[2] == carrier)

            # stubs from each pin to its track
            for pin in pins:
                _, net, pin_x, pin_low, pin_high, direction, layer, width = pin
                target = track_y[net] if direction < 0 else top_y[net]
                via = "Via2" if layer == "Metal2" else "Via3"
                bar_y, carrier = bar_of.get(id(pin), (None, True))
                if bar_y is not None:
                    draw.via("Via2", pin_x, bar_y)
                    if not carrier:
                        draw.box(layer, pin_x - width / 2, bar_y - 0.145, pin_x + width / 2, pin_high)
                        continue
                if direction < 0:
                    low, high = target - 0.145, max(pin_high, pin_low + 0.145)
                else:
                    low, high = pin_low - 0.145, target + 0.145
                draw.box(layer, pin_x - width / 2, low, pin_x + width / 2, high)
                draw.via(via, pin_x, target)
                stubs.append((net, pin_x, target))

            for net, track in list(track_y.items()) + list(top_y.items()):
                xs = [stub[1] for stub in stubs if stub[0] == net and abs(stub[2] - track) < 1e-6]
                tracks.append([net, track, min(xs), max(xs)])

        # spines join a net's tracks and carry the ports
        nets = sorted({track[0] for track in tracks})
        spine_nets = [net for net in channel_order([net for net in nets if net in ports or
                                                    sum(track[0] == net for track in tracks) > 1]) if net]
        spine_x = {net: -2.0 - index * self.spine for index, net in enumerate(spine_nets)}
        for track in tracks:
            net, track_y, left, right = track
            if net in spine_x:
                left = spine_x[net]
                draw.via("Via3", left, track_y)
            draw.box("Metal3", left - 0.2, track_y - TRACK_WIDTH / 2, right + 0.2, track_y + TRACK_WIDTH / 2)
        for net, x in spine_x.items():
            ys = [track[1] for track in tracks if track[0] == net]
            draw.box("Metal4", x - 0.15, min(ys) - 0.5, x + 0.15, max(ys) + 0.5)
        for net in ports:
            track = next(track for track in tracks if track[0] == net)
            draw.label(net, (track[2] + track[3]) / 2, track[1])
        return self.cell


# The two drawn cells

def build(layout):
    circuits = os.path.join(ROOT, "circuits")
    subcircuits = read_subcircuits([os.path.join(circuits, name) for name in ("captrim.spice", "ota.spice", "sab.spice")])
    cells = {}
    for name, prefix, draw in (("ota_core", "xcore_", draw_core), ("ota_cmfb", "xcmfb_", draw_cmfb),
                               ("sab_network", "", draw_network)):
        ports = subcircuits[name]["ports"]
        devices = flatten(subcircuits, name, ports, prefix)
        cells[name] = draw(layout, ports, devices)
    return cells


def make_all(layout, devices):
    """Every device of a cell by name; the pairs that must match are split into halves a and b."""
    made = {}
    for name, model, nodes, sizes in devices:
        if "mos" in model:
            fingers = int(sizes.get("ng", 1))
            if re.fullmatch(r"xcore_xm[12]|xcmfb_xm(9|10)", name):
                # An odd finger count can't be halved: the whole device then takes the place of half a.
                parts = "ab" if fingers % 2 == 0 else "a"
                for part in parts:
                    made[f"{name}_{part}"] = make_mos(layout, f"{name}_{part}", model, nodes, sizes,
                                                      fingers // len(parts), sizes["w"] / len(parts))
            elif fingers > MAX_FINGERS:
                # Split a wide device into parts with well ties between them, to keep every
                # diffusion within the latch-up rule's 20 um of a tie.
                parts = -(-fingers // MAX_FINGERS)
                if fingers % parts:
                    raise ValueError(f"{name}: {fingers} fingers do not split into {parts} equal parts")
                for part in range(parts):
                    made[f"{name}_{chr(ord('a') + part)}"] = make_mos(layout, f"{name}_{chr(ord('a') + part)}", model,
                                                                    nodes, sizes, fingers // parts,
                                                                    sizes["w"] / parts)
            else:
                made[name] = make_mos(layout, name, model, nodes, sizes)
        elif model == "rppd":
            made[name] = make_rppd(layout, name, nodes, sizes)
        elif model == "cap_cmim":
            made[name] = make_cmim(layout, name, nodes, sizes)
    return made, {name: sizes for name, _, _, sizes in devices}


def place_rest(block, made):
    """Devices that the plan does not name yet, in rows of their own kind."""
    for kind, tap, net, well in (("nmos", "ptap", "vssa", False), ("pmos", "ntap", "vdda", True),
                                 ("rppd", None, None, False), ("cmim", None, None, False)):
        rest = [made.pop(name) for name in sorted(made) if made[name].kind == kind]
        if rest:
            print(f"{block.cell.name}: placed by kind: {', '.join(device.name for device in rest)}")
            block.add_row(rest, tap, net, well)


def pick(made, *names):
    """Devices by name, a split device as all its parts."""
    picked = []
    for name in names:
        if name in made:
            picked.append(made.pop(name))
        else:
            picked += [made.pop(part) for part in sorted(made) if re.fullmatch(rf"{name}_[a-z]", part)]
    return picked


def switched_units(made, bank):
    """A trim bank's unit capacitors by bit, 1, 2, 4 and 8 of them."""
    units = {}
    for name in sorted(made):
        match = re.fullmatch(rf"{bank}_xc([0-3])[a-h]?", name)
        if match:
            units.setdefault(int(match[1]), []).append(made.pop(name))
    return units


def centroid_array(layout, banks, columns, dummy_sizes):
    """Rows of unit capacitors in which every bank's bits share the array's centre.

    Slots pair up through the centre. Each bank takes every len(banks)-th pair, and within a
    bank the largest bits take the pairs first, so each bit's units are symmetric about the
    centre too. A slot left over holds a dummy."""
    count = sum(len(units) for bank in banks for units in bank.values())
    rows = -(-(count + len(banks)) // columns)
    rows += rows % 2
    slots = rows * columns
    pairs = [(index, slots - 1 - index) for index in range(slots // 2)]
    grid = [None] * slots
    queues = []
    for bank in banks:
        queue = []
        for bit in sorted(bank, reverse=True):
            queue += bank[bit]
        queues.append(queue)
    for number, (first, second) in enumerate(pairs):
        row, column = divmod(first, columns)
        queue = queues[(column + row * (len(banks) // 2)) % len(banks)]
        for slot in (first, second):
            if queue:
                grid[slot] = queue.pop(0)
    leftover = [unit for queue in queues for unit in queue]
    for slot in range(slots):
        if grid[slot] is None:
            grid[slot] = leftover.pop(0) if leftover else make_cmim(layout, f"dummy_{slot}", ["vssa", "vssa"], dummy_sizes)
    ring = [make_cmim(layout, f"ring_{index}", ["vssa", "vssa"], dummy_sizes) for index in range(columns + 2)]
    body = [[make_cmim(layout, f"edge_{row}_a", ["vssa", "vssa"], dummy_sizes)] + grid[row * columns:(row + 1) * columns]
            + [make_cmim(layout, f"edge_{row}_b", ["vssa", "vssa"], dummy_sizes)] for row in range(rows)]
    top = [make_cmim(layout, f"ring_top_{index}", ["vssa", "vssa"], dummy_sizes) for index in range(columns + 2)]
    return [ring] + body + [top]


def draw_core(layout, ports, devices):
    # Wide track pitch: every fF between the Miller nodes adds to Cc.
    block = Block(layout, "ota_core", track=2 * TRACK)
    made, sizes = make_all(layout, devices)

    # Miller capacitors: units in common centroid, then the fixed parts
    pitch = max(device.right - device.left for name, device in made.items() if re.search(r"xcc._xc\d", name))
    banks = [switched_units(made, "xcore_xcc1"), switched_units(made, "xcore_xcc2")]
    for row in centroid_array(layout, banks, 8, sizes["xcore_xcc1_xc0"]):
        block.add_row(row, gap=1.6, pitch=pitch)
    block.add_row(pick(made, "xcore_xcc1_xcf", "xcore_xcc2_xcf"), gap=2.0)

    # trim switches, then the NMOS with the nulling resistors at the ends
    block.add_row(pick(made, *[f"xcore_xcc{side}_xm{bit}" for side in (1, 2) for bit in range(4)]), "ptap", "vssa")
    block.add_row(pick(made, "xcore_xrz1", "xcore_xm5", "xcore_xm3", "xcore_xmbn", "xcore_xmb1c", "xcore_xmb1",
                       "xcore_xmb2", "xcore_xmb2c", "xcore_xm4", "xcore_xm6", "xcore_xrz2"), "ptap", "vssa")

    # PMOS: bias, tail and second-stage sources
    block.add_row(pick(made, "xcore_xmb3", "xcore_xm7", "xcore_xmt", "xcore_xm8"), "ntap", "vdda", True)

    # cascode bias of ibn and its resistors
    block.add_row(pick(made, "xcore_xmd1", "xcore_xmd2", "xcore_xmc", "xcore_xmb6"), "ntap", "vdda", True)
    block.add_row(pick(made, "xcore_xrd", "xcore_xrn"))

    # input pair cross-coupled in a well of its own, tied to the tail
    block.add_row(pick(made, "xcore_xm1_a", "xcore_xm2_a", "xcore_xm2_b", "xcore_xm1_b"), "ntap", "xcore_tail", True)
    place_rest(block, made)
    return block.build(ports)


def draw_cmfb(layout, ports, devices):
    block = Block(layout, "ota_cmfb", track=2 * TRACK)
    made, _ = make_all(layout, devices)

    # error pair about its tail, with the load diode
    block.add_row(pick(made, "xcmfb_xm15", "xcmfb_xm9_a", "xcmfb_xm10_a", "xcmfb_xm11", "xcmfb_xm10_b",
                       "xcmfb_xm9_b"), "ptap", "vssa")

    # output sense
    block.add_row(pick(made, "xcmfb_xcs1", "xcmfb_xrs1", "xcmfb_xrs2", "xcmfb_xcs2"))

    # PMOS loads and mirror
    block.add_row(pick(made, "xcmfb_xm12", "xcmfb_xm13", "xcmfb_xm14"), "ntap", "vdda", True)
    place_rest(block, made)
    return block.build(ports)


def draw_network(layout, ports, devices):
    # Wide pitches: the trim banks' bit nodes float when their switches are off, and their
    # coupling to each other and to the other bank moved C2 against C1 by code.
    block = Block(layout, "sab_network", track=2 * TRACK, spine=3 * TRACK)
    made, sizes = make_all(layout, devices)

    # C1 and C2 units in common centroid
    banks = [switched_units(made, name) for name in ("xc1p", "xc2p", "xc1n", "xc2n")]
    pitch = max(unit.right - unit.left for bank in banks for units in bank.values() for unit in units)
    for row in centroid_array(layout, banks, 8, sizes["xc1p_xc0"]):
        block.add_row(row, gap=1.6, pitch=pitch)

    # fixed parts, C1 outside C2 so that both pairs share the centre
    block.add_row(pick(made, "xc1p_xcf", "xc2p_xcf", "xc2n_xcf", "xc1n_xcf"), gap=2.0)

    # trim switches
    block.add_row(pick(made, *[f"{bank}_xm{bit}" for bank in ("xc1p", "xc2p", "xc2n", "xc1n") for bit in range(4)]),
                  "ptap", "vssa")

    # R1 and R2 side by side between dummies of R1's size
    dummy = {"w": sizes["xr1p"]["w"], "l": sizes["xr1p"]["l"]}
    block.add_row([make_rppd(layout, "dummy_r_a", ["vssa", "vssa"], dummy)]
                  + pick(made, "xr1p", "xr2p", "xr2n", "xr1n")
                  + [make_rppd(layout, "dummy_r_b", ["vssa", "vssa"], dummy)], gap=2.0)
    place_rest(block, made)
    return block.build(ports)


def picture(path, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cells = build(layout)
    for name, cell in cells.items():
        print(f"{name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
        path = os.path.join(OUT, f"{name}.gds")
        single = db.SaveLayoutOptions()
        single.add_cell(cell.cell_index())
        layout.write(path, single)
        print(f"wrote {path}")

    # the cells side by side, for a picture
    top = layout.create_cell("sab")
    x = 0.0
    for name in ("sab_network", "ota_core", "ota_cmfb"):
        box = cells[name].dbbox()
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(snap(x - box.left, 0.01), snap(-box.bottom, 0.01))))
        x += box.width() + 10
    path = os.path.join(OUT, "sab.gds")
    both = db.SaveLayoutOptions()
    both.add_cell(top.cell_index())
    layout.write(path, both)
    print(f"wrote {path}")
    if len(sys.argv) > 2 and sys.argv[1] == "--png":
        picture(path, sys.argv[2])
        print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
