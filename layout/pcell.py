"""Kit device export."""

import json
import os
import sys

import klayout.db as db

# load the kit's PCell library headless
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def export(pcell, params, path):
    """Write one flattened PCell variant to a GDS file with its top cell named after the file."""
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("error: the kit's SG13_dev PCell library did not load")
    pcell_id = library.layout().pcell_id(pcell)
    if pcell_id is None:
        raise SystemExit(f"error: no PCell {pcell} in SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    name = os.path.splitext(os.path.basename(path))[0]
    top = layout.create_cell(name)
    variant = layout.add_pcell_variant(library, pcell_id, params)
    top.insert(db.CellInstArray(variant, db.Trans()))

    # flatten, since a hierarchical npn13G2 gives a false nSD error
    top.flatten(-1, True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    if top.bbox().empty():
        raise SystemExit(f"error: PCell {pcell} {params} drew nothing")
    layout.write(path)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: pcell.py PCELL PARAMS_JSON OUT.gds")
    export(sys.argv[1], json.loads(sys.argv[2]), sys.argv[3])
    print(f"wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
