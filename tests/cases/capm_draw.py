# ==============================================================================
# capm_draw.py    Test layouts of the capm.10 check
# ==============================================================================

import os

import pya

# Layer numbers of the kit, kept here apart from the check's own reading
NUMBERS = {
    "capm":  (89, 44),
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
}

PLATE = [("capm", 0, 0, 10, 10)]


# An nfet-like gate, its channel along y, with contacts at both diff ends
def gate(left, bottom, width, length):
    right = left + width
    top = bottom + length
    shapes = [
        ("diff", left, bottom - 1.5, right, top + 1.5),
        ("poly", left - 0.5, bottom, right + 0.5, top),
    ]
    for low, high in ((bottom - 1.3, bottom - 0.4), (top + 0.4, top + 1.3)):
        middle = (low + high) / 2
        shapes += [
            ("li1",   left + 0.2, low, right - 0.2, high),
            ("met1",  left + 0.2, low, right - 0.2, high),
            ("licon", left + 0.5, middle - 0.085, left + 0.67, middle + 0.085),
            ("mcon",  left + 0.5, middle - 0.085, left + 0.67, middle + 0.085),
        ]
    return shapes


def straddle(layer):
    return PLATE + [(layer, -2, -2, 5, 12)]


CASES = {
    "gate_under":   PLATE + gate(3, 3.5, 4, 3),
    "gate_over":    PLATE + gate(-2, -1, 14, 12),
    "gate_beside":  PLATE + gate(13, 3.5, 4, 3),
    "no_capm":      gate(3, 3.5, 4, 3),
    "poly_inside":  PLATE + [("poly", -1, -1, 11, 0.01)],
    "poly_outside": PLATE + [("poly", -1, -1, 11, -0.01)],
    "poly_on_edge": PLATE + [("poly", -1, -1, 11, 0)],
    "met1_abutted": PLATE + [("met1", -1, -1, 5, 11), ("met1", 5, -1, 11, 11)],
    "capm_split":   [("capm", 0, 0, 5, 10), ("capm", 5, 0, 10, 10), ("poly", -1, -1, 5, 11)],
}
for layer in ("nwell", "diff", "tap", "poly", "li1", "met1"):
    CASES[f"{layer}_straddle"] = straddle(layer)


def draw(layout, cell, shapes):
    for layer, left, bottom, right, top in shapes:
        index = layout.layer(*NUMBERS[layer])
        cell.shapes(index).insert(pya.DBox(left, bottom, right, top))


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

folder = globals().get("out")
if not folder or not os.path.isdir(folder):
    print("capm_draw: usage: klayout -b -r capm_draw.py -rd out=FOLDER")
    raise SystemExit(1)

for name, shapes in CASES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(name), shapes)
    layout.write(os.path.join(folder, f"{name}.gds"))

# The gate under the plate as an instance, which the check must flatten
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gate_placed")
device = layout.create_cell("nfet")
draw(layout, top, PLATE)
draw(layout, device, gate(0, 0, 4, 3))
top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(3, 3.5)))
layout.write(os.path.join(folder, "gate_placed.gds"))

# Two top cells, each clean
layout = pya.Layout()
layout.dbu = 0.001
draw(layout, layout.create_cell("first"), PLATE)
draw(layout, layout.create_cell("second"), gate(13, 3.5, 4, 3))
layout.write(os.path.join(folder, "two_tops.gds"))
