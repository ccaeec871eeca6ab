# ----------------------------------------------------------------------
# __init__.py    AXSTIL PCell library for KLayout
# ----------------------------------------------------------------------

import klayout.db as db

from axstil import tech as kit
from axstil.pcells import shapes

LIBRARY = "AXSTIL"


class _Base(db.PCellDeclarationHelper):

    def canvas(self):
        return shapes.Canvas(self.layout, self.cell, kit.load())


class MosCell(_Base):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type (n or p)", default="n", choices=[["n", "n"], ["p", "p"]])
        self.param("w", self.TypeDouble, "Width (um)", default=0.30)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("contacts", self.TypeString, "Contacted columns (0/1 each)", default="")
        self.param("gap", self.TypeDouble, "Uncontacted gap (um, 0 for pitch)", default=0.0)
        self.param("gate_contact", self.TypeString, "Gate contact side", default="none",
                   choices=[["none", "none"], ["top", "top"], ["bottom", "bottom"]])

    def display_text_impl(self):
        return f"Mos {self.type} {self.w}/{self.l} x{self.fingers}"

    def produce_impl(self):
        shapes.Mos(self.type, self.w, self.l, self.fingers, self.contacts,
                   self.gap, self.gate_contact).draw(self.canvas())


class TapCell(_Base):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type (p under VSS, n under VDD)", default="p",
                   choices=[["p", "p"], ["n", "n"]])
        self.param("width", self.TypeDouble, "Width (um)", default=0.48)

    def display_text_impl(self):
        return f"Tap {self.type} {self.width}"

    def produce_impl(self):
        shapes.tap(self.canvas(), self.type, self.width)


class ViaCell(_Base):

    def __init__(self):
        super().__init__()
        self.param("layers", self.TypeString, "Layers", default="Metal1-Metal2",
                   choices=[["Metal1-Metal2", "Metal1-Metal2"]])
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=1)

    def display_text_impl(self):
        return f"Via1 {self.rows}x{self.columns}"

    def produce_impl(self):
        shapes.via1(self.canvas(), 0.0, 0.0, self.rows, self.columns)


class RowCell(_Base):

    def __init__(self):
        super().__init__()
        self.param("height", self.TypeInt, "Height (rows)", default=1, choices=[["1", 1], ["2", 2]])
        self.param("width", self.TypeDouble, "Width (um)", default=0.96)

    def display_text_impl(self):
        return f"Row x{self.height} {self.width}"

    def produce_impl(self):
        shapes.row(self.canvas(), self.height, self.width)


class AxstilLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "Axstil standard-cell PCells for SG13G2"
        layout = self.layout()
        layout.dbu = 0.001
        layout.register_pcell("Mos", MosCell())
        layout.register_pcell("Tap", TapCell())
        layout.register_pcell("Via", ViaCell())
        layout.register_pcell("Row", RowCell())
        self.register(LIBRARY)


_library = None


def register():
    """Registers the AXSTIL library once per process."""
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY) or AxstilLibrary()
    return _library
