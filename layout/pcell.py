# ------------------------------------------------------------------------------
# pcell.py  Writes IHP SG13G2 PCells to GDS with KLayout
# ------------------------------------------------------------------------------
"""Run with the Python that has the klayout module ($PYTHON_EXE):

    $PYTHON_EXE layout/pcell.py OUT.gds NAME KEY=VALUE ...

One PCell per call, because the kit's PCell library is not safe to evaluate
several times over in one process.
"""

import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: pcell.py OUT.gds NAME KEY=VALUE ...")
    out, name = argv[1], argv[2]
    params = {}
    for item in argv[3:]:
        key, _, value = item.partition("=")
        params[key] = int(value) if value.isdigit() else value

    sys.path.append(KIT_PYTHON)
    sys.path.append(os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"pcell.py: no PCell {name} in SG13_dev")
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell.py: {name} {params} drew nothing")
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv)
