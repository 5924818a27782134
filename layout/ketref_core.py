# ketref's drawn core: the three buffers and the ladder, each its own GDS cell from the kit's PCells,
# and ketref_core, which places them. Run by `make layout`:
#   klayout -zz -r layout/ketref_core.py [-rd cells=ketref_bufl,ketref_ladder] [-rd out=build/layout]
# It writes OUT/CELL.gds for each leaf (the leaf and its PCells) and OUT/ketref_core.gds (everything).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

LEAVES = ["ketref_ladder", "ketref_bufl", "ketref_bufm", "ketref_bufh"]


def write(ly, cell, path):
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.clear_cells()
    opt.add_cell(cell.cell_index())
    ly.write(path, opt)
    print(f"wrote {path}")


def main():
    out = globals().get("out", "build/layout")
    names = globals().get("cells", ",".join(LEAVES)).split(",")
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    drawn = {}
    for name in names:
        module = __import__(name)
        drawn[name] = module.draw(ly)
        write(ly, drawn[name], os.path.join(out, f"{name}.gds"))


main()
