# =============================================================================
# plot_xfmr.py  PNG of the three drawn transformer windings side by side
# =============================================================================
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/plot_xfmr.py layout/xfmr.toml doc/xfmr_layout.png

import sys
import tempfile
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import plot_layout, xfmr  # noqa: E402

GAP = 40.0


def main(geometry_file, png):
    geometry = xfmr.read_geometry(geometry_file)
    with tempfile.TemporaryDirectory() as folder:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("xfmr_all")
        x = 0.0
        for name in xfmr.NAMES:
            part = db.Layout()
            part.read(str(xfmr.draw(name, geometry[name], folder)))
            cell = layout.create_cell(f"xfmr_{name}")
            cell.copy_tree(part.top_cells()[0])
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.center().y))))
            x += box.width() + GAP
        combined = Path(folder) / "xfmr_all.gds"
        layout.write(str(combined))
        plot_layout.main(str(combined), png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
