# Havlic level shifter up layout

# The script draws havlic_ls_up (circuits/havlic_ls_up.sp) with the kit's PCells
# and writes a GDS. Run it with the kit's KLayout set-up:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/havlic_ls_up.py -rd output=FILE
#
# Floorplan, bottom up: the vddl rail, the input inverter on the cell's axis in
# its own vddl well, the vss rail, the two pull-downs side by side, and the two
# loads in the vdd well under the vdd rail. The gate shifter makes one gate edge
# with each falling output, so every part of the left half is drawn again as
# its mirror image on the right. The inverter's gate contact and its output
# contact sit at mirrored points on either side of the axis, and from there in
# and inb run to the pull-downs' gates over mirrored Metal2. Apart from the
# inverter itself, the halves differ only where the loads' gates cross over, on
# two Metal2 tracks above the loads.

import os

import klayout.db as db

CELL = "havlic_ls_up"

# layers
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "via1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25),
}
METAL1 = (8, 0)
GATE_POLY = (5, 0)

# devices, sized as in the schematic
INVERTER_PMOS = ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"})      # sized to the right pull-down's gate
INVERTER_NMOS = ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"})    # half the PMOS width for equal edges
PULL_DOWN = ("nmosHV", {"w": "3.5u", "l": "0.45u", "ng": "2"})      # two fingers share one drain, half the output's junction
LOAD = ("pmosHV", {"w": "0.3u", "l": "1.3u", "ng": "1"})            # long and narrow so the pull-downs win
TIE = {"w": "1u", "l": "1u"}                                        # 1 um wide, as the buried-layer rule asks

# ports, in the schematic's order
PORTS = ["in", "out", "outb", "vdd", "vddl", "vss"]

# wiring
CONTACT = 0.16
VIA = 0.19
PAD = 0.3
RAIL = 0.5
METAL2_WIDTH = 0.24
RISER_WIDTH = 0.2
TRACK_PITCH = 0.5

# Put the pull-downs' drains this far either side of the axis, so a substrate
# tie fits between the two pull-downs.
DRAIN_X = 2.0

# Put the inverter's gate and output contacts this far either side of the axis.
CONTACT_X = 0.6

# heights of the rows, from the vddl rail at y = 0
INVERTER_PMOS_Y = 1.0
INVERTER_GAP = 1.0
VSS_RAIL_Y = 3.9
PULL_DOWN_Y = 5.15
TIE_Y = PULL_DOWN_Y + 0.375
LOAD_Y = 8.65


def snap(value):
    """Round a coordinate to the 5 nm grid that Magic reads without snapping."""
    return round(value / 0.005) * 0.005


class Builder:
    """Draws shapes and kit cells into the top cell, on the left half, the right half or across the axis."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        self.wires = {}
        self.labelled = []

    def box(self, layer, x1, y1, x2, y2, side=1):
        """Draw a box; side -1 mirrors it about the axis."""
        x1, x2 = side * x1, side * x2
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size, side=1):
        """Draw a square centred on a point."""
        h = size / 2
        self.box(layer, x - h, y - h, x + h, y + h, side)

    def wire(self, net, layer, x1, y1, x2, y2, width, side=1):
        """Draw a straight wire between two centre points, and book its length to the net."""
        h = width / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h, side)
        else:
            self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h, side)
        key = (net, layer)
        self.wires[key] = self.wires.get(key, 0.0) + abs(x2 - x1) + abs(y2 - y1)

    def via(self, x, y, side=1):
        """Drop one Via1 with Metal1 and Metal2 pads around it."""
        self.square("via1", x, y, VIA, side)
        self.square("m1", x, y, PAD, side)
        self.square("m2", x, y, PAD, side)

    def contact(self, x, y, side=1):
        """Contact poly under a Metal1 pad."""
        self.square("cont", x, y, CONTACT, side)
        self.square("m1", x, y, PAD, side)

    def label(self, net, layer, x1, y1, x2, y2):
        """Mark a port with a pin shape and its name."""
        self.labelled.append(net)
        self.box(f"{layer}pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.index[f"{layer}pin"]).insert(text)
        self.top.shapes(self.index[f"{layer}text"]).insert(text)

    def place(self, device, x, y, side=1):
        """Place one kit PCell with its origin at (x, y), mirrored about the axis on side -1."""
        name, params = device
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            # Raise rather than exit, because klayout ends with status 0 after sys.exit.
            if cell is None:
                raise RuntimeError(f"layout: no PCell {name} in SG13_dev; is KLAYOUT_PATH the kit's klayout folder?")
            self.variants[key] = cell
        cell = self.variants[key]
        if side > 0:
            trans = db.DTrans(snap(x), snap(y))
        else:
            trans = db.DTrans(db.DTrans.M90, snap(-x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def check_rows(self, cell, device, strips, gates):
        """Stop if a PCell's strips or gates are not where the floorplan expects them."""
        # Read Metal1 rather than its pin layer, which the thin PMOS leaves out, and
        # count each centre once, because some PCells draw a shape twice.
        def centres(layer):
            return sorted({round(s.dbox.center().x, 3) for s in cell.shapes(self.layout.layer(*layer)).each()})
        found = centres(METAL1), centres(GATE_POLY)
        if found != (strips, gates):
            raise RuntimeError(f"layout: {device[0]} {device[1]} has strips {found[0]} and gates {found[1]}")


# Metal1 strips and gates of each PCell, from its origin
INVERTER_STRIPS = [0.15, 0.66]
INVERTER_GATE = 0.405
PULL_DOWN_STRIPS = [0.15, 0.98, 1.81]
PULL_DOWN_GATES = [0.565, 1.395]
PULL_DOWN_SIZE = (1.96, 1.75)
LOAD_STRIPS = [0.15, 1.83]
LOAD_GATE = 0.99
LOAD_SIZE = (1.98, 0.3)


def draw_inverter(builder):
    """Place the input inverter across the axis, with its gate and output contacts mirrored."""

    # Centre the poly and the output strip on the axis, so each lies 0.1275 um from it.
    gate_x = -(INVERTER_STRIPS[1] - INVERTER_GATE) / 2
    origin = gate_x - INVERTER_GATE
    source_x = origin + INVERTER_STRIPS[0]
    drain_x = origin + INVERTER_STRIPS[1]
    pmos_top = INVERTER_PMOS_Y + 1.0
    nmos_y = pmos_top + INVERTER_GAP
    nmos_top = nmos_y + 0.5
    middle = pmos_top + INVERTER_GAP / 2

    # devices
    pmos = builder.place(INVERTER_PMOS, origin, INVERTER_PMOS_Y)
    nmos = builder.place(INVERTER_NMOS, origin, nmos_y)
    builder.check_rows(pmos, INVERTER_PMOS, INVERTER_STRIPS, [INVERTER_GATE])
    builder.check_rows(nmos, INVERTER_NMOS, INVERTER_STRIPS, [INVERTER_GATE])

    # Join the two gates across the gap, and run a poly stub to the gate contact left of the axis.
    builder.box("poly", gate_x - 0.065, pmos_top + 0.18, gate_x + 0.065, nmos_y - 0.18)
    builder.box("poly", -CONTACT_X - PAD / 2, middle - PAD / 2, gate_x + 0.065, middle + PAD / 2)
    builder.contact(-CONTACT_X, middle)
    builder.via(-CONTACT_X, middle)

    # Join the two drains, and run the output to its contact right of the axis.
    builder.box("m1", drain_x - 0.08, pmos_top, drain_x + 0.08, nmos_y)
    builder.box("m1", drain_x - 0.08, middle - PAD / 2, CONTACT_X, middle + PAD / 2)
    builder.via(CONTACT_X, middle)

    # Take the sources to the vddl rail below and the vss rail above.
    builder.box("m1", source_x - 0.08, RAIL, source_x + 0.08, INVERTER_PMOS_Y)
    builder.box("m1", source_x - 0.08, nmos_top, source_x + 0.08, VSS_RAIL_Y)

    # vddl ties either side, in one well with the PMOS
    for side in (1, -1):
        builder.place(("ntap1", TIE), -2.5, INVERTER_PMOS_Y, side)
        builder.box("m1", -2.42, RAIL, -1.58, INVERTER_PMOS_Y + 0.1, side)
    builder.box("nwell", -2.8, INVERTER_PMOS_Y - 0.4, 2.8, pmos_top + 0.45)
    return middle


def draw_half(builder, side, input_net, output_net, middle):
    """Draw one pull-down and its load; side -1 draws the right half as the left half's mirror."""

    # pull-down, its drain strip at -DRAIN_X
    origin = -DRAIN_X - PULL_DOWN_STRIPS[1]
    cell = builder.place(PULL_DOWN, origin, PULL_DOWN_Y, side)
    if side > 0:
        builder.check_rows(cell, PULL_DOWN, PULL_DOWN_STRIPS, PULL_DOWN_GATES)
    outer_source = origin + PULL_DOWN_STRIPS[0]
    inner_source = origin + PULL_DOWN_STRIPS[2]
    top = PULL_DOWN_Y + PULL_DOWN_SIZE[1]

    # Join both gate fingers below the channel, and contact them once under the drain.
    gate_y = PULL_DOWN_Y - 0.38
    builder.box("poly", origin + PULL_DOWN_GATES[0] - 0.225, PULL_DOWN_Y - 0.53,
                origin + PULL_DOWN_GATES[1] + 0.225, PULL_DOWN_Y - 0.18, side)
    builder.contact(-DRAIN_X, gate_y, side)
    builder.via(-DRAIN_X, gate_y, side)

    # Bring the input over Metal2 from the inverter's contact to the gate.
    builder.wire(input_net, "m2", -CONTACT_X, middle, -DRAIN_X, middle, METAL2_WIDTH, side)
    builder.wire(input_net, "m2", -DRAIN_X, middle, -DRAIN_X, gate_y, METAL2_WIDTH, side)

    # vss ties outside and between the pull-downs, joined to the sources and the vss rail
    outer_tie = origin - 0.52 - 1.0
    builder.place(("ptap1", TIE), outer_tie, TIE_Y, side)
    builder.box("m1", outer_tie + 0.92, TIE_Y + 0.2, outer_source + 0.08, TIE_Y + 0.8, side)
    builder.box("m1", inner_source - 0.08, TIE_Y + 0.2, -0.42, TIE_Y + 0.8, side)
    builder.box("m1", outer_tie + 0.08, VSS_RAIL_Y + RAIL, outer_tie + 0.92, TIE_Y + 0.1, side)

    # load, its drain strip above the pull-down's
    load_origin = -DRAIN_X - LOAD_STRIPS[1]
    cell = builder.place(LOAD, load_origin, LOAD_Y, side)
    if side > 0:
        builder.check_rows(cell, LOAD, LOAD_STRIPS, [LOAD_GATE])
    builder.wire(output_net, "m1", -DRAIN_X, top, -DRAIN_X, LOAD_Y, 0.16, side)
    load_top = LOAD_Y + LOAD_SIZE[1]

    # Contact the load's gate above its middle.
    load_gate_x = load_origin + LOAD_GATE
    load_gate_y = load_top + 0.3
    builder.box("poly", load_gate_x - PAD / 2, load_top, load_gate_x + PAD / 2, load_gate_y + 0.15, side)
    builder.contact(load_gate_x, load_gate_y, side)

    # vdd tie outside the load, joined to its source
    well_tie = load_origin - 0.57 - 1.0
    source = load_origin + LOAD_STRIPS[0]
    builder.place(("ntap1", TIE), well_tie, LOAD_Y - 0.35, side)
    builder.box("m1", well_tie + 0.92, LOAD_Y, source + 0.08, load_top, side)
    return load_gate_x, load_gate_y, load_top, well_tie


def draw_cross(builder, load_gate_x, load_gate_y, load_top):
    """Cross the loads' gates over to the other side's drain, on two Metal2 tracks."""
    low = load_gate_y + 0.15 + 0.5
    high = low + TRACK_PITCH

    # outb to the right gate high, out to the left gate low
    # Both nets' Metal1 rises to the high track, so the two outputs carry the
    # same Metal1 and differ only in the height of their Metal2. The high track
    # takes 0.09 fF more, and outb carries it because its edge is the earlier.
    for side, net, track in ((1, "outb", high), (-1, "out", low)):
        builder.wire(net, "m1", -DRAIN_X, load_top, -DRAIN_X, high, RISER_WIDTH, side)
        builder.via(-DRAIN_X, track, side)
        builder.wire(net, "m2", -DRAIN_X, track, -load_gate_x, track, METAL2_WIDTH, side)
        builder.via(-load_gate_x, track, side)
        builder.wire(net, "m1", -load_gate_x, high, -load_gate_x, load_gate_y, RISER_WIDTH, side)
    return low, high


def main():
    output = globals().get("output") or f"build/layout/{CELL}.gds"
    print(f"layout: drawing {CELL} into {output}")
    builder = Builder()

    print("layout: placing the input inverter on the axis")
    middle = draw_inverter(builder)

    print("layout: placing the pull-downs and the loads, the right half as the left's mirror")
    load_gate_x, load_gate_y, load_top, well_tie = draw_half(builder, 1, "in", "outb", middle)
    draw_half(builder, -1, "inb", "out", middle)

    # middle vss tie, between the pull-downs
    builder.place(("ptap1", TIE), -0.5, TIE_Y)
    builder.box("m1", -0.42, VSS_RAIL_Y + RAIL, 0.42, TIE_Y + 0.1)

    print("layout: crossing the loads' gates over")
    low, high = draw_cross(builder, load_gate_x, load_gate_y, load_top)

    # rails
    left = well_tie - 0.62
    vdd_y = high + 0.6
    builder.box("m1", -2.5, 0.0, 2.5, RAIL)
    builder.box("m1", left + 0.62, VSS_RAIL_Y, -left - 0.62, VSS_RAIL_Y + RAIL)
    builder.box("m1", left + 0.62, vdd_y, -left - 0.62, vdd_y + RAIL)
    for side in (1, -1):
        builder.box("m1", well_tie + 0.08, LOAD_Y, well_tie + 0.92, vdd_y, side)

    # vdd well and thick oxide over the high-voltage rows
    # Run the well on under both crossing tracks and the vdd rail. A well that
    # stopped at the low track left the upper track's net 0.17 fF more to vss.
    well_top = vdd_y + RAIL
    builder.box("nwell", left, LOAD_Y - 0.35 - 0.62, -left, well_top)
    builder.box("tgo", left, PULL_DOWN_Y - 0.8, -left, well_top)

    # port labels
    print("layout: labelling the ports")
    builder.label("in", "m2", -CONTACT_X - 0.12, middle - 0.12, -CONTACT_X + 0.12, middle + 0.12)
    builder.label("outb", "m2", -0.12, high - 0.12, 0.12, high + 0.12)
    builder.label("out", "m2", -0.12, low - 0.12, 0.12, low + 0.12)
    builder.label("vddl", "m1", -0.25, 0.0, 0.25, RAIL)
    builder.label("vss", "m1", -0.25, VSS_RAIL_Y, 0.25, VSS_RAIL_Y + RAIL)
    builder.label("vdd", "m1", -0.25, vdd_y, 0.25, vdd_y + RAIL)
    if sorted(builder.labelled) != sorted(PORTS):
        raise RuntimeError(f"layout: labelled {builder.labelled}, the schematic's ports are {PORTS}")

    # Check that the mirrored wires match.
    for left_net, right_net, layer in (("in", "inb", "m2"), ("outb", "out", "m1"), ("outb", "out", "m2")):
        a = builder.wires.get((left_net, layer), 0.0)
        b = builder.wires.get((right_net, layer), 0.0)
        print(f"layout: {left_net} {a:.3f} um and {right_net} {b:.3f} um of {layer}")
        if abs(a - b) > 1e-6:
            raise RuntimeError(f"layout: {left_net} and {right_net} differ on {layer}")

    # Write the layout.
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    builder.layout.write(output)
    box = builder.top.dbbox()
    print(f"layout: wrote {output}, {box.width():.2f} x {box.height():.2f} um")


main()
