import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# The kit's PCells import pya, which the klayout module provides as db.
sys.modules.setdefault("pya", db)
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds"
PITCH = 40.0          # column pitch, um
DBU = 0.001

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Canvas:
    """One cell of the core: kit PCells placed by hand, wires and labels drawn as boxes."""

    def __init__(self, layout: db.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name: str, datatype: int = None) -> int:
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    # DEVICES
    def device(self, pcell: str, params: dict, x: float, y: float, rotation: int = 0,
               mirror: bool = False) -> db.Instance:
        """Place a kit PCell with its origin at (x, y) um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    # WIRES
    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float, datatype: int = None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer, datatype)).insert(box)
        return box

    def via(self, bottom: str, top: str, x: float, y: float, columns: int = 1, rows: int = 1):
        """Kit via stack centred at (x, y) from metal bottom to metal top."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.device("via_stack", params, x, y)

    # PORTS
    def port(self, name: str, layer: str, x1: float, y1: float, x2: float, y2: float):
        """Pin box and text of a port, both on metal, in this cell."""
        self.box(layer, x1, y1, x2, y2, datatype=2)
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layer(layer, 25)).insert(text)

    def bbox(self) -> db.DBox:
        return self.cell.dbbox()


# PCELL SHAPES AND SMALL PIECES

def shapes(canvas: Canvas, instance: db.Instance, layer: str) -> list:
    """Boxes of one layer of a placed PCell, in the cell's coordinates."""
    found = []
    iterator = instance.cell.begin_shapes_rec(canvas.layer(layer))
    while not iterator.at_end():
        box = iterator.shape().dbox.transformed(iterator.dtrans())
        found.append(box.transformed(instance.dcplx_trans))
        iterator.next()
    return found


class Mos:
    """An upright hv MOS PCell, its Metal1 strips (sources even, drains odd) and gate fingers."""

    def __init__(self, canvas: Canvas, kind: str, w: float, l: float, ng: int, x: float, y: float):
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        self.instance = canvas.device(kind, params, x, y)
        metal = shapes(canvas, self.instance, "Metal1")
        self.strips = sorted((box for box in metal if box.height() > 1), key=lambda box: box.left)
        self.gates = sorted(shapes(canvas, self.instance, "GatPoly"), key=lambda box: box.left)
        active = shapes(canvas, self.instance, "Activ")
        self.active = active[0]
        for box in active[1:]:
            self.active += box
        self.bottom = self.active.bottom
        self.top = self.active.top

    def x(self, index: int) -> float:
        return self.strips[index].center().x

    def sources(self) -> list:
        return [self.x(i) for i in range(0, len(self.strips), 2)]

    def drains(self) -> list:
        return [self.x(i) for i in range(1, len(self.strips), 2)]


def strap(c: Canvas, mos: Mos, side: str, left=None, right=None, gates=None):
    """Contacted poly bar across the gate ends on one side, with Metal1 over it."""
    gates = gates if gates is not None else mos.gates
    bottom = mos.top + 0.18 if side == "top" else mos.bottom - 0.52
    c.box("GatPoly", gates[0].left, bottom, gates[-1].right, bottom + 0.34)
    for gate in gates:
        count = max(1, int((gate.width() + 0.04) / 0.36))
        start = gate.center().x - (count - 1) * 0.18
        for i in range(count):
            x = start + i * 0.36
            c.box("Cont", x - 0.08, bottom + 0.09, x + 0.08, bottom + 0.25)
    left = gates[0].left if left is None else left
    right = gates[-1].right if right is None else right
    return c.box("Metal1", left, bottom + 0.04, right, bottom + 0.30)


def ptap(c: Canvas, x1: float, y1: float, x2: float, y2: float):
    """Substrate tie with Metal1 over its whole area."""
    c.device("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    return c.box("Metal1", x1, y1, x2, y2)


def drop(c: Canvas, bottom: str, top: str, x: float, y: float):
    """Single via stack, with pads on the metals between so each meets its minimum area."""
    c.via(bottom, top, x, y)
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        c.box(name, x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def new_layout() -> db.Layout:
    # The PDK's PCell library writes and removes files of fixed names in the temporary folder
    # while it loads, so two drawings that start together clash. Each takes a folder of its own.
    folder = tempfile.mkdtemp(prefix="melca-pcells-")
    atexit.register(shutil.rmtree, folder, True)
    tempfile.tempdir = folder
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write(layout: db.Layout, cell: db.Cell, folder: Path = OUTPUT) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


# CELLS
# Each cell has a module of its own beside this script with draw(layout) -> cell. The kit's
# PCells are drawn one cell at a time, in one process.
CELLS = ["ctia_ota", "ctia_network", "sample_hold", "col_buffer", "trim_dac", "bias", "cgm_bias",
         "phase_driver"]


def built_cells(layout: db.Layout) -> list:
    """Copies of the four built cells in layout, in CELLS order; a missing GDS stops the script."""
    cells = []
    for name in CELLS:
        path = OUTPUT / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"layout: no {path.relative_to(ROOT)}; run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        cells.append(cell)
    return cells


def main(names) -> int:
    import importlib
    for name in names or CELLS:
        if name not in CELLS:
            print(f"layout: no cell {name}; cells are {', '.join(CELLS)}", file=sys.stderr)
            return 2
        module = importlib.import_module(f"layout.{name}")
        layout = new_layout()
        cell = module.draw(layout)
        if cell.name != name:
            raise RuntimeError(f"layout.{name} drew a cell named {cell.name}")
        print(f"layout: {write(layout, cell).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
