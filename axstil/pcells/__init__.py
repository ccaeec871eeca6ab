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

    def display_text_impl(self):
        return f"Mos {self.type} {self.w}/{self.l} x{self.fingers}"

    def produce_impl(self):
        shapes.Mos(self.type, self.w, self.l, self.fingers, self.contacts, self.gap).draw(self.canvas())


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


class RowCell(_Base):

    def __init__(self):
        super().__init__()
        self.param("height", self.TypeInt, "Height (rows)", default=1, choices=[["1", 1], ["2", 2]])
        self.param("width", self.TypeDouble, "Width (um)", default=0.96)
        self.param("gaps", self.TypeString, "Gaps in the n+ tap (um, left:right ...)", default="")
        self.param("cuts", self.TypeString, "Cuts in NWell or pSD (layer:x1:y1:x2:y2 ...)", default="")

    def display_text_impl(self):
        return f"Row x{self.height} {self.width}"

    def produce_impl(self):
        gaps = []
        for item in self.gaps.split():
            left, _, right = item.partition(":")
            try:
                gaps.append((float(left), float(right)))
            except ValueError:
                raise shapes.LayoutError(f"Row gap '{item}' is not left:right in um") from None
        cuts = []
        for item in self.cuts.split():
            layer, *values = item.split(":")
            try:
                cuts.append((layer, *(float(value) for value in values)))
            except ValueError:
                raise shapes.LayoutError(f"Row cut '{item}' is not layer:x1:y1:x2:y2 in um") from None
            if len(values) != 4:
                raise shapes.LayoutError(f"Row cut '{item}' is not layer:x1:y1:x2:y2 in um")
        shapes.row(self.canvas(), self.height, self.width, gaps, cuts)


class AxstilLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "Axstil standard-cell PCells for SG13G2"
        layout = self.layout()
        layout.dbu = 0.001
        layout.register_pcell("Mos", MosCell())
        layout.register_pcell("Tap", TapCell())
        layout.register_pcell("Row", RowCell())
        self.register(LIBRARY)


_library = None


def register():
    """Registers the AXSTIL library once per process."""
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY) or AxstilLibrary()
    return _library
