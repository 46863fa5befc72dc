"""Generates doc/saver_seq_routed.png, a picture of the routed sequencer, from the flow's
6_final.gds.

Usage: $PYTHON_EXE scripts/seq_png.py FLOW_DIR/results/sky130hd/saver_seq/base/6_final.gds doc/saver_seq_routed.png
Needs the klayout Python module (make flow-png).
"""

import sys

import layout_png

# The core's layers without tap and capm; met4 hollow, since it and met5 carry the power grid
LAYERS = [(name, layer, purpose, colour, 1 if name == "met4" else dither)
          for name, layer, purpose, colour, dither in layout_png.LAYERS if name not in ("tap", "capm")]

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    layout_png.main(sys.argv[1], sys.argv[2], LAYERS)
