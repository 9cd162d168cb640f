# Drawing primitives for the Rajir layout scripts

import os

import pya

# Layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "SalBlock": (28, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Pin and text datatypes of each routing layer
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


class Drawing:
    """One cell of a new layout, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("the SG13_dev library is missing: set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def pcell(self, name, **parameters):
        # Build each variant once; IHP's PCells are slow and not thread safe
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            library_layout = self.library.layout()
            index = self.layout.add_pcell_variant(self.library, library_layout.pcell_id(name), parameters)
            self.variants[key] = self.layout.cell(index)
        return self.variants[key]

    def place(self, cell, x, y, rotation=0, mirror=False, parent=None):
        parent = parent or self.top
        transform = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        return parent.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, layer, name, x1, y1, x2, y2):
        # Drawing, pin box and label of a port, all on one routing layer
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, PIN_DATATYPE)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.top.shapes(self.layer(layer, TEXT_DATATYPE)).insert(
            pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def vline(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width=0.2):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def via1(self, x, y, metal1_half=0.16):
        # Via1 with a Metal2 landing and a Metal1 landing grown for M1.d
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.145, y - metal1_half, x + 0.145, y + metal1_half)
        self.box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def contact_head(self, x, y):
        # One poly contact under a Metal1 pad large enough for M1.d
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        # Kit via stack centred on (x, y)
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)
        box = cell.dbbox()
        return self.place(cell, x - box.center().x, y - box.center().y)

    def read(self, path):
        # Cell of another drawn layout, by the file's top cell
        source = pya.Layout()
        source.read(path)
        top = source.top_cell()
        cell = self.layout.create_cell(top.name)
        cell.copy_tree(top)
        return cell

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.2f} x {box.height():.2f} um, written to {path}")


def output_path(name):
    # Path from the Makefile, else the build folder
    return os.environ.get("OUT") or f"build/gds/{name}.gds"
