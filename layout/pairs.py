import sys

import klayout.db as db

from layout.core import PITCH, ROOT, built_cells

GAP = 30.0     # um between the pairs


def main(target: str) -> int:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column_pairs")
    cells = built_cells(layout)
    y = 0.0
    for cell in cells:
        for x in (0.0, PITCH):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        y += cell.dbbox().height() + GAP
    layout.write(str(ROOT / target))
    print(f"pairs: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column_pairs.gds"))
