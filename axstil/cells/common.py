# ----------------------------------------------------------------------
# common.py    Cell builder: sizes, placement, wiring, pins and GDS
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from axstil import cdl, pcells, tech as kit
from axstil import template as tp
from axstil.pcells import shapes

GRID = 0.005


# ----------------------------------------------------------------------
# Stated size ranges
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Range:
    """Sizes a generator draws for one kind of device, in um, one finger."""
    kind: str
    type: str
    width: tuple
    length: tuple


# The narrow end of every width range is the least contacted Activ,
# Cnt.a + 2 Cnt.c, which check() also names when it refuses a size.
NMOS = Range("NMOS", "n", (0.30, 0.74), (0.13, 0.13))
PMOS = Range("PMOS", "p", (0.30, 1.12), (0.13, 0.13))
LOAD = Range("ratioed load", "p", (0.30, 1.12), (0.13, 1.00))


def check(cell, device, allowed, tech):
    """Refuses a device that the generator cannot draw, naming the limit."""
    rule = tech.rule
    where = f"{cell}: {device.name}"
    if device.type != allowed.type:
        raise shapes.LayoutError(f"{where} is {device.model}, but the generator draws an {allowed.kind} here")
    for key, value in (("W", device.w), ("L", device.l)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise shapes.LayoutError(f"{where} {key} = {value:g} um is off the {GRID} um layout grid")
    least = rule("Cnt_a") + 2 * rule("Cnt_c")
    if device.w < least - 1e-9:
        raise shapes.LayoutError(f"{where} W = {device.w:g} um is below {least:.2f} um, "
                                 f"the least contacted Activ (Cnt.a + 2 Cnt.c)")
    if device.l < rule("Gat_a") - 1e-9:
        raise shapes.LayoutError(f"{where} L = {device.l:g} um is below Gat.a ({rule('Gat_a'):g} um)")
    for key, value, (low, high) in (("W", device.w, allowed.width), ("L", device.l, allowed.length)):
        if not low - 1e-9 <= value <= high + 1e-9:
            span = f"{low:g} um" if low == high else f"{low:g} to {high:g} um"
            raise shapes.LayoutError(f"{where} {key} = {value:g} um is outside {span}, "
                                     f"the {key} this generator draws for an {allowed.kind}")


# ----------------------------------------------------------------------
# Placed devices and the channel between them
# ----------------------------------------------------------------------

@dataclass
class Placed:
    """A Mos PCell instance in the frame of its gate."""
    plan: shapes.Mos
    x: float
    y: float

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return shapes.snap(self.y + self.plan.w)

    @property
    def right(self):
        return shapes.snap(self.x + self.plan.length)

    def column(self, index):
        return shapes.snap(self.x + self.plan.columns[index][0])

    def gate(self, index):
        left, right = self.plan.gates[index]
        return shapes.snap(self.x + left), shapes.snap(self.x + right)

    def centre(self, index):
        left, right = self.gate(index)
        return shapes.snap((left + right) / 2)

    @property
    def metal_bottom(self):
        return self.pad(next(i for i, (_, contacted) in enumerate(self.plan.columns) if contacted))[1]

    @property
    def metal_top(self):
        return self.pad(next(i for i, (_, contacted) in enumerate(self.plan.columns) if contacted))[3]

    def pad(self, index):
        """The Metal1 strip over a contacted column, as (x1, y1, x2, y2)."""
        tech = kit.load()
        rule = tech.rule
        rows = self.plan.contact_rows(tech)
        half = rule("Cnt_a") / 2
        centre = self.column(index)
        return (shapes.snap(centre - half), shapes.snap(self.y + rows[0] - rule("M1_c1")),
                shapes.snap(centre + half), shapes.snap(self.y + rows[-1] + rule("Cnt_a") + rule("M1_c1")))


class Channel:
    """Heights between the NMOS and the PMOS of one gate, where its heads and pins go."""

    def __init__(self, tech, nmos, pmos):
        rule = tech.rule
        self.n_active = nmos.top
        self.p_active = pmos.bottom
        self.n_metal = nmos.metal_top
        self.p_metal = pmos.metal_bottom
        self.space = rule("M1_b")
        self.poly_space = rule("Gat_b")
        self.head_poly = rule("Cnt_a") / 2 + rule("Cnt_d")
        self.head_metal = rule("Cnt_a") / 2 + rule("M1_c1")
        # a head keeps its contact Cnt.e and its poly Gat.d from any Activ
        self.head_clear = max(rule("Cnt_e") + rule("Cnt_a") / 2, rule("Gat_d") + self.head_poly)

    @property
    def low(self):
        """Lowest head centre, clear of the NMOS and of its Metal1 pads."""
        return shapes.snap(max(self.n_active + self.head_clear, self.n_metal + self.space + self.head_metal))

    @property
    def high(self):
        """Highest head centre, clear of the PMOS and of its Metal1 pads."""
        return shapes.snap(min(self.p_active - self.head_clear, self.p_metal - self.space - self.head_metal))

    @property
    def bar_low(self):
        return shapes.snap(self.n_metal + self.space)

    @property
    def bar_high(self):
        return shapes.snap(self.p_metal - self.space)

    def middle(self):
        return shapes.snap((self.low + self.high) / 2)

    def fits(self, cell, need, what):
        """Refuses a gate whose channel is shorter than its heads and wiring need."""
        room = self.high - self.low
        if room < need - 1e-9:
            raise shapes.LayoutError(
                f"{cell}: {what} need {need + 2 * self.head_clear:.3f} um between NMOS and PMOS, "
                f"and these sizes leave {self.p_active - self.n_active:.3f} um (Cnt.e, Gat.b, M1.b)")


def sites(right):
    """Whole sites up to a right-hand extent, with the kit's Activ margin."""
    return math.ceil((right + tp.ACTIV_EDGE) / tp.SITE_WIDTH - 1e-6)


# ----------------------------------------------------------------------
# Builder
# ----------------------------------------------------------------------

class Builder:

    def __init__(self, name, schematic, height):
        self.name = name
        self.tech = kit.load()
        self.circuits = cdl.read(schematic)
        if name not in self.circuits:
            raise cdl.CdlError(f"{schematic}: no subcircuit {name}")
        self.schematic = self.circuits[name]
        self.height = height
        self.width = None
        pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.trans = db.DCplxTrans()
        self.canvas = shapes.Canvas(self.layout, self.top, self.tech)
        self.pins = {}
        self.terminals = {}
        self.cuts = []

    def _instance(self, pcell, parameters, x, y):
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, parameters)
        if variant is None:
            raise shapes.LayoutError(f"{self.name}: PCell {pcell} not found")
        self.top.insert(db.DCellInstArray(variant.cell_index(), self.trans * db.DCplxTrans(1.0, 0.0, False, x, y)))
        return variant

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def mos(self, names, allowed, x, contacts="", gap=0.0, y=None):
        """Places the named schematic devices as fingers of one Mos, left to right.

        The NMOS sits on the row's NMOS band and the PMOS on its PMOS band,
        unless y gives the bottom of its Activ; an NMOS above the band needs
        a cut in the well and implant (cut()).
        """
        devices = [self.schematic.device(name) for name in names]
        for device in devices:
            check(self.name, device, allowed, self.tech)
        first = devices[0]
        for device in devices[1:]:
            if (device.w, device.l) != (first.w, first.l):
                raise shapes.LayoutError(f"{self.name}: {device.name} is {device.w:g}/{device.l:g} um and "
                                         f"{first.name} {first.w:g}/{first.l:g} um, but they share one strip")
        plan = shapes.Mos(first.type, first.w, first.l, len(devices), contacts, gap).plan(self.tech)
        if y is None:
            y = tp.NMOS_BOTTOM if first.type == "n" else tp.PMOS_TOP - first.w
        parameters = {"type": first.type, "w": first.w, "l": first.l, "fingers": len(devices),
                      "contacts": contacts, "gap": gap}
        self._instance("Mos", parameters, x, y)
        return Placed(plan, shapes.snap(x), shapes.snap(y))

    def poly(self, x1, y1, x2, y2):
        self.canvas.box("GatPoly", x1, y1, x2, y2)

    def strap(self, lower, upper, index):
        """Joins finger index of two devices stacked in one column by GatPoly."""
        if lower.gate(index) != upper.gate(index):
            raise shapes.LayoutError(f"{self.name}: gates {index} of the NMOS and PMOS do not line up")
        left, right = lower.gate(index)
        self.poly(left, lower.top, right, upper.bottom)

    def head(self, device, index, x, y):
        """A gate contact at (x, y), joined to a finger by GatPoly."""
        left, right = device.gate(index)
        shapes.gate_head(self.canvas, x, y)
        half = self.tech.rule("Cnt_a") / 2 + self.tech.rule("Cnt_d")
        self.poly(min(left, x - half), y - half, max(right, x + half), y + half)
        edge = device.top if y > device.top else device.bottom
        self.poly(left, min(edge, y - half), right, max(edge, y + half))

    def contact(self, x, y):
        """A gate contact with no finger of its own, for GatPoly wiring."""
        shapes.gate_head(self.canvas, x, y)

    def metal(self, x1, y1, x2, y2):
        self.canvas.box("Metal1", x1, y1, x2, y2)

    def cut(self, layer, x1, y1, x2, y2):
        """Removes the row's NWell or pSD band from a box, for an NMOS in the PMOS half."""
        if layer not in ("NWell", "pSD"):
            raise shapes.LayoutError(f"{self.name}: the row's {layer} cannot be cut")
        self.cuts.append((layer, db.DBox(x1, y1, x2, y2).transformed(self.canvas.trans)))

    def supply(self, device, index):
        """Joins a contacted column to the rail on its own side of the row."""
        x1, y1, x2, y2 = device.pad(index)
        if device.plan.type == "n":
            self.metal(x1, 0.0, x2, y2)
        else:
            self.metal(x1, y1, x2, tp.ROW_HEIGHT)

    def subcircuit(self, instance):
        for name, subckt, nets in self.schematic.instances:
            if name == instance:
                if subckt not in self.circuits:
                    raise cdl.CdlError(f"{self.name}: {instance} calls {subckt}, which is not in the schematic "
                                       f"or the files it includes")
                return self.circuits[subckt], nets
        raise cdl.CdlError(f"{self.name}: no instance {instance} in the schematic")

    def part(self, instance, x, row):
        """A gate of this cell drawn in its own frame: row 1 is mirrored about the middle rail."""
        return Part(self, instance, x, row)

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def pin(self, name, *boxes):
        if name not in self.schematic.ports:
            raise shapes.LayoutError(f"{self.name}: {name} is not a port of the schematic")
        for box in boxes:
            self.canvas.box("Metal1", *box)
            self.canvas.box("Metal1.pin", *box)
        x1, y1, x2, y2 = boxes[0]
        self.canvas.text("Metal1.text", name, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.setdefault(name, []).extend(boxes)

    def expose(self, net):
        """Marks the Metal1 of a net routed between parts as this cell's pin."""
        groups = self.terminals.get(net)
        if not groups:
            raise shapes.LayoutError(f"{self.name}: port {net} reaches no part")
        for group in groups:
            for box in group:
                self.canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
            self.canvas.text("Metal1.text", net, group[0].center().x, group[0].center().y)
        self.pins.setdefault(net, []).extend(box for group in groups for box in group)

    def close(self, count, gaps=()):
        """The row, its rails as pins and the boundary, once the width is known."""
        self.width = shapes.snap(count * tp.SITE_WIDTH)
        parameters = {"height": self.height, "width": self.width}
        if gaps:
            shapes.pieces(self.tech, self.width, gaps)
            parameters["gaps"] = " ".join(f"{left:g}:{right:g}" for left, right in gaps)
        if self.cuts:
            parameters["cuts"] = " ".join(f"{layer}:{box.left:g}:{box.bottom:g}:{box.right:g}:{box.top:g}"
                                          for layer, box in self.cuts)
        self._instance("Row", parameters, 0.0, 0.0)
        half = tp.RAIL_WIDTH / 2
        for index, name in enumerate(["VSS", "VDD", "VSS"][: self.height + 1]):
            y = index * tp.ROW_HEIGHT
            self.pin(name, (0.0, y - half, self.width, y + half))
        return self

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def finish(self):
        """Turns the PCell variants into plain subcells named after this cell."""
        if self.width is None:
            raise shapes.LayoutError(f"{self.name}: the row was never closed")
        missing = [port for port in self.schematic.ports if port not in self.pins]
        if missing:
            raise shapes.LayoutError(f"{self.name}: ports {' '.join(missing)} have no pin")
        statics = {}
        for instance in list(self.top.each_inst()):
            index = instance.cell_index
            if self.layout.cell(index).is_proxy():
                if index not in statics:
                    statics[index] = self.layout.convert_cell_to_static(index)
                instance.cell_index = statics[index]
        self.layout.cleanup()
        counts = {}
        for child in sorted(self.layout.each_cell(), key=lambda cell: cell.cell_index()):
            if child.cell_index() == self.top.cell_index():
                continue
            base = child.name.split("$")[0]
            counts[base] = counts.get(base, 0) + 1
            child.name = f"{self.name}_{base}_{counts[base]}"
        return self.layout

    def write(self, path):
        layout = self.finish()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        return path


class Part(Builder):
    """One gate inside a larger cell: shares its layout and maps its pins to the cell's nets."""

    def __init__(self, parent, instance, x, row):
        self.parent = parent
        self.name = f"{parent.name}/{instance}"
        self.tech = parent.tech
        self.schematic, nets = parent.subcircuit(instance)
        if len(nets) != len(self.schematic.ports):
            raise cdl.CdlError(f"{parent.name}: {instance} has {len(nets)} nets and {self.schematic.name} "
                               f"{len(self.schematic.ports)} ports")
        self.nets = dict(zip(self.schematic.ports, nets))
        for port, net in (("VDD", "VDD"), ("VSS", "VSS")):
            if self.nets.get(port) != net:
                raise cdl.CdlError(f"{parent.name}: {instance} ties its {port} to {self.nets.get(port)}")
        self.height = 1
        self.layout = parent.layout
        self.top = parent.top
        mirror = row == 1
        frame = db.DCplxTrans(1.0, 0.0, mirror, x, 2 * tp.ROW_HEIGHT if mirror else 0.0)
        self.trans = parent.trans * frame
        self.canvas = parent.canvas.framed(frame)
        self.pins = {}
        self.cuts = parent.cuts

    def pin(self, name, *boxes):
        if name not in self.nets:
            raise shapes.LayoutError(f"{self.name}: pin {name} is not a port of {self.schematic.name}")
        for box in boxes:
            self.canvas.box("Metal1", *box)
        placed = [db.DBox(*box).transformed(self.canvas.trans) for box in boxes]
        self.parent.terminals.setdefault(self.nets[name], []).append(placed)
        self.pins.setdefault(name, []).extend(boxes)
