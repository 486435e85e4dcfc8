"""OTA cell layout"""

import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import common  # noqa: E402
from common import EDGE, NWELL_GAP, RAIL, Canvas, Finger, Group, Passive, Plan, Row, snap, tap_region  # noqa: E402
from robgyra.layout_params import passive_name, unit_name  # noqa: E402
from robgyra.sizing import OTA_MOS, OTA_PASSIVE, OTA_PORTS, SizingError, load, mos_size  # noqa: E402

DEVICES = ROOT / "build" / "devices"
CELL = "ota"

# Distance between the columns of the gain-cell nodes, to keep their coupling low
PAIR_APART = 2800


class Instances:
    """Finger count and nets of every OTA transistor, from the sizing file"""

    def __init__(self, data):
        self.table = {}
        for name, group, drain, gate, source, bulk, units in OTA_MOS:
            model, _, _, fingers = mos_size(data, group, units)
            rail = "vdd" if "pfet" in model else "vss"
            if bulk != rail:
                raise SizingError(f"{name} has its bulk on {bulk}, and the layout ties it to {rail}")
            self.table[name] = (group, Finger(name, gate, source, drain), fingers)

    def group(self, name):
        return self.table[name][0]

    def finger(self, name):
        return self.table[name][1]

    def fingers(self, name):
        return self.table[name][2]


def dummy(rail):
    return Finger("dummy", rail, rail, rail)


def centroid(first, second, count):
    """ABBA order repeated, count places of each."""
    order = []
    for index in range(count):
        order += [first, second] if index % 2 == 0 else [second, first]
    return order


def paired(instances, order):
    """Two fingers for each place, sharing their drain; an odd finger is left on its own at the end."""
    fingers = [instances.finger(name) for name in order for _ in range(2)]
    leftover = [instances.finger(name) for name in dict.fromkeys(order) if instances.fingers(name) % 2]
    return fingers + leftover


def interleaved(instances, first, second):
    """Pairs of two matched devices in common-centroid order."""
    places = min(instances.fingers(first), instances.fingers(second)) // 2
    return paired(instances, centroid(first, second, places))


def mirrored(instances, pairs):
    """A mirror placed symmetrically, outer pairs first: (a, a) splits a, (a, b) puts a left and b right.

    Devices with even finger counts share their sources in pairs of fingers. Otherwise every finger is
    an island of its own in one orientation. Returns the fingers and whether they keep one orientation.
    """
    names = {name for pair in pairs for name in pair}
    step = 2 if all(instances.fingers(name) % 2 == 0 for name in names) else 1
    left, right = [], []
    for first, second in pairs:
        if first == second:
            places = instances.fingers(first) // step
            left += [first] * (places // 2)
            right += [first] * (places - places // 2)
        else:
            left += [first] * (instances.fingers(first) // step)
            right += [second] * (instances.fingers(second) // step)
    fingers = [instances.finger(name) for name in left + right[::-1] for _ in range(step)]
    return fingers, step == 1


def floorplan(fixed, floating):
    """Rows for the small groups that fit anywhere: the narrowest cell, then the fewest moves from home."""
    best = None
    names = list(floating)
    for choice in itertools.product(*(list(floating[name]) for name in names)):
        rows = []
        for row_name, slots in fixed:
            items = []
            for slot in slots:
                if isinstance(slot, str):
                    if dict(zip(names, choice)).get(slot) == row_name:
                        items.append(floating[slot][row_name])
                else:
                    items.append(slot)
            rows.append((row_name, items))
        widths = []
        for row_name, items in rows:
            probe = Row(row_name, items)
            probe.arrange(EDGE)
            widths.append(probe.width)
        moves = sum(1 for name, row in zip(names, choice) if row != next(iter(floating[name])))
        score = (max(widths), moves)
        if best is None or score < best[0]:
            best = (score, rows)
    return best[1]


def build(path):
    data = load()
    instances = Instances(data)
    canvas = Canvas(CELL)
    units = {}
    for name in instances.table:
        group = instances.group(name)
        if group not in units:
            units[group] = canvas.device(unit_name(group), DEVICES / f"{unit_name(group)}.gds")
    passives = {}
    for name, kind, first, second in OTA_PASSIVE:
        passives[name] = (canvas.device(passive_name(kind), DEVICES / f"{passive_name(kind)}.gds"), first, second)

    # Groups of unit fingers
    print("ota: placing unit devices")
    input_pair = Group("input", units["input"], [dummy("vss")] + [instances.finger(n) for n in centroid(
        "XMin1", "XMin2", instances.fingers("XMin1"))] + [dummy("vss")], same_orientation=True)
    fingers, single = mirrored(instances, [("XMpn", "XMpn"), ("XMxr", "XMxr"), ("XMt1", "XMt2")])
    tails = Group("tail", units["tail"], fingers, same_orientation=single)
    fingers, single = mirrored(instances, [("XMc1", "XMc2")])
    correction = Group("correction", units["correction"], fingers, same_orientation=single)
    fingers, single = mirrored(instances, [("XMn", "XMnm")])
    mirror_n = Group("mirror_n", units["mirror_n"], fingers, same_orientation=single)
    fingers, single = mirrored(instances, [("XMp1", "XMp2"), ("XMpr", "XMpr")])
    fold = Group("fold", units["fold"], fingers, same_orientation=single)
    fingers, single = mirrored(instances, [("XMo1", "XMo2"), ("XMo1m", "XMo2m")])
    mirror_p = Group("mirror_p", units["mirror_p"], fingers, same_orientation=single)
    diodes = Group("diode", units["diode"], [dummy("vss")] + interleaved(instances, "XMd1", "XMd2") + [dummy("vss")])
    gain = Group("gain", units["gain"], [dummy("vss")] + interleaved(instances, "XMq1", "XMq2") + [dummy("vss")])
    ytail = Group("ytail", units["ytail"], interleaved(instances, "XMy", "XMyr"))
    ce_left = Group("ce1", units["ce"], [instances.finger("XCe1")])
    ce_right = Group("ce2", units["ce"], [instances.finger("XCe2")])
    groups = [input_pair, tails, correction, mirror_n, fold, mirror_p, diodes, gain, ytail, ce_left, ce_right]

    # Passives
    re_unit, re_first, re_second = passives["XRe"]
    rd_unit, rd_first, rd_second = passives["XRd"]
    degeneration = Passive("re", re_unit, (re_first, re_second), rotate=True)
    load_resistor = Passive("rd", rd_unit, (rd_second, rd_first), directions=("down", "up"))

    # Rows from the bottom up, CE on either side of RE; the small groups go where the cell stays narrowest
    fixed = [
        ("ytail", [ce_left, degeneration, ce_right, "rd", ytail, "mirror_n", "correction"]),
        ("input", [input_pair, "correction", tails, "mirror_n", "rd"]),
        ("gain", ["rd", diodes, gain, "mirror_n", "correction"]),
    ]
    floating = {
        "correction": {"input": correction, "gain": correction, "ytail": correction},
        "mirror_n": {"input": mirror_n, "gain": mirror_n, "ytail": mirror_n},
        "rd": {"ytail": load_resistor, "gain": load_resistor, "input": load_resistor},
    }
    rows = [Row(name, items) for name, items in floorplan(fixed, floating)]
    rows.append(Row("pmos", [fold, mirror_p], well="n"))
    for row in rows:
        row.arrange(EDGE)
        print(f"ota: row {row.name}: {', '.join(item.name for item in row.items)}")
    width = snap(max(row.width for row in rows) + 2 * EDGE)

    # Columns and tracks
    # Give vdd a column, because the CE gates are the only vdd terminals in an nfet row and must reach the pmos rail track.
    print("ota: planning tracks and columns")
    plan = Plan(rows, width, OTA_PORTS, extra={"vdd": []}, apart={frozenset(("d1", "d2")): PAIR_APART})
    plan.decide()
    plan.choose_columns(EDGE - 400, width - EDGE + 400)
    plan.assign_tracks()

    # Rows from the bottom rail up, sharing their tap stripes
    centre = RAIL // 2
    ring_centres = [centre]
    for row in rows:
        low, high = row.ring_offsets()
        if row.well == "n":
            centre += NWELL_GAP
            nwell_low = centre
        row.place(centre - low)
        centre = row.y + high
        ring_centres.append(centre)
    height = centre + RAIL // 2

    print("ota: drawing")
    for row in rows:
        for item in row.items:
            item.draw(canvas)
    plan.draw(canvas)

    # Taps, rails and the n-well
    tap_region(canvas, width, "p", ring_centres[:len(rows)], rail_low=True, edge_low=True)
    tap_region(canvas, width, "n", [nwell_low, ring_centres[-1]], rail_high=True, edge_high=True)

    # Port labels
    for port in OTA_PORTS:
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
    print(f"ota: {active} unit transistors, {dummies} dummies, {len(passives)} passives")
    print(f"ota: {width / 1000:.2f} um x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def main():
    return common.run("ota", build, (SizingError, ValueError, FileNotFoundError))


if __name__ == "__main__":
    sys.exit(main())
