"""Bias cell layout"""

import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import common  # noqa: E402
from common import (EDGE, NWELL_GAP, RAIL, Box, Canvas, Device, Finger, Group, Passive, Plan, Row, Terminal,  # noqa: E402
                    hull, snap, tap_region)
from robgyra import bias  # noqa: E402
from robgyra.sizing import SizingError, load  # noqa: E402

DEVICES = ROOT / "build" / "devices"
CELL = "bias"

# Output mirror array: rows of places, each place two fingers of one device sharing their drain
MIRROR_DEVICES = ["XMa", "XMb", "XMix", "XMix1", "XMiy1"]
MIRROR_ROWS = 4

# Weight of a row step against a place step in the distance from the middle, about the row pitch over the place pitch
ROW_WEIGHT = 1.5

# R2a (a) and R2b (b) in common-centroid order about R1 (r)
CORE_PATTERN = "abbaabbaab" + "r" + "baabbaabba"

# Divider: top side (t) and bottom side (c) in common-centroid order; the split copies take the first two top places
DIVIDER_PATTERN = "tcct" * 6

# Resistor arrays: place pitch, gap between the pieces of a split copy, and pitch of the tap pads
RESISTOR_PITCH = 1400
PIECE_GAP = 300
PAD_PITCH = 800
PAD_WIDTH = 300
PAD_HEIGHT = 700
TAP_WIDTH = 400
URPM = (79, 20)

# pnp array: the kit's array step, and the emitter and ring edges of one cell
PNP_PITCH = 6440
EMITTER = Box(1825, 1825, 4875, 4875)
RING_OUTER = Box(130, 130, 6570, 6570)
RING_INNER = Box(1305, 1305, 5395, 5395)
BRIDGE_WIDTH = 1000

# Stand-in name of vss at the agc pfet's drain, so that the n-well rows' rail stays vdd
STEER_VSS = "vss_agc"


def dummy(rail):
    return Finger("dummy", rail, rail, rail)


def ends(fingers):
    """Finger indices that start an island, so that the dummies at both ends stand apart from the units' gate bar."""
    return {1, len(fingers) - 1}


class Devices:
    """Unit cell, finger and finger count of every transistor, and unit and nets of every resistor and pnp"""

    def __init__(self, data, canvas):
        units = {}
        for unit, model, parameters in bias.layout_units(data):
            path = DEVICES / f"{unit}.gds"
            if model == bias.PNP:
                units[unit] = (model, None, Fixed(canvas, unit, path))
            elif model == bias.RESISTOR:
                units[unit] = (model, parameters["l"], canvas.device(unit, path))
            else:
                units[unit] = (model, (parameters["w"], parameters["l"]), canvas.device(unit, path))

        self.mos = {}
        self.resistors = {}
        self.pnp = {}
        for name, model, nets, parameters in bias.devices(data):
            if model == bias.PNP:
                if nets[:2] != ["vss", "vss"]:
                    raise SizingError(f"{name} has its collector and base on {nets[:2]}, and the layout ties both to vss")
                self.pnp[name] = (self._unit(units, model, None, name), nets[2])
                continue
            if model == bias.RESISTOR:
                self.resistors[name] = (self._unit(units, model, parameters["L"], name), nets[0], nets[1])
                continue
            drain, gate, source, bulk = nets
            rail = "vdd" if model == bias.PFET else "vss"
            if bulk != rail:
                raise SizingError(f"{name} has its bulk on {bulk}, and the layout ties it to {rail}")
            size = (round(parameters["W"] / parameters["nf"], 4), parameters["L"])
            self.mos[name] = (self._unit(units, model, size, name), Finger(name, gate, source, drain), parameters["nf"])

    @staticmethod
    def _unit(units, model, size, name):
        for unit_model, unit_size, device in units.values():
            if unit_model == model and unit_size == size:
                return device
        raise SizingError(f"{name} has no unit cell of its size among bias.layout_units")

    def unit(self, name):
        return self.mos[name][0]

    def finger(self, name):
        return self.mos[name][1]

    def fingers(self, name):
        return self.mos[name][2]

    def all_fingers(self, name):
        return [self.finger(name)] * self.fingers(name)

    def split(self, name):
        """The device and its second part, which bias.mirror adds where the kit has no model for the whole."""
        return [part for part in (name, f"{name}b") if part in self.mos]


class Fixed(Device):
    """A kit cell drawn whole, flattened like a generator cell"""

    def _mos(self):
        pass


# Matched groups

def spread(counts, rows, columns):
    """Common-centroid places in a grid: every device is point-symmetric about the middle.

    Places are taken in pairs about the middle, nearest the middle first, and handed to the device that lags
    most behind its share, so that every device spreads over the whole array.
    """
    if sum(counts.values()) != rows * columns:
        raise SizingError(f"{sum(counts.values())} places do not fill {rows} rows of {columns}")
    odd = [name for name, count in counts.items() if count % 2]
    if odd:
        raise SizingError(f"{odd} take an odd number of places, which no point-symmetric array holds")
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    halves = [(row, column) for row in range(rows) for column in range(columns)
              if (row, column) < (rows - 1 - row, columns - 1 - column)]
    halves.sort(key=lambda place: (((place[0] - middle[0]) * ROW_WEIGHT) ** 2 + (place[1] - middle[1]) ** 2, place))

    pairs = {name: count // 2 for name, count in counts.items()}
    given = dict.fromkeys(counts, 0)
    grid = [[None] * columns for _ in range(rows)]
    for index, (row, column) in enumerate(halves, start=1):
        name = max((name for name in counts if given[name] < pairs[name]),
                   key=lambda name: pairs[name] * index / len(halves) - given[name])
        given[name] += 1
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    return grid


def mirror_rows(devices):
    """The core and output mirror fingers in rows of common-centroid pair places, with dummies at the ends."""
    unit = devices.unit(MIRROR_DEVICES[0])
    counts = {}
    for name in MIRROR_DEVICES:
        if devices.unit(name) is not unit or devices.split(name) != [name]:
            raise SizingError(f"{name} is not one device of the mirror unit finger")
        if devices.fingers(name) % 2:
            raise SizingError(f"{name} has an odd finger count, and the mirror array places fingers in pairs")
        counts[name] = devices.fingers(name) // 2
    columns = sum(counts.values()) // MIRROR_ROWS
    grid = spread(counts, MIRROR_ROWS, columns)
    groups = []
    for index, places in enumerate(grid):
        fingers = [dummy("vdd")] + [devices.finger(name) for name in places for _ in range(2)] + [dummy("vdd")]
        groups.append(Group(f"mirror{index}", unit, fingers, breaks=ends(fingers)))
    return groups, grid


def input_pair(devices):
    """The op-amp's input pair in ABBA order between dummies."""
    first, second = "XMi1", "XMi2"
    if devices.fingers(first) != 2 or devices.fingers(second) != 2:
        raise SizingError(f"{first} and {second} need two fingers each for the ABBA pair")
    order = [first, second, second, first]
    fingers = [dummy("vss")] + [devices.finger(name) for name in order] + [dummy("vss")]
    return Group("input", devices.unit(first), fingers, breaks=ends(fingers))


def load_pair(devices):
    """The op-amp's pfet load in ABBA order between dummies."""
    first, second = "XMl1", "XMl2"
    half = devices.fingers(first) // 2
    if devices.fingers(second) != devices.fingers(first) or devices.fingers(first) % 2:
        raise SizingError(f"{first} and {second} need one even finger count for the ABBA load")
    order = [first] * half + [second] * (2 * half) + [first] * half
    fingers = [dummy("vdd")] + [devices.finger(name) for name in order] + [dummy("vdd")]
    return Group("load", devices.unit(first), fingers, breaks=ends(fingers))


def side_by_side(devices, names):
    """Every finger of each device in turn, the parts of a split device together."""
    return [finger for name in names for part in devices.split(name) for finger in devices.all_fingers(part)]


# Resistor arrays

class Array:
    """Resistor places side by side at one pitch, each one unit or the pieces of a split copy stacked end to end

    A joint between two pieces is a tap: it leaves on metal 2 towards the left end of the array, where a pad
    takes it down to the row's tracks. The lowest tap gets the pad nearest the array, so that no two taps cross.
    """

    def __init__(self, name, places, pitch=RESISTOR_PITCH):
        self.name = name
        self.places = places
        self.pitch = pitch
        self.taps = []
        for pieces in places:
            for lower, upper in zip(pieces, pieces[1:]):
                if lower.nets[1] != upper.nets[0]:
                    raise ValueError(f"{name}: pieces {lower.name} and {upper.name} do not share a tap")
                self.taps.append(lower.nets[1])
        self.width = len(self.taps) * PAD_PITCH + len(places) * pitch
        self.x = 0
        self.y = 0

    def place(self, x, y):
        self.x, self.y = x, y
        left = x + len(self.taps) * PAD_PITCH
        for index, pieces in enumerate(self.places):
            bottom = y
            for piece in pieces:
                piece.place(left + index * self.pitch + (self.pitch - piece.width) // 2, bottom)
                bottom += piece.height + PIECE_GAP

    def joints(self):
        """Per tap: the metal 1 joint of its two pieces."""
        found = []
        for pieces in self.places:
            for lower, upper in zip(pieces, pieces[1:]):
                below, above = lower.terminals()[1].box, upper.terminals()[0].box
                found.append(Box(below.x1, below.y1, below.x2, above.y2))
        return found

    def pads(self):
        """Per tap, lowest first: its pad at the bottom of the array, nearest the array first."""
        order = sorted(range(len(self.taps)), key=lambda index: self.joints()[index].cy)
        found = [None] * len(self.taps)
        right = self.x + len(self.taps) * PAD_PITCH
        for rank, index in enumerate(order):
            centre = right - rank * PAD_PITCH - PAD_PITCH // 2
            found[index] = Box(centre - PAD_WIDTH // 2, self.y + 30, centre + PAD_WIDTH // 2, self.y + 30 + PAD_HEIGHT)
        return found

    def terminals(self):
        found = []
        for pieces in self.places:
            for index, piece in enumerate(pieces):
                ends = piece.terminals()
                if index > 0:
                    ends = ends[1:]
                if index < len(pieces) - 1:
                    ends = ends[:-1]
                found += ends
        found += [Terminal(pad, net, "down") for pad, net in zip(self.pads(), self.taps)]
        return found

    def top(self):
        return max(piece.top() for pieces in self.places for piece in pieces)

    def draw(self, canvas):
        for pieces in self.places:
            for piece in pieces:
                piece.draw(canvas)

        # Merge the implant and marker of the units, which stand closer than their spacing rules allow
        for layer in (common.LAYERS["psdm"], URPM):
            boxes = [Box.of(piece.unit.shapes[layer].bbox()).transformed(piece.trans())
                     for pieces in self.places for piece in pieces]
            canvas.top.shapes(canvas.layout.layer(*layer)).insert(hull(boxes).db())

        # Join the pieces of each split copy, and take each tap to its pad
        for joint, pad in zip(self.joints(), self.pads()):
            canvas.rect("met1", joint)
            canvas.rect("met1", pad)
            half = TAP_WIDTH // 2
            canvas.via("via1", joint.cx, joint.cy, long_x=False)
            canvas.via("via1", pad.cx, pad.cy, long_x=False)
            canvas.box("met2", pad.cx - half, joint.cy - half, joint.cx + half, joint.cy + half)
            canvas.box("met2", pad.cx - half, pad.cy - half, pad.cx + half, joint.cy + half)


def resistor(devices, name, upward):
    """A resistor unit standing upright, its first net at the bottom when upward is true.

    The bottom end goes down to the row's tracks and the top end up. vdd must be at the top, because the
    rail track below a substrate row is vss.
    """
    device, first, second = devices.resistors[name]
    nets = (first, second) if upward else (second, first)
    if nets[0] == "vdd" or nets[1] == "vss":
        raise SizingError(f"{name} would have vdd at its bottom or vss at its top")
    return Passive(name, device, nets, directions=("down", "up"))


def dummy_resistor(unit, name):
    return Passive(name, unit, ("vss", "vss"), directions=("down", "down"))


def chain(devices, prefix):
    return sorted((name for name in devices.resistors if name.startswith(prefix) and name[len(prefix):].isdigit()),
                  key=lambda name: int(name[len(prefix):]))


def serpentine(devices, names, start_at_bottom):
    """Series units in their order, each turned so that its first net meets the last net of the one before."""
    placed = []
    bottom = start_at_bottom
    last = None
    for name in names:
        _unit, first, second = devices.resistors[name]
        if placed and first != last:
            raise SizingError(f"{name} starts on {first}, not on {last} where the string reached")
        placed.append(resistor(devices, name, upward=bottom))
        bottom = not bottom
        last = second
    return placed


def core_array(devices):
    """R2a and R2b interleaved about R1, with a dummy at either end."""
    a_units, b_units = chain(devices, "XR2a"), chain(devices, "XR2b")
    if CORE_PATTERN.count("a") != len(a_units) or CORE_PATTERN.count("b") != len(b_units):
        raise SizingError(f"R2a and R2b have {len(a_units)} and {len(b_units)} units, and the pattern holds "
                          f"{CORE_PATTERN.count('a')} and {CORE_PATTERN.count('b')}")
    # Start both strings at the bottom, so that an even count ends on vss at the bottom too
    a_units = iter(serpentine(devices, a_units, start_at_bottom=True))
    b_units = iter(serpentine(devices, b_units, start_at_bottom=True))
    unit = devices.resistors[next(iter(chain(devices, "XR2a")))][0]
    places = [[dummy_resistor(unit, "core_dummy_left")]]
    for kind in CORE_PATTERN:
        if kind == "r":
            places.append([resistor(devices, "XR1", upward=False)])
        else:
            places.append([next(a_units if kind == "a" else b_units)])
    places.append([dummy_resistor(unit, "core_dummy_right")])
    return Array("core", places)


def drop_array(devices):
    """The drop strings of the cascode replicas, vcn's ending on vss and vcp's starting at vdd."""
    low, high = chain(devices, "XRdn"), chain(devices, "XRdp")
    unit = devices.resistors[low[0]][0]
    places = [[dummy_resistor(unit, "drop_dummy_left")]]
    places += [[piece] for piece in serpentine(devices, low, start_at_bottom=len(low) % 2 == 0)]
    places += [[piece] for piece in serpentine(devices, high, start_at_bottom=len(high) % 2 == 0)]
    places.append([dummy_resistor(unit, "drop_dummy_right")])
    return Array("drop", places)


def divider_array(devices):
    """The vcm divider's top and bottom units interleaved, the kick and amplitude copies first, dummies at the ends."""
    top, bottom = chain(devices, "XRt"), chain(devices, "XRc")
    if DIVIDER_PATTERN.count("t") != len(top) + 2 or DIVIDER_PATTERN.count("c") != len(bottom):
        raise SizingError(f"the divider has {len(top) + 2} top and {len(bottom)} bottom copies, and the pattern holds "
                          f"{DIVIDER_PATTERN.count('t')} and {DIVIDER_PATTERN.count('c')}")

    # Top side from vcm at the top of the kick copy, so that the string ends on vdd at the top
    kick_copy = [resistor(devices, "XRk2", upward=False), resistor(devices, "XRk1", upward=False)]
    amplitude_copy = [resistor(devices, "XRm1", upward=True), resistor(devices, "XRm2", upward=True)]
    top_units = iter(serpentine(devices, top, start_at_bottom=False))
    bottom_units = iter(serpentine(devices, bottom, start_at_bottom=True))
    copies = iter([kick_copy, amplitude_copy])

    unit = devices.resistors[top[0]][0]
    places = [[dummy_resistor(unit, "divider_dummy_left")]]
    for kind in DIVIDER_PATTERN:
        if kind == "c":
            places.append([next(bottom_units)])
        else:
            places.append(next(copies, None) or [next(top_units)])
    places.append([dummy_resistor(unit, "divider_dummy_right")])
    return Array("divider", places)


# pnp array

class PnpArray:
    """Nine pnp in a 3 x 3 array at the kit's step, Qa in the middle

    Bases and collectors are joined on local interconnect around every emitter and reach vss through pads on the
    bottom ring. The eight outer emitters are joined in a metal 1 ring; Qa's emitter leaves on metal 2 under it.
    """

    def __init__(self, name, unit, centre, outer):
        self.name = name
        self.unit = unit
        self.centre = centre
        self.outer = outer
        self.width = 2 * PNP_PITCH + unit.bbox.width
        self.x = 0
        self.y = 0

    def place(self, x, y):
        self.x, self.y = x, y

    def origin(self, column, row):
        return self.x - self.unit.bbox.x1 + column * PNP_PITCH, self.y - self.unit.bbox.y1 + row * PNP_PITCH

    def emitter(self, column, row):
        x, y = self.origin(column, row)
        return EMITTER.moved(x, y)

    def pads(self):
        """Metal 1 pads of the ring at the bottom: the corners and the joints of the bottom cells."""
        x, y = self.origin(0, 0)
        centres = [x + RING_OUTER.x1 + 400, x + PNP_PITCH + RING_OUTER.x1, x + 2 * PNP_PITCH + RING_OUTER.x1,
                   x + 2 * PNP_PITCH + RING_OUTER.x2 - 400]
        return [Box(centre - 300, y + RING_OUTER.y1, centre + 300, y + RING_INNER.y1 - 300) for centre in centres]

    def exits(self):
        """The eb strap from the bottom-left emitter, and Qa's pad under the bottom-middle emitter."""
        left, middle = self.emitter(0, 0), self.emitter(1, 0)
        y = self.y + RING_OUTER.y1
        strap = Box(left.cx - 150, y, left.cx + 150, left.y1 + 10)
        pad = Box(middle.cx - 150, y, middle.cx + 150, middle.y1 - 300)
        return strap, pad

    def terminals(self):
        strap, pad = self.exits()
        found = [Terminal(strap, self.outer, "down"), Terminal(pad, self.centre, "down")]
        found += [Terminal(box, "vss", "down") for box in self.pads()]
        return found

    def top(self):
        return self.y + 2 * PNP_PITCH + self.unit.bbox.height

    def draw(self, canvas):
        for row in range(3):
            for column in range(3):
                x, y = self.origin(column, row)
                canvas.place(self.unit, db.Trans(db.Vector(x, y)))

                # Join base and collector rings on local interconnect
                outer, inner = RING_OUTER.moved(x, y), RING_INNER.moved(x, y)
                canvas.box("li", outer.x1, outer.y1, outer.x2, inner.y1)
                canvas.box("li", outer.x1, inner.y2, outer.x2, outer.y2)
                canvas.box("li", outer.x1, inner.y1, inner.x1, inner.y2)
                canvas.box("li", inner.x2, inner.y1, outer.x2, inner.y2)

        # Ring of the outer emitters
        half = BRIDGE_WIDTH // 2
        ring = [(0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1), (0, 0)]
        for (c1, r1), (c2, r2) in zip(ring, ring[1:]):
            one, other = self.emitter(c1, r1), self.emitter(c2, r2)
            if r1 == r2:
                canvas.box("met1", min(one.x2, other.x2) - 10, one.cy - half, max(one.x1, other.x1) + 10, one.cy + half)
            else:
                canvas.box("met1", one.cx - half, min(one.y2, other.y2) - 10, one.cx + half, max(one.y1, other.y1) + 10)

        # Qa's emitter down on metal 2 to its pad
        strap, pad = self.exits()
        middle = self.emitter(1, 1)
        canvas.rect("met1", strap)
        canvas.rect("met1", pad)
        canvas.via("via1", middle.cx, middle.cy, long_x=False)
        canvas.via("via1", pad.cx, pad.cy, long_x=False)
        canvas.box("met2", pad.cx - 200, pad.cy - 200, pad.cx + 200, middle.cy + 200)

        # vss pads on the bottom ring
        for box in self.pads():
            canvas.rect("met1", box)
            canvas.cuts("mcon", box.grown(-60, 0), 100)


def check_placed(devices, groups, arrays):
    """Stop unless every finger and resistor of the cell is placed exactly once."""
    fingers = Counter(finger.device for group in groups for finger in group.fingers if finger.device != "dummy")
    wanted = Counter({name: devices.fingers(name) for name in devices.mos})
    if fingers != wanted:
        raise ValueError(f"placed fingers differ from the netlist: {dict((fingers - wanted) + (wanted - fingers))}")
    pieces = Counter(piece.name for array in arrays for place in array.places for piece in place)
    missing = [name for name in devices.resistors if pieces[name] != 1]
    if missing:
        raise ValueError(f"resistors not placed exactly once: {missing}")


# Floorplan

def build(path):
    data = load()
    canvas = Canvas(CELL)
    devices = Devices(data, canvas)

    # Groups of unit fingers
    print("bias: placing unit devices")
    mirrors, grid = mirror_rows(devices)
    for index, places in enumerate(grid):
        print(f"bias: mirror row {index}: " + " ".join(name.removeprefix("XM") for name in places))
    pair = input_pair(devices)
    half = devices.fingers("XMtail") // 2
    fingers = [dummy("vss")] + devices.all_fingers("XMtail")[:half] + side_by_side(devices, ["XMnt", "XMcp"]) \
        + devices.all_fingers("XMtail")[half:] + [dummy("vss")]
    tail = Group("tail", devices.unit("XMtail"), fingers, breaks=ends(fingers))
    decap = Group("decap", devices.unit("XMcm"), devices.all_fingers("XMcm"))
    startup = [Group(name.lower(), devices.unit(name), devices.all_fingers(name))
               for name in ("XMinvn", "XMsoff", "XMsd", "XMst", "XMrn")]
    load_group = load_pair(devices)
    fingers = [dummy("vdd")] + side_by_side(devices, ["XMtb", "XMilim", "XMcn"]) + [dummy("vdd")]
    sources = Group("sources", devices.unit("XMtb"), fingers, breaks=ends(fingers))
    agc = devices.finger("XMagc")
    agc = Finger(agc.device, agc.gate, agc.source, STEER_VSS if agc.drain == "vss" else agc.drain)
    steer = Group("steer", devices.unit("XMsy"), [agc] + devices.all_fingers("XMsy") + [agc])
    pull = Group("pull", devices.unit("XMsu1"), [devices.finger(f"XMsu{index}") for index in range(1, 5)])
    small = [Group(name.lower(), devices.unit(name), devices.all_fingers(name)) for name in ("XMinvp", "XMoff", "XMrp")]

    # Resistor arrays and the pnp
    divider = divider_array(devices)
    drops = drop_array(devices)
    core = core_array(devices)
    pnp_unit, middle = devices.pnp["XQa"]
    outer = {net for name, (_unit, net) in devices.pnp.items() if name != "XQa"}
    if len(outer) != 1 or len(devices.pnp) != 9:
        raise SizingError("the pnp array needs Qa and eight pnp on one other emitter net")
    pnp = PnpArray("pnp", pnp_unit, middle, outer.pop())
    for array in (divider, drops, core):
        print(f"bias: {array.name} resistors: " + " ".join("+".join(piece.name.removeprefix("XR") for piece in place)
                                                            for place in array.places))

    groups = mirrors + [pair, tail, decap, load_group, sources, steer, pull] + startup + small
    check_placed(devices, groups, [divider, drops, core])

    # Rows from the bottom up: resistors and the pnp, the nfet rows, then the pfet rows in the n-well
    rows = [
        Row("divider", [divider, pnp]),
        Row("core", [core, drops]),
        Row("opamp", [decap, pair, tail]),
        Row("startup", startup),
        Row("switches", [pull] + small + [load_group], well="n"),
        Row("sources", [sources, steer], well="n"),
    ]
    rows += [Row(f"mirror{index}", [group], well="n") for index, group in enumerate(mirrors)]
    for row in rows:
        row.arrange(EDGE)
        print(f"bias: row {row.name}: {', '.join(item.name for item in row.items)}, {row.width / 1000:.1f} um")
    width = snap(max(row.width for row in rows) + 2 * EDGE)

    # Columns and tracks
    # Give vdd a column, because resistor ends in the substrate rows reach vdd, and one to the agc drain's vss.
    print("bias: planning tracks and columns")
    plan = Plan(rows, width, bias.PORTS, extra={"vdd": [], STEER_VSS: []})
    plan.decide()

    # Let the agc drain's column reach down to the last substrate row, where it lands on the vss rail track
    below = next(index for index, row in enumerate(rows) if row.well == "n") - 1
    plan.verticals[STEER_VSS].update(range(below, min(plan.verticals[STEER_VSS])))
    plan.choose_columns(EDGE - 400, width - EDGE + 400)
    plan.assign_tracks()

    # Rows from the bottom rail up, sharing their tap stripes
    centre = RAIL // 2
    p_centres, n_centres = [centre], []
    for row in rows:
        low, high = row.ring_offsets()
        if row.well == "n" and not n_centres:
            centre += NWELL_GAP
            n_centres.append(centre)
        row.place(centre - low)
        centre = row.y + high
        (n_centres if row.well == "n" else p_centres).append(centre)
    height = centre + RAIL // 2
    rail_track = plan.track(below, "vss", "bottom")
    plan.extra[STEER_VSS] = [rail_track.y]

    print("bias: drawing")
    for row in rows:
        for item in row.items:
            item.draw(canvas)
    plan.draw(canvas)
    canvas.via("via2", plan.columns[STEER_VSS], rail_track.y, below=False, above=False)

    # Taps, rails and the n-well
    tap_region(canvas, width, "p", p_centres, rail_low=True, edge_low=True)
    tap_region(canvas, width, "n", n_centres, rail_high=True, edge_high=True)

    # Port labels
    for port in bias.PORTS:
        if port == "vss":
            canvas.label(port, "met1", width // 2, RAIL // 2)
        elif port == "vdd":
            canvas.label(port, "met1", width // 2, height - RAIL // 2)
        else:
            link = plan.links[port]
            canvas.label(port, "met3", link.cx, link.cy)
    canvas.box("boundary", 0, 0, width, height)
    canvas.write(path)

    active = sum(group.count()[0] for group in groups)
    dummies = sum(group.count()[1] for group in groups)
    print(f"bias: {active} unit transistors, {dummies} dummies, {len(devices.resistors)} resistors, {len(devices.pnp)} pnp")
    print(f"bias: {width / 1000:.2f} um x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def main():
    return common.run("bias", build, (SizingError, ValueError, FileNotFoundError))


if __name__ == "__main__":
    sys.exit(main())
