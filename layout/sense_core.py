# ==============================================================================
# sense_core.py    Layout of the class-AB unit array and conveyor
# ==============================================================================
# Run with the klayout module's Python: sense_core.py OUT.gds
#
# Every device of ip/sense_core.sp is placed from the kit's SG13_dev PCells.
# Main stages are split into units around their replicas, so that each row
# pair above and below the centre row is a mirror image and the main units
# share their centroid with the replica. Rows are wired by a plain channel
# scheme: source and drain strips rise on Metal1 into the channel above the
# row, gates fall into the channel below it, each channel holds one Metal2
# track per net, and each net has one Metal3 trunk at the right edge.

import atexit
import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

# The kit's PyCell library writes and deletes a fixed file in the temporary
# directory when it loads, so builds running side by side race on it. Each
# build gets a temporary directory of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sense_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP  = "sense_core"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A row lists (device, fingers) pieces left to right. "dummy" pieces are
# shorted devices of the row's type; "tap" is a substrate or well tie.
# Pieces of one schematic device must add up to its finger count.

PASS_UNIT = 25
SINK_UNIT = 25


def pass_row(units):
    return [("dummy", 2)] + [("tap", 0), ("XOUT.XMP", PASS_UNIT)] * units + [("tap", 0), ("dummy", 2)]


def sink_row(units):
    return [("dummy", 2)] + [("tap", 0), ("XOUT.XMN", SINK_UNIT)] * units + [("tap", 0), ("dummy", 2)]


CENTRE = [("dummy", 2), ("tap", 0), ("XOUT.XMPR", None), ("tap", 0), ("dummy", 2)]
CENTRE_N = [("dummy", 2), ("tap", 0), ("XOUT.XMNR", None), ("tap", 0), ("dummy", 2)]


# ------------------------------------------------------------------------------
# Rules, in database units of 1 nm
# ------------------------------------------------------------------------------

DBU        = 0.001
M1_MIN     = 160
VIA        = 190
VIA_PAD    = 290          # metal around a via, 50 nm on every side
TRACK      = 300
PITCH      = 640          # track or trunk pitch
POWER      = 2000         # width of a supply track or trunk
GAP        = 1200         # between pieces of one row
WELL_GAP   = 4000         # between wells or buried layers of other nets
ROW_MARGIN = 1500         # between a row's devices and its channels
STRAP      = 300          # gate poly strap height
GATE_END   = 180          # gate poly beyond the active
VIA_ARRAY  = 480          # cut pitch in a via array, 0.29 um apart

# The pass's 16 mA runs in the vin and vout trunks and splits four ways over
# the pass rows' tracks. Trunks stay below 10 um, where Metal3 would need the
# wide-line spacing of 0.6 um.
TRUNK = {"vin": 9600, "vout": 9600}
FEED  = {"vin": 3000, "vout": 3000}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2),
    "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0), "nwell": (31, 0), "tgo": (44, 0),
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def read_subcircuits(paths):
    subckts, current = {}, None
    for path in paths:
        text = open(path).read().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                current["lines"].append(words)
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    nets = nets or {port: port for port in subckts[name]["ports"]}
    devices = []
    for words in subckts[name]["lines"]:
        params = dict(w.split("=", 1) for w in words if "=" in w)
        terms = [w for w in words[1:] if "=" not in w]
        model, pins = terms[-1], terms[:-1]
        inst = prefix + words[0]
        mapped = [nets.get(p, inst.rsplit(".", 1)[0] + "." + p if prefix else p) for p in pins]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices += flatten(subckts, model, inst + ".", inner)
        else:
            devices.append({"name": inst, "model": model, "pins": mapped, "params": params})
    return devices


def micron(value):
    return int(round(float(re.sub(r"u$", "", value)) * 1000))


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(TOP)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pins = []                 # (net, x, y, direction, width)
        self.cache = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cache[key]
        if x is not None:
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))
        return cell

    def shapes(self, cell, layer):
        boxes = [s.bbox() for s in cell.each_shape(self.layer[layer])]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, layer, x, y):
        half = VIA // 2
        self.box(layer, x - half, y - half, x + half, y + half)


def via_array(draw, layer, box):
    """Fills the overlap of two wide metals with cuts, 100 nm inside its edges."""
    inner = box.enlarged(-100, -100)
    columns = max(1, (inner.width() - VIA) // VIA_ARRAY + 1)
    rows = max(1, (inner.height() - VIA) // VIA_ARRAY + 1)
    x0 = (inner.center().x - (columns - 1) * VIA_ARRAY // 2) // 5 * 5
    y0 = (inner.center().y - (rows - 1) * VIA_ARRAY // 2) // 5 * 5
    for column in range(columns):
        for row in range(rows):
            draw.via(layer, x0 + column * VIA_ARRAY, y0 + row * VIA_ARRAY)


# ------------------------------------------------------------------------------
# Row pieces
# ------------------------------------------------------------------------------


def place_mos(draw, kind, device, fingers, x, y):
    """Draws `fingers` fingers of `device` with its lower active edge at y."""
    d, g, s, b = device["pins"]
    width = finger_width(device)
    cell = draw.pcell(kind, mos_params(device, fingers), x, y)
    strips = [bx for bx in draw.shapes(cell, "m1") if bx.height() >= width - 10]
    gates = [bx for bx in draw.shapes(cell, "poly") if bx.height() > width]

    # source and drain strips alternate; both rise into the channel above
    for index, strip in enumerate(strips):
        net = s if index % 2 == 0 else d
        draw.pins.append((net, x + strip.center().x, y + strip.top, "up"))

    # gate strap below the active, contacted at every finger
    left, right = x + gates[0].left, x + gates[-1].right
    low = y - GATE_END - STRAP
    draw.box("poly", left, low, right, y - GATE_END)
    draw.box("m1", left, low, right, y - GATE_END)
    for gate in gates:
        centre = x + gate.center().x
        draw.box("cont", centre - 80, low + 70, centre + 80, low + 230)
    draw.pins.append((g, (left + right) // 2, low, "down"))
    return x + draw.shapes(cell, "activ")[-1].right


def place_tap(draw, kind, net, height, x, y):
    cell = draw.pcell(kind, {"w": "0.78u", "l": f"{height / 1000:g}u"}, x, y)
    metal = draw.shapes(cell, "m1")[0]
    draw.pins.append((net, x + metal.center().x, y + metal.top, "up"))
    return x + 780


# ------------------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------------------


def route(draw, channels, trunk_x, supplies):
    """channels: (y_low, pins, edge); each pin's net gets a Metal2 track.

    A channel with an edge lies beyond the trunks: its tracks stop at that edge
    and cross to the trunks on Metal4, so they never meet the array's tracks.
    """
    trunks, spans = {}, defaultdict(list)
    for y_low, pins, edge in channels:
        nets = sorted({p[0] for p in pins}, key=lambda n: (n not in supplies, n))
        y = y_low
        for net in nets:
            width = track_width(net, supplies)
            centre = y + width // 2
            y += width + PITCH - TRACK
            xs = []
            for pin_net, px, py, _ in (p for p in pins if p[0] == net):
                draw.box("m1", px - M1_MIN // 2, py, px + M1_MIN // 2, centre)
                draw.box("m1", px - VIA_PAD // 2, centre - VIA_PAD // 2, px + VIA_PAD // 2, centre + VIA_PAD // 2)
                draw.via("via1", px, centre)
                xs.append(px)
            end = trunk_x[net] if edge is None else edge
            draw.box("m2", min(xs + [end]) - VIA_PAD // 2, centre - width // 2,
                     max(xs + [end]) + VIA_PAD // 2, centre + width // 2)
            if edge is not None:
                draw.via("via2", edge, centre)
                draw.box("m3", edge - 250, centre - VIA_PAD // 2, edge + 250, centre + VIA_PAD // 2)
                draw.via("via3", edge, centre)
                draw.box("m4", trunk_x[net] - VIA_PAD // 2, centre - TRACK // 2, edge + VIA_PAD // 2,
                         centre + TRACK // 2)
                draw.via("via3", trunk_x[net], centre)
            elif net in supplies:
                left = trunk_x[net] - trunk_width(net, supplies) // 2
                via_array(draw, "via2", db.Box(left, centre - width // 2, trunk_x[net] + VIA_PAD // 2,
                                               centre + width // 2))
            else:
                draw.via("via2", trunk_x[net], centre)
            spans[net].append(centre)
    for net, ys in spans.items():
        half, end = trunk_width(net, supplies) // 2, max(VIA_PAD, track_width(net, supplies) // 2)
        draw.box("m3", trunk_x[net] - half, min(ys) - end, trunk_x[net] + half, max(ys) + end)
        trunks[net] = (min(ys), max(ys))
    return trunks


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

KIND = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}
TAP  = {"pmosHV": "ntap1", "nmosHV": "ptap1"}


def floorplan(devices):
    """Rows bottom to top: (kind, [(device, fingers)]) with bulk groups split."""
    by_name = {d["name"]: d for d in devices}

    def unit_row(name, unit, count):
        device = by_name[name]
        pieces = [("dummy", device)]
        for _ in range(count):
            pieces += [("tap", device), (device, unit)]
        return [pieces + [("tap", device), ("dummy", device)]]

    def centre_row(name):
        device = by_name[name]
        return [[("dummy", device), ("tap", device), (device, int(device["params"]["ng"])),
                 ("tap", device), ("dummy", device)]]

    pass_units = int(by_name["XOUT.XMP"]["params"]["ng"]) // PASS_UNIT // 4
    sink_units = int(by_name["XOUT.XMN"]["params"]["ng"]) // SINK_UNIT // 2
    array = (unit_row("XOUT.XMP", PASS_UNIT, pass_units) * 2 + unit_row("XOUT.XMN", SINK_UNIT, sink_units)
             + centre_row("XOUT.XMNR") + centre_row("XOUT.XMPR")
             + unit_row("XOUT.XMN", SINK_UNIT, sink_units) + unit_row("XOUT.XMP", PASS_UNIT, pass_units) * 2)
    placed = {"XOUT.XMP", "XOUT.XMN", "XOUT.XMPR", "XOUT.XMNR"}

    # the rest, one row per device type, grouped by bulk net
    rest = [d for d in devices if d["name"] not in placed]
    rows = []
    for model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        groups = defaultdict(list)
        for device in (d for d in rest if d["model"] == model):
            groups[device["pins"][3]].append(device)
        pieces = []
        for bulk, members in sorted(groups.items()):
            pieces.append(("well", bulk))
            for device in members:
                pieces += [("tap", device), (device, int(device["params"].get("ng", 1)))]
            pieces.append(("tap", members[-1]))
        rows.append(pieces)
    passives = [d for d in rest if d["model"] not in KIND]
    return array, rows, passives


def finger_width(device):
    return micron(device["params"]["w"]) // int(device["params"].get("ng", 1))


def mos_params(device, fingers):
    width = finger_width(device)
    return {"w": f"{width * fingers / 1000:g}u", "l": device["params"]["l"], "ng": str(fingers)}


def track_width(net, supplies):
    return FEED.get(net, POWER) if net in supplies else TRACK


def trunk_width(net, supplies):
    return TRUNK.get(net, POWER) if net in supplies else TRACK


def dummy_of(device):
    bulk, width = device["pins"][3], finger_width(device)
    return {"name": "dummy", "model": device["model"], "pins": [bulk] * 4,
            "params": {"w": f"{2 * width / 1000:g}u", "l": device["params"]["l"], "ng": "2"}}


def row_nets(pieces):
    up, down = set(), set()
    for piece, arg in pieces:
        if piece == "dummy":
            up.add(arg["pins"][3])
            down.add(arg["pins"][3])
        elif piece == "tap":
            up.add(arg["pins"][3])
        elif piece != "well":
            up.update((piece["pins"][0], piece["pins"][2]))
            down.add(piece["pins"][1])
    return up, down


def channel_height(nets, supplies):
    return sum(track_width(n, supplies) + PITCH - TRACK for n in nets) + ROW_MARGIN


def piece_width(draw, piece, arg):
    if piece == "well":
        return WELL_GAP - GAP
    device = arg if piece in ("dummy", "tap") else piece
    if piece == "tap":
        return 780
    fingers = 2 if piece == "dummy" else arg
    cell = draw.pcell(KIND[device["model"]], mos_params(device, fingers), None, None)
    return draw.shapes(cell, "activ")[-1].right


def row_width(draw, pieces):
    return sum(piece_width(draw, piece, arg) + GAP for piece, arg in pieces) - GAP


def draw_row(draw, pieces, base, left):
    """Places one row from left, lower active edge at base; returns its top and right."""
    x, top, wells, segment = left, base, [], None
    for piece, arg in pieces:
        if piece == "well":
            x += WELL_GAP - GAP if segment is not None else 0
            segment = [x, x]
            wells.append(segment)
            continue
        device = arg if piece in ("dummy", "tap") else piece
        kind = KIND[device["model"]]
        width = max(finger_width(device), 780)
        if kind == "pmosHV" and segment is None:
            segment = [x, x]
            wells.append(segment)
        if piece == "tap":
            right = place_tap(draw, TAP[kind], device["pins"][3], width, x, base)
        elif piece == "dummy":
            right = place_mos(draw, kind, dummy_of(device), 2, x, base)
        else:
            right = place_mos(draw, kind, device, arg, x, base)
        top = max(top, base + width)
        if segment is not None:
            segment[1] = right
        x = right + GAP
    for left, right in wells if kind == "pmosHV" else []:
        draw.box("nwell", left - 1000, base - GATE_END - STRAP - 800, right + 1000, top + 800)
    return top, x


def draw_passive(draw, device, x, base):
    """rppd stands upright; a MIM gets via stacks to Metal1 beside each plate."""
    pins = device["pins"]
    if device["model"] == "rppd":
        cell = draw.pcell("rppd", {"w": device["params"]["w"], "l": device["params"]["l"]}, x, base + 500)
        low, high = draw.shapes(cell, "m1")[:2]
        draw.pins.append((pins[0], x + low.center().x, base + 500 + low.bottom, "down"))
        draw.pins.append((pins[1], x + high.center().x, base + 500 + high.top, "up"))
        return base + 500 + high.top, x + 1000
    side = micron(device["params"]["w"])
    cell = draw.pcell("cmim", {"w": device["params"]["w"], "l": device["params"]["l"]}, x + 3000, base)
    plate = draw.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, x + 1000, base + 1000)
    draw.top.shapes(draw.layout.layer(67, 0)).insert(db.Box(x + 600, base + 400, x + 3000, base + 1600))
    draw.pins.append((pins[1], x + 1000, base + 1000 + 310, "up"))
    right = x + 3000 + side + 3000
    draw.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, right, base + 1000)
    draw.top.shapes(draw.layout.layer(126, 0)).insert(db.Box(x + 3000 + side // 2, base + 180, right + 820,
                                                             base + 1820))
    draw.pins.append((pins[0], right, base + 1000 + 310, "up"))
    return base + side + 600, right + 1500


def draw_column(draw, rows, left, supplies, channels, centred, edge=None):
    """Stacks rows from y = 0 with a channel below and above each; returns the right edge."""
    y, right = 0, left
    for pieces in rows:
        up, down = row_nets(pieces)
        low = len(draw.pins)
        base = y + channel_height(down, supplies) + GATE_END + STRAP + ROW_MARGIN
        start = left - row_width(draw, pieces) // 2 if centred else left
        top, row_right = draw_row(draw, pieces, base, start)
        channels.append((y + ROW_MARGIN // 2, [p for p in draw.pins[low:] if p[3] == "down"], edge))
        channels.append((top + ROW_MARGIN, [p for p in draw.pins[low:] if p[3] == "up"], edge))
        y = top + ROW_MARGIN + channel_height(up, supplies)
        right = max(right, row_right)
    return right, y


def main(out):
    paths = [os.path.join(ROOT, "ip", f) for f in ("class_ab.sp", "conveyor.sp", "sense_core.sp")]
    subckts = read_subcircuits(paths)
    devices = flatten(subckts, TOP)
    ports = subckts[TOP]["ports"]
    supplies = {"vin", "gnd", "vout"}
    array, rows, passives = floorplan(devices)
    draw = Drawing()
    channels = []

    # unit array centred on x = 0
    right, _ = draw_column(draw, array, 0, supplies, channels, True)

    # trunks, supplies first, between the array and the conveyor
    nets = set()
    for device in devices:
        nets.update(device["pins"][:4] if device["model"] in KIND else device["pins"][:2])
    nets = sorted(nets, key=lambda n: (n not in supplies, n))
    trunk_x, x = {}, right + 2000
    for net in nets:
        width = trunk_width(net, supplies)
        trunk_x[net] = x + width // 2
        x += width + PITCH - TRACK

    # conveyor rows, then its passives, beside the trunks
    edge = x + 2000
    left = edge + 2000
    _, y = draw_column(draw, rows, left, supplies, channels, False, edge)
    low, x, top = len(draw.pins), left, y
    base = y + channel_height({p for d in passives for p in d["pins"][:2]}, supplies) + ROW_MARGIN
    for device in passives:
        high, x = draw_passive(draw, device, x, base)
        top = max(top, high)
    channels.append((y + ROW_MARGIN // 2, [p for p in draw.pins[low:] if p[3] == "down"], edge))
    channels.append((top + ROW_MARGIN, [p for p in draw.pins[low:] if p[3] == "up"], edge))

    # wiring, and labels on the ports
    trunks = route(draw, channels, trunk_x, supplies)
    for net in ports:
        if net not in trunks:
            raise SystemExit(f"sense_core.py: port {net} has no connection")
        half = trunk_width(net, supplies) // 2
        low_y = trunks[net][0]
        draw.box("m3pin", trunk_x[net] - half, low_y - VIA_PAD, trunk_x[net] + half, low_y + VIA_PAD)
        draw.top.shapes(draw.layer["m3text"]).insert(db.Text(net, db.Trans(db.Vector(trunk_x[net], low_y))))

    # thick gate oxide over every device
    box = draw.top.bbox()
    draw.box("tgo", box.left - 1000, box.bottom - 1000, box.right + 1000, box.top + 1000)
    draw.layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", f"{TOP}.gds"))
