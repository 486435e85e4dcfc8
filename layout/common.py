"""Layout helpers on klayout.db"""

from dataclasses import dataclass, field

import klayout.db as db

# Every coordinate is in nanometres on the 5 nm grid
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cuts: lower and upper layer, size, spacing, enclosure (all sides, long direction) below and above
VIAS = {
    "licon": ("tap", "li", 170, 170, (120, 120), (0, 80)),
    "mcon": ("li", "met1", 170, 190, (0, 0), (30, 60)),
    "via1": ("met1", "met2", 150, 170, (55, 85), (55, 85)),
    "via2": ("met2", "met3", 200, 200, (40, 85), (65, 65)),
    "via3": ("met3", "met4", 200, 200, (60, 90), (65, 65)),
}

# Routing: track width and pitch of met2, width and pitch of met3 columns
TRACK_WIDTH = 300
TRACK_PITCH = 550
COLUMN_WIDTH = 340
COLUMN_PITCH = 700
STRAP_WIDTH = 260

# Tap stripes
TAP_WIDTH = 410
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 180


def snap(value):
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return (int(value) // GRID) * GRID


@dataclass
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        self.x1, self.x2 = sorted((self.x1, self.x2))
        self.y1, self.y2 = sorted((self.y1, self.y2))

    @classmethod
    def of(cls, box):
        return cls(box.left, box.bottom, box.right, box.top)

    @property
    def cx(self):
        return snap_down((self.x1 + self.x2) // 2)

    @property
    def cy(self):
        return snap_down((self.y1 + self.y2) // 2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def transformed(self, trans):
        return Box.of(db.Box(self.x1, self.y1, self.x2, self.y2).transformed(trans))

    def db(self):
        return db.Box(self.x1, self.y1, self.x2, self.y2)


def hull(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


class Canvas:
    """A layout with one top cell to draw in"""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        box = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        if box.width > 0 and box.height > 0:
            self.top.shapes(self.layer(layer)).insert(box.db())
        return box

    def rect(self, layer, box):
        return self.box(layer, box.x1, box.y1, box.x2, box.y2)

    def via(self, cut, x, y, long_x=True, below=None, above=None):
        """One cut centred at (x, y) with its landings; long_x puts the wider enclosure along x."""
        lower, upper, size, _, enclose_below, enclose_above = VIAS[cut]
        half = size // 2
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer, (small, large), wanted in ((lower, enclose_below, below), (upper, enclose_above, above)):
            if wanted is False:
                continue
            ex, ey = (large, small) if long_x else (small, large)
            self.box(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)

    def cuts(self, cut, box, clearance):
        """A row of cuts along the middle of a stripe, clear of its ends by clearance."""
        size, space = VIAS[cut][2], VIAS[cut][3]
        pitch = size + space
        along_x = box.width >= box.height
        length = box.width if along_x else box.height
        count = max(1, (length - 2 * clearance - size) // pitch + 1)
        start = snap((box.x1 if along_x else box.y1) + (length - (count - 1) * pitch) / 2)
        half = size // 2
        for index in range(count):
            centre = start + index * pitch
            if along_x:
                self.box(cut, centre - half, box.cy - half, centre + half, box.cy + half)
            else:
                self.box(cut, box.cx - half, centre - half, box.cx + half, centre + half)

    def grid(self, cut, box):
        """As many cuts as fit in a box, centred in it."""
        size, space = VIAS[cut][2], VIAS[cut][3]
        pitch = size + space
        columns = max(1, (box.width - size) // pitch + 1)
        rows = max(1, (box.height - size) // pitch + 1)
        x0 = snap_down(box.x1 + (box.width - (columns - 1) * pitch - size) / 2)
        y0 = snap_down(box.y1 + (box.height - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cut, x, y, x + size, y + size)

    def label(self, text, metal, x, y):
        layer = self.layout.layer(*LABELS[metal])
        self.top.shapes(layer).insert(db.Text(text, db.Trans(db.Vector(snap(x), snap(y)))))

    def device(self, name, path):
        if name not in self.devices:
            self.devices[name] = Device(self, name, path)
        return self.devices[name]

    def place(self, device, trans):
        self.top.insert(db.CellInstArray(device.cell.cell_index(), trans))

    def write(self, path):
        self.layout.write(str(path))


class Device:
    """A generator cell, flattened into the canvas, with its terminals"""

    def __init__(self, canvas, name, path):
        # Flatten the generator's cell, since Magic gives like devices of different files the same subcell name
        source = db.Layout()
        source.read(str(path))
        top = source.top_cell()
        self.name = name
        self.cell = canvas.layout.create_cell(name)
        self.shapes = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            key = (info.layer, info.datatype)
            if key == LAYERS["boundary"]:
                continue
            region = db.Region(top.begin_shapes_rec(index))
            if region.is_empty():
                continue
            scale = source.dbu / canvas.layout.dbu
            region = region.transformed(db.ICplxTrans(scale))
            self.cell.shapes(canvas.layout.layer(*key)).insert(region)
            self.shapes[key] = region
        self.bbox = Box.of(self.cell.bbox())
        if LAYERS["capm"] in self.shapes:
            self._mim()
        elif LAYERS["polyres"] in self.shapes:
            self._resistor()
        else:
            self._mos()

    def boxes(self, layer):
        region = self.shapes.get(LAYERS[layer])
        if region is None:
            return []
        return sorted((Box.of(polygon.bbox()) for polygon in region.each_merged()), key=lambda box: (box.x1, box.y1))

    def region(self, layer):
        return self.shapes.get(LAYERS[layer], db.Region())

    def _mos(self):
        self.pmos = LAYERS["psdm"] in self.shapes and LAYERS["nwell"] in self.shapes
        diff = self.boxes("diff")
        if len(diff) != 1:
            raise ValueError(f"{self.name}: expected one diffusion, found {len(diff)}")
        self.diff = diff[0]
        gates = self.region("poly") & self.region("diff")
        self.gates = sorted((Box.of(p.bbox()) for p in gates.each_merged()), key=lambda box: box.x1)
        metal = self.boxes("met1")
        self.stripes = [box for box in metal if box.overlaps(self.diff)]
        self.pads = {}
        for box in metal:
            if box.overlaps(self.diff):
                continue
            side = "top" if box.y1 >= self.diff.y2 else "bottom"
            finger = min(range(len(self.gates)), key=lambda i: abs(self.gates[i].cx - box.cx))
            self.pads.setdefault(side, {})[finger] = box
        if len(self.stripes) != len(self.gates) + 1:
            raise ValueError(f"{self.name}: {len(self.stripes)} source and drain stripes for {len(self.gates)} gates")
        self.implant = hull(self.boxes("psdm" if self.pmos else "nsdm"))
        npc = self.boxes("npc")
        self.npc = hull(npc) if npc else None
        self.pitch = self.stripes[-1].x1 - self.stripes[0].x1
        above = self.region("poly") & db.Region(db.Box(self.bbox.x1, self.diff.y2, self.bbox.x2, self.bbox.y2))
        self.pad_poly = None if above.is_empty() else Box.of(above.bbox())

    def _resistor(self):
        self.terminals = self.boxes("met1")

    def _mim(self):
        self.capm = hull(self.boxes("capm"))
        self.plate = hull(self.boxes("met3"))
        tops = [box for box in self.boxes("met4") if box.overlaps(self.capm)]
        self.top_plate = hull(tops)


# Finger groups

@dataclass
class Finger:
    device: str
    gate: str
    source: str
    drain: str


@dataclass
class Stripe:
    box: Box
    net: str
    gates: list = field(default_factory=list)
    tied: bool = False


@dataclass
class Terminal:
    """A metal 1 shape of a net that is wired down to a source and drain track, or up to a gate track"""

    box: Box
    net: str
    direction: str


@dataclass
class Bar:
    box: Box
    net: str
    fingers: list


ISLAND_GAP = 300
POLY_SPACE = 210


class Group:
    """Unit fingers of one device cell in a row, sharing diffusion where the nets allow

    An island starts drain first when only its source can be shared with the next finger; breaks holds the
    indices of fingers that start a new island whatever their nets.
    """

    def __init__(self, name, unit, fingers, same_orientation=False, gap=ISLAND_GAP, breaks=()):
        self.name = name
        self.unit = unit
        self.fingers = fingers
        self.offsets = []
        self.stripes = []
        pitch = unit.pitch
        can_abut = unit.pad_poly is None or pitch - unit.pad_poly.width >= POLY_SPACE
        x = -unit.diff.x1
        right = None
        stripe_left, stripe_right = unit.stripes[0], unit.stripes[-1]
        for index, finger in enumerate(fingers):
            if index in breaks:
                right = None
            if right is not None and can_abut and right == finger.source:
                left_net, right_net = finger.source, finger.drain
                x += pitch
            elif right is not None and can_abut and right == finger.drain and not same_orientation:
                left_net, right_net = finger.drain, finger.source
                x += pitch
            else:
                if index > 0:
                    x += unit.diff.width + gap
                left_net, right_net = finger.source, finger.drain
                following = fingers[index + 1] if index + 1 < len(fingers) and index + 1 not in breaks else None
                if following is not None and can_abut and not same_orientation \
                        and finger.drain not in (following.source, following.drain) \
                        and finger.source in (following.source, following.drain):
                    left_net, right_net = finger.drain, finger.source
                self.stripes.append(Stripe(stripe_left.moved(x, -unit.diff.y1), left_net))
            self.offsets.append(x)
            self.stripes[-1].gates.append(index)
            self.stripes.append(Stripe(stripe_right.moved(x, -unit.diff.y1), right_net, [index]))
            right = right_net
        self.width = self.offsets[-1] + unit.diff.x2
        self.height = unit.diff.height
        self.x = 0
        self.y = 0
        self._bars()

    def trans(self, index):
        return db.Trans(db.Vector(self.x + self.offsets[index], self.y - self.unit.diff.y1))

    def _bars(self):
        """Gate bars over runs of top pads of one net, with the stripes that they tie."""
        pads = self.unit.pads.get("top", {})
        if len(pads) != 1 or self.unit.pads.get("bottom"):
            raise ValueError(f"{self.name}: the unit needs its gate contact on top only")
        pad = next(iter(pads.values()))
        for stripe in self.stripes:
            stripe.tied = any(self.fingers[i].gate == stripe.net for i in stripe.gates)
        self.bars = []
        run = []
        for index, finger in enumerate(self.fingers + [None]):
            if run and (finger is None or finger.gate != self.fingers[run[0]].gate):
                net = self.fingers[run[0]].gate
                boxes = [pad.moved(self.offsets[i], -self.unit.diff.y1) for i in run]
                area = hull(boxes)
                for stripe in self.stripes:
                    if stripe.tied and stripe.net == net and set(stripe.gates) & set(run):
                        boxes.append(Box(stripe.box.x1, area.y1, stripe.box.x2, area.y2))
                box = hull(boxes)
                box.y2 = max(box.y2, box.y1 + 320)
                self.bars.append(Bar(box, net, run))
                run = []
            if finger is not None:
                run.append(index)

    def place(self, x, y):
        self.x, self.y = x, y

    def terminals(self):
        """Stripes going down and bars going up, in the canvas' coordinates."""
        found = []
        for stripe in self.stripes:
            found.append(Terminal(stripe.box.moved(self.x, self.y), stripe.net, "down" if not stripe.tied else "tied"))
        for bar in self.bars:
            found.append(Terminal(bar.box.moved(self.x, self.y), bar.net, "up"))
        return found

    def top(self):
        return max(bar.box.y2 for bar in self.bars) + self.y

    def draw(self, canvas):
        for index in range(len(self.fingers)):
            canvas.place(self.unit, self.trans(index))
        unit = self.unit
        first, last = self.trans(0), self.trans(len(self.fingers) - 1)
        span = unit.implant.transformed(first).union(unit.implant.transformed(last))
        canvas.rect("psdm" if unit.pmos else "nsdm", span)
        # Merge the nitride cuts of the gate contacts, which lie closer than npc.2 allows on short fingers
        if unit.npc is not None:
            canvas.rect("npc", unit.npc.transformed(first).union(unit.npc.transformed(last)))
        for bar in self.bars:
            canvas.rect("met1", bar.box.moved(self.x, self.y))
        for stripe in self.stripes:
            if stripe.tied:
                bar = next(bar for bar in self.bars if bar.net == stripe.net
                           and bar.box.x1 <= stripe.box.x1 and stripe.box.x2 <= bar.box.x2)
                box = stripe.box.moved(self.x, self.y)
                canvas.box("met1", box.x1, box.y2 - 10, box.x2, bar.box.y2 + self.y)

    def count(self):
        return sum(1 for finger in self.fingers if finger.device != "dummy"), \
            sum(1 for finger in self.fingers if finger.device == "dummy")


class Passive:
    """A resistor placed in a row, its terminals wired like stripes"""

    def __init__(self, name, unit, nets, rotate=False, directions=("down", "down")):
        self.name = name
        self.unit = unit
        self.rotate = rotate
        self.nets = nets
        self.directions = directions
        outline = unit.bbox.transformed(self._rotation())
        self.outline = outline
        self.width = outline.width
        self.height = outline.height
        self.x = 0
        self.y = 0

    def _rotation(self):
        return db.Trans(1, False, 0, 0) if self.rotate else db.Trans(0, False, 0, 0)

    def trans(self):
        return db.Trans(db.Vector(self.x - self.outline.x1, self.y - self.outline.y1)) * self._rotation()

    def place(self, x, y):
        self.x, self.y = x, y

    def terminals(self):
        boxes = [box.transformed(self.trans()) for box in self.unit.terminals]
        boxes.sort(key=(lambda box: box.cx) if self.rotate else (lambda box: box.cy))
        return [Terminal(box, net, direction) for box, net, direction in zip(boxes, self.nets, self.directions)]

    def top(self):
        return self.y + self.height

    def draw(self, canvas):
        canvas.place(self.unit, self.trans())


# Rows, tracks and columns

BAND_START = 450
RING_CLEARANCE = 350
ROW_GAP = 1000
EDGE = 1600
NWELL_GAP = 1300
RAIL = 770


@dataclass
class Track:
    net: str
    band: str
    x1: int
    x2: int
    index: int = 0
    y: int = 0


class Row:
    """Devices side by side on one diffusion line, with source and drain tracks below and gate tracks above"""

    def __init__(self, name, items, well="p", gap=ROW_GAP):
        self.name = name
        self.items = items
        self.well = well
        self.gap = gap
        self.y = 0
        self.tracks = []

    def arrange(self, x):
        start = x
        for item in self.items:
            item.place(x, 0)
            x += item.width + self.gap
        self.width = x - self.gap - start

    def terminals(self):
        return [terminal for item in self.items for terminal in item.terminals()]

    def top(self):
        return max(item.top() for item in self.items) - self.y

    def band(self, name):
        return sorted((track for track in self.tracks if track.band == name), key=lambda track: track.index)

    def count(self, name):
        tracks = self.band(name)
        return max(track.index for track in tracks) + 1 if tracks else 0

    def track_y(self, band, index):
        if band == "bottom":
            return -(BAND_START + index * TRACK_PITCH)
        return self.top() + BAND_START + index * TRACK_PITCH

    def ring_offsets(self):
        """Centres of the tap stripes below and above, from the diffusion line."""
        half = TAP_WIDTH // 2
        low = self.track_y("bottom", self.count("bottom") - 1) - TRACK_WIDTH // 2 if self.count("bottom") else -200
        high = self.track_y("top", self.count("top") - 1) + TRACK_WIDTH // 2 if self.count("top") else self.top() + 150
        return low - RING_CLEARANCE - half, high + RING_CLEARANCE + half

    def place(self, y):
        shift = y - self.y
        self.y = y
        for item in self.items:
            item.place(item.x, item.y + shift)
        for track in self.tracks:
            track.y = self.track_y(track.band, track.index) + self.y


class Plan:
    """Tracks in every row and a metal 3 column for each net that leaves a row"""

    def __init__(self, rows, width, ports, rails=("vss", "vdd"), extra=None, apart=None, home=None):
        """extra: more heights that a net's column must reach; apart: least distance of two nets' columns;
        home: the x from which a net's column looks for its place, instead of the middle of its terminals."""
        self.rows = rows
        self.width = width
        self.ports = list(ports)
        self.rails = set(rails)
        self.extra = extra or {}
        self.apart = apart or {}
        self.home = home or {}
        self.columns = {}
        self.links = {}
        self.edge = RAIL // 2

    def _components(self, index):
        """Per net of a row: down terminals, tied stripes, up terminals, and the up terminals that no tie joins."""
        nets = {}
        for terminal in self.rows[index].terminals():
            nets.setdefault(terminal.net, {"down": [], "tied": [], "up": []})[terminal.direction].append(terminal)
        for net, parts in nets.items():
            ties = parts["tied"]
            if net in self.rails or (index, net) in self.downward:
                parts["down"] = parts["down"] + ties
                parts["tied"] = []
            bottom = bool(parts["down"])
            parts["loose"] = []
            for bar in parts["up"]:
                tied = [t for t in ties if bar.box.x1 <= t.box.x1 and t.box.x2 <= bar.box.x2]
                if not (tied and bottom):
                    parts["loose"].append(bar)
        return nets

    def decide(self):
        self.downward = set()
        presence = {}
        for index in range(len(self.rows)):
            for net in self._components(index):
                presence.setdefault(net, set()).add(index)

        # Take a diode's drain down when the rest of its net lies below the row
        for index in range(len(self.rows)):
            for net, parts in self._components(index).items():
                others = presence[net] - {index}
                if parts["down"] or not parts["tied"] or not others or max(others) > index:
                    continue
                if all(any(bar.box.x1 <= t.box.x1 and t.box.x2 <= bar.box.x2 for t in parts["tied"])
                       for bar in parts["up"]):
                    self.downward.add((index, net))

        self.rowdata = [self._components(index) for index in range(len(self.rows))]
        external = {net for net, rows in presence.items() if (len(rows) > 1 or net in self.ports) and net not in self.rails}
        external |= set(self.extra)
        self.need = {}
        for index, nets in enumerate(self.rowdata):
            for net, parts in nets.items():
                bottom = bool(parts["down"])
                loose = parts["loose"]
                components = len(loose) + (1 if bottom else 0)
                top = bool(loose) and (components > 1 or net in external)
                self.need[(index, net)] = (bottom, top)
        self.verticals = {}
        for (index, net), (bottom, top) in self.need.items():
            if net in external or (bottom and top):
                self.verticals.setdefault(net, set()).add(index)
        for net in external:
            if net not in self.verticals:
                raise ValueError(f"net {net} leaves no row")

    def choose_columns(self, low, high):
        """A column x for every net that needs one, apart from the others."""
        wanted = {}
        for net, rows in self.verticals.items():
            xs = sorted(t.box.cx for i in rows for part in ("down", "tied", "up")
                        for t in self.rowdata[i].get(net, {}).get(part, []))
            wanted[net] = self.home.get(net, xs[len(xs) // 2])
        placed = {}
        for net in sorted(wanted, key=lambda n: wanted[n]):
            rows = self.verticals[net]
            span = (min(rows), max(rows))

            def free(x):
                if not low <= x <= high:
                    return False
                for other, ox in placed.items():
                    orows = self.verticals[other]
                    distance = max(COLUMN_PITCH, self.apart.get(frozenset((net, other)), 0))
                    if min(orows) <= span[1] and span[0] <= max(orows) and abs(ox - x) < distance:
                        return False
                return True

            for step in range(0, 4000):
                for x in (wanted[net] + step * 50, wanted[net] - step * 50):
                    x = snap(x)
                    if free(x):
                        placed[net] = x
                        break
                if net in placed:
                    break
            else:
                raise ValueError(f"no column for {net}")
        self.columns = placed

    def assign_tracks(self):
        for index, (row, nets) in enumerate(zip(self.rows, self.rowdata)):
            row.tracks = []
            for net, parts in nets.items():
                bottom, top = self.need[(index, net)]
                column = [self.columns[net]] if net in self.columns and index in self.verticals.get(net, ()) else []
                if bottom:
                    xs = [t.box.cx for t in parts["down"] + parts["tied"]] + column
                    if net in self.rails:
                        row.tracks.append(Track(net, "bottom", 0, self.width))
                    else:
                        row.tracks.append(Track(net, "bottom", min(xs) - 300, max(xs) + 300))
                if top:
                    xs = [t.box.cx for t in parts["loose"]] + column
                    row.tracks.append(Track(net, "top", min(xs) - 300, max(xs) + 300))
            for band in ("bottom", "top"):
                ends = []
                for track in sorted((t for t in row.tracks if t.band == band), key=lambda t: (t.x1, -t.x2)):
                    for slot, end in enumerate(ends):
                        if end + 300 <= track.x1:
                            track.index = slot
                            ends[slot] = track.x2
                            break
                    else:
                        track.index = len(ends)
                        ends.append(track.x2)

    def track(self, index, net, band):
        for track in self.rows[index].tracks:
            if track.net == net and track.band == band:
                return track
        return None

    def draw(self, canvas):
        half_track = TRACK_WIDTH // 2
        for index, row in enumerate(self.rows):
            nets = self._components(index)
            for track in row.tracks:
                canvas.box("met2", track.x1, track.y - half_track, track.x2, track.y + half_track)
                # Tie only the full-width rail tracks to the spines, since a rail net can also have a short gate track
                if track.net in self.rails and track.band == "bottom":
                    for x in (self.edge, self.width - self.edge):
                        canvas.via("via1", x, track.y, long_x=False, above=False)
            for net, parts in nets.items():
                bottom_track = self.track(index, net, "bottom")
                top_track = self.track(index, net, "top")
                going_down = parts["down"] + (parts["tied"] if bottom_track else [])
                for terminal in going_down:
                    box = terminal.box
                    width = min(box.width, STRAP_WIDTH)
                    canvas.box("met1", box.cx - width // 2, bottom_track.y, box.cx + width - width // 2, box.y1 + 10)
                    canvas.via("via1", box.cx, bottom_track.y, long_x=False, above=False)
                if top_track:
                    for terminal in parts["loose"]:
                        box = terminal.box
                        canvas.box("met1", box.cx - STRAP_WIDTH // 2, box.y2 - 10, box.cx + STRAP_WIDTH // 2, top_track.y)
                        canvas.via("via1", box.cx, top_track.y, long_x=False, above=False)
        for net, x in self.columns.items():
            ys = []
            for index in self.verticals[net]:
                for band in ("bottom", "top"):
                    track = self.track(index, net, band)
                    if track is not None:
                        ys.append(track.y)
                        canvas.via("via2", x, track.y, below=False, above=False)
            ys += self.extra.get(net, [])
            low, high = min(ys) - 250, max(ys) + 250
            if high - low < 1000:
                low, high = (low + high) // 2 - 500, (low + high) // 2 + 500
            half = COLUMN_WIDTH // 2
            canvas.box("met3", x - half, low, x + half, high)
            self.links[net] = Box(x - half, low, x + half, high)


# Taps, rails and wells

def tap_region(canvas, width, well, centres, rail_low=False, rail_high=False, edge_low=False, edge_high=False):
    """Tap stripes across the cell at each centre, joined by stripes at both cell edges, with metal 1 spines.

    Implants reach the cell edges, and so does the n-well, so that cells abut.
    """
    half = TAP_WIDTH // 2
    implant = "nsdm" if well == "n" else "psdm"
    low, high = min(centres), max(centres)
    edge = RAIL // 2
    for centre in centres:
        stripe = Box(edge - half, centre - half, width - edge + half, centre + half)
        canvas.rect("tap", stripe)
        canvas.rect("li", stripe)
        cover = stripe.grown(IMPLANT_ENCLOSURE)
        canvas.box(implant, 0, cover.y1, width, cover.y2)
        canvas.cuts("licon", stripe, 120)
    for x in (edge, width - edge):
        stripe = Box(x - half, low - half, x + half, high + half)
        canvas.rect("tap", stripe)
        canvas.rect("li", stripe)
        cover = stripe.grown(IMPLANT_ENCLOSURE)
        if x == edge:
            canvas.box(implant, 0, cover.y1, cover.x2, cover.y2)
        else:
            canvas.box(implant, cover.x1, cover.y1, width, cover.y2)
        for below, above in zip(sorted(centres), sorted(centres)[1:]):
            canvas.cuts("licon", Box(x - half, below + half + 250, x + half, above - half - 250), 120)
        spine = Box(x - edge, low - half, x + edge, high + half)
        canvas.rect("met1", spine)
        canvas.cuts("mcon", Box(x - half, low - half, x + half, high + half), 100)
    if edge_low:
        canvas.box(implant, 0, low - edge, width, low)
    if edge_high:
        canvas.box(implant, 0, high, width, high + edge)
    for centre, wanted in ((low, rail_low), (high, rail_high)):
        if wanted:
            canvas.box("met1", 0, centre - edge, width, centre + edge)
            canvas.cuts("mcon", Box(edge + half, centre - half, width - edge - half, centre + half), 100)
    if well == "n":
        top = high + edge if edge_high else high + half + NWELL_ENCLOSURE
        canvas.box("nwell", 0, low - half - NWELL_ENCLOSURE, width, top)


def run(name, build, errors):
    """Command-line entry of a layout script: build the GDS named on the command line."""
    import sys
    from pathlib import Path

    if len(sys.argv) != 2:
        print(f"usage: {name}.py OUTPUT.gds", file=sys.stderr)
        return 2
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    try:
        build(sys.argv[1])
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {sys.argv[1]}")
    return 0
