"""Kit PCell to GDS"""
import json
import os
import sys

import klayout.db as db

# The kit's PCell code imports pya, which the standalone module provides as klayout.db
sys.modules["pya"] = db
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    name, params, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3]

    # draw one device
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(name, "SG13_dev", params)
    if pcell is None:
        sys.exit(f"pcell: the kit has no device {name}")
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell: {name} {params} drew nothing")

    layout.write(out)
    print(f"pcell: {name} {params} -> {out}")


if __name__ == "__main__":
    main()
