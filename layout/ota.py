"""OTA cell layout"""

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


def symmetric(instances, first, second, middle):
    """Two matched devices on either side of the references, which share their sources in the middle."""
    references = [name for name in middle for _ in range(instances.fingers(name))]
    return [first] * instances.fingers(first) + references + [second] * instances.fingers(second)


def fingers_of(instances, order):
    return [instances.finger(name) for name in order]


def islands(order, alone):
    """Finger indices that start a new island, so that the devices named in alone stand on their own."""
    return {index for index, name in enumerate(order)
            if index > 0 and (name in alone or order[index - 1] in alone)}


def halves(instances, first, second):
    """Two matched devices in ABBA order, each place half of a device's fingers, so that both share one centroid."""
    count = instances.fingers(first)
    if count != instances.fingers(second) or count % 2:
        raise SizingError(f"{first} and {second} need one even finger count for common-centroid halves")
    return [instances.finger(name) for name in centroid(first, second, 2) for _ in range(count // 2)]


def spread(instances, device, reference):
    """A reference finger in the middle of the device it mirrors, half of the device on either side."""
    count = instances.fingers(device)
    names = [device] * (count // 2) + [reference] * instances.fingers(reference) + [device] * (count - count // 2)
    return [instances.finger(name) for name in names]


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
    tails = Group("tail", units["tail"], fingers_of(instances, symmetric(instances, "XMt1", "XMt2", ["XMpn", "XMxr"])))
    fingers, single = mirrored(instances, [("XMc1", "XMc2")])
    correction = Group("correction", units["correction"], fingers, same_orientation=single)
    fingers, single = mirrored(instances, [("XMn", "XMnm")])
    mirror_n = Group("mirror_n", units["mirror_n"], fingers, same_orientation=single)
    cascode_n = Group("cascode_n", units["cascode_n"], halves(instances, "XMkn", "XMknm"))
    order = symmetric(instances, "XMp1", "XMp2", ["XMpr"])
    fold = Group("fold", units["fold"], fingers_of(instances, order), breaks=islands(order, ["XMpr"]))
    # Each pfet mirror pair and each pair of its cascodes in common-centroid order, the o1 and o2 cascodes in the middle
    mirror_p1 = Group("mirror_p1", units["mirror_p"], halves(instances, "XMo1", "XMo1m"))
    mirror_p2 = Group("mirror_p2", units["mirror_p"], halves(instances, "XMo2", "XMo2m"))
    cascode_p1 = Group("cascode_p1", units["cascode_p"], halves(instances, "XMk1m", "XMk1"))
    cascode_p2 = Group("cascode_p2", units["cascode_p"], halves(instances, "XMk2m", "XMk2"))
    diodes = Group("diode", units["diode"], [dummy("vss")] + interleaved(instances, "XMd1", "XMd2") + [dummy("vss")])
    gain = Group("gain", units["gain"], [dummy("vss")] + interleaved(instances, "XMq1", "XMq2") + [dummy("vss")])
    ytail = Group("ytail", units["ytail"], spread(instances, "XMy", "XMyr"))
    ce_left = Group("ce1", units["ce"], [instances.finger("XCe1")])
    ce_right = Group("ce2", units["ce"], [instances.finger("XCe2")])
    groups = [input_pair, tails, correction, mirror_n, cascode_n, fold, mirror_p1, mirror_p2, cascode_p1, cascode_p2,
              diodes, gain, ytail, ce_left, ce_right]

    # Passives
    re_unit, re_first, re_second = passives["XRe"]
    rd_unit, rd_first, rd_second = passives["XRd"]
    degeneration = Passive("re", re_unit, (re_first, re_second), rotate=True)
    # RD with cs at the bottom, which goes straight down to the diodes' source track, and vss on top
    load_resistor = Passive("rd", rd_unit, (rd_first, rd_second), directions=("down", "up"))

    # Rows from the bottom up, CE on either side of RE. The lag of Gm grows with the capacitance of d1, d2, o1, o2
    # and nm, so the rows keep their wires short: the input row lies between the diodes and the fold, which all
    # hold d1 and d2; the nfet mirror and its cascodes lie in the row below the pfet ones, with which they share nm;
    # and the pfet mirrors lie beside the fold, with the o1 and o2 cascodes in the middle of their blocks above.
    rows = [
        Row("ytail", [ce_left, degeneration, ce_right, ytail]),
        Row("gain", [load_resistor, diodes, gain]),
        Row("input", [input_pair, tails, correction, mirror_n, cascode_n]),
        Row("fold", [fold, mirror_p2, mirror_p1], well="n"),
        Row("cascode", [cascode_p2, cascode_p1], well="n"),
    ]
    for row in rows:
        row.arrange(EDGE)
        print(f"ota: row {row.name}: {', '.join(item.name for item in row.items)}")
    width = snap(max(row.width for row in rows) + 2 * EDGE)

    # Columns and tracks
    # Give vdd a column, because the CE gates are the only vdd terminals in an nfet row and must reach the pmos rail track.
    print("ota: planning tracks and columns")
    # Put the out column at the right edge and keep the inputs at the left, so that the gyrator's a and b buses,
    # which run from one OTA's out to the next one's input, stay short.
    plan = Plan(rows, width, OTA_PORTS, extra={"vdd": []}, apart={frozenset(("d1", "d2")): PAIR_APART},
                home={"out": width - EDGE})
    plan.decide()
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

    print("ota: drawing")
    for row in rows:
        for item in row.items:
            item.draw(canvas)
    plan.draw(canvas)

    # Taps, rails and the n-well
    tap_region(canvas, width, "p", p_centres, rail_low=True, edge_low=True)
    tap_region(canvas, width, "n", n_centres, rail_high=True, edge_high=True)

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
