# Havlic level shifter down layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cell_builder  # noqa: E402

# layers
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "nwell": (31, 0), "tgo": (44, 0),
}
GATE_POLY = (5, 0)
ACTIVE = (1, 0)

# The PMOS sits above the NMOS with its gate on the same column, so one poly
# bridge makes the input. Its well stays 0.62 um from the NMOS active, as
# NW.d1 asks of thick oxide.
PMOS_BOTTOM = 1.54

# Keep the well tie clear of the PMOS's p+ implant.
TAP_GAP = 0.6
CONTACT = 0.16


def mos(builder, kind, w, l, x, y):
    """Place a one-finger MOS and return its source strip, drain strip and gate."""
    cell, trans = builder.place(kind, {"w": w, "l": l, "ng": "1"}, x, y)
    strips = sorted(builder.shapes_of(cell, LAYERS["m1pin"], trans), key=lambda b: b.left)
    gate = builder.shapes_of(cell, GATE_POLY, trans)[0]
    return strips[0], strips[-1], gate


def tap(builder, kind, x, y):
    """Place a 1 um square tie, as NBL.a asks of a well tie, and return its active area."""
    cell, trans = builder.place(kind, {"w": "1u", "l": "1u"}, x, y)
    return builder.shapes_of(cell, ACTIVE, trans)[0]


def main():
    output = globals().get("output") or "build/layout/havlic_ls_down.gds"
    print(f"layout: drawing havlic_ls_down into {output}")
    builder = cell_builder.Builder("havlic_ls_down", LAYERS)

    # Place the pull-down, with its substrate tie below.
    print("layout: placing the pull-down and its substrate tie")
    down_source, down_drain, down_gate = mos(builder, "nmosHV", "0.3u", "0.45u", 0.0, 0.0)    # xpull_down, full vdd of gate drive
    ground = tap(builder, "ptap1", 0.065, -1.5)

    # Place the pull-up, with its well tie above.
    print("layout: placing the pull-up and its well tie")
    up_source, up_drain, up_gate = mos(builder, "pmosHV", "0.6u", "0.45u", 0.0, PMOS_BOTTOM)    # xpull_up, only vddl of gate drive
    supply = tap(builder, "ntap1", 0.065, up_source.top + TAP_GAP)

    # Tie the sources to their taps.
    builder.box("m1", down_source.left, ground.center().y, down_source.right, down_source.bottom)
    builder.box("m1", up_source.left, up_source.top, up_source.right, supply.center().y)

    # Join both gates with one poly bridge, and contact it midway.
    middle = (down_gate.top + up_gate.bottom) / 2
    builder.box("poly", down_gate.left, down_gate.top, down_gate.right, up_gate.bottom)
    x = down_gate.center().x
    half = CONTACT / 2
    builder.box("cont", x - half, middle - half, x + half, middle + half)

    # Take the input out to the left on Metal1, clear of both sources.
    builder.box("m1", -1.2, middle - 0.13, x + 0.11, middle + 0.13)

    # Join the drains, and take the output out to the right.
    builder.box("m1", down_drain.left, down_drain.bottom, down_drain.right, up_drain.top)
    right = down_drain.right + 0.9
    builder.box("m1", down_drain.left, middle - 0.13, right, middle + 0.13)

    # Cover the well tie by 0.62 um (NW.e1) and the whole cell with thick oxide.
    well_top = supply.top + 0.62
    builder.box("nwell", -0.62, PMOS_BOTTOM - 0.62, 1.75, well_top)
    builder.box("tgo", -1.2, ground.bottom - 0.35, right, well_top)

    # ports
    builder.label("in", -1.2, middle - 0.13, -0.9, middle + 0.13)
    builder.label("out", right - 0.3, middle - 0.13, right, middle + 0.13)
    builder.label("vddl", supply.left + 0.1, supply.bottom + 0.1, supply.right - 0.1, supply.top - 0.1)
    builder.label("vss", ground.left + 0.1, ground.bottom + 0.1, ground.right - 0.1, ground.top - 0.1)

    # Write the layout.
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    builder.layout.write(output)
    box = builder.top.dbbox()
    print(f"layout: wrote {output}, {box.width():.2f} x {box.height():.2f} um")


main()
