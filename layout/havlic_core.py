# Havlic counter core layout

# The script draws havlic_core (circuits/havlic_core.sp) with the kit's PCells
# and writes a GDS. Run it with the kit's KLayout set-up:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/havlic_core.py -rd output=FILE
#
# Floorplan: the 2 pF integrator at the left, a field of Metal3 trunks for the
# static and switched lines beside it, and the unit array above a row of
# switches. All 0.3u x 1u PMOS units sit in one array in one n-well, on a grid
# of columns -8 to 8 and rows -3 to 3. Even rows keep the kit's orientation
# (source side up) and odd rows are turned by 180 degrees, so two rows share
# each band of Metal2 tracks. Metal1 stubs run vertically from each terminal to
# its track. The pump's nodes drop on Metal3 spines over the array's centre to
# the switches below, which keeps their wiring short. vbp's hold capacitor lies
# over the array and vcas's over the channel, their bottom plates on vdd.

import os

import klayout.db as db

# layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METAL1_PIN = (8, 2)
GATE_POLY = (5, 0)
ACTIVE = (1, 0)

# unit device and array grid
UNIT = {"w": "0.3u", "l": "1u", "ng": "1"}
UNIT_WIDTH = 0.3
UNIT_LENGTH = 1.68
COLUMN_PITCH = 2.0
HALF_COLUMNS = 8
HALF_ROWS = 3

# wiring
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.22
TRACK_MINIMUM = 0.7
STUB_WIDTH = 0.21
STUB_END = 0.145
TRUNK_PITCH = 0.5
TRUNK_WIDTH = 0.22
VIA = 0.19

# Keep the first and last track of a band clear of both rows' gate pads.
BAND_MARGIN = 0.8

# integrator
CAP_SIDE = 36.45
CAP_PLATE_MARGIN = 0.6

# hold capacitors, width and height: vbp's over the array, vcas's over the
# channel with its left edge this far left of the array
VBP_HOLD = (32.4, 33.9)
VCAS_HOLD = (40.0, 16.0)
VCAS_HOLD_LEFT = 7.0

# ports, in the schematic's order
PORTS = ["int", "iref", "vbp", "vcas", "vrst", "pump_h", "rst_h",
         "trim_h0", "trim_h1", "trim_h2", "trim_h3",
         "trim_hb0", "trim_hb1", "trim_hb2", "trim_hb3", "vdd", "vss"]

# Order the tracks from the integrator upwards: static lines, the driver's
# own nodes, then the pump's nodes. The first part drops on a field of trunks
# beside the integrator, the last on spines over the array's centre, and the
# driver's nodes stay in the switch row's channel.
FIELD_NETS = ["int", "vss", "vcas", "vrst", "rst_h",
              "trim_h0", "trim_h1", "trim_h2", "trim_h3", "trim_hb0", "trim_hb1", "trim_hb2", "trim_hb3",
              "pump_h"]
LOCAL_NETS = ["pump_low", "pump_high", "switch_gate", "floor", "cgate", "park"]
SPINE_NETS = ["source", "group0", "group1", "group2", "group3", "vbp", "iref", "drain"]
# drain takes the channel's lowest track, so its stubs from the cascode and
# the park switch are short and run beside no other stub.
NETS = ["drain"] + FIELD_NETS + LOCAL_NETS + [net for net in SPINE_NETS if net != "drain"]

# Put a vdd shield between a line that swings and a bias, drain or int. A
# tenth of a femtofarad from a trim group into drain moves the step by a
# code, because drain holds its level and passes every coupled charge to int.
SHIELD = "vdd"
AGGRESSORS = {"pump_h", "pump_low", "pump_high", "switch_gate", "source", "cgate",
              "group0", "group1", "group2", "group3"}
SENSITIVE = {"int", "vcas", "vbp", "iref", "park", "drain", "cgate"}

# Keep the driver's nodes apart from each other too, because each swings
# against the next.
DRIVER = {"pump_h", "pump_low", "pump_high", "switch_gate"}

# A trim group's sources must follow the source node's edges, so their wires
# keep wide gaps.
LOW_CAP = {"group0", "group1", "group2", "group3"}
WIDE_TRACK_PITCH = 0.9
WIDE_TRUNK_PITCH = 1.0


def needs_shield(low, high):
    """Tell whether two neighbouring lines need a vdd shield between them."""
    if low == high:
        return False
    if (low in AGGRESSORS and high in SENSITIVE) or (high in AGGRESSORS and low in SENSITIVE):
        return True
    return low in DRIVER and high in DRIVER


def shielded(nets):
    """Return the nets in order, with a vdd shield wherever needs_shield asks for one."""
    order = []
    for net in nets:
        if order and needs_shield(order[-1], net):
            order.append(SHIELD)
        order.append(net)
    return order


def gap(low, high, pitch, wide):
    """Return the pitch between two neighbouring wires."""
    return wide if {low, high} & LOW_CAP else pitch


def trunk_row(nets, left):
    """Place a row of trunks from left; return them and the row's right end."""
    trunks = []
    x = left
    for i, net in enumerate(nets):
        if i:
            x += gap(nets[i - 1], net, TRUNK_PITCH, WIDE_TRUNK_PITCH)
        trunks.append([net, x, []])
    return trunks, x


# unit groups: source and drain nets
GROUPS = {
    "reference": ("vdd", "iref"),
    "main": ("source", "drain"),
    "trim0": ("group0", "drain"),
    "trim1": ("group1", "drain"),
    "trim2": ("group2", "drain"),
    "trim3": ("group3", "drain"),
    "dummy": ("vdd", "vdd"),
}


def snap(value):
    """Round a coordinate to the 5 nm grid that Magic reads without snapping."""
    return round(value / 0.005) * 0.005


def common_centroid():
    """Return the group of every unit slot (column, row) of the array."""
    slots = {}

    # Centre the main branch's odd unit, and give each trim group mirrored
    # pairs nearest the centre, so each group's slots sum to zero.
    slots[(0, 0)] = "main"
    rings = {
        "trim0": [(1, 0)],
        "trim1": [(0, 1), (2, 0)],
        "trim2": [(1, 1), (1, -1), (0, 2), (3, 0)],
        "trim3": [(2, 1), (2, -1), (3, 1), (3, -1), (4, 0), (1, 2), (1, -2), (2, 2)],
    }
    for group, half in rings.items():
        for c, r in half:
            slots[(c, r)] = group
            slots[(-c, -r)] = group

    inner = HALF_COLUMNS - 1

    # Deal the rest of the inner slots in mirrored pairs, nearest the centre
    # first, so the reference and the main branch share the centre's gradient.
    pairs = {"reference": 5, "main": 7}
    free = [(c, r) for c in range(0, inner + 1) for r in range(-(HALF_ROWS - 1), HALF_ROWS)
            if (c, r) not in slots and (c > 0 or r > 0)]
    free.sort(key=lambda slot: (slot[0] ** 2 + (2 * slot[1]) ** 2, slot))
    total = sum(pairs.values())
    dealt = {name: 0 for name in pairs}
    for index, slot in enumerate(free[:total]):
        name = max(pairs, key=lambda g: (pairs[g] * (index + 1) / total - dealt[g], pairs[g]))
        dealt[name] += 1
        slots[slot] = name
        slots[(-slot[0], -slot[1])] = name

    # Fill the outer slots and the ring with dummies.
    for c in range(-HALF_COLUMNS, HALF_COLUMNS + 1):
        for r in range(-HALF_ROWS, HALF_ROWS + 1):
            slots.setdefault((c, r), "dummy")
    return slots


class Builder:
    """Draws shapes and kit cells into the cell being drawn, and port labels into the top cell."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("havlic_core")
        self.cell = self.top
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, level, x, y):
        """Drop one via above metal level; the wires there enclose it."""
        h = VIA / 2
        self.box(f"via{level}", x - h, y - h, x + h, y + h)

    def label(self, net, x1, y1, x2, y2):
        """Mark a port on Metal3 with a pin shape and its name."""
        self.box("m3pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.index["m3pin"]).insert(text)
        self.top.shapes(self.index["m3text"]).insert(text)

    def place(self, name, params, trans):
        """Place one kit PCell, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            # Raise rather than exit, because klayout ends with status 0 after sys.exit.
            if cell is None:
                raise RuntimeError(f"layout: no PCell {name} in SG13_dev; is KLAYOUT_PATH the kit's klayout folder?")
            self.variants[key] = cell
        cell = self.variants[key]
        trans = db.DTrans(trans.rot, trans.is_mirror(), snap(trans.disp.x), snap(trans.disp.y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, layer, trans):
        """Return a placed cell's boxes on one layer, in top-cell coordinates."""
        return [trans * shape.dbox for shape in cell.shapes(self.layout.layer(*layer)).each()]


def mos_terminals(builder, cell, trans):
    """Return the left and right Metal1 boxes, the gate and the active area of a placed MOS."""
    metal = sorted(builder.shapes_of(cell, METAL1_PIN, trans), key=lambda b: b.left)
    gate = builder.shapes_of(cell, GATE_POLY, trans)[0]
    active = max(builder.shapes_of(cell, ACTIVE, trans), key=lambda b: b.area())
    return metal[0], metal[-1], gate, active


def gate_pad(builder, gate, active, side):
    """Extend a gate past its channel on one side and contact it; return the Metal1 pad."""
    x = gate.center().x
    edge = active.top if side > 0 else active.bottom
    builder.box("poly", gate.left, edge, gate.right, edge + side * 0.37)
    builder.box("cont", x - 0.08, edge + side * 0.14, x + 0.08, edge + side * 0.30)
    pad = db.DBox(x - 0.11, min(edge + side * 0.09, edge + side * 0.35),
                  x + 0.11, max(edge + side * 0.09, edge + side * 0.35))
    builder.box("m1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


class Band:
    """A channel of Metal2 tracks and the pins whose stubs reach them."""

    def __init__(self):
        self.pins = []
        self.expected = set()
        self.tracks = []

    def add(self, net, x, y):
        self.pins.append((net, x, y))

    def expect(self, net):
        self.expected.add(net)

    def order(self):
        names = self.expected | {net for net, _, _ in self.pins}
        order = shielded([net for net in NETS if net in names])
        if SHIELD in names and SHIELD not in order:
            order.append(SHIELD)
        return order

    def offsets(self):
        order = self.order()
        y = [0.0]
        for low, high in zip(order, order[1:]):
            y.append(y[-1] + gap(low, high, TRACK_PITCH, WIDE_TRACK_PITCH))
        return order, y

    def height(self):
        return 2 * BAND_MARGIN + self.offsets()[1][-1]

    def stack(self, low, high=None):
        """Stack the tracks upwards from low, or centre them between low and high."""
        order, offsets = self.offsets()
        if high is not None:
            low = (low + high - offsets[-1]) / 2
        self.tracks = [[net, low + y, []] for net, y in zip(order, offsets)]
        return low + offsets[-1]

    def track_of(self, net, y):
        """Return the track of a net nearest to a pin."""
        return min((t for t in self.tracks if t[0] == net), key=lambda t: abs(t[1] - y))


class Router:
    """Joins the bands' tracks to vertical Metal3 trunks, one a net and vdd shields between."""

    def __init__(self, trunks, bands, drops):
        self.trunks = trunks
        self.bands = bands
        self.drops = drops

    def trunk_x(self, net):
        return next(x for name, x, _ in self.trunks if name == net)

    def has_trunk(self, net):
        return any(name == net for name, _, _ in self.trunks)

    def draw(self, builder):
        """Draw the stubs, the tracks, the trunks and the vias between them."""
        shield_x = [x for net, x, _ in self.trunks if net == SHIELD]

        # Stub each pin to its nearest track, and span each track over its pins and its trunk.
        tracks = []
        for band in self.bands:
            for net, x, y in band.pins:
                track = band.track_of(net, y)
                end = track[1] + STUB_END if track[1] > y else track[1] - STUB_END
                builder.box("m1", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, end)
                builder.via(1, x, track[1])
                track[2].append(x)
            for net, _, xs in band.tracks:
                if net != SHIELD and self.has_trunk(net):
                    xs.append(self.trunk_x(net))

            # Run each shield along its neighbours, and at least to the nearest vdd trunk.
            for i, (net, _, xs) in enumerate(band.tracks):
                if net == SHIELD:
                    for j in (i - 1, i + 1):
                        if 0 <= j < len(band.tracks) and band.tracks[j][0] != SHIELD:
                            xs.extend(band.tracks[j][2])
                    nearest = min(shield_x, key=lambda sx: min(abs(sx - x) for x in xs))
                    if not any(min(xs) <= sx <= max(xs) for sx in shield_x):
                        xs.append(nearest)
            tracks.extend(band.tracks)
        # Keep even a track of one pin above Metal2's smallest area.
        for net, y, xs in tracks:
            low, high = min(xs) - 0.15, max(xs) + 0.15
            if high - low < TRACK_MINIMUM:
                middle = (low + high) / 2
                low, high = middle - TRACK_MINIMUM / 2, middle + TRACK_MINIMUM / 2
            builder.box("m2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)

        # Reach each net's trunk over its tracks, and over the integrator's drops on Metal4.
        for net, x, ys in self.trunks:
            if net == SHIELD:
                continue
            for n, y, _ in tracks:
                if n == net:
                    builder.via(2, x, y)
                    ys.append(y)
            for n, x_drop, y in self.drops:
                if n == net:
                    builder.box("m4", min(x_drop, x) - 0.2, y - 0.2, max(x_drop, x) + 0.2, y + 0.2)
                    builder.via(3, x, y)
                    ys.append(y)

        # Run each shield trunk over every vdd track that crosses it, and tie it to each.
        for net, x, ys in self.trunks:
            if net == SHIELD:
                for n, y, xs in tracks:
                    if n == SHIELD and min(xs) <= x <= max(xs):
                        builder.via(2, x, y)
                        ys.append(y)

        # Draw the trunks, with each port's pin at its trunk's lower end.
        labelled = set()
        for net, x, ys in reversed(self.trunks):
            low, high = min(ys), max(ys)
            builder.box("m3", x - TRUNK_WIDTH / 2, low - 0.8, x + TRUNK_WIDTH / 2, high + 0.15)
            if net in PORTS and net not in labelled:
                builder.label(net, x - TRUNK_WIDTH / 2, low - 0.8, x + TRUNK_WIDTH / 2, low - 0.3)
                labelled.add(net)


def mos_fingers(builder, cell, trans):
    """Return the Metal1 strips left to right, the gates and the active area of a placed MOS."""
    active = max(builder.shapes_of(cell, ACTIVE, trans), key=lambda b: b.area())
    strips = sorted((b for b in builder.shapes_of(cell, LAYERS["m1"], trans) if b.overlaps(active)),
                    key=lambda b: b.left)
    gates = sorted(builder.shapes_of(cell, GATE_POLY, trans), key=lambda b: b.left)
    return strips, gates, active


class Periphery:
    """The row of switches, drivers, cascode, reset switch, replica and strap below the array."""

    def __init__(self, builder, left):
        self.builder = builder
        self.x = left
        self.band = Band()

    def mos(self, kind, w, l, source, gate, drain, fingers=1, gap=0.9):
        """Place a MOS with its gate pads up, and pin every strip and gate to the channel."""
        params = {"w": w, "l": l, "ng": str(fingers)}
        cell, trans = self.builder.place(kind, params, db.DTrans(self.x, 0.0))
        strips, gates, active = mos_fingers(self.builder, cell, trans)
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"layout: {kind} {params} has {len(strips)} strips and {len(gates)} gates")
        for index, strip in enumerate(strips):
            self.band.add(source if index % 2 == 0 else drain, strip.center().x, strip.center().y)
        for poly in gates:
            pad = gate_pad(self.builder, poly, active, +1)
            self.band.add(gate, pad.center().x, pad.center().y)
        self.x = active.right + gap

    def tap(self, kind, net, length=1.0, gap=0.9):
        """Place a well or substrate tie, 1 um wide as the buried-layer rule asks."""
        self.builder.place(kind, {"w": "1u", "l": f"{length}u"}, db.DTrans(self.x, 0.0))
        self.band.add(net, self.x + 0.5, length / 2)
        self.x += 1.0 + gap

    def strap(self, low, high):
        """Place the poly strap turned on its side, so both heads face the channel."""
        params = {"w": "2u", "l": "2u", "b": "0"}
        cell, trans = self.builder.place("rppd", params, db.DTrans(db.DTrans.R90, self.x + 2.61, 0.0))
        heads = sorted(self.builder.shapes_of(cell, METAL1_PIN, trans), key=lambda b: b.left)
        self.band.add(low, heads[0].center().x, heads[0].top - 0.2)
        self.band.add(high, heads[-1].center().x, heads[-1].top - 0.2)
        self.x += 3.04


def draw_periphery(builder):
    """Place the devices outside the unit array from x = 0; return the row and its well's centre."""
    row = Periphery(builder, 0.0)

    # gate strap of the reference diode
    row.strap("vbp", "iref")
    row.x += 1.5

    # reset switch, with a substrate tie
    nmos_left = row.x
    row.mos("nmosHV", "0.3u", "1u", "vrst", "rst_h", "int")
    row.x += 0.3
    row.tap("ptap1", "vss", length=2.0, gap=1.2)

    # Put the driver's NMOS half last, next to the well. Long tracks gave the
    # shifter's slow edge 30 fF of Miller load, and every femtofarad on cgate
    # takes 1.7 V worth of charge from vcas at each pulse.
    row.mos("nmosHV", "2u", "0.45u", "vss", "switch_gate", "floor")
    row.mos("nmosHV", "2u", "0.45u", "vss", "pump_high", "switch_gate")
    row.mos("nmosHV", "0.75u", "0.45u", "vss", "pump_low", "pump_high")
    row.mos("nmosHV", "0.3u", "0.45u", "vss", "pump_h", "pump_low")
    nmos_right = row.x - 0.9

    # cascode, its gate and drain's devices, then the driver and pump switch in the well
    row.x += 2.6
    well_left = row.x
    row.tap("ntap1", "vdd", gap=1.6)
    implant = [row.x]
    row.mos("pmosHV", "2u", "0.45u", "floor", "vss", "source")
    row.mos("pmosHV", "0.3u", "0.45u", "vcas", "switch_gate", "cgate")
    row.mos("pmosHV", "0.3u", "0.45u", "vdd", "source", "cgate")
    row.mos("pmosHV", "2u", "0.5u", "int", "cgate", "drain")
    row.mos("pmosHV", "0.3u", "0.45u", "drain", "pump_high", "park")
    row.mos("pmosHV", "0.36u", "1u", "park", "vcas", "vss")
    row.mos("pmosHV", "0.9u", "1u", "park", "vbp", "vdd")
    implant.append(row.x - 0.9)
    row.x += 0.7
    row.tap("ntap1", "vdd", gap=1.6)
    implant.append(row.x)
    row.mos("pmosHV", "0.6u", "0.45u", "vdd", "pump_h", "pump_low")
    row.mos("pmosHV", "1.5u", "0.45u", "vdd", "pump_low", "pump_high")
    row.mos("pmosHV", "4u", "0.45u", "vdd", "pump_high", "switch_gate", fingers=2)
    row.mos("pmosHV", "8u", "0.45u", "vdd", "switch_gate", "source", fingers=4)
    implant.append(row.x - 0.9)
    row.x += 0.7
    row.tap("ntap1", "vdd", gap=1.6)
    implant.append(row.x)

    # group selects
    for bit, (width, fingers) in enumerate([("1u", 1), ("2u", 1), ("4u", 2), ("8u", 4)]):
        row.mos("pmosHV", width, "0.45u", "source", f"trim_hb{bit}", f"group{bit}", fingers=fingers)
    implant.append(row.x - 0.9)
    row.x += 0.7
    row.tap("ntap1", "vdd")
    well_right = row.x - 0.9

    # Put the group holds and the NMOS halves of the selects beside the PMOS
    # selects, so the source node's and the groups' tracks stay short. Across
    # the whole row they cost the power row 3 uW.
    row.x += 2.6
    right_left = row.x
    row.tap("ptap1", "vss", length=2.0, gap=1.2)
    for bit, width in enumerate(["0.3u", "0.5u", "1u", "2u"]):
        row.mos("nmosHV", width, "0.45u", "source", f"trim_h{bit}", f"group{bit}")
        row.mos("nmosHV", "0.3u", "0.45u", "vss", f"trim_hb{bit}", f"group{bit}")
    right_right = row.x - 0.9

    # Cover the well 1.3 um past its ties. The deck grows a buried layer under a
    # wide well, and this margin lets it cover each tie's own buried layer whole.
    builder.box("nwell", well_left - 1.3, -1.3, well_right + 1.3, 2.62)

    # implant and thick oxide
    for left, right in zip(implant[0::2], implant[1::2]):
        builder.box("psd", left - 0.18, -0.4, right + 0.18, 2.4)
    builder.box("tgo", well_left - 1.3, -1.3, well_right + 1.3, 2.62)
    builder.box("tgo", nmos_left - 0.27, -0.52, nmos_right + 0.27, 2.62)
    builder.box("tgo", right_left - 0.27, -0.52, right_right + 0.27, 2.62)
    return row, (well_left + well_right) / 2


def draw_array(builder, left, bottom, slots):
    """Place the unit array with its tap strips; return the bands of tracks, bottom first, and its box."""
    rows = 2 * HALF_ROWS + 1
    bands = [Band() for _ in range(rows + 1)]

    def sides(i):
        up = i % 2 == 0
        return up, (bands[i + 1] if up else bands[i]), (bands[i] if up else bands[i + 1])

    # Collect each band's nets, so its height is known before the rows are stacked.
    for (c, r), group in slots.items():
        up, source_band, drain_band = sides(r + HALF_ROWS)
        source, drain = GROUPS[group]
        if group == "dummy":
            source_band.expect("vdd")
            continue
        source_band.expect(source)
        drain_band.expect(drain)
        drain_band.expect("vbp")
    bands[0].expect("vdd")
    bands[rows].expect("vdd")

    # Stack the bottom tap strip, then each row with the band above it, then the top strip.
    strip_bottom = bottom
    row_bottom = []
    y = strip_bottom + 2.0
    for i in range(rows):
        row_bottom.append(y)
        y += UNIT_WIDTH
        if i < rows - 1:
            y += bands[i + 1].height()
    strip_top = y + 1.0
    bands[0].stack(strip_bottom + 0.5)
    for b in range(1, rows):
        bands[b].stack(row_bottom[b - 1] + UNIT_WIDTH, row_bottom[b])
    bands[rows].stack(strip_top + 0.5)

    # Draw each unit, and pin its stubs to the bands.
    for (c, r), group in sorted(slots.items(), key=lambda item: (item[0][1], item[0][0])):
        i = r + HALF_ROWS
        up, source_band, drain_band = sides(i)
        x0 = left + (c + HALF_COLUMNS) * COLUMN_PITCH
        y0 = row_bottom[i]
        if up:
            trans = db.DTrans(x0, y0)
        else:
            trans = db.DTrans(db.DTrans.R180, x0 + UNIT_LENGTH, y0 + UNIT_WIDTH)
        cell, trans = builder.place("pmosHV", UNIT, trans)
        s_box, d_box, gate, active = mos_terminals(builder, cell, trans)
        if not up:
            s_box, d_box = d_box, s_box
        middle = active.center().y
        source, drain = GROUPS[group]

        # Short a dummy's gate, source and drain on its source side, and tie them to vdd.
        if group == "dummy":
            pad = gate_pad(builder, gate, active, 1 if up else -1)
            builder.box("m1", min(s_box.left, d_box.left) - 0.025, pad.bottom,
                        max(s_box.right, d_box.right) + 0.025, pad.top)
            builder.box("m1", d_box.left, middle, d_box.right, pad.center().y)
            source_band.add("vdd", s_box.center().x, middle)
            continue

        # Contact the gate on the drain side, where no line swings. On the
        # source side each unit's source stub coupled the pulse into vbp.
        pad = gate_pad(builder, gate, active, -1 if up else 1)
        source_band.add(source, s_box.center().x, middle)
        drain_band.add(drain, d_box.center().x, middle)
        drain_band.add("vbp", pad.center().x, pad.center().y)

    # tap strips above and below the array, on vdd
    right = left + 2 * HALF_COLUMNS * COLUMN_PITCH + UNIT_LENGTH
    length = right - left
    for strip, band in ((strip_bottom, bands[0]), (strip_top, bands[rows])):
        builder.place("ntap1", {"w": "1u", "l": f"{length:.2f}u"}, db.DTrans(db.DTrans.R90, right, strip))

        # Tie the strip to its track between the ring's source stubs.
        for c in (1, 4, 7, 10, 13):
            band.add("vdd", left + c * COLUMN_PITCH + 1.0, strip + 0.5)

    # one well and thick oxide over the array, implant along each row
    builder.box("nwell", left - 0.62, strip_bottom - 0.62, right + 0.62, strip_top + 1.62)
    builder.box("tgo", left - 0.62, strip_bottom - 0.62, right + 0.62, strip_top + 1.62)
    for y0 in row_bottom:
        builder.box("psd", left - 0.18, y0 - 0.4, right + 0.18, y0 + UNIT_WIDTH + 0.4)
    return bands, db.DBox(left, strip_bottom, right, strip_top)


def draw_integrator(builder, int_y, vss_y):
    """Place the MIM beside the trunks with its top plate on int; return its Metal4 drops."""
    bottom = int_y - 2.6
    builder.place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"},
                  db.DTrans(CAP_PLATE_MARGIN, bottom + CAP_PLATE_MARGIN))
    plate_right = CAP_SIDE + 2 * CAP_PLATE_MARGIN

    # Bring the top plate out on TopMetal1 to a Metal5 island, then down to Metal4.
    x = plate_right + 1.4
    builder.box("m5", x - 0.6, int_y - 0.6, x + 0.6, int_y + 0.6)
    builder.box("topvia1", x - 0.21, int_y - 0.21, x + 0.21, int_y + 0.21)
    builder.box("topmetal1", CAP_PLATE_MARGIN + CAP_SIDE - 1.0, int_y - 1.0, x + 0.71, int_y + 1.0)
    builder.via(4, x, int_y)
    builder.box("m4", x - 0.2, int_y - 0.2, x + 0.2, int_y + 0.2)

    # Take the bottom plate out on a Metal5 tab below the island.
    builder.box("m5", plate_right - 1.0, vss_y - 0.5, plate_right + 1.0, vss_y + 0.5)
    builder.via(4, plate_right + 0.4, vss_y)
    builder.box("m4", plate_right + 0.2, vss_y - 0.2, plate_right + 0.6, vss_y + 0.2)
    return [("int", x, int_y), ("vss", plate_right + 0.4, vss_y)]


def draw_holds(builder, array, channel_top, vdd_track_y):
    """Place vbp's hold capacitor over the array and vcas's over the channel; return their Metal4 drops."""
    vbp_left = snap(array.center().x - VBP_HOLD[0] / 2)
    vbp_bottom = snap(array.bottom + CAP_PLATE_MARGIN)
    vcas_left = snap(array.left - VCAS_HOLD_LEFT)
    vcas_bottom = snap(channel_top + 0.8 - VCAS_HOLD[1])
    if vbp_bottom + VBP_HOLD[1] + CAP_PLATE_MARGIN < vdd_track_y + 0.5:
        raise RuntimeError("layout: vbp's hold capacitor does not reach the top strip's vdd track")
    builder.place("cmim", {"w": f"{VBP_HOLD[0]}u", "l": f"{VBP_HOLD[1]}u"}, db.DTrans(vbp_left, vbp_bottom))
    builder.place("cmim", {"w": f"{VCAS_HOLD[0]}u", "l": f"{VCAS_HOLD[1]}u"}, db.DTrans(vcas_left, vcas_bottom))

    # Bring vbp's top plate out to the right and vcas's to the left, each on
    # TopMetal1 to a Metal5 island, then down to Metal4.
    drops = []
    for net, left, bottom, size, side in (("vbp", vbp_left, vbp_bottom, VBP_HOLD, +1),
                                          ("vcas", vcas_left, vcas_bottom, VCAS_HOLD, -1)):
        y = snap(bottom + size[1] / 2)
        x = left + size[0] + 2.0 if side > 0 else left - 2.0
        inner = left + size[0] - 1.0 if side > 0 else left + 1.0
        builder.box("topmetal1", inner, y - 1.0, x + side * 0.71, y + 1.0)
        builder.box("m5", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        builder.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        builder.via(4, x, y)
        builder.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        drops.append((net, x, y))

    # Join the bottom plates, and drop them on the vdd track of the top tap strip.
    builder.box("m5", vbp_left, vcas_bottom + VCAS_HOLD[1], vbp_left + 2.0, vbp_bottom)
    x = vbp_left + 5.0
    builder.via(4, x, vdd_track_y)
    builder.box("m4", x - 0.2, vdd_track_y - 0.2, x + 0.2, vdd_track_y + 0.2)
    builder.via(3, x, vdd_track_y)
    builder.box("m3", x - 0.2, vdd_track_y - 0.2, x + 0.2, vdd_track_y + 0.2)
    builder.via(2, x, vdd_track_y)
    return drops


def main():
    output = globals().get("output") or "build/layout/havlic_core.gds"
    print(f"layout: drawing havlic_core into {output}")
    builder = Builder()

    # trunk field after the integrator, for the static and switched lines
    field, field_right = trunk_row(shielded(FIELD_NETS) + [SHIELD], CAP_SIDE + 2 * CAP_PLATE_MARGIN + 3.0)
    array_left = field_right + 2.0
    array_centre = array_left + HALF_COLUMNS * COLUMN_PITCH + UNIT_LENGTH / 2

    # spines over the array's centre, for the pump's nodes
    spines, spines_right = trunk_row(shielded(SPINE_NETS), 0.0)
    for spine in spines:
        spine[1] += array_centre - spines_right / 2

    # Draw the switches in their own cell, and centre their well under the spines.
    print("layout: placing the switches, the cascode, the reset switch, the replica and the strap")
    switches = builder.layout.create_cell("havlic_core_switches")
    builder.cell = switches
    periphery, well_centre = draw_periphery(builder)
    builder.cell = builder.top
    shift = snap(array_centre - well_centre)
    builder.top.insert(db.DCellInstArray(switches.cell_index(), db.DTrans(shift, 0.0)))
    periphery.band.pins = [(net, x + shift, y) for net, x, y in periphery.band.pins]
    channel_top = periphery.band.stack(3.2)

    print("layout: placing the unit array in common centroid")
    bands, array_box = draw_array(builder, array_left, channel_top + 2.0, common_centroid())

    print("layout: placing the hold capacitors over the array and the channel")
    holds = draw_holds(builder, array_box, channel_top, bands[-1].track_of("vdd", array_box.top)[1])

    # Bring the integrator's plates to the int and vss trunks.
    print("layout: placing the integrator")
    int_y = periphery.band.track_of("int", 0.0)[1]
    drops = draw_integrator(builder, int_y, int_y - 2.0)

    print("layout: routing the bands to the trunks and spines")
    Router(field + spines, [periphery.band] + bands, drops + holds).draw(builder)

    # Write the layout.
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    builder.layout.write(output)
    box = builder.top.dbbox()
    print(f"layout: wrote {output}, {box.width():.1f} x {box.height():.1f} um")


main()
