"""Trim DAC cell layout"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import common  # noqa: E402
from common import EDGE, NWELL_GAP, RAIL, Canvas, Finger, Group, Plan, Row, snap, tap_region  # noqa: E402
from robgyra import trim_dac  # noqa: E402
from robgyra.sizing import SizingError, load  # noqa: E402

DEVICES = ROOT / "build" / "devices"
CELL = "trim_dac"

# Rows of the nfet unit array, odd so that the one-finger bit sits in the middle
ARRAY_ROWS = 13

# Weight of a row step against a column step in the distance from the middle, about the row pitch over the finger pitch
ROW_WEIGHT = 3.0

# Pattern of diode (d) and output (o) fingers in each pfet mirror row, symmetric about its middle
MIRROR_PATTERN = "oodoo"
MIRROR_ROWS = 2


def dummy(rail):
    return Finger("dummy", rail, rail, rail)


def ends(fingers):
    """Finger indices that start an island, so that the dummies at both ends stand apart.

    A dummy that shared diffusion with its neighbour would bring its gate bar within 50 nm of the units' bar.
    """
    return {1, len(fingers) - 1}


class Devices:
    """Fingers and finger counts of every transistor, from the sizing file"""

    def __init__(self, data):
        self.table = {}
        for name, group, drain, gate, source, bulk, fingers in trim_dac.devices(data):
            rail = "vdd" if group == "mirror" else "vss"
            if bulk != rail:
                raise SizingError(f"{name} has its bulk on {bulk}, and the layout ties it to {rail}")
            self.table[name] = (group, Finger(name, gate, source, drain), fingers)

    def finger(self, name):
        return self.table[name][1]

    def fingers(self, name):
        return self.table[name][2]

    def named(self, group):
        return [name for name, (found, _finger, _count) in self.table.items() if found == group]


def spread(counts, rows):
    """Common-centroid places of the unit fingers in a grid: every device is point-symmetric about the middle.

    Places are taken in pairs about the middle, nearest the middle first, and handed to the device that lags
    most behind its share, so that every device spreads over the whole array. The one odd device takes the middle.
    """
    total = sum(counts.values())
    columns = -(-total // rows)
    if rows % 2 == 0 or columns % 2 == 0 or rows * columns != total:
        raise SizingError(f"{total} unit fingers do not fill an array of {rows} rows with an odd number of columns")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) != 1:
        raise SizingError(f"exactly one device of the unit array may have an odd finger count, not {odd}")

    middle = (rows // 2, columns // 2)
    halves = [(row, column) for row in range(rows) for column in range(columns)
              if (row, column) < (rows - 1 - row, columns - 1 - column)]
    halves.sort(key=lambda place: ((place[0] - middle[0]) * ROW_WEIGHT) ** 2 + (place[1] - middle[1]) ** 2)

    pairs = {name: count // 2 for name, count in counts.items()}
    given = dict.fromkeys(counts, 0)
    grid = [[None] * columns for _ in range(rows)]
    grid[middle[0]][middle[1]] = odd[0]
    for index, (row, column) in enumerate(halves, start=1):
        name = max((name for name in counts if given[name] < pairs[name]),
                   key=lambda name: pairs[name] * index / len(halves) - given[name])
        given[name] += 1
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    return grid


def unit_rows(devices, unit):
    """The nfet unit array, one group of fingers for each row with a dummy at either end."""
    inputs = devices.named("unit")
    legs = [name for name in inputs if not name.startswith("XMin")]
    inputs = [name for name in inputs if name.startswith("XMin")]
    counts = {"input": sum(devices.fingers(name) for name in inputs)} | {name: devices.fingers(name) for name in legs}
    grid = spread(counts, ARRAY_ROWS)

    # Hand out the input places to the input devices in turn, which LVS joins as parallel devices
    queue = [name for name in inputs for _ in range(devices.fingers(name))]
    groups = []
    for index, places in enumerate(grid):
        fingers = [dummy("vss")]
        for name in places:
            fingers.append(devices.finger(queue.pop(0) if name == "input" else name))
        fingers.append(dummy("vss"))
        groups.append(Group(f"units{index}", unit, fingers, breaks=ends(fingers)))
    return groups, grid


def mirror_rows(devices, unit):
    """The pfet mirror, diode and output fingers interdigitated in rows of one pattern, with dummies at the ends."""
    diode, output = "XMpd", "XMpo"
    repeats, left = divmod(devices.fingers(diode), MIRROR_PATTERN.count("d") * MIRROR_ROWS)
    if left or repeats * MIRROR_PATTERN.count("o") * MIRROR_ROWS != devices.fingers(output):
        raise SizingError(f"{diode} and {output} do not fill {MIRROR_ROWS} rows of the pattern {MIRROR_PATTERN}")
    pattern = MIRROR_PATTERN * repeats
    groups = []
    for index in range(MIRROR_ROWS):
        fingers = [dummy("vdd")] + [devices.finger(diode if kind == "d" else output) for kind in pattern] + [dummy("vdd")]
        groups.append(Group(f"mirror{index}", unit, fingers, breaks=ends(fingers)))
    return groups


def switch_groups(devices, unit):
    """Leg switches, the cascode pair and the enable switch, each device's fingers side by side."""
    legs = ["XSfix"] + sorted((name for name in devices.named("switch") if name.startswith("XSb")), reverse=True)
    fingers = [devices.finger(name) for name in legs for _ in range(devices.fingers(name))]
    switches = Group("switches", unit, fingers)
    cascode = Group("cascode", unit, [devices.finger("XKin")] * devices.fingers("XKin"))
    enable = Group("enable", unit, [devices.finger(name) for name in ("XKsum", "XSen") for _ in range(devices.fingers(name))])
    return [switches, cascode, enable]


def build(path):
    data = load()
    devices = Devices(data)
    canvas = Canvas(CELL)
    units = {group: canvas.device(trim_dac.unit_name(group), DEVICES / f"{trim_dac.unit_name(group)}.gds")
             for group in trim_dac.GROUPS}

    # Groups of unit fingers
    print("trim_dac: placing unit devices")
    array, grid = unit_rows(devices, units["unit"])
    switches = switch_groups(devices, units["switch"])
    mirrors = mirror_rows(devices, units["mirror"])
    pullup = Group("pullup", units["mirror"], [devices.finger("XMpu")])
    for index, places in enumerate(grid):
        print(f"trim_dac: array row {index}: " + " ".join("D" if name == "input" else name.removeprefix("XM")[:3] for name in places))

    # Rows from the bottom up: the unit array, the switches, then the pfet mirror in the n-well
    rows = [Row(f"array{index}", [group]) for index, group in enumerate(array)]
    rows.append(Row("switches", switches))
    rows += [Row(f"mirror{index}", [group] + ([pullup] if index == MIRROR_ROWS - 1 else []), well="n")
             for index, group in enumerate(mirrors)]
    for row in rows:
        row.arrange(EDGE)
    width = snap(max(row.width for row in rows) + 2 * EDGE)

    # Columns and tracks
    # Give vdd a column, because the gates of the fixed leg's switch are the only vdd terminals in an nfet row.
    print("trim_dac: planning tracks and columns")
    plan = Plan(rows, width, trim_dac.PORTS, extra={"vdd": []})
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

    print("trim_dac: drawing")
    for row in rows:
        for item in row.items:
            item.draw(canvas)
    plan.draw(canvas)

    # Taps, rails and the n-well
    tap_region(canvas, width, "p", p_centres, rail_low=True, edge_low=True)
    tap_region(canvas, width, "n", n_centres, rail_high=True, edge_high=True)

    # Port labels
    for port in trim_dac.PORTS:
        if port == "vss":
            canvas.label(port, "met1", width // 2, RAIL // 2)
        elif port == "vdd":
            canvas.label(port, "met1", width // 2, height - RAIL // 2)
        else:
            link = plan.links[port]
            canvas.label(port, "met3", link.cx, link.cy)
    canvas.box("boundary", 0, 0, width, height)
    canvas.write(path)

    groups = array + switches + mirrors + [pullup]
    active = sum(group.count()[0] for group in groups)
    dummies = sum(group.count()[1] for group in groups)
    print(f"trim_dac: {active} unit transistors, {dummies} dummies")
    print(f"trim_dac: {width / 1000:.2f} um x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def main():
    return common.run("trim_dac", build, (SizingError, ValueError, FileNotFoundError))


if __name__ == "__main__":
    sys.exit(main())
