import os
import sys
import tempfile

# the kit's pcell library writes preprocessed copies of its code under fixed names in the temp
# folder while it loads, so two builds at once (planted-fault copies) break each other
scratch = tempfile.TemporaryDirectory()
tempfile.tempdir = scratch.name

base = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
for path in ["", "pycell4klayout-api/source/python", "sg13g2_pycell_lib"]:
    sys.path.insert(0, os.path.join(base, path))
os.environ.setdefault("KLAYOUT_PATH", os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout")

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "qvco_core.gds")
PORTS = ["ip0", "in0", "qp0", "qn0", "vbp", "vmir", "icur0", "icur1", "icur2", "vdd", "vss"]

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
}
PINS = {"m2": (10, 2), "m5": (67, 2), "tm1": (126, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qvco_core")


# drawing

def nm(value):
    return 5 * int(round(value * 200))


def rect(layer, x0, y0, x1, y1):
    box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS.get(layer, layer))).insert(box)


def square(layer, x, y, size):
    # centre on the 5 nm grid first, so a cut keeps its exact size
    x, y = nm(x) / 1000, nm(y) / 1000
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x0, x1, y, width=0.5):
    rect(layer, min(x0, x1) - 0.3, y - width / 2, max(x0, x1) + 0.3, y + width / 2)


def column(x, y0, y1, width=0.6, layer="m3"):
    rect(layer, x - width / 2, min(y0, y1) - 0.3, x + width / 2, max(y0, y1) + 0.3)


labels = {}


def label(layer, text, x, y):
    labels.setdefault(text, []).append((layer, x, y))


def via(level, x, y, pads=True):
    lower, upper = METALS[level - 1], METALS[level]
    if level == 5:
        square("topvia1", x, y, 0.42)
        if pads:
            square(lower, x, y, 0.7)
            square(upper, x, y, 1.7)
        return
    square(f"via{level}", x, y, 0.19)
    if pads:
        square(lower, x, y, 0.4)
        square(upper, x, y, 0.4)


def stack(x, y, low, high, size=1.0):
    # supply taps: 2 x 2 cuts a level
    for level in range(low, high):
        square(METALS[level - 1], x, y, size)
        square(METALS[level], x, y, size)
        for dx in (-0.24, 0.24):
            for dy in (-0.24, 0.24):
                square(f"via{level}", x + dx, y + dy, 0.19)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"pcell {name} {params} was not made")
        pcells[key] = cell.cell_index()
    return pcells[key]


def place(index, x, y, rotation=0):
    top.insert(pya.CellInstArray(index, pya.Trans(rotation, False, nm(x), nm(y))))


# tracks

class Track:
    def __init__(self, net, y, width, layer, tapped, strap):
        self.net, self.y, self.width, self.layer = net, y, width, layer
        self.tapped, self.strap = tapped, strap
        self.xs = []

    def reach(self, *xs):
        self.xs.extend(xs)

    def draw(self):
        if not self.xs:
            return
        x0, x1 = min(self.xs) - 0.4, max(self.xs) + 0.4
        rect(self.layer, x0, self.y - self.width / 2, x1, self.y + self.width / 2)
        if self.strap:
            rect("m3", x0, self.y - self.width / 2, x1, self.y + self.width / 2)
            count = int((x1 - x0 - 0.6) // 2.5)
            for step in range(count + 1):
                square("via2", x0 + 0.3 + step * (x1 - x0 - 0.6) / max(count, 1), self.y, 0.19)


tracks = []


def track(net, y, width=0.5, layer="m2", tapped=False, strap=False):
    item = Track(net, y, width, layer, tapped, strap)
    tracks.append(item)
    return item


def tap_strip(kind, x0, x1, y, rail):
    # a 1 um wide tap turned to run along its rail (NBL.a for the ntap's buried layer)
    length = round(x1 - x0, 2)
    place(pcell(kind, w="1u", l=f"{length:g}u"), x0 + length, y - 0.5, rotation=1)
    count = int((length - 0.6) // 1.0)
    for step in range(count + 1):
        x = x0 + 0.3 + step * (length - 0.6) / max(count, 1)
        square("via1", x, y, 0.19)
        rail.reach(x)


# mos rows
# each device keeps the pcell's diffusion and fingers. The row contacts the gates on one side
# and takes the Metal1 strips to Metal2 tracks on the other

class Device:
    def __init__(self, kind, w, l, ng, strips, gate, x):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.strips, self.gate, self.x = strips, gate, x
        self.pitch = l + 0.38
        self.width = 0.3 + ng * self.pitch
        self.height = w / ng

    def strip_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.l


def mos_row(devices, y_active, gates_up, sd_tracks, gate_tracks):
    for device in devices:
        place(pcell(device.kind, w=f"{device.w:g}u", l=f"{device.l:g}u", ng=str(device.ng)),
              device.x, y_active)
        up = 1 if gates_up else -1
        gate_edge = y_active + device.height if gates_up else y_active
        dummy = device.gate is None

        # gate contacts
        first, last = device.finger(0), device.finger(device.ng - 1)
        margin = max(0.0, (0.3 - device.l) / 2) + 0.02
        for index in range(device.ng):
            left, right = device.finger(index)
            rect("poly", left, gate_edge, right, gate_edge + up * 0.62)
            square("cont", (left + right) / 2, gate_edge + up * 0.42, 0.16)
        rect("poly", first[0] - margin, gate_edge + up * 0.22, last[1] + margin, gate_edge + up * 0.62)
        contact_left, contact_right = sum(first) / 2, sum(last) / 2
        bar = (contact_left - 0.13, contact_right + 0.13)
        if dummy:
            bar = (device.strip_x(0) - 0.12, device.strip_x(device.ng) + 0.12)
        rect("m1", bar[0], gate_edge + up * 0.30, bar[1], gate_edge + up * 0.56)

        # strips; a dummy's also close on its gate bar
        for index, net in enumerate(device.strips):
            x = device.strip_x(index)
            target = sd_tracks[net]
            near = gate_edge + up * 0.56 if dummy else gate_edge
            rect("m1", x - 0.12, target.y - up * 0.25, x + 0.12, near)
            # a strip ending on a tap reaches its rail through the tap's vias, which a
            # via of its own could crowd
            if not target.tapped:
                square("via1", x, target.y, 0.19)
            target.reach(x)

        if not dummy:
            target = gate_tracks[device.gate]
            gate_x = (contact_left + contact_right) / 2
            rect("m1", gate_x - 0.13, gate_edge + up * 0.30, gate_x + 0.13, target.y + up * 0.25)
            square("via1", gate_x, target.y, 0.19)
            target.reach(gate_x)


# floor plan

PAIR_PITCH = 2.4
PAIR_X0 = 14.0
pair_end = PAIR_X0 + 17 * PAIR_PITCH + 1.66
on_trunk = pair_end + 2.0
op_trunk = on_trunk + 4.5
EDGE = 84.0

# abba in every pair row puts both devices on one centroid against gradients; the dummies give
# the end devices the same neighbours as the inner ones
PATTERN = ["dummy"] + ["a", "b", "b", "a"] * 4 + ["dummy"]

# the q core is drawn at x > 0 and the i core is its mirror image, so the two tanks see the
# same loads and the coupling has the same strength both ways
HALVES = {
    "i": {"sign": -1, "op": "ip0", "on": "in0", "top": "vtopi", "cm": "cmi",
          "gate_c": "gcpi", "gate_d": "gcni", "a_drain": "op"},
    "q": {"sign": 1, "op": "qp0", "on": "qn0", "top": "vtopq", "cm": "cmq",
          "gate_c": "gcnq", "gate_d": "gcpq", "a_drain": "on"},
}
OTHER = {"i": "q", "q": "i"}

# rows, bottom up
res_y = 1.0
res_top = res_y + 5.32
res_bottom = res_y - 0.28
channel_y = res_y + 7.0
CHANNEL = ["vss", "in0", "vss", "qn0", "vss", "ip0", "vss", "qp0", "vss"]
channel_rows = {net: channel_y + k for k, net in enumerate(CHANNEL) if net != "vss"}
channel_bottom, channel_top = channel_y, channel_y + len(CHANNEL) - 1

coupling_gate_d = channel_y + len(CHANNEL) + 0.6
coupling_gate_c = coupling_gate_d + 1.0
coupling_y = coupling_gate_c + 1.3
coupling_shield = coupling_y + 6.56 / 2 + 1.25
coupling_low = coupling_shield + 1.4
coupling_high = coupling_low + 1.0
vss_rail_y = coupling_high + 1.4
cross_on = vss_rail_y + 1.4
cross_op = cross_on + 1.0
cross_y = cross_op + 0.9
gate_on = cross_y + 8.2 / 2 + 1.3
gate_op = gate_on + 1.0
pmos_y = gate_op + 1.3
pmos_op = pmos_y + 12.5 / 2 + 0.9
pmos_on = pmos_op + 1.0
pmos_top = pmos_on + 1.0
cm_rail_y = pmos_top + 2.4
bank_rail_y = cm_rail_y + 5.0
drain_low = bank_rail_y + 1.5
drain_high = drain_low + 1.5
drain_mirror = drain_high + 1.5
bank_y = drain_mirror + 1.0
bank_vbp = bank_y + 6.0 + 1.3
bank_gates = {"vbp": bank_vbp, "g0": bank_vbp + 1.0, "g1": bank_vbp + 2.0, "g2": bank_vbp + 3.0}

# a tank's wire to the other core's coupling gates runs down its trunk from the coupling row,
# along the channel and down to a lag resistor. Resistor d sits further out than c by the
# trunk step, so all four wires have one length
leg_c = PAIR_X0 + 14.0
leg_d = leg_c + (op_trunk - on_trunk)

# one ptap between the two nmos rows keeps all their n+ within 8 um of a tie (LU.b)
vss_rail = track("vss", vss_rail_y, 1.2, tapped=True)
tap_strip("ptap1", -pair_end - 0.5, pair_end + 0.5, vss_rail_y, vss_rail)

# a vss shield mirrors the rail on the far side of the coupling drain tracks, so the two
# tracks, which swap nets between the cores, load their tanks alike
coupling_vss = track("vss", coupling_shield, 1.2)
coupling_vss.reach(-pair_end - 0.1, pair_end + 0.1)

# every channel wire runs between two vss shields, so all four see the same neighbours
channel = {}
for k, net in enumerate(CHANNEL):
    channel.setdefault(net, []).append(track(net, channel_y + k, 0.5, "m4"))
for shield in channel["vss"]:
    shield.reach(-op_trunk - 1.0, op_trunk + 1.0)
    via(4, 0.0, shield.y)
    via(5, 0.0, shield.y, pads=False)
    square("m5", 0.0, shield.y, 0.7)


def pair_row(kind, w, roles, y_active, gates_up, sd_tracks, gate_tracks, local, body):
    devices = []
    for k, role in enumerate(PATTERN):
        x = local(PAIR_X0 + k * PAIR_PITCH, 1.66)
        if role == "dummy":
            devices.append(Device(kind, w, 0.3, 2, [body] * 3, None, x))
        else:
            source, drain, gate = roles[role]
            devices.append(Device(kind, w, 0.3, 2, [source, drain, source], gate, x))
    mos_row(devices, y_active, gates_up, sd_tracks, gate_tracks)


def draw_half(name):
    half = HALVES[name]
    sign = half["sign"]
    other = HALVES[OTHER[name]]
    trunk = {"op": sign * op_trunk, "on": sign * on_trunk}
    taps = {"op": [], "on": []}

    def local(x, width):
        return x if sign > 0 else -x - width

    def own(role, y):
        item = track(half[role], y)
        taps[role].append(item)
        return item

    # nmos coupling pair, gates down toward the lag resistors
    # the q core's gates are crossed, so the devices fed from resistor c drain into on in the
    # q core and into op in the i core. Both drain tracks run out past both trunks in either
    # core and only the via2 pair takes the other diagonal, so the crossover is drawn alike
    a_role = half["a_drain"]
    b_role = "on" if a_role == "op" else "op"
    drain_a, drain_b = own(a_role, coupling_high), own(b_role, coupling_low)
    drain_a.reach(trunk["op"])
    drain_b.reach(trunk["op"])
    gate_c = track(half["gate_c"], coupling_gate_c)
    gate_d = track(half["gate_d"], coupling_gate_d)
    pair_row("nmos", 6.56, {"a": ("vss", "a", "gate_c"), "b": ("vss", "b", "gate_d")}, coupling_y, False,
             {"a": drain_a, "b": drain_b, "vss": vss_rail}, {"gate_c": gate_c, "gate_d": gate_d}, local,
             "vss")

    # nmos cross pair
    cross = {"op": own("op", cross_op), "on": own("on", cross_on), "vss": vss_rail}
    gates = {"on": own("on", gate_on), "op": own("op", gate_op)}
    roles = {"a": ("vss", "op", "on"), "b": ("vss", "on", "op")}
    pair_row("nmos", 8.2, roles, cross_y, True, cross, gates, local, "vss")

    # pmos cross pair, gates down into the channel it shares with the nmos pair. Its dummies
    # reach up to the well's own tap row, because a dummy at vdd in a well at the tank common
    # mode would forward-bias its p+
    cm_rail = track(half["cm"], cm_rail_y, 1.2, tapped=True)
    pmos = {"op": own("op", pmos_op), "on": own("on", pmos_on),
            "top": track(half["top"], pmos_top), "cm": cm_rail}
    roles = {"a": ("top", "op", "on"), "b": ("top", "on", "op")}
    pair_row("pmos", 12.5, roles, pmos_y, False, pmos, gates, local, "cm")

    # the pair's own well at the tank common mode, apart from the banks' vdd well, so the
    # body bias of one core never reaches the other
    rect("nwell", sign * (PAIR_X0 - 1.2), pmos_y - 1.0, sign * (pair_end + 1.2), cm_rail_y + 1.0)
    ends = sorted([sign * (PAIR_X0 - 0.5), sign * (pair_end + 0.5)])
    tap_strip("ntap1", ends[0], ends[1], cm_rail_y, cm_rail)

    # tank trunks on Metal3 beyond the rows
    for role in ("op", "on"):
        x = trunk[role]
        # every trunk and every leg spans the whole channel whichever row it lands on, so the
        # I and Q wires cross the same tracks
        column(x, channel_bottom, max(item.y for item in taps[role]), 1.0)
        for item in taps[role]:
            item.reach(x)
            via(2, x, item.y, pads=False)
        via(3, x, channel_rows[half[role]], pads=False)

    # common-mode resistors outside the well; the second drops 1.5 um to clear the first's lead
    for k, role in enumerate(("op", "on")):
        drop = 1.5 * k
        x = sign * (op_trunk + 2.5 + 2.5 * k) - (0.5 if sign < 0 else 0.0)
        centre = x + 0.25
        origin_y = cm_rail_y - 7.68 - drop
        place(pcell("rhigh", w="0.5u", l="7.4u"), x, origin_y)
        cm_rail.reach(centre)
        if drop:
            rect("m2", centre - 0.25, cm_rail_y, centre + 0.25, origin_y + 7.68)
        via(1, centre, origin_y + 7.68, pads=False)
        square("m2", centre, origin_y + 7.68, 0.5)
        lead = origin_y - 0.28
        via(1, centre, lead, pads=False)
        wire("m2", centre, trunk[role], lead)
        via(2, trunk[role], lead, pads=False)

    # tank exits on TopMetal1 toward the inductor at the core's edge
    for role, y in (("on", gate_on - 1.0), ("op", pmos_y + 12.5 / 4)):
        x = trunk[role]
        via(3, x, y)
        via(4, x, y)
        square("m4", x, y, 1.0)
        square("m5", x, y, 1.0)
        via(5, x, y, pads=False)
        rect("tm1", x - sign * 1.0, y - 1.0, sign * EDGE, y + 1.0)
        label("tm1", half[role], sign * (EDGE - 1.0), y)

    # lag resistors under the channel; c takes the other core's op, d its on
    for leg, source, gate in ((leg_c, "op", gate_c), (leg_d, "on", gate_d)):
        origin = sign * (leg - 1.0) - (2.0 if sign < 0 else 0.0)
        place(pcell("rppd", w="2u", l="5.04u"), origin, res_y)
        head = sign * leg
        via(1, head, res_top, pads=False)
        square("m2", head, res_top, 0.5)
        via(2, head, res_top, pads=False)
        square("m3", head, res_top, 0.6)
        feed = other[source]
        column(head, res_top, channel_top, 0.6)
        via(3, head, channel_rows[feed], pads=False)
        channel[feed][0].reach(head, -sign * (op_trunk if source == "op" else on_trunk))

        # the lagged node climbs beside the resistor to its gate track
        riser = sign * (leg + 1.9)
        via(1, head, res_bottom, pads=False)
        wire("m2", head, riser, res_bottom)
        via(2, riser, res_bottom, pads=False)
        column(riser, res_bottom, gate.y, 0.6)
        via(2, riser, gate.y, pads=False)
        gate.reach(riser)

    return pmos


halves = {name: draw_half(name) for name in HALVES}

# pmos array: both banks and the mirror unit in one row, the mirror in the middle and a dummy
# at each end. The right side holds BANK_UNITS from the mirror outward and the left side the
# same with i and q swapped, so each bank is the other's mirror image and a supply drop that is
# symmetric about the centre reaches both alike. At the nominal code (vbp and g0 units on) the
# centroid of each bank lies on the mirror's, so a linear gradient moves both core currents alike

BANK_PITCH = 5.2
MIRROR_PITCH = 6.6
BANK_UNITS = [("g0", "i"), ("vbp", "q"), ("vbp", "i"), ("vbp", "q"), ("g2", "i"), ("vbp", "q"),
              ("g2", "q"), ("vbp", "i"), ("g1", "q"), ("g2", "q"), ("g1", "i"), ("g2", "i")]

bank_vdd = track("vdd", bank_rail_y, 1.2, tapped=True)
bank_tracks = {net: track(net, y) for net, y in bank_gates.items()}
devices = []
for k in range(4):
    x = (k - 2) * MIRROR_PITCH + (MIRROR_PITCH - 5.74) / 2
    devices.append(Device("pmos", 48, 0.3, 8, ["vdd", "vmir"] * 4 + ["vdd"], "vbp", x))
mos_row(devices, bank_y, True, {"vdd": bank_vdd, "vmir": track("vmir", drain_mirror, 1.2)}, bank_tracks)

# each side's own core drains into the low track, next to the vdd rail, and the other core
# into the high one, so the two top nodes see the same neighbours. The tracks swap levels
# over the mirror unit: vtopi on Metal3 at the centre line, vtopq on Metal4 beside it
bank_in = 2 * MIRROR_PITCH + 0.4
bank_out = bank_in + 12 * BANK_PITCH + 4.38
CROSS = 2.2
drains = {}
for name, sign in (("i", -1), ("q", 1)):
    own_top, other_top = HALVES[name]["top"], HALVES[OTHER[name]]["top"]
    drains[name] = {own_top: track(own_top, drain_low, 1.2, strap=True),
                    other_top: track(other_top, drain_high, 1.2, strap=True)}
    devices = []
    for k in range(13):
        x = bank_in + k * BANK_PITCH
        x = x if sign > 0 else -x - 4.38
        if k == 12:
            devices.append(Device("pmos", 36, 0.3, 6, ["vdd"] * 7, None, x))
        else:
            gate, core = BANK_UNITS[k]
            core = core if sign > 0 else OTHER[core]
            strips = ["vdd", HALVES[core]["top"]] * 3 + ["vdd"]
            devices.append(Device("pmos", 36, 0.3, 6, strips, gate, x))
    mos_row(devices, bank_y, True, {"vdd": bank_vdd, **drains[name]}, bank_tracks)

# half of each bank's current crosses here, up to 1.25 mA, so the crossing is at least 2.1 um
# wide and each of its Via3 ends has eight cuts
drains["i"]["vtopi"].reach(0.0)
drains["q"]["vtopi"].reach(0.0)
rect("m3", -1.25, drain_low - 0.6, 1.25, drain_high + 0.6)
drains["i"]["vtopq"].reach(-CROSS)
drains["q"]["vtopq"].reach(CROSS)
rect("m4", -CROSS - 1.6, drain_low - 1.9, -CROSS + 0.5, drain_high + 0.6)
rect("m4", -CROSS - 1.6, drain_low - 1.9, CROSS + 1.6, drain_low + 0.6)
for k in range(4):
    for dy in (-0.24, 0.24):
        square("via3", -CROSS + 0.2 - 0.48 * k, drain_high + dy, 0.19)
        square("via3", CROSS - 0.2 + 0.48 * k, drain_low + dy, 0.19)

# the vtopq crossing on Metal4 sits close under the vdd strap, so a Metal4 plate on the vtopi
# track beside it gives both top nodes the same load (7.2 um, trimmed on the extracted netlist)
rect("m4", CROSS - 0.5, drain_high - 0.6, CROSS + 6.7, drain_high + 0.6)
for dy in (-0.24, 0.24):
    square("via3", CROSS + 0.2, drain_high + dy, 0.19)

rect("nwell", -bank_out - 1.8, bank_rail_y - 1.0, bank_out + 1.8, bank_y + 7.0)
tap_strip("ntap1", -bank_out - 1.0, bank_out + 1.0, bank_rail_y, bank_vdd)
label("m2", "vmir", 0.0, drain_mirror)
label("m2", "vbp", -45.0, bank_vbp)

# bank current down to the pair sources, a column every 6 um
for name, sign in (("i", -1), ("q", 1)):
    net = HALVES[name]["top"]
    for k in range(7):
        x = sign * (PAIR_X0 + 2.5 + 6.0 * k)
        column(x, pmos_top, drain_low, 1.0)
        for dx in (-0.24, 0.24):
            via(2, x + dx, pmos_top, pads=False)
        halves[name]["top"].reach(x)
        drains[name][net].reach(x)

# supplies
# Metal5 straps are sized at 0.5 mA/um, a quarter of the 2 mA/um that the SG13G2 process
# specification (maximum current densities, 105 C) allows, so the worst 5.9 mA (two cores at
# 2.5 mA and the mirror's 0.9 mA) takes 12 um. Metal2 rails are tapped at most 12 um apart, about
# 0.5 mA a tap, against 1.6 mA for a tap's four 0.4 mA cuts
STRAP = 12.0
vdd_low = pmos_top + 0.2
vdd_high = max(bank_rail_y + 0.8, vdd_low + STRAP)
rect("m5", -EDGE + 3.0, vdd_low, EDGE - 3.0, vdd_high)
# vdd is pinned at both ends of the strap, so the drop along it is symmetric about the centre
for sign in (-1, 1):
    label("m5", "vdd", sign * (EDGE - 6.0), (vdd_low + vdd_high) / 2)
rect("m5", -pair_end - 1.0, vss_rail_y - STRAP / 2, pair_end + 1.0, vss_rail_y + STRAP / 2)

PAIR_TAPS = [PAIR_X0 + 5.5 + 12.0 * k for k in range(4)]
for sign in (-1, 1):
    for x in [5.0, 10.0] + PAIR_TAPS + [66.0, 76.0]:
        stack(sign * x, bank_rail_y, 2, 5)
    for x in [PAIR_X0 + 2.0 + 11.0 * k for k in range(4)] + [pair_end - 1.5]:
        stack(sign * x, vss_rail_y, 2, 5)
        stack(sign * x, coupling_shield, 2, 5)

# bank switches above the array

SWITCHES = [("g0", 8, 16, 2, 4), ("g1", 16, 32, 4, 8), ("g2", 32, 64, 8, 16)]
SWITCH_TRACKS = ["g2", "g1", "g0", "vbp", "enb2", "enb1", "enb0"]
sw_p_rail = bank_gates["g2"] + 2.6
sw_p = {net: track(net, sw_p_rail + 1.4 + k) for k, net in enumerate(SWITCH_TRACKS)}
sw_p_y = sw_p["enb0"].y + 0.9
sw_p_gates = {net: track(net, sw_p_y + 5.3 + k)
              for k, net in enumerate(["en0", "en1", "en2", "enb0", "enb1", "enb2"])}
sw_n_rail = sw_p_gates["enb2"].y + 2.2
sw_n = {net: track(net, sw_n_rail + 1.4 + k) for k, net in enumerate(SWITCH_TRACKS)}
sw_n_y = sw_n["enb0"].y + 0.9
sw_n_gates = {net: track(net, sw_n_y + 5.3 + k) for k, net in enumerate(["en0", "en1", "en2"])}
sw_p["vdd"] = track("vdd", sw_p_rail, 1.2, tapped=True)
sw_n["vss"] = track("vss", sw_n_rail, 1.2, tapped=True)

x_p = x_n = -16.0
for k, (g, wn, wp, ngn, ngp) in enumerate(SWITCHES):
    en, enb = f"en{k}", f"enb{k}"
    for w, ng, strips, gate in ((1, 1, ["vdd", enb], en), (2, 1, ["vdd", g], en),
                                (wp, ngp, [g, "vbp"] * (ngp // 2) + [g], enb)):
        device = Device("pmos", w, 0.13, ng, strips, gate, x_p)
        # short devices keep their gate side on the row's common edge
        mos_row([device], sw_p_y + 4.0 - device.height, True, sw_p, sw_p_gates)
        x_p += device.width + 1.2
    for w, ng, strips in ((0.5, 1, ["vss", enb]), (wn, ngn, [g, "vbp"] * (ngn // 2) + [g])):
        device = Device("nmos", w, 0.13, ng, strips, en, x_n)
        mos_row([device], sw_n_y + 4.0 - device.height, True, sw_n, sw_n_gates)
        x_n += device.width + 1.2
sw_right = max(x_p, x_n)
rect("nwell", -17.5, sw_p_rail - 1.0, sw_right + 0.5, sw_p_y + 5.0)
tap_strip("ntap1", -17.0, sw_right, sw_p_rail, sw_p["vdd"])
tap_strip("ptap1", -17.0, sw_right, sw_n_rail, sw_n["vss"])

# a Metal3 column a net joins the switch tracks and the bank gates
for k, net in enumerate(["vbp", "g0", "g1", "g2", "enb0", "enb1", "enb2", "en0", "en1", "en2"]):
    x = sw_right + 1.5 + 1.5 * k
    points = []
    for group in (sw_p, sw_p_gates, sw_n, sw_n_gates, bank_tracks):
        if net in group:
            group[net].reach(x)
            points.append(group[net].y)
            via(2, x, group[net].y, pads=False)
    column(x, min(points), max(points), 0.6)
    if net.startswith("en") and not net.startswith("enb"):
        label("m2", "icur" + net[2:], x, sw_n_gates[net].y)

# switch vdd on its own strap, joined to the main one at both ends
sw_vdd_low = sw_p_rail - 1.0
rect("m5", -72.0, sw_vdd_low, 72.0, sw_vdd_low + 3.0)
for x in (-70.0, 70.0):
    rect("m5", x - 2.0, vdd_high - 0.1, x + 2.0, sw_vdd_low + 0.1)
for x in (-12.0, -4.0, 4.0, 12.0):
    stack(x, sw_p_rail, 2, 5)
    sw_p["vdd"].reach(x)

# vss spine on TopMetal1 along the centre line, over the shields and both nmos rails
rect("tm1", -1.5, channel_y - 1.0, 1.5, sw_n_rail + 1.0)
stack(0.0, sw_n_rail, 2, 5)
square("m5", 0.0, sw_n_rail, 1.0)
via(5, 0.0, sw_n_rail, pads=False)
# the whole core current enters here, so nine cuts
for dx in (-0.84, 0.0, 0.84):
    for dy in (-0.84, 0.0, 0.84):
        square("topvia1", dx, vss_rail_y + dy, 0.42)
label("tm1", "vss", 0.0, vss_rail_y)

for item in tracks:
    item.draw()
for name in PORTS:
    for layer, x, y in labels[name]:
        square(PINS[layer], x, y, 0.4)
        top.shapes(layout.layer(*PINS[layer])).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
