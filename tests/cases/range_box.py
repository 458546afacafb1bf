# ==============================================================================
# range_box.py    Box of a GDS's top cell in um2, for the range tests
# ==============================================================================

import sys

import pya

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"{gds}: {len(tops)} top cells")
    sys.exit(1)
box = tops[0].dbbox()
print(f"box {tops[0].name} {box.width() * box.height():.2f}")
