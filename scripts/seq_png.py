"""Generates doc/saver_seq_routed.png, a picture of the routed sequencer, from the flow's
6_final.gds.

Usage: $PYTHON_EXE scripts/seq_png.py FLOW_DIR/results/sky130hd/saver_seq/base/6_final.gds doc/saver_seq_routed.png
Needs the klayout Python module (make flow-png).
"""

import sys

import layout_png

# SKY130 GDS layer, purpose, colour, dither; met4 and met5 carry the power grid
LAYERS = [
    ("nwell", 64, 20, 0xDCEDC8, 0),
    ("diff", 65, 20, 0x43A047, 0),
    ("poly", 66, 20, 0xE53935, 0),
    ("li1", 67, 20, 0x8E24AA, 2),
    ("met1", 68, 20, 0x1E88E5, 5),
    ("met2", 69, 20, 0xEC407A, 9),
    ("met3", 70, 20, 0x00ACC1, 5),
    ("met4", 71, 20, 0xFB8C00, 1),
    ("met5", 72, 20, 0x6D4C41, 1),
]

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    layout_png.main(sys.argv[1], sys.argv[2], LAYERS)
