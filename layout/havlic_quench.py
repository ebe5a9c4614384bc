# Havlic passive quench layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_builder  # noqa: E402

# layers
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "tgo": (44, 0),
}
GATE_POLY = (5, 0)
ACTIVE = (1, 0)
METAL1_PIN = (8, 2)

# quench device, as the schematic's xquench
QUENCH_WIDTH = 4.2
QUENCH_LENGTH = 2.0

# The kit's MOS draws its gate 0.34 um into its active area.
GATE_OFFSET = 0.34

# Put the diode 0.6 um right of the substrate tie, with room for the source's Metal1 between.
TIE_GAP = 0.6

# Leave 1 um between the quench and the diode for the poly bridge that joins their gates.
DEVICE_GAP = 1.0

# The anode strap is 3 um wide, one micrometre of Metal1 for each milliampere
# of the avalanche's 3 mA peak (3 V of excess bias over the SPAD's 1 kOhm).
ANODE_WIDTH = 3.0
ANODE_LENGTH = 2.5

# decoupling capacitor, its Metal5 plate 0.6 um past the MIM on each side
CAP_SIDE = 18.0
CAP_PLATE_MARGIN = 0.6
VIA = 0.19
CONTACT = 0.16


class Builder(cell_builder.Builder):
    """Draws the quench's shapes, kit cells, port labels and via stacks."""

    def stack(self, x, y, top):
        """Drop a via from Metal1 up to Metal level top at one point, with a pad on each level."""
        for level in range(1, top):
            self.square(f"m{level}", x, y, 0.4)
            self.square(f"via{level}", x, y, VIA)
        self.square(f"m{top}", x, y, 0.4)

def mos(builder, w, l, x, y):
    """Place a one-finger thick-oxide NMOS and return its source strip, drain strip, gate and active area."""
    cell, trans = builder.place("nmosHV", {"w": w, "l": l, "ng": "1"}, x, y)
    strips = sorted(builder.shapes_of(cell, METAL1_PIN, trans), key=lambda b: b.left)
    gate = builder.shapes_of(cell, GATE_POLY, trans)[0]
    active = max(builder.shapes_of(cell, ACTIVE, trans), key=lambda b: b.area())
    return strips[0], strips[-1], gate, active


def main():
    output = globals().get("output") or "build/layout/havlic_quench.gds"
    print(f"layout: drawing havlic_quench into {output}")
    builder = Builder("havlic_quench", LAYERS)

    # Place the diode above the quench, its gate's centre right over the
    # quench's gate, so both sit on one vertical line for matching.
    print("layout: placing the reference diode and the quench device")
    diode_left = 1.0 + TIE_GAP
    diode_bottom = QUENCH_WIDTH + DEVICE_GAP
    diode_source, diode_drain, diode_gate, diode_active = mos(builder, "0.3u", "20u", diode_left, diode_bottom)    # xdiode, 0.25 uA
    quench_left = diode_gate.center().x - GATE_OFFSET - QUENCH_LENGTH / 2
    quench_source, quench_drain, quench_gate, quench_active = mos(
        builder, f"{QUENCH_WIDTH}u", f"{QUENCH_LENGTH}u", quench_left, 0.0)    # xquench, 45 uA

    # Place the first substrate tie along the left edge, beside both sources.
    print("layout: placing the first substrate tie")
    tie_bottom = -1.5
    tie_length = diode_active.top - tie_bottom
    builder.place("ptap1", {"w": "1u", "l": f"{tie_length:.2f}u"}, 0.0, tie_bottom)
    builder.box("m1", 0.08, tie_bottom + 0.08, 0.92, diode_active.top)

    # Join the quench's gate to the diode's gate with a poly bridge.
    builder.box("poly", quench_gate.left, quench_gate.top, quench_gate.right, diode_gate.bottom)

    # Tie the diode's gate to its drain at the right end.
    print("layout: wiring iq, vss and the anode")
    pad_x = diode_gate.right - 0.225
    edge = diode_active.top
    builder.box("poly", pad_x - 0.225, edge, pad_x + 0.225, edge + 0.37)
    builder.box("cont", pad_x - CONTACT / 2, edge + 0.14, pad_x + CONTACT / 2, edge + 0.30)
    builder.box("m1", pad_x - 0.11, edge + 0.09, diode_drain.right, edge + 0.35)
    builder.box("m1", diode_drain.left, diode_drain.bottom, diode_drain.right, edge + 0.35)

    # Take iq from the drain to a via stack right of the diode.
    iq_x = diode_active.right + 1.0
    iq_y = edge + 0.22
    builder.box("m1", diode_drain.left, edge + 0.09, iq_x + 0.2, edge + 0.35)
    builder.stack(iq_x, iq_y, 5)

    # Tie the diode's source to the substrate tie.
    builder.box("m1", 0.5, diode_active.bottom, diode_source.right, diode_active.top)

    # Run the quench's source down to a vss bus along the bottom.
    bus_bottom = tie_bottom + 0.08
    bus_top = bus_bottom + 0.6
    builder.box("m1", quench_source.left, bus_bottom, quench_source.right, quench_source.top)
    builder.box("m1", 0.5, bus_bottom, quench_source.right, bus_top)

    # Widen the quench's drain strip past its active area, and run the anode
    # strap from it straight down to the cell's lower edge.
    builder.box("m1", quench_drain.left, quench_drain.bottom, quench_active.right + 0.4, quench_drain.top)
    anode_x = quench_drain.center().x
    anode_bottom = quench_active.bottom - ANODE_LENGTH
    builder.box("m1", anode_x - ANODE_WIDTH / 2, anode_bottom, anode_x + ANODE_WIDTH / 2, quench_active.bottom)

    # Cover both devices and the tie with one thick-oxide region.
    builder.box("tgo", -0.3, tie_bottom - 0.3, diode_active.right + 0.27, edge + 0.71)

    # Lay the capacitor over both devices, its Metal5 bottom plate on vss.
    print("layout: placing the decoupling capacitor over the devices")
    plate_left = 0.9
    plate_bottom = anode_bottom
    builder.place("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"},
                  plate_left + CAP_PLATE_MARGIN, plate_bottom + CAP_PLATE_MARGIN)    # xdecouple, 0.5 pF
    plate_right = plate_left + CAP_SIDE + 2 * CAP_PLATE_MARGIN
    mim_right = plate_right - CAP_PLATE_MARGIN

    # Drop the bottom plate on the substrate tie through a Metal5 tab outside the MIM.
    vss_x = 0.5
    vss_y = 1.0
    builder.box("m5", vss_x - 0.4, vss_y - 0.5, plate_left + 1.0, vss_y + 0.5)
    builder.stack(vss_x, vss_y, 5)

    # Place a second substrate tie under the diode's far end, which lies more
    # than 20 um from the first tie (LU.b), and drop it on the bottom plate
    # through a stack in the plate's margin.
    print("layout: placing the far substrate tie")
    far_tie_x = plate_right - CAP_PLATE_MARGIN / 2
    builder.place("ptap1", {"w": "1u", "l": f"{QUENCH_WIDTH}u"}, far_tie_x - 0.5, 0.0)
    builder.box("m1", far_tie_x - 0.42, 0.08, far_tie_x + 0.42, QUENCH_WIDTH - 0.08)
    builder.stack(far_tie_x, QUENCH_WIDTH / 2, 5)

    # Bring the top plate out on TopMetal1 to a Metal5 island over the iq stack.
    if iq_x - 0.6 < plate_right + 0.8:
        raise RuntimeError("layout: the iq island would touch the capacitor's bottom plate")
    builder.square("m5", iq_x, iq_y, 1.2)
    builder.square("topvia1", iq_x, iq_y, 0.42)
    builder.square("via4", iq_x, iq_y, VIA)
    builder.box("topmetal1", mim_right - 1.0, iq_y - 1.0, iq_x + 0.71, iq_y + 1.0)

    # ports
    builder.label("anode", anode_x - ANODE_WIDTH / 2, anode_bottom, anode_x + ANODE_WIDTH / 2, anode_bottom + 0.5)
    builder.label("iq", iq_x - 0.2, iq_y - 0.2, iq_x + 0.2, iq_y + 0.2)
    builder.label("vss", 0.1, bus_bottom, 0.9, bus_top)

    # Write the layout.
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    builder.layout.write(output)
    box = builder.top.dbbox()
    print(f"layout: wrote {output}, {box.width():.2f} x {box.height():.2f} um")


main()
