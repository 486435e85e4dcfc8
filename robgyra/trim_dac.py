"""Trim DAC"""

import math
from pathlib import Path

import numpy as np

from robgyra import measure, sizing, target

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PORTS = ["itune", "trim4", "trim3", "trim2", "trim1", "trim0", "en", "iy", "vdd", "vss"]

# The kit's models pick their bin by the total width of an instance, and a width outside every bin has no model
BIN_LOW_UM = 7.0
BIN_HIGH_UM = 1010.0

TARGET_NUMBERS = ["unit_w_um", "unit_l_um", "switch_w_um", "switch_l_um", "mirror_w_um", "mirror_l_um"]
TARGET_COUNTS = ["mirror_ratio", "input_devices", "cascode_fingers", "enable_fingers", "mirror_fingers"]
GROUPS = {"unit": NFET, "switch": NFET, "mirror": PFET}

# Bench table
TABLE = "trim_dac_dc.txt"
COLUMNS = ["row", "itune", "code", "en", "iy", "idd"]
POINTS = ("low", "nominal", "high")


# Sizing section

positive, count = sizing.positive, sizing.count


def section(data):
    """The [trim_dac] section of the sizing file, from the target's [trim_dac], [trim] and [budget]."""
    table = data.get("trim_dac")
    if not isinstance(table, dict):
        raise target.TargetError("target file has no [trim_dac] table")
    for key in TARGET_NUMBERS + TARGET_COUNTS:
        if key not in table:
            raise target.TargetError(f"target file lacks trim_dac.{key}")
    for key in TARGET_NUMBERS:
        positive(table[key], f"trim_dac.{key}", target.TargetError)
    for key in TARGET_COUNTS:
        count(table[key], f"trim_dac.{key}", target.TargetError)

    # The budget counts the DAC's own branch at IY over the mirror ratio
    ratio = table["mirror_ratio"]
    if ratio != data["budget"]["dac_mirror_ratio"]:
        raise target.TargetError(f"trim_dac.mirror_ratio = {ratio} differs from budget.dac_mirror_ratio = {data['budget']['dac_mirror_ratio']}")

    trim = data["trim"]
    codes = trim["codes"]
    bits = round(math.log2(codes)) if codes >= 2 else 0
    if bits < 1 or 2**bits != codes:
        raise target.TargetError(f"trim.codes = {codes} is not a power of two")
    result = {
        "n0": int(trim["n0"]),
        "nd": int(trim["nd"]),
        "bits": bits,
        "nominal_code": int(trim["nominal_code"]),
        "mirror_ratio": ratio,
        "input_devices": table["input_devices"],
        "cascode_fingers": table["cascode_fingers"],
        "enable_fingers": table["enable_fingers"],
        "mirror_fingers": table["mirror_fingers"],
        "device": {
            group: {"model": model, "w": float(table[f"{group}_w_um"]), "l": float(table[f"{group}_l_um"])}
            for group, model in GROUPS.items()
        },
    }
    try:
        devices({"trim_dac": result})
    except sizing.SizingError as error:
        raise target.TargetError(str(error)) from None
    return result


def read(data):
    """The checked [trim_dac] section of a sizing file."""
    found = data.get("trim_dac")
    if not isinstance(found, dict):
        raise sizing.SizingError("sizing file has no [trim_dac] table")
    for key in ("n0", "nd", "bits", "mirror_ratio", "input_devices", "cascode_fingers", "enable_fingers", "mirror_fingers"):
        if key not in found:
            raise sizing.SizingError(f"sizing file lacks trim_dac.{key}")
        count(found[key], f"trim_dac.{key}", sizing.SizingError)
    trims = sum(port.startswith("trim") for port in PORTS)
    if found["bits"] != trims:
        raise sizing.SizingError(f"trim_dac.bits = {found['bits']}, but the cell has {trims} trim ports")
    if "nominal_code" not in found:
        raise sizing.SizingError("sizing file lacks trim_dac.nominal_code")
    code = found["nominal_code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** found["bits"]:
        raise sizing.SizingError(f"trim_dac.nominal_code = {code!r} is not a code of {found['bits']} bits")
    for group, model in GROUPS.items():
        device = found.get("device", {}).get(group) if isinstance(found.get("device"), dict) else None
        if not isinstance(device, dict):
            raise sizing.SizingError(f"sizing file lacks trim_dac.device.{group}")
        if device.get("model") != model:
            raise sizing.SizingError(f"trim_dac.device.{group}.model is {device.get('model')!r}, expected {model}")
        for key in ("w", "l"):
            positive(device.get(key), f"trim_dac.device.{group}.{key}", sizing.SizingError)
    if (found["nd"] * found["mirror_ratio"]) % found["input_devices"]:
        raise sizing.SizingError(
            f"{found['nd'] * found['mirror_ratio']} input fingers do not split into {found['input_devices']} equal devices"
        )
    return found


def devices(data):
    """Name, group, drain, gate, source, bulk and finger count of every transistor."""
    found = read(data)
    ratio = found["mirror_ratio"]
    per_input = found["nd"] * ratio // found["input_devices"]
    rows = [(f"XMin{index}", "unit", "ngate", "ngate", "vss", "vss", per_input) for index in range(1, found["input_devices"] + 1)]
    rows.append(("XMfix", "unit", "dfix", "ngate", "vss", "vss", found["n0"]))
    rows += [(f"XMb{bit}", "unit", f"d{bit}", "ngate", "vss", "vss", 2**bit) for bit in range(found["bits"])]
    rows.append(("XSfix", "switch", "sum", "vdd", "dfix", "vss", found["n0"]))
    rows += [(f"XSb{bit}", "switch", "sum", f"trim{bit}", f"d{bit}", "vss", 2**bit) for bit in range(found["bits"])]
    rows.append(("XKin", "switch", "itune", "itune", "ngate", "vss", found["cascode_fingers"] * ratio))
    rows.append(("XKsum", "switch", "cas", "itune", "sum", "vss", found["cascode_fingers"]))
    rows.append(("XSen", "switch", "pgate", "en", "cas", "vss", found["enable_fingers"]))
    rows.append(("XMpd", "mirror", "pgate", "pgate", "vdd", "vdd", found["mirror_fingers"]))
    rows.append(("XMpo", "mirror", "iy", "pgate", "vdd", "vdd", found["mirror_fingers"] * ratio))
    rows.append(("XMpu", "mirror", "pgate", "en", "vdd", "vdd", 1))

    # Keep every instance inside the one model bin
    for group, device in found["device"].items():
        if device["w"] < BIN_LOW_UM:
            raise sizing.SizingError(f"trim_dac.device.{group}.w = {device['w']} um puts a one-finger device below the {BIN_LOW_UM:g} um bin")
    for name, group, *_nets, fingers in rows:
        width = found["device"][group]["w"] * fingers
        if width > BIN_HIGH_UM:
            raise sizing.SizingError(f"{name} is {width:g} um wide, above the model bin's {BIN_HIGH_UM:g} um")
    return rows


def instances(data):
    """Model, nets and netlist parameters of every instance, as the schematic check reads them."""
    found = read(data)
    result = {}
    for name, group, drain, gate, source, bulk, fingers in devices(data):
        device = found["device"][group]
        parameters = {"W": round(device["w"] * fingers, 6), "L": device["l"], "nf": fingers}
        result[name] = {"model": device["model"], "nets": [drain, gate, source, bulk], "parameters": parameters}
    return result


def tcl(data):
    return [(name, key, value) for name, found in instances(data).items() for key, value in found["parameters"].items()]


def netlist(data):
    return sizing.subcircuit("trim_dac", PORTS, instances(data))


SUPPLY_DECK = """* trim DAC supply current
{netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
iitune 0 itune dc {itune}u
{trims}
ven en 0 dc {{vdd}}
viy iy load dc 0
{loads}
xdut itune {ports} en iy vdd vss trim_dac
.control
set num_threads=1
op
let own_ua = (-i(vdd) - i(viy))*1e6
print own_ua
.endc
.end
"""


def supply_body(data, itune_ua, code):
    """Deck body whose own_ua is the DAC's supply current less IY at one itune and code."""
    found = read(data)
    values = bench(data)
    load = values["trim_dac_load"]
    bits = range(found["bits"] - 1, -1, -1)
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 dc {'{vdd}' if (code >> bit) & 1 else 0}" for bit in bits)
    loads = "\n".join(f"xload{index} load load vss vss {load['model']} L={load['l']} W={load['w']} nf=1" for index in range(1, load["count"] + 1))
    return SUPPLY_DECK.format(netlist=netlist(data).rstrip("\n"), itune=itune_ua, trims=trims, loads=loads,
                              ports=" ".join(f"trim{bit}" for bit in bits))


# Layout units

MOS_LAYOUT = {"nf": 1, "guard": 0, "topc": 1, "botc": 0}


def unit_name(group):
    return f"trim_dac_{group}"


def layout_units(data):
    """Generator name, model and parameters of the unit finger of each group."""
    found = read(data)
    return [(unit_name(group), device["model"], {"w": device["w"], "l": device["l"]} | MOS_LAYOUT)
            for group, device in found["device"].items()]


# Bench values

def bench(data):
    """Values of the trim_dac_dc deck: itune points, codes and the gyrator's iy load."""
    found = read(data)
    trim = data.get("trim")
    if not isinstance(trim, dict):
        raise sizing.SizingError("sizing file has no [trim] table")
    points = []
    for label, key in zip(POINTS, ("itune_low_ua", "nominal_itune_ua", "itune_high_ua")):
        points.append({"label": label, "itune_ua": positive(trim.get(key), f"trim.{key}", sizing.SizingError)})
    if not points[0]["itune_ua"] < points[1]["itune_ua"] < points[2]["itune_ua"]:
        raise sizing.SizingError("trim itune_low_ua, nominal_itune_ua and itune_high_ua must rise")

    # Load iy with the iy reference diode of each gyrator OTA, one ytail finger
    try:
        ytail = data["ota"]["device"]["ytail"]
        load = {"model": ytail["model"], "w": ytail["w"], "l": ytail["l"], "count": len(sizing.GYRATOR_OTA)}
    except (KeyError, TypeError):
        raise sizing.SizingError("sizing file lacks ota.device.ytail") from None
    return {
        "trim_dac_points": points,
        "trim_dac_bits": found["bits"],
        "trim_dac_codes": 2 ** found["bits"],
        "trim_dac_rows": len(points) * 2 ** found["bits"] + 1,
        "trim_dac_load": load,
        "trim_dac_n0": found["n0"],
        "trim_dac_nd": found["nd"],
        "trim_dac_nominal_code": found["nominal_code"],
    }


# Figures

def ideal_gain(values, code):
    return (values["trim_dac_n0"] + code) / values["trim_dac_nd"]


def split(table, values):
    """IY by itune point and code, and the row with en low, from the bench table."""
    codes = values["trim_dac_codes"]
    points = values["trim_dac_points"]
    rows = len(points) * codes + 1
    if table.shape != (rows, len(COLUMNS)):
        raise measure.MeasureError(f"the table holds {table.shape[0]} rows, expected {rows}")
    if not np.array_equal(table[:, 0], np.arange(rows)):
        raise measure.MeasureError("the row column does not count 0 upwards")

    # Check that every row holds the itune, code and en that the deck should have set
    for index, point in enumerate(points):
        block = table[index * codes:(index + 1) * codes]
        if not np.allclose(block[:, 1], point["itune_ua"] * 1e-6, rtol=1e-6, atol=0):
            raise measure.MeasureError(f"itune of the {point['label']} rows is not {point['itune_ua']} uA; render the decks again")
        if not np.array_equal(block[:, 2], np.arange(codes)) or not np.all(block[:, 3] == 1):
            raise measure.MeasureError(f"the {point['label']} rows do not run through codes 0 to {codes - 1} with en high")
    last = table[-1]
    if not (np.isclose(last[1], points[-1]["itune_ua"] * 1e-6, rtol=1e-6, atol=0) and last[2] == codes - 1 and last[3] == 0):
        raise measure.MeasureError("the last row is not en low at the largest itune and the top code")

    iy = {point["label"]: table[index * codes:(index + 1) * codes, 4] for index, point in enumerate(points)}
    idd = {point["label"]: table[index * codes:(index + 1) * codes, 5] for index, point in enumerate(points)}
    for label, currents in iy.items():
        bad = np.flatnonzero(currents <= 0)
        if bad.size:
            raise measure.MeasureError(f"IY at the {label} itune and code {bad[0]} is {currents[bad[0]]:g} A, not positive")
    return iy, idd, last[4]


def steps(currents):
    """Relative step from each code to the next, in percent."""
    return np.diff(currents) / currents[:-1] * 100


def figures(table, values):
    """Gain error, step range, headroom, off current and own supply current of one run."""
    iy, idd, off = split(table, values)
    points = {point["label"]: point["itune_ua"] * 1e-6 for point in values["trim_dac_points"]}
    codes = np.arange(values["trim_dac_codes"])
    ideal = ideal_gain(values, codes)
    gains = {label: iy[label] / itune for label, itune in points.items()}

    errors = [np.max(np.abs(gains[label] / ideal - 1)) * 100 for label in points]
    all_steps = np.concatenate([steps(iy[label]) for label in points])
    top = codes[-1]
    nominal = values["trim_dac_nominal_code"]
    return [
        ("gain_error_pct", max(errors)),
        ("step_max_pct", float(np.max(all_steps))),
        ("step_min_pct", float(np.min(all_steps))),
        ("headroom_pct", abs(gains["high"][top] / gains["nominal"][top] - 1) * 100),
        ("iy_off_ua", abs(off) * 1e6),
        ("own_ua", (idd["nominal"][nominal] - iy["nominal"][nominal]) * 1e6),
        ("gain_code14", gains["nominal"][nominal]),
    ]


def dc_figures(folder, values):
    table = measure.read_table(Path(folder) / TABLE, COLUMNS)
    return figures(table, values)
