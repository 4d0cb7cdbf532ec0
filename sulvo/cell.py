# ==========================================================================
# cell.py  cells with shapes, pins, subcells and netlists
# ==========================================================================

from dataclasses import dataclass, field

import klayout.db as db

METALS = ("li", "met1", "met2", "met3")
# metal pairs joined by each cut layer
VIAS = {"via1": ("met1", "met2"), "via2": ("met2", "met3")}


# port roles and the LEF DIRECTION and USE that each one writes
ROLES = {
    "supply": ("INOUT",  "POWER"),
    "ground": ("INOUT",  "GROUND"),
    "input":  ("INPUT",  "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout":  ("INOUT",  "SIGNAL"),
    "bias":   ("INOUT",  "ANALOG"),
}


class GridError(ValueError):
    pass


class PortError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: "Cell"
    trans: db.Trans
    nets: dict


@dataclass
class Primitive:
    model: str
    terminals: tuple
    params: dict = field(default_factory=dict)
    fingers: int = 1
    finger_params: tuple = ()


class Cell:
    def __init__(self, kit, name, ports=()):
        self.kit = kit
        self.name = name
        self.ports = []
        self.roles = {}
        for item in ports.items() if isinstance(ports, dict) else ports:
            if not isinstance(item, tuple) or len(item) != 2:
                raise PortError(f"{name}: port {item!r} has no role; give (name, role)")
            self.add_port(*item)
        self.shapes = {}
        self.pins = []
        self.labels = []
        self.instances = []
        self.primitive = None
        self.anchors = {}

    # ----------------------------------------------------------------------
    # ports
    # ----------------------------------------------------------------------
    def add_port(self, name, role):
        if role not in ROLES:
            raise PortError(f"{self.name}: port {name} has the role {role!r}; allowed: {', '.join(ROLES)}")
        if name in self.roles:
            raise PortError(f"{self.name}: port {name} is added twice")
        self.ports.append(name)
        self.roles[name] = role

    def port_roles(self):
        return [(port, self.roles[port]) for port in self.ports]

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------
    def rect(self, layer, left, bottom, right, top):
        self.kit.layer(layer)
        for value in (left, bottom, right, top):
            if value % self.kit.grid:
                raise GridError(f"{self.name}: {layer} edge {value} nm is off the {self.kit.grid} nm grid")
        if right <= left or top <= bottom:
            raise GridError(f"{self.name}: empty {layer} box {left} {bottom} {right} {top}")
        box = db.Box(left, bottom, right, top)
        self.shapes.setdefault(layer, db.Region()).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def via(self, cut, x, y, horizontal=True):
        """One cut centred on (x, y) with a landing pad on each metal.

        The wider enclosure of each pad runs along x, or along y when
        horizontal is False. Returns the pads, lower metal first.
        """
        rule = self.kit.rule
        half = rule(f"{cut}_size") // 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        pads = []
        for metal in VIAS[cut]:
            side = half + rule(f"{metal}_enclose_{cut}")
            end = half + rule(f"{metal}_enclose_{cut}_end") if f"{metal}_enclose_{cut}_end" in self.kit.rules else side
            area = self.kit.rules.get(f"{metal}_area", 0)
            while 4 * side * end < area:
                side += self.kit.grid
                end = max(end, side)
            along, across = (end, side) if horizontal else (side, end)
            pads.append(self.rect(metal, x - along, y - across, x + along, y + across))
        return pads

    def label(self, net, layer, box):
        self.labels.append((net, layer, db.Box(box)))

    def pin(self, net, layer, box):
        if net not in self.ports:
            raise ValueError(f"{self.name}: pin {net} is not a port")
        self.pins.append((net, layer, db.Box(box)))

    def place(self, cell, name, nets, trans=None):
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise ValueError(f"{self.name}: instance {name} leaves {', '.join(missing)} unconnected")
        trans = trans or db.Trans()
        for value in (trans.disp.x, trans.disp.y):
            if value % self.kit.grid:
                raise GridError(f"{self.name}: instance {name} offset {value} nm is off the grid")
        instance = Instance(name, cell, trans, dict(nets))
        self.instances.append(instance)
        return instance

    def anchor(self, instance, key):
        return instance.cell.anchors[key].transformed(instance.trans)

    # ----------------------------------------------------------------------
    # geometry queries
    # ----------------------------------------------------------------------
    def region(self, layer):
        region = db.Region()
        if layer in self.shapes:
            region += self.shapes[layer]
        for instance in self.instances:
            region += instance.cell.region(layer).transformed(instance.trans)
        return region.merged()

    def bbox(self):
        box = db.Box()
        for region in self.shapes.values():
            box += region.bbox()
        for instance in self.instances:
            box += instance.cell.bbox().transformed(instance.trans)
        return box

    def cells(self):
        order = []
        for instance in self.instances:
            for cell in instance.cell.cells():
                if cell not in order:
                    order.append(cell)
        order.append(self)
        # equal cells built twice share their name, and the first one stands
        seen, unique = {}, []
        for cell in order:
            other = seen.setdefault(cell.name, cell)
            if other is cell:
                unique.append(cell)
            elif other.signature() != cell.signature():
                raise ValueError(f"two different cells are named {cell.name}")
        return unique

    def signature(self):
        shapes = tuple(sorted((layer, str(region.merged())) for layer, region in self.shapes.items()))
        texts = tuple((net, layer, str(box)) for net, layer, box in self.labels + self.pins)
        children = tuple((item.name, item.cell.name, str(item.trans), tuple(sorted(item.nets.items())))
                         for item in self.instances)
        return (tuple(self.port_roles()), shapes, texts, children, self.primitive)

    # ----------------------------------------------------------------------
    # GDS
    # ----------------------------------------------------------------------
    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        indices = {key: layout.layer(*self.kit.layer(key)) for key in self.kit.layers}
        made = {}
        for cell in self.cells():
            target = layout.create_cell(cell.name)
            made[cell.name] = target
            for layer, region in cell.shapes.items():
                target.shapes(indices[layer]).insert(region.merged())
            for net, layer, box in cell.labels:
                target.shapes(indices[f"{layer}_label"]).insert(db.Text(net, *cell.on_grid(box.center())))
            for net, layer, box in cell.pins:
                target.shapes(indices[f"{layer}_pin"]).insert(box)
                target.shapes(indices[f"{layer}_pin"]).insert(db.Text(net, *cell.on_grid(box.center())))
            for instance in cell.instances:
                target.insert(db.CellInstArray(made[instance.cell.name].cell_index(), instance.trans))
        return layout

    def on_grid(self, point):
        grid = self.kit.grid
        return point.x // grid * grid, point.y // grid * grid

    def write_gds(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = self.name
        self.layout().write(str(path), options)

    # ----------------------------------------------------------------------
    # SPICE
    # ----------------------------------------------------------------------
    def spice(self, title=None):
        lines = [f"* {title or self.name}", f"* written by sulvo for kit {self.kit.name}", ""]
        for cell in self.cells():
            if cell.primitive is None:
                lines += cell.subcircuit()
        return "\n".join(lines) + "\n.end\n"

    def subcircuit(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for instance in self.instances:
            child = instance.cell
            if child.primitive is None:
                nets = " ".join(instance.nets[port] for port in child.ports)
                lines.append(f"x{instance.name} {nets} {child.name}")
                continue
            device = child.primitive
            nets = " ".join(instance.nets[terminal] for terminal in device.terminals)
            for finger in range(device.fingers):
                suffix = f"_{finger}" if device.fingers > 1 else ""
                own = device.finger_params[finger] if device.finger_params else {}
                params = " ".join(f"{key}={value}" for key, value in {**device.params, **own}.items())
                lines.append(f"x{instance.name}{suffix} {nets} {device.model} {params}")
        lines += [f".ends {self.name}", ""]
        return lines

    # ----------------------------------------------------------------------
    # LEF
    # ----------------------------------------------------------------------
    def lef(self):
        box = self.bbox()
        dbu = 0.001

        def um(value):
            return f"{value * dbu:.3f}"

        # rectangles stay in the cell's own frame and ORIGIN places its lower left corner
        def rect(item):
            return f"RECT {um(item.left)} {um(item.bottom)} {um(item.right)} {um(item.top)} ;"

        lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 f"MACRO {self.name}", "  CLASS BLOCK ;", f"  FOREIGN {self.name} 0 0 ;",
                 f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;"]
        covered = {layer: db.Region() for layer in METALS}
        for port in self.ports:
            shapes = [(layer, item) for net, layer, item in self.pins if net == port]
            if not shapes:
                raise ValueError(f"{self.name}: port {port} has no pin")
            if self.roles.get(port) not in ROLES:
                raise PortError(f"{self.name}: port {port} has no role")
            direction, use = ROLES[self.roles[port]]
            lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for layer, item in shapes:
                metal = self.region(layer)
                piece = metal.interacting(db.Region(item)).merged()
                covered[layer] += piece
                lines.append(f"      LAYER {self.kit.lef_layers[layer]} ;")
                for part in piece.decompose_trapezoids_to_region().each():
                    lines.append(f"        {rect(part.bbox())}")
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in METALS:
            rest = self.region(layer) - covered[layer]
            if rest.is_empty():
                continue
            lines.append(f"    LAYER {self.kit.lef_layers[layer]} ;")
            for part in rest.decompose_trapezoids_to_region().each():
                lines.append(f"      {rect(part.bbox())}")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)
