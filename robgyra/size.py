"""OTA and tank sizing"""

import math
import shutil
import time
from pathlib import Path

import numpy as np

from robgyra import characterize, gmid, passives, sizing, target

BUILD = sizing.ROOT / "build" / "sizing"
FINAL_NETLIST = BUILD / "work" / "final" / "ota.spice"

# Finger width of each device group, in um
FINGER = {
    "input": 10.0,
    "tail": 8.0,
    "correction": None,
    "fold": 8.0,
    "diode": 10.0,
    "gain": 10.0,
    "ytail": 12.0,
    "mirror_p": 5.0,
    "mirror_n": 4.0,
}

# Groups drawn as matched pairs, whose finger count must be even
EVEN = ("input", "tail", "diode", "gain", "mirror_p")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
IY_POINTS = 5
CHARACTERIZE_POINTS = 9


class SizeError(Exception):
    pass


def progress(message):
    print(f"size: {message}", flush=True)


# Tank and Gm range

def tank(data):
    c1 = data["tank"]["c1_pf"] * 1e-12
    c2 = c1
    series = c1 * c2 / (c1 + c2)
    return {"c1": c1, "c2": c2, "c": 4 * series, "series": series}


def gm_for(frequency, caps, wiring):
    """Gm that tunes the ideal tank to a frequency, with the wiring capacitance added."""
    return 2 * math.pi * frequency * math.sqrt(caps["c"] * caps["series"] * (1 + wiring))


def gm_range(data, caps, scales):
    """Least and greatest Gm the OTA must give over the corners and the trim code of the benches."""
    spread = data["spread"]
    wiring = data["tank"]["wiring_fraction"]
    bench_gain = target.trim_gain(data, data["trim"]["bench_code"])
    low_cap = min(scale["capacitance"] for scale in scales.values())
    high_cap = max(scale["capacitance"] for scale in scales.values())
    other = spread["gm"] + spread["parasitic"] + spread["mismatch"] + spread["margin"]
    f_min = data["target"]["f_min_mhz"] * 1e6
    f_max = data["target"]["f_max_mhz"] * 1e6
    low = gm_for(f_min, caps, wiring) * math.sqrt(low_cap) * (1 - other) / bench_gain
    high = gm_for(f_max, caps, wiring) * math.sqrt(high_cap) * (1 + other) / bench_gain
    centre = gm_for(data["target"]["f_center_mhz"] * 1e6, caps, wiring)
    return low, centre, high


# Devices from the gm/ID tables

def fingers(group, width):
    size = FINGER[group]
    count = max(1, round(width / size))
    if group in EVEN and count % 2:
        count += 1
    return count, round(width / count * 100) / 100


def device(group, model, width, length):
    count, finger = fingers(group, width)
    return {"model": model, "w": finger, "l": length, "fingers": count}


def size_devices(data, iy_max, iy_mid, re_ohms, tables):
    """Every OTA device from the tables at tt and 27 C."""
    ota = data["ota"]
    ix = ota["ix_ua"] * 1e-6
    nfet, pfet = tables["nfet"], tables["pfet"]
    devices = {}

    # Input pair for gm_in*RE at IX/2
    gm_id = ota["input_gm_re"] / re_ohms / (ix / 2)
    density = nfet.density_at_gm_id(ota["input_length_um"], gm_id, vds=0.5, vsb=0.3)
    devices["input"] = device("input", NFET, (ix / 2) / density, ota["input_length_um"])

    # Tails, fold sources and mirrors at low saturation voltage
    density = nfet.density_at_gm_id(ota["tail_length_um"], ota["tail_gm_id"], vds=0.3, vsb=0.0)
    devices["tail"] = device("tail", NFET, (ix / 2) / density, ota["tail_length_um"])
    devices["ytail"] = device("ytail", NFET, iy_max / density, ota["tail_length_um"])
    ytail_width = devices["ytail"]["w"] * devices["ytail"]["fingers"]
    devices["correction"] = {
        "model": NFET,
        "w": round(ytail_width / ota["correction_ratio"] * 100) / 100,
        "l": ota["tail_length_um"],
        "fingers": 1,
    }
    density = pfet.density_at_gm_id(ota["fold_length_um"], ota["fold_gm_id"], vds=1.0, vsb=0.0)
    devices["fold"] = device("fold", PFET, ix / density, ota["fold_length_um"])
    density = pfet.density_at_gm_id(ota["mirror_length_um"], ota["mirror_gm_id"], vds=0.8, vsb=0.0)
    devices["mirror_p"] = device("mirror_p", PFET, (iy_max / 2) / density, ota["mirror_length_um"])
    density = nfet.density_at_gm_id(ota["mirror_length_um"], ota["mirror_gm_id"], vds=0.7, vsb=0.0)
    devices["mirror_n"] = device("mirror_n", NFET, (iy_max / 2) / density, ota["mirror_length_um"])

    # Gain cell in weak inversion, diodes at the output pair's density in mid-range
    length = ota["gain_length_um"]
    specific = nfet.specific_current(length, vds=0.5, vsb=0.3)
    gain_width = (iy_max / 2) / (ota["gain_inversion_max"] * specific) * length
    devices["gain"] = device("gain", NFET, gain_width, length)
    gain_width = devices["gain"]["w"] * devices["gain"]["fingers"]
    devices["diode"] = device("diode", NFET, gain_width * (ix / 2) / (iy_mid / 2), length)
    return devices


# Sizing file

def sizing_data(data, devices, re_length, rd_length, ce_width, iy_list, iy_nominal, vref):
    ota = data["ota"]
    return {
        "ota": {
            "ix_ua": ota["ix_ua"],
            "vref_v": round(vref, 4),
            "iy_ua": [round(value, 1) for value in iy_list],
            "iy_nominal_ua": round(iy_nominal, 1),
            "vcm": ota["vcm"],
            "resistor": {
                "re": {"model": passives.RESISTOR, "w": 0.69, "l": re_length},
                "rd": {"model": passives.RESISTOR, "w": 0.69, "l": rd_length},
            },
            "device": dict(devices, ce=ce_device(data, ce_width)),
        }
    }


def write_candidate(data, folder):
    """Write a sizing file and netlist the OTA from it."""
    from robgyra import schematic

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.toml"
    path.write_text(dump(data, "# Candidate sizing of robgyra size\n"))
    netlist = folder / "ota.spice"
    schematic.build("ota", sizing=path, out=netlist, work=folder / "schematic")
    return netlist


def dump(data, header):
    """TOML text of nested tables of numbers, strings and lists."""
    lines = [header.rstrip("\n")]

    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, (float, np.floating)):
            return repr(round(float(item), 6))
        if isinstance(item, np.integer):
            return str(int(item))
        if isinstance(item, list):
            return "[" + ", ".join(value(entry) for entry in item) + "]"
        return str(item)

    def table(prefix, entries):
        scalars = {k: v for k, v in entries.items() if not isinstance(v, dict)}
        nested = {k: v for k, v in entries.items() if isinstance(v, dict)}
        if scalars or not nested:
            lines.append("")
            lines.append(f"[{prefix}]")
            for key, item in scalars.items():
                lines.append(f"{key} = {value(item)}")
        for key, item in nested.items():
            table(f"{prefix}.{key}", item)

    for key, entries in data.items():
        table(key, entries)
    return "\n".join(lines) + "\n"


# IY list from the simulated Gm

def iy_for_gm(table, gm_us):
    """IY at which a characterisation sweep gives a Gm, by interpolation."""
    iy = np.array(table["iy_ua"])
    gm = np.array(table["gm_us"])
    if np.any(np.diff(gm) <= 0):
        raise SizeError(f"Gm does not rise with IY: {gm}")
    if not gm[0] <= gm_us <= gm[-1]:
        raise SizeError(f"Gm of {gm_us:.1f} uS lies outside the swept {gm[0]:.1f} to {gm[-1]:.1f} uS")
    return float(np.interp(gm_us, gm, iy))


def ce_device(data, width):
    """One of the two nfet capacitors of CE, gate on vdd, source and drain on an input source."""
    return {"model": NFET, "w": round(width * 100) / 100, "l": data["ota"]["ce_length_um"], "fingers": 1}


def ce_for_lag(data, base, netlist_for, bias, iy, folder, workers):
    """Width of the CE capacitors that gives the OTA its target phase at the top frequency at tt."""
    sides = [4.0, 8.0, 12.0]
    lags = []
    frequency = data["target"]["f_max_mhz"] * 1e6
    for side in sides:
        base["ota"]["device"]["ce"] = ce_device(data, side)
        netlist = netlist_for(base, folder / f"ce_{side}")
        table = characterize.sweep(netlist, "tt", [iy], bias, folder / f"ce_{side}" / "ac", workers)
        lags.append(characterize.lag_at(table, 0, frequency))
    progress("CE search: " + ", ".join(f"{s} um gives {l:+.2f} deg" for s, l in zip(sides, lags)))
    wanted = data["ota"]["ce_lag_deg"]
    if not lags[0] > wanted > lags[-1]:
        raise SizeError(f"no CE between {sides[0]} and {sides[-1]} um gives {wanted} deg at {frequency / 1e6:.0f} MHz: {lags}")
    side = float(np.interp(wanted, lags[::-1], sides[::-1]))
    return round(side * 20) / 20


def size(target_path=target.TARGET, out=sizing.SIZING, workers=2, report_path=None):
    started = time.monotonic()
    data = target.load(target_path)
    corners = data["target"]["corners"]
    work = BUILD / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Tables and passives
    tables = {kind: gmid.Table.load(kind, "tt", 27) for kind in ("nfet", "pfet")}
    progress("gm/ID tables of nfet and pfet at tt, 27 C loaded")
    scales = passives.corner_scales(corners, work / "scales")
    caps = tank(data)
    gm_low, gm_centre, gm_high = gm_range(data, caps, scales)
    progress(f"Gm from {gm_low * 1e6:.1f} to {gm_high * 1e6:.1f} uS, {gm_centre * 1e6:.1f} uS at the centre")

    ota = data["ota"]
    ix = ota["ix_ua"] * 1e-6
    re_ohms = 2 * ota["input_range_v"] / ix
    rd_ohms = ota["rd_drop_v"] / ix
    re_length = passives.resistor_length(re_ohms, work / "re")
    rd_length = passives.resistor_length(rd_ohms, work / "rd")
    re_actual = passives.resistances((re_length,), "tt", work / "re_check")[0]
    vref = ix * re_actual
    progress(f"RE {re_ohms / 1e3:.2f} kOhm (L = {re_length} um), RD {rd_ohms / 1e3:.2f} kOhm (L = {rd_length} um), VREF {vref:.4f} V")
    bias = {"vref_v": vref, "re_model": passives.RESISTOR, "re_length": re_length, "vcm": ota["vcm"]}

    # First IY estimate from the formula, then from the simulated Gm
    nfet = tables["nfet"]
    gm_in = ota["input_gm_re"] / re_ohms
    slope = nfet.slope_factor(ota["input_length_um"], vds=0.5, vsb=0.3)
    estimate = lambda gm: gm * ix * (slope * re_ohms + 2 / gm_in) / 2
    iy_low, iy_high = estimate(gm_low), estimate(gm_high)
    ce_width = 8.0
    candidate = None
    for step in range(2):
        iy_mid = math.sqrt(iy_low * iy_high)
        devices = size_devices(data, iy_high, iy_mid, re_ohms, tables)
        candidate = sizing_data(data, devices, re_length, rd_length, ce_width, [iy_low * 1e6, iy_high * 1e6], iy_mid * 1e6, vref)
        netlist = write_candidate(candidate, work / f"step{step}")
        grid = list(np.geomspace(iy_low * 0.7e6, iy_high * 1.3e6, CHARACTERIZE_POINTS))
        table = characterize.sweep(netlist, "tt", grid, bias, work / f"step{step}" / "ac", workers)
        iy_low = iy_for_gm(table, gm_low * 1e6) * 1e-6
        iy_high = iy_for_gm(table, gm_high * 1e6) * 1e-6
        progress(f"step {step}: IY from {iy_low * 1e6:.1f} to {iy_high * 1e6:.1f} uA")

    # CE against the phase at the top of the range
    netlist_for = write_candidate
    ce_width = ce_for_lag(data, candidate, netlist_for, bias, iy_high * 1e6, work / "ce", workers)
    iy_nominal = iy_for_gm(table, gm_centre * 1e6)
    iy_list = list(np.linspace(iy_low * 1e6, iy_high * 1e6, IY_POINTS))
    result = sizing_data(data, devices, re_length, rd_length, ce_width, iy_list, iy_nominal, vref)
    netlist = write_candidate(result, FINAL_NETLIST.parent)
    progress(f"CE width {ce_width} um, IY list {[round(float(v), 1) for v in iy_list]} uA, nominal {iy_nominal:.1f} uA")

    # Characterise every corner for the prediction
    grid = list(np.geomspace(iy_low * 0.7e6, iy_high * 1.3e6, CHARACTERIZE_POINTS))
    result["characterization"] = {}
    for name in corners:
        table = characterize.sweep(netlist, name, grid, bias, work / "corners" / name, workers)
        result["characterization"][name] = {key: [round(v, 4) for v in values] for key, values in table.items()}
        result["characterization"][name]["capacitance_scale"] = round(scales[name]["capacitance"], 5)
        result["characterization"][name]["resistance_scale"] = round(scales[name]["resistance"], 5)
        progress(f"{name}: Gm from {table['gm_us'][0]:.1f} to {table['gm_us'][-1]:.1f} uS")

    # Tank and amplifier
    amplifier = data["amplifier"]
    r = amplifier["r_kohm"] * 1e3
    gm1 = amplifier["gm1_r"] / r
    iy1 = iy_for_gm(result["characterization"]["tt"], gm1 * 1e6)
    vdd, vcm = data["target"]["vdd"], ota["vcm"]
    unit = caps["c1"] / data["tank"]["c1_units"]
    result["gyrator"] = {
        "c_unit_side_um": passives.mim_side(unit, work / "unit"),
        "c_units": round(caps["c"] / unit),
    }
    result["tank"] = {
        "c_pf": round(caps["c"] * 1e12, 4),
        "c1_pf": round(caps["c1"] * 1e12, 4),
        "c2_pf": round(caps["c2"] * 1e12, 4),
        "c_side_um": passives.mim_side(caps["c"], work / "c"),
        "c1_side_um": passives.mim_side(caps["c1"], work / "c1"),
        "wiring_fraction": data["tank"]["wiring_fraction"],
    }
    result["amplifier"] = {
        "r_kohm": amplifier["r_kohm"],
        "r_top_kohm": round(r * vdd / vcm / 1e3, 3),
        "r_bottom_kohm": round(r * vdd / (vdd - vcm) / 1e3, 3),
        "gm1_us": round(gm1 * 1e6, 3),
        "iy1_ua": round(iy1, 2),
    }

    seconds = time.monotonic() - started
    header = f"# Generated by robgyra size {Path(target_path).name}; do not edit, change design/vco.toml and run make sizing\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(dump(result, header))
    progress(f"wrote {out} in {seconds:.0f} s")
    return result
