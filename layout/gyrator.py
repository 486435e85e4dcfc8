"""Gyrator cell layout"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import common  # noqa: E402
from common import LABELS, LAYERS, RAIL, VIAS, Box, Canvas, snap  # noqa: E402
from robgyra.layout_params import GYRATOR_UNIT, gyrator_unit  # noqa: E402
from robgyra.sizing import GYRATOR_OTA, GYRATOR_PORTS, SizingError, load  # noqa: E402

DEVICES = ROOT / "build" / "devices"
OTA_GDS = ROOT / "build" / "gds" / "ota.gds"
CELL = "gyrator"

# OTAs from left to right, so that a and b each join two neighbours
ORDER = ["XG4", "XG1", "XG3", "XG2"]

# OTA ports that every OTA shares with the gyrator's own port of that name
BIASES = ("ix", "iy", "vcp", "vcn")

# Metal 4 bus heights over the OTA row, in pitches from the middle of the ix column
LEVELS = {"vcm": -1, "ix": 0, "a": 1, "b": 1, "iy": 2}

# Buses that run at the middle of their own OTA column, which lies in another row of the OTA
OWN_LEVEL = ("vcn", "vcp")
BUS_WIDTH = 400
BUS_PITCH = 700

# Run x below vcm, further than the bus pitch to keep their coupling low
X_SPACE = 1500

# Clearance of new metal 3 from the OTA's own
METAL3_SPACE = 300

# Capacitor array: gap between unit plates, x bus above the units, and the drop from the OTA row
UNIT_GAP = 1200
ARRAY_BUS_SPACE = 410
ARRAY_BUS_WIDTH = 600
DROP_WIDTH = 600

# Bottom plates to the vss strap below the OTA row
LEG_WIDTH = 2000
STRAP_DEPTH = 1400
ROW_SPACE = 1600

# Layers that the dummy keeps from the OTA's own shapes
DUMMY_LAYERS = ["nwell", "tap", "licon", "npc", "nsdm", "psdm", "li", "mcon", "boundary"]


def region(cell, layer, layout, recursive=True):
    index = layout.layer(*LAYERS[layer])
    if recursive:
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region(cell.shapes(index)).merged()


class Ota:
    """The OTA cell read from its GDS, with the metal 3 columns of its labelled ports"""

    def __init__(self, canvas, path):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} not found; build the OTA first")
        layout = canvas.layout
        layout.read(str(path))
        self.cell = layout.cell("ota")
        if self.cell is None:
            raise ValueError(f"{path} has no cell ota")
        self.bbox = Box.of(self.cell.bbox())
        self.met3 = region(self.cell, "met3", layout)

        # Stop on any OTA metal 4, because the buses cross the OTA row on metal 4 unchecked
        if not region(self.cell, "met4", layout).is_empty():
            raise ValueError(f"{path}: the OTA holds metal 4, which the gyrator's buses would cross")
        self.columns = {}
        for shape in self.cell.shapes(layout.layer(*LABELS["met3"])).each():
            if not shape.is_text():
                continue
            name, point = shape.text.string, shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found = list(self.met3.interacting(probe).each())
            if len(found) != 1:
                raise ValueError(f"ota port {name} lies on {len(found)} metal 3 shapes")
            self.columns[name] = Box.of(found[0].bbox())

    def reach(self, port, y):
        """The port's metal 3 column stretched to hold a via 3 at height y, checked against the OTA's metal 3."""
        column = self.columns[port]
        half = VIAS["via3"][2] // 2 + VIAS["via3"][4][1]
        stretched = Box(column.x1, min(column.y1, y - half), column.x2, max(column.y2, y + half))
        others = self.met3.not_interacting(db.Region(column.db()))
        near = others & db.Region(stretched.grown(METAL3_SPACE).db())
        if not near.is_empty():
            raise ValueError(f"ota port {port} cannot reach a bus at y = {y} nm: metal 3 in the way")
        return stretched


def own_level(ota, port, taken):
    """The bus height nearest the middle of the port's column that keeps a pitch from the other buses."""
    centre = ota.columns[port].cy
    for step in range(40):
        for y in sorted({centre + step * BUS_PITCH, centre - step * BUS_PITCH}):
            if any(abs(y - other) < BUS_PITCH for other in taken.values()):
                continue
            try:
                ota.reach(port, y)
            except ValueError:
                continue
            return y
    raise ValueError(f"gyrator: no bus height for {port}")


def dummy_cell(canvas, ota):
    """The OTA's transistor rows and resistors with every terminal on the rail of its well"""
    layout = canvas.layout
    cell = layout.create_cell("ota_dummy")
    plates = []
    for instance in ota.cell.each_inst():
        cell.insert(instance.cell_inst)
        metal = region(instance.cell, "met1", layout).transformed(instance.trans)
        plates.append(Box.of(metal.bbox()))

    # Copy the front end, taps and rails
    for name in DUMMY_LAYERS:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(ota.cell.shapes(index))
    width, height = ota.bbox.width, ota.bbox.height
    frame = db.Region(db.Box(0, 0, width, height)) - db.Region(db.Box(RAIL, RAIL, width - RAIL, height - RAIL))
    rails = region(ota.cell, "met1", layout, recursive=False).inside(frame)
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(rails)

    # Tie every unit's terminals to the tap stripe below it
    taps = [Box.of(shape.bbox()) for shape in ota.cell.shapes(layout.layer(*LAYERS["tap"])).each()]
    stripes = [box for box in taps if box.width > box.height]
    metal = layout.layer(*LAYERS["met1"])
    cut = layout.layer(*LAYERS["mcon"])
    merged = db.Region([box.db() for box in plates]).merged()
    for polygon in merged.each():
        plate = Box.of(polygon.bbox())
        below = max((s for s in stripes if s.cy < plate.y1), key=lambda s: s.cy, default=None)
        if below is None:
            raise ValueError("dummy: a unit device has no tap stripe below it")
        cell.shapes(metal).insert(db.Box(plate.x1, below.cy - 150, plate.x2, plate.y2))
        if not rails.interacting(db.Region(db.Box(plate.x1, below.y1, plate.x2, below.y2))).is_empty():
            continue
        size = VIAS["mcon"][2]
        pitch = size + VIAS["mcon"][3]
        count = max(1, (plate.width - 200 - size) // pitch + 1)
        start = snap(plate.x1 + (plate.width - (count - 1) * pitch) / 2) - size // 2
        for index in range(count):
            x = start + index * pitch
            cell.shapes(cut).insert(db.Box(x, below.cy - size // 2, x + size, below.cy + size // 2))
    return cell


class Array:
    """Unit MIM capacitors in one row, the right half mirrored, so that the array is symmetric about its centre"""

    def __init__(self, unit, count, centre, y):
        self.unit = unit
        self.count = count
        outline = unit.bbox
        pitch = outline.width + UNIT_GAP
        span = count * outline.width + (count - 1) * UNIT_GAP
        self.x1 = snap(centre - span / 2)
        self.x2 = self.x1 + span
        self.y = y
        self.places = []
        for index in range(count):
            left = self.x1 + index * pitch
            mirrored = 2 * index + 1 > count
            if mirrored:
                trans = db.Trans(db.Vector(left + outline.x2, y - outline.y1)) * db.Trans.M90
            else:
                trans = db.Trans(db.Vector(left - outline.x1, y - outline.y1))
            self.places.append(trans)
        self.top = y + outline.height
        self.plates = [unit.top_plate.transformed(trans) for trans in self.places]
        strip = max(Box.of(p.bbox()).y2 for p in unit.region("met4").each_merged() if not Box.of(p.bbox()).overlaps(unit.capm))
        self.bus = Box(min(p.x1 for p in self.plates), y + strip + ARRAY_BUS_SPACE,
                       max(p.x2 for p in self.plates), y + strip + ARRAY_BUS_SPACE + ARRAY_BUS_WIDTH)

    def draw(self, canvas, strap, top):
        for trans in self.places:
            canvas.place(self.unit, trans)

        # Join the top plates on metal 4
        canvas.rect("met4", self.bus)
        for plate in self.plates:
            canvas.box("met4", plate.x1, plate.y2 - 200, plate.x2, self.bus.cy)

        # Join the bottom plates on metal 3, and take them up to the vss strap at both ends
        canvas.box("met3", self.x1, self.y, self.x2, self.top)
        for x1, x2 in ((self.x1 - LEG_WIDTH, self.x1 + 10), (self.x2 - 10, self.x2 + LEG_WIDTH)):
            canvas.box("met3", x1, self.y, x2, top)
            stack = Box(x1 + 10, strap.y1 + 100, x2 - 10, top)
            canvas.rect("met2", stack)
            canvas.grid("via2", stack.grown(-90))
            canvas.grid("via1", stack.grown(-90))


def build(path):
    data = load()
    _, side, count = gyrator_unit(data)
    nets = {name: {"inp": inp, "inn": inn, "out": out} for name, inp, inn, out in GYRATOR_OTA}
    if sorted(nets) != sorted(ORDER):
        raise ValueError(f"the gyrator has OTAs {sorted(nets)}, and the layout places {ORDER}")
    canvas = Canvas(CELL)
    ota = Ota(canvas, OTA_GDS)
    for port in ("inp", "inn", "out") + BIASES:
        if port not in ota.columns:
            raise ValueError(f"ota has no metal 3 label for {port}")
    unit = canvas.device(GYRATOR_UNIT, DEVICES / f"{GYRATOR_UNIT}.gds")
    print(f"gyrator: OTA {ota.bbox.width / 1000:.2f} um x {ota.bbox.height / 1000:.2f} um, "
          f"{count} MIM units of {side} um")

    # Capacitor array below the OTA row, its centre under the middle of the row
    width = 6 * ota.bbox.width
    array = Array(unit, count, width // 2, 0)
    row_y = array.bus.y2 + ROW_SPACE
    strap = Box(0, row_y - STRAP_DEPTH, width, row_y + RAIL)
    if array.x1 - LEG_WIDTH < 0:
        raise ValueError(f"{count} MIM units are wider than the OTA row")

    # OTA row with a dummy at each end
    print("gyrator: placing the OTAs and dummies")
    dummy = dummy_cell(canvas, ota)
    slots = {}
    for index in range(6):
        x = index * ota.bbox.width
        trans = db.Trans(db.Vector(x, row_y))
        if index in (0, 5):
            canvas.top.insert(db.CellInstArray(dummy.cell_index(), trans))
        else:
            name = ORDER[index - 1]
            slots[name] = x
            canvas.top.insert(db.CellInstArray(ota.cell.cell_index(), trans))
        print(f"gyrator: slot {index}: {'dummy' if index in (0, 5) else ORDER[index - 1]}")

    # Bus heights
    level_y = {net: snap(ota.columns["ix"].cy + level * BUS_PITCH) for net, level in LEVELS.items()}
    level_y["x"] = level_y["vcm"] - BUS_WIDTH - X_SPACE
    for net in OWN_LEVEL:
        level_y[net] = own_level(ota, net, level_y)

    # Vias from every OTA port to its bus
    print("gyrator: routing a, b, x, vcm, ix, iy, vcp and vcn on metal 4")
    drops = {}
    for name in ORDER:
        ports = dict(nets[name], **{port: port for port in BIASES})
        for port, net in ports.items():
            y = level_y[net]
            stretched = ota.reach(port, y)
            column = ota.columns[port]
            x = slots[name] + column.cx
            canvas.rect("met3", stretched.moved(slots[name], row_y))
            canvas.via("via3", x, row_y + y, long_x=False)
            drops.setdefault(net, []).append((name, port, x))

    # Buses; a and b get the same length, from the out column to the far input column of the next OTA
    far_input = max(ota.columns["inp"].cx, ota.columns["inn"].cx)
    half = BUS_WIDTH // 2
    buses = {}
    for net, points in drops.items():
        xs = [x for _, _, x in points]
        x1, x2 = min(xs) - half, max(xs) + half
        if net in ("a", "b"):
            driver = next(name for name, port, _ in points if port == "out")
            x1 = slots[driver] + ota.columns["out"].cx - half
            x2 = slots[driver] + ota.bbox.width + far_input + half
        y = row_y + level_y[net]
        buses[net] = canvas.box("met4", x1, y - half, x2, y + half)

    # Drop x from its bus to the array bus at the middle of the row: on metal 4 up to the OTA row, then on metal 3
    # where two OTAs abut and hold no metal 3, so that it passes under the metal 4 buses
    centre = width // 2
    drop = Box(centre - DROP_WIDTH // 2, array.bus.y1, centre + DROP_WIDTH // 2, buses["x"].y2)
    if min(bus.y1 for bus in buses.values()) < row_y + DROP_WIDTH:
        raise ValueError("gyrator: a bus runs below the OTA row")
    change = Box(drop.x1, row_y, drop.x2, row_y + DROP_WIDTH)
    canvas.box("met4", drop.x1, drop.y1, drop.x2, change.y2)
    canvas.box("met3", drop.x1, change.y1, drop.x2, drop.y2)
    for joint in (change, Box(drop.x1, buses["x"].y1, drop.x2, buses["x"].y2)):
        canvas.grid("via3", joint.grown(-90))

    array.draw(canvas, strap, row_y - 100)

    # Rails joining the four OTAs and the dummies
    height = row_y + ota.bbox.height
    canvas.rect("met1", strap)
    vdd = canvas.box("met1", 0, height - RAIL, width, height)

    # Port labels
    for port in GYRATOR_PORTS:
        if port == "vss":
            canvas.label(port, "met1", strap.cx, strap.cy)
        elif port == "vdd":
            canvas.label(port, "met1", vdd.cx, vdd.cy)
        else:
            canvas.label(port, "met4", buses[port].cx, buses[port].cy)
    canvas.label("x", "met4", buses["x"].cx, buses["x"].cy)

    canvas.box("boundary", 0, 0, width, height)
    canvas.write(path)
    print(f"gyrator: a bus {buses['a'].width / 1000:.2f} um, b bus {buses['b'].width / 1000:.2f} um, "
          f"x bus {buses['x'].width / 1000:.2f} um and drop {drop.height / 1000:.2f} um")
    print(f"gyrator: {width / 1000:.2f} um x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def main():
    return common.run("gyrator", build, (SizingError, ValueError, FileNotFoundError))


if __name__ == "__main__":
    sys.exit(main())
