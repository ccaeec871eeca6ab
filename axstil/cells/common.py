# ----------------------------------------------------------------------
# common.py    Cell builder: placement, wiring, pins and GDS
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from axstil import cdl, pcells, tech as kit
from axstil import template as tp
from axstil.pcells import shapes


@dataclass
class Placed:
    """A Mos PCell instance in cell coordinates."""
    plan: shapes.Mos
    x: float
    y: float

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return shapes.snap(self.y + self.plan.w)

    def column(self, index):
        return shapes.snap(self.x + self.plan.columns[index][0])

    def gate(self, index):
        left, right = self.plan.gates[index]
        return shapes.snap(self.x + left), shapes.snap(self.x + right)

    def pad(self, index):
        """The Metal1 strip over a contacted column, as (x1, y1, x2, y2)."""
        rule = kit.load().rule
        rows = self.plan.contact_rows(kit.load())
        half = rule("Cnt_a") / 2
        centre = self.column(index)
        return (centre - half, self.y + rows[0] - rule("M1_c1"),
                centre + half, self.y + rows[-1] + rule("Cnt_a") + rule("M1_c1"))


class Builder:

    def __init__(self, name, schematic, height, sites):
        self.name = name
        self.tech = kit.load()
        self.circuits = cdl.read(schematic)
        if name not in self.circuits:
            raise cdl.CdlError(f"{schematic}: no subcircuit {name}")
        self.schematic = self.circuits[name]
        self.height = height
        self.width = shapes.snap(sites * tp.SITE_WIDTH)
        pcells.register()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.trans = db.DCplxTrans()
        self.canvas = shapes.Canvas(self.layout, self.top, self.tech)
        self.pins = {}
        self.terminals = {}
        self._instance("Row", {"height": height, "width": self.width}, 0.0, 0.0)

    def _instance(self, pcell, parameters, x, y, mirror=False):
        variant = self.layout.create_cell(pcell, pcells.LIBRARY, parameters)
        if variant is None:
            raise shapes.LayoutError(f"{self.name}: PCell {pcell} not found")
        trans = self.trans * db.DCplxTrans(1.0, 0.0, mirror, x, y)
        self.top.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def mos(self, names, x, contacts="", gap=0.0):
        """Places the named schematic devices as fingers of one Mos, left to right.

        The NMOS sits on the row's NMOS band and the PMOS on its PMOS band.
        """
        devices = [self.schematic.device(name) for name in names]
        first = devices[0]
        for device in devices[1:]:
            if (device.type, device.w, device.l) != (first.type, first.w, first.l):
                raise shapes.LayoutError(
                    f"{self.name}: {device.name} differs in type or size from {first.name}")
        plan = shapes.Mos(first.type, first.w, first.l, len(devices), contacts, gap).plan(self.tech)
        if first.type == "n":
            y = tp.NMOS_BOTTOM
        else:
            y = tp.PMOS_TOP - first.w
        parameters = {"type": first.type, "w": first.w, "l": first.l, "fingers": len(devices),
                      "contacts": contacts, "gap": gap}
        self._instance("Mos", parameters, x, y)
        return Placed(plan, x, shapes.snap(y))

    def poly(self, x1, y1, x2, y2):
        self.canvas.box("GatPoly", x1, y1, x2, y2)

    def strap(self, lower, upper, index):
        """Joins finger index of two devices stacked in one column by GatPoly."""
        left, right = lower.gate(index)
        other = upper.gate(index)
        if (left, right) != other:
            raise shapes.LayoutError(f"{self.name}: gates {index} do not line up")
        self.poly(left, lower.top, right, upper.bottom)

    def head(self, device, index, x, y):
        """A gate contact at (x, y), joined to a finger by GatPoly."""
        left, right = device.gate(index)
        shapes.gate_head(self.canvas, x, y)
        half = self.tech.rule("Cnt_a") / 2 + self.tech.rule("Cnt_d")
        self.poly(min(left, x - half), y - half, max(right, x + half), y + half)
        edge = device.top if y > device.top else device.bottom
        self.poly(left, min(edge, y), right, max(edge, y))

    def contact(self, x, y):
        """A gate contact with no finger of its own, for GatPoly wiring."""
        shapes.gate_head(self.canvas, x, y)

    def metal(self, x1, y1, x2, y2):
        self.canvas.box("Metal1", x1, y1, x2, y2)

    def via(self, x, y):
        self._instance("Via", {"rows": 1, "columns": 1}, x, y)

    def subcircuit(self, instance):
        for name, subckt, _ in self.schematic.instances:
            if name == instance:
                if subckt not in self.circuits:
                    raise cdl.CdlError(f"{self.name}: {instance} calls {subckt}, which is not in the schematic")
                return self.circuits[subckt]
        raise cdl.CdlError(f"{self.name}: no instance {instance} in the schematic")

    def part(self, instance, x, row, nets):
        """A gate of this cell drawn in its own frame: row 1 is mirrored about the top rail."""
        return Part(self, instance, x, row, nets)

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
        for group in groups:
            self.canvas.text("Metal1.text", net, group[0].center().x, group[0].center().y)
        self.pins.setdefault(net, []).extend(box for group in groups for box in group)

    def rails(self):
        half = tp.RAIL_WIDTH / 2
        names = ["VSS", "VDD", "VSS"][: self.height + 1]
        for index, name in enumerate(names):
            y = index * tp.ROW_HEIGHT
            self.pin(name, (0.0, y - half, self.width, y + half))

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def finish(self):
        """Turns the PCell variants into plain subcells named after this cell."""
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
    """One gate inside a larger cell: shares its layout, maps pins to the cell's nets."""

    def __init__(self, parent, instance, x, row, nets):
        self.parent = parent
        self.name = f"{parent.name}/{instance}"
        self.tech = parent.tech
        self.schematic = parent.subcircuit(instance)
        self.height = 1
        self.layout = parent.layout
        self.top = parent.top
        mirror = row == 1
        frame = db.DCplxTrans(1.0, 0.0, mirror, x, 2 * tp.ROW_HEIGHT if mirror else 0.0)
        self.trans = parent.trans * frame
        self.canvas = parent.canvas.framed(frame)
        self.nets = nets
        self.pins = {}

    def pin(self, name, *boxes):
        if name not in self.nets:
            raise shapes.LayoutError(f"{self.name}: pin {name} has no net")
        for box in boxes:
            self.canvas.box("Metal1", *box)
        placed = [db.DBox(*box).transformed(self.canvas.trans) for box in boxes]
        self.parent.terminals.setdefault(self.nets[name], []).append(placed)
        self.pins.setdefault(name, []).extend(boxes)

    def rails(self):
        pass
