import sys

import klayout.db as db
import klayout.lay as lay

from layout.core import KIT_PYTHON, ROOT, built_cells

PROPERTIES = KIT_PYTHON.parent / "tech/sg13g2.lyp"
GAP = 8.0      # um between the cells in the picture


def main(target: str) -> int:
    layout = db.Layout()
    top = layout.create_cell("melca_core_cells")
    cells = built_cells(layout)
    x = 0.0
    for cell in cells:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        x += cell.dbbox().width() + GAP

    # Texts and the kit's device markers would cover the drawing at this size.
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / target), 960, 600)
    print(f"plot: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png"))
