import sys

import klayout.db as db

from layout.core import LAYERS, METALS, OUTPUT, PITCH, ROOT, built_cells

GAP = 30.0     # um between the pairs of leaf cells
PIN, LABEL = 2, 25

# COLUMN ARRANGEMENTS
# Each places two columns: as drawn side by side, mirrored left edge against left edge, and
# mirrored right edge against right edge. The second column of each sits in the first one's
# rails, so a net that the first column labels also names the second's when they join.
ARRANGEMENTS = {
    "melca_pair": [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 0, False, PITCH, 0)],
    "melca_pair_left": [db.DCplxTrans(1, 0, False, PITCH, 0), db.DCplxTrans(1, 180, True, PITCH, 0)],
    "melca_pair_right": [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 180, True, 2 * PITCH, 0)],
}
SHARED = ("VDDA", "VDDL", "VSS", "VREF")
OWN = ("DET", "IBIAS", "RST", "SMP", "OUT", *(f"TRIM{bit}" for bit in range(6)))


def column_without_labels(layout: db.Layout) -> tuple:
    """The drawn column as a cell of layout with its labels taken off, and its label texts."""
    source = db.Layout()
    source.read(str(OUTPUT / "melca_channel.gds"))
    column = layout.create_cell("melca_channel")
    column.copy_tree(source.cell("melca_channel"))
    texts = []
    for metal in METALS:
        number, _ = LAYERS[metal]
        for datatype in (PIN, LABEL):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            texts += [(shape.dtext, metal) for shape in column.shapes(index).each() if shape.is_text()]
            column.shapes(index).clear()
    return column, texts


def arrangement(layout: db.Layout, name: str, column: db.Cell, texts: list) -> db.Cell:
    """Two columns. The shared rails are labelled on the first only, so they must join the
    second's for LVS to match, and each column's own pins carry its letter."""
    top = layout.create_cell(name)
    for side, trans in zip("AB", ARRANGEMENTS[name]):
        top.insert(db.DCellInstArray(column.cell_index(), trans))
        for text, metal in texts:
            if text.string in SHARED and side == "B":
                continue
            placed = text.transformed(trans)
            if text.string in OWN:
                placed.string = f"{text.string}_{side}"
            number, _ = LAYERS[metal]
            top.shapes(layout.layer(number, LABEL)).insert(placed)
    return top


def main(target: str) -> int:
    layout = db.Layout()
    layout.dbu = 0.001
    column, texts = column_without_labels(layout)
    for name in ARRANGEMENTS:
        cell = arrangement(layout, name, column, texts)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(OUTPUT / f"{name}.gds"), options)
        print(f"pairs: build/gds/{name}.gds")

    # Every leaf cell twice at the pitch, and the three column arrangements, for one DRC run.
    top = layout.create_cell("column_pairs")
    y = 0.0
    for cell in built_cells(layout):
        for x in (0.0, PITCH):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        y += cell.dbbox().height() + GAP
    x = 0.0
    for name in ARRANGEMENTS:
        pair = layout.cell(name)
        top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans(x - pair.dbbox().left, y)))
        x += pair.dbbox().width() + GAP
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(ROOT / target), options)
    print(f"pairs: {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column_pairs.gds"))
