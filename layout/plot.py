import sys

import klayout.db as db
import klayout.lay as lay

from layout.core import KIT_PYTHON, OUTPUT, ROOT, new_layout
from layout.melca_channel import Column

PROPERTIES = KIT_PYTHON.parent / "tech/sg13g2.lyp"
SCALE_UM = 100.0
NAMES = {"XBIAS": "bias", "XDAC": "trim_dac", "XCGM": "cgm_bias", "XBUF": "col_buffer",
         "XSH": "sample_hold", "XSMP": "SMP driver", "XOTA": "ctia_ota", "XNET": "ctia_network",
         "XRST": "RST driver"}


def main(target: str) -> int:
    """The drawn column lying on its side, bottom edge on the left, each cell named."""
    layout = db.Layout()
    layout.read(str(OUTPUT / "melca_channel.gds"))
    column = layout.cell("melca_channel")
    top = layout.create_cell("melca_channel_plot")
    turn = db.DCplxTrans(1, 270, False, 0, 0)
    top.insert(db.DCellInstArray(column.cell_index(), turn))

    # Texts and the kit's device markers would cover the drawing at this size.
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.active_cellview().cell = top
    view.max_hier()

    # CELL NAMES AT THEIR PLACES IN THE STACK
    box = top.dbbox()
    plan = Column(new_layout())
    for index, (instance, (master, trans)) in enumerate(plan.placed.items()):
        placed = master.dbbox().transformed(trans).transformed(turn)
        note = lay.Annotation()
        note.p1 = db.DPoint(placed.center().x, box.top + 2)
        note.p2 = db.DPoint(placed.center().x, box.top + (12 if index % 2 else 24))
        note.fmt = NAMES[instance]
        note.style = lay.Annotation.StyleLine
        view.insert_annotation(note)

    # SCALE BAR
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, box.bottom - 8)
    bar.p2 = db.DPoint(box.left + SCALE_UM, box.bottom - 8)
    bar.fmt = f"{SCALE_UM:g} um"
    bar.style = lay.Annotation.StyleRuler
    view.insert_annotation(bar)

    view.zoom_box(db.DBox(box.left - 10, box.bottom - 20, box.right + 10, box.top + 30))
    view.save_image(str(ROOT / target), 1800, 300)
    print(f"plot: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "doc/column_layout.png"))
