# ==============================================================================
# capm.py    Kit rule capm.10 on a flattened GDS
# ==============================================================================

import re
import sys
import xml.etree.ElementTree as tree

import pya

LAYERS = ("capm", "nwell", "diff", "tap", "poly", "li1", "met1")
HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"capm.10: {message}")
    sys.exit(1)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_layers(path):
    try:
        names = [element.text or "" for element in tree.parse(path).iter("name")]
    except OSError as error:
        fail(f"cannot read layer map {path}: {error.strerror}")
    except tree.ParseError as error:
        fail(f"cannot read layer map {path}: {error}")
    numbers = {}
    for name in names:
        match = re.fullmatch(r"(\w+)\.drawing - (\d+)/(\d+)", name.strip())
        if match and match[1] in LAYERS:
            number = (int(match[2]), int(match[3]))
            if numbers.setdefault(match[1], number) != number:
                fail(f"layer map {path} gives {match[1]}.drawing twice, as "
                     f"{numbers[match[1]][0]}/{numbers[match[1]][1]} and {number[0]}/{number[1]}")
    missing = [layer for layer in LAYERS if layer not in numbers]
    if missing:
        fail(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def read_top(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(HEADER))
    except OSError as error:
        fail(f"cannot read GDS {path}: {error.strerror}")
    if not head:
        fail(f"GDS {path} is empty")
    if head != HEADER:
        fail(f"{path} is not a GDS stream")

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read GDS {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"GDS {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

# Read the paths with get, since a missing -rd leaves its name undefined.
layers_path = globals().get("layers")
layout_path = globals().get("gds")
if not layers_path or not layout_path:
    fail("usage: klayout -b -r capm.py -rd gds=PATH -rd layers=PATH")

numbers = read_layers(layers_path)
layout, top = read_top(layout_path)


def region(layer):
    index = layout.find_layer(*numbers[layer])
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


# An edge of LAYER AND capm that is not a capm edge, as the kit's deck
# states the rule
capm = region("capm")
errors = 0
for layer in LAYERS[1:]:
    found = (capm & region(layer)).edges() - capm.edges()
    for edge in sorted(found.each(), key=lambda edge: (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)):
        edge = edge.to_dtype(layout.dbu)
        print(f"capm.10 {layer:5} ({edge.x1:.3f}, {edge.y1:.3f}) to ({edge.x2:.3f}, {edge.y2:.3f}) um")
        errors += 1

shapes = capm.merged().count()
if errors:
    fail(f"{top.name} fails, errors {errors}, capm shapes {shapes}")
print(f"capm.10: {top.name} is clean, capm shapes {shapes}")
