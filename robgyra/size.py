"""OTA and tank sizing"""

import math
import shutil
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from robgyra import benches, characterize, gmid, loop, passives, predict, sizing, target
from robgyra.predict import iy_for_gm
from robgyra import bias, trim_dac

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
    "cascode_p": 6.0,
    "cascode_n": 5.0,
}

# Finger counts must be multiples of these: matched pairs are even, and a reference of a
# quarter of a group (fold, ytail) or of half of one tail needs whole fingers
MULTIPLE = {
    "input": 2,
    "tail": 2,
    "diode": 2,
    "gain": 2,
    "mirror_p": 2,
    "cascode_p": 2,
    "fold": 4,
    "ytail": 4,
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
IY_POINTS = 5
CHARACTERIZE_POINTS = 11

# The characterisation reaches below the gyrator's least IY and above its largest, for a1
GRID_BELOW = 0.35
GRID_ABOVE = 1.4

# Ratio either side of the ideal tank's IY that holds a frequency's IY
BRACKET = 1.6

# Tuning ends beyond f_min and f_max
ITUNE_MARGIN = 0.03


class SizeError(Exception):
    pass


def progress(message):
    print(f"size: {message}", flush=True)


# Tank and Gm range

def node_caps(data, c1, parasitic):
    """Tank and gyrator capacitances for a C1, with C set so that x swings like b.

    parasitic holds the OTA capacitances on a, b and x in farads, without the load.
    """
    tank_target = data["tank"]
    wiring = 1 + tank_target["wiring_fraction"]
    wiring_x = 1 + tank_target["x_wiring_fraction"]
    load = data["target"]["load_ff"] * 1e-15
    c_a = c1 * wiring + parasitic["a"]
    c_b = c1 * wiring + parasitic["b"] + load

    # |x|/|b| = sqrt(Cb*(Ca+Cb)/(Ca*Cx)) in the tank mode, so Cx = Cb*(Ca+Cb)/Ca
    c_x = c_b * (c_a + c_b) / c_a
    unit = c1 / tank_target["c1_units"]
    units = max(1, round((c_x - parasitic["x"]) / wiring_x / unit))
    c = units * unit
    return {
        "c1": c1, "c2": c1, "c": c, "unit": unit, "c_units": units,
        "a": c_a, "b": c_b, "x": c * wiring_x + parasitic["x"],
    }


def gm_for(frequency, caps):
    """Gm that tunes the tank with its parasitics to a frequency."""
    series = caps["a"] * caps["b"] / (caps["a"] + caps["b"])
    return 2 * math.pi * frequency * math.sqrt(caps["x"] * series)


def gm_range(data, caps, scales):
    """Least and greatest Gm the OTA must give over the corners and the trim code of the benches."""
    spread = data["spread"]
    bench_gain = target.trim_gain(data, data["trim"]["bench_code"])
    low_cap = min(scale["capacitance"] for scale in scales.values())
    high_cap = max(scale["capacitance"] for scale in scales.values())
    other = spread["gm"] + spread["parasitic"] + spread["mismatch"] + spread["margin"]
    f_min = data["target"]["f_min_mhz"] * 1e6
    f_max = data["target"]["f_max_mhz"] * 1e6
    low = gm_for(f_min, caps) * math.sqrt(low_cap) * (1 - other) / bench_gain
    high = gm_for(f_max, caps) * math.sqrt(high_cap) * (1 + other) / bench_gain
    centre = gm_for(data["target"]["f_center_mhz"] * 1e6, caps)
    return low, centre, high


def first_parasitic(data):
    """OTA capacitances on a, b and x from the target's first estimate of an OTA's ci and co."""
    ci = data["tank"]["ota_ci_ff"] * 1e-15
    co = data["tank"]["ota_co_ff"] * 1e-15
    return {"a": ci + 2 * co, "b": 2 * ci + co, "x": 2 * ci + 2 * co}


def characterized_parasitic(table, iy_ua):
    """OTA capacitances on a, b and x from a characterisation, with every OTA at one IY."""
    ci = float(np.interp(iy_ua, table["iy_ua"], table["ci_ff"])) * 1e-15
    co = float(np.interp(iy_ua, table["iy_ua"], table["co_ff"])) * 1e-15
    return {"a": ci + 2 * co, "b": 2 * ci + co, "x": 2 * ci + 2 * co}


# Devices from the gm/ID tables

def fingers(group, width):
    size = FINGER[group]
    step = MULTIPLE.get(group, 1)
    count = max(step, step * round(width / size / step))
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

    # Cascodes of the mirrors, wide for a low gate voltage, their sources a drop above the rails
    drop = ota["cascode_drop_v"]
    density = pfet.density_at_gm_id(ota["cascode_length_um"], ota["cascode_gm_id"], vds=0.4, vsb=drop)
    devices["cascode_p"] = device("cascode_p", PFET, (iy_max / 2) / density, ota["cascode_length_um"])
    density = nfet.density_at_gm_id(ota["cascode_length_um"], ota["cascode_gm_id"], vds=0.4, vsb=drop)
    devices["cascode_n"] = device("cascode_n", NFET, (iy_max / 2) / density, ota["cascode_length_um"])

    # Gain cell in weak inversion, diodes at the output pair's density in mid-range
    length = ota["gain_length_um"]
    specific = nfet.specific_current(length, vds=0.5, vsb=0.3)
    gain_width = (iy_max / 2) / (ota["gain_inversion_max"] * specific) * length
    devices["gain"] = device("gain", NFET, gain_width, length)
    gain_width = devices["gain"]["w"] * devices["gain"]["fingers"]
    devices["diode"] = device("diode", NFET, gain_width * (ix / 2) / (iy_mid / 2), length)
    return devices


# Sizing file

def cascode_bias(data, devices, iy_top):
    """Replica bias of the cascodes: the current of one finger at the top of the IY range, and the drop below it."""
    bias = {"drop_v": data["ota"]["cascode_drop_v"]}
    for kind in ("p", "n"):
        fingers = devices[f"cascode_{kind}"]["fingers"]
        bias[f"finger_{kind}_ua"] = round(iy_top / 2 / fingers, 3)
    return bias


def sizing_data(data, devices, re_length, rd_length, ce_width, iy_list, iy_nominal, vref, iy_top):
    ota = data["ota"]
    return {
        "ota": {
            "ix_ua": ota["ix_ua"],
            "vref_v": round(vref, 4),
            "iy_ua": [round(value, 1) for value in iy_list],
            "iy_nominal_ua": round(iy_nominal, 1),
            "vcm": ota["vcm"],
            "cascode": cascode_bias(data, devices, iy_top),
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


# Passives of the OTA

def ota_passives(data, work):
    """RE for the input range, RD for the diode pair's source height, and VREF = IX*RE at tt."""
    ota = data["ota"]
    ix = ota["ix_ua"] * 1e-6
    re_ohms = 2 * ota["input_range_v"] / ix
    rd_ohms = ota["rd_drop_v"] / ix
    re_length = passives.resistor_length(re_ohms, work / "re")
    rd_length = passives.resistor_length(rd_ohms, work / "rd")
    re_actual = passives.resistances((re_length,), "tt", work / "re_check")[0]
    vref = ix * re_actual
    progress(f"RE {re_ohms / 1e3:.2f} kOhm (L = {re_length} um), RD {rd_ohms / 1e3:.2f} kOhm (L = {rd_length} um), VREF {vref:.4f} V")
    return {
        "re_ohms": re_ohms, "re_length": re_length, "rd_length": rd_length, "vref": vref,
        "bias": {"vref_v": vref, "re_model": passives.RESISTOR, "re_length": re_length, "vcm": ota["vcm"]},
    }


# OTA for a tank

def size_ota(data, caps, scales, fixed, tables, work, workers):
    """Size the OTA for the Gm range of a tank, set CE, and characterise it at every corner."""
    ota = data["ota"]
    ix = ota["ix_ua"] * 1e-6
    re_ohms, re_length, rd_length, vref = (fixed[k] for k in ("re_ohms", "re_length", "rd_length", "vref"))
    bias = dict(fixed["bias"])
    gm_low, gm_centre, gm_high = gm_range(data, caps, scales)
    progress(f"C1 {caps['c1'] * 1e12:.3f} pF: Gm from {gm_low * 1e6:.1f} to {gm_high * 1e6:.1f} uS, {gm_centre * 1e6:.1f} uS at the centre")

    # First IY estimate from the formula, then from the simulated Gm
    nfet = tables["nfet"]
    gm_in = ota["input_gm_re"] / re_ohms
    slope = nfet.slope_factor(ota["input_length_um"], vds=0.5, vsb=0.3)
    estimate = lambda gm: gm * ix * (slope * re_ohms + 2 / gm_in) / 2
    iy_low, iy_high = estimate(gm_low), estimate(gm_high)
    ce_width = 8.0
    candidate = table = devices = None
    for step in range(2):
        iy_mid = math.sqrt(iy_low * iy_high)
        grid = characterization_grid(iy_low, iy_high)
        devices = size_devices(data, iy_high, iy_mid, re_ohms, tables)
        candidate = sizing_data(data, devices, re_length, rd_length, ce_width, [iy_low * 1e6, iy_high * 1e6], iy_mid * 1e6, vref, grid[-1])
        bias["cascode"] = benches.cascode_lines(candidate)
        netlist = write_candidate(candidate, work / f"step{step}")
        table = characterize.sweep(netlist, "tt", grid, bias, work / f"step{step}" / "ac", workers)
        iy_low = iy_for_gm(table, gm_low * 1e6) * 1e-6
        iy_high = iy_for_gm(table, gm_high * 1e6) * 1e-6
        progress(f"step {step}: IY from {iy_low * 1e6:.1f} to {iy_high * 1e6:.1f} uA")

    # CE against the phase at the top of the range
    ce_width = ce_for_lag(data, candidate, write_candidate, bias, iy_high * 1e6, work / "ce", workers)
    iy_nominal = iy_for_gm(table, gm_centre * 1e6)
    iy_list = list(np.linspace(iy_low * 1e6, iy_high * 1e6, IY_POINTS))
    grid = characterization_grid(iy_low, iy_high)
    result = sizing_data(data, devices, re_length, rd_length, ce_width, iy_list, iy_nominal, vref, grid[-1])
    bias["cascode"] = benches.cascode_lines(result)
    netlist = write_candidate(result, work / "final")
    progress(f"CE width {ce_width} um, IY list {[round(float(v), 1) for v in iy_list]} uA, nominal {iy_nominal:.1f} uA")

    # Characterise every corner for the prediction
    result["characterization"] = {}
    for name in data["target"]["corners"]:
        table = characterize.sweep(netlist, name, grid, bias, work / "corners" / name, workers)
        result["characterization"][name] = {key: [round(v, 4) for v in values] for key, values in table.items()}
        result["characterization"][name]["capacitance_scale"] = round(scales[name]["capacitance"], 5)
        result["characterization"][name]["resistance_scale"] = round(scales[name]["resistance"], 5)
        progress(f"{name}: Gm from {table['gm_us'][0]:.1f} to {table['gm_us'][-1]:.1f} uS")
    return result, netlist


def characterization_grid(iy_low, iy_high):
    """IY points in uA, wide enough for a1 at its least Gm at the low end and at its largest."""
    return list(np.geomspace(iy_low * GRID_BELOW * 1e6, iy_high * GRID_ABOVE * 1e6, CHARACTERIZE_POINTS))


# Tank, load and amplifier from a characterised OTA

def draft(data, result, caps, r_ohms, iy1_per_ix):
    """Sizing data that the predictor reads, for a trial tank and amplifier."""
    vdd, vcm = data["target"]["vdd"], data["ota"]["vcm"]
    trial = dict(result)
    trial["tank"] = {
        "c_pf": caps["c"] * 1e12,
        "c1_pf": caps["c1"] * 1e12,
        "c2_pf": caps["c2"] * 1e12,
        "wiring_fraction": data["tank"]["wiring_fraction"],
        "x_wiring_fraction": data["tank"]["x_wiring_fraction"],
    }
    trial["amplifier"] = {
        "r_kohm": r_ohms / 1e3,
        "r_top_kohm": r_ohms * vdd / vcm / 1e3,
        "r_bottom_kohm": r_ohms * vdd / (vdd - vcm) / 1e3,
        "iy1_per_ix": iy1_per_ix,
    }
    return trial


def start_ratio(result):
    """An IY1/IX1 that puts a1 at the gyrator's nominal IY, where the fixed point of the predictor starts."""
    return result["ota"]["iy_nominal_ua"] / result["characterization"]["tt"]["ix_ua"][0]


def iy_at(trial, data, corner, frequency):
    """Gyrator IY that gives a frequency at a corner, with a1 at the IY1 where the loop gain is one."""
    table = predict.characterization(trial, corner)
    least, most = table["iy_ua"][0] * 1.001, table["iy_ua"][-1] * 0.999

    def error(iy_ua):
        return predict.at_iy(trial, data, corner, iy_ua).frequency - frequency

    # Bracket the root near the IY that the Gm of the ideal tank gives, inside the characterised range
    c, c1, c2 = (trial["tank"][key] * 1e-12 for key in ("c_pf", "c1_pf", "c2_pf"))
    ideal_us = 2 * math.pi * frequency * math.sqrt(c * c1 * c2 / (c1 + c2)) * 1e6
    guess = iy_for_gm(table, min(max(ideal_us, table["gm_us"][0]), table["gm_us"][-1]))
    low, high = max(guess / BRACKET, least), min(guess * BRACKET, most)
    try:
        return brentq(error, low, high, xtol=1e-4)
    except ValueError:
        raise SizeError(f"{corner}: {frequency / 1e6:.2f} MHz lies outside IY {low:.2f} to {high:.2f} uA") from None


def choose_r(data, result, caps):
    """Load R: the largest in the target's range whose 1/R is at least the rest of the loss at the centre, tt.

    The rest of the loss is the Gm1 that the loop needs with R at the top of its range, less 1/R.
    """
    amplifier = data["amplifier"]
    centre = data["target"]["f_center_mhz"] * 1e6
    largest = amplifier["r_max_kohm"] * 1e3
    trial = draft(data, result, caps, largest, start_ratio(result))
    iy = iy_at(trial, data, "tt", centre)
    found = predict.at_iy(trial, data, "tt", iy)
    other = found.gm1_r / largest - 1 / largest
    if other <= 0:
        raise SizeError(f"the loop needs Gm1*R of {found.gm1_r:.3f} at tt with R = {largest / 1e3:.0f} kOhm, under one")
    r_ohms = min(max(1 / other, amplifier["r_min_kohm"] * 1e3), largest)
    return math.floor(r_ohms / 1e3) * 1e3, other


def corner_budget(data, trial, corner, nominal_itune):
    """Supply current at the centre frequency at a corner, by part, in uA, with a1 where the loop gain is one."""
    table = predict.characterization(trial, corner)
    budget = data["budget"]
    centre = data["target"]["f_center_mhz"] * 1e6
    iy = iy_at(trial, data, corner, centre)
    found = predict.at_iy(trial, data, corner, iy)

    # The corner's trim code, from the gain that its IY needs against the nominal itune
    trim = data["trim"]
    gain = iy * 1e-6 / nominal_itune
    code = min(max(round(gain * trim["nd"] - trim["n0"]), 0), trim["codes"] - 1)
    itune = iy * 1e-6 / target.trim_gain(data, code)
    supply = lambda iy_ua: float(np.interp(iy_ua, table["iy_ua"], table["supply_ua"]))
    amplifier = trial["amplifier"]
    divider = data["target"]["vdd"] / ((amplifier["r_top_kohm"] + amplifier["r_bottom_kohm"]) * 1e3 * table["resistance_scale"])
    parts = {
        "gyrator": 4 * supply(iy),
        "amplifier": supply(found.iy1_ua),
        "divider": divider * 1e6,
        "itune": itune * 1e6,
        "dac": iy / budget["dac_mirror_ratio"],
        "bias": budget["bias_block_ua"],
        "amplitude": budget["amplitude_loop_ua"],
    }
    return {
        "parts": parts, "total": sum(parts.values()), "iy_ua": iy, "iy1_ua": found.iy1_ua,
        "code": code, "gain_needed": gain, "frequency": found.frequency, "gm1_r_needed": found.gm1_r,
    }


def nominal_itune(data, trial):
    """itune that gives the centre frequency at tt with the nominal trim code."""
    iy = iy_at(trial, data, "tt", data["target"]["f_center_mhz"] * 1e6)
    return iy * 1e-6 / target.trim_gain(data, data["trim"]["nominal_code"])


def core(data, result, c1):
    """Tank, load R and the supply budget for a C1, from a characterised OTA."""
    tt = result["characterization"]["tt"]
    caps = node_caps(data, c1, characterized_parasitic(tt, result["ota"]["iy_nominal_ua"]))
    r_ohms, other = choose_r(data, result, caps)
    trial = draft(data, result, caps, r_ohms, start_ratio(result))
    itune = nominal_itune(data, trial)
    budgets = {corner: corner_budget(data, trial, corner, itune) for corner in data["target"]["corners"]}
    share = max((caps["a"] - c1 * (1 + data["tank"]["wiring_fraction"])) / c1, (caps["b"] - c1 * (1 + data["tank"]["wiring_fraction"])) / c1)
    return {"caps": caps, "r_ohms": r_ohms, "other": other, "trial": trial, "itune": itune, "budgets": budgets, "share": share}


def fits(data, found):
    worst = max(entry["total"] for entry in found["budgets"].values())
    return worst <= data["budget"]["supply_ua"] and found["share"] <= data["tank"]["parasitic_max"], worst


def choose_c1(data, result):
    """Largest C1 on the target's grid whose budget fits at every corner, with the parasitics inside their share."""
    tank_target = data["tank"]
    step = tank_target["c1_step_pf"]
    c1 = tank_target["c1_max_pf"]
    while c1 >= tank_target["c1_min_pf"] - 1e-9:
        found = core(data, result, c1 * 1e-12)
        ok, worst = fits(data, found)
        progress(f"C1 {c1:.3f} pF: R {found['r_ohms'] / 1e3:.0f} kOhm, worst supply {worst:.0f} uA, parasitics {100 * found['share']:.1f} % of C1{'' if ok else ', refused'}")
        if ok:
            return round(c1, 4)
        c1 -= step
    raise SizeError(f"no C1 from {tank_target['c1_min_pf']} to {tank_target['c1_max_pf']} pF fits {data['budget']['supply_ua']} uA with parasitics under {100 * tank_target['parasitic_max']:.0f} % of C1")


def tuning_ends(data, trial):
    """itune range of the tuning bench: below f_min and above f_max at every corner, at the bench code."""
    code = data["trim"]["bench_code"]
    gain = target.trim_gain(data, code)
    corners = data["target"]["corners"]
    f_min = data["target"]["f_min_mhz"] * 1e6 * (1 - ITUNE_MARGIN)
    f_max = data["target"]["f_max_mhz"] * 1e6 * (1 + ITUNE_MARGIN)
    low = min(iy_at(trial, data, c, f_min) for c in corners) * 1e-6 / gain
    high = max(iy_at(trial, data, c, f_max) for c in corners) * 1e-6 / gain
    return low, high


def amplifier_ratio(data, trial, ends):
    """IY1/IX1 that gives Gm1*R of the start margin times the need at every corner and both ends."""
    margin = data["amplifier"]["start_margin"]
    gain = target.trim_gain(data, data["trim"]["bench_code"])
    ratio = 0.0
    for corner in data["target"]["corners"]:
        table = predict.characterization(trial, corner)
        r_ohms = trial["amplifier"]["r_kohm"] * 1e3 * table["resistance_scale"]
        for itune in ends:
            found = predict.at_iy(trial, data, corner, itune * 1e6 * gain)
            gm1_us = margin * found.gm1_r / r_ohms * 1e6
            ratio = max(ratio, iy_for_gm(predict.model_gm(table, found.frequency), gm1_us) / table["ix_ua"][0])
    return math.ceil(ratio * 1000) / 1000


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
    fixed = ota_passives(data, work)

    # Size once at the first C1, choose C1 from that OTA's budget, and size again there
    c1 = data["tank"]["c1_pf"] * 1e-12
    first, _ = size_ota(data, node_caps(data, c1, first_parasitic(data)), scales, fixed, tables, work / "first", workers)
    chosen = choose_c1(data, first) * 1e-12
    tt = first["characterization"]["tt"]
    caps = node_caps(data, chosen, characterized_parasitic(tt, first["ota"]["iy_nominal_ua"]))
    result, netlist = size_ota(data, caps, scales, fixed, tables, work / "chosen", workers)
    shutil.copytree(netlist.parent, FINAL_NETLIST.parent, dirs_exist_ok=True)

    # Tank, load and amplifier of the final OTA
    found = core(data, result, chosen)
    ok, worst = fits(data, found)
    if not ok:
        raise SizeError(f"C1 {chosen * 1e12:.3f} pF no longer fits once the OTA is sized for it: worst supply {worst:.0f} uA, parasitics {100 * found['share']:.1f} % of C1")
    caps, trial = found["caps"], found["trial"]
    ends = tuning_ends(data, trial)
    ratio = amplifier_ratio(data, trial, ends)
    trial["amplifier"]["iy1_per_ix"] = ratio
    progress(f"R {found['r_ohms'] / 1e3:.0f} kOhm, C {caps['c'] * 1e12:.3f} pF in {caps['c_units']} units, IY1/IX1 {ratio}, itune {ends[0] * 1e6:.2f} to {ends[1] * 1e6:.2f} uA")

    r_ohms = found["r_ohms"]
    amplifier = trial["amplifier"]
    top, bottom = amplifier["r_top_kohm"] * 1e3, amplifier["r_bottom_kohm"] * 1e3
    iy1 = predict.largest_iy1(trial, "tt")
    result["gyrator"] = {
        "c_unit_side_um": passives.mim_side(caps["unit"], work / "unit"),
        "c_units": caps["c_units"],
    }
    result["tank"] = {
        "c_pf": round(caps["c"] * 1e12, 4),
        "c1_pf": round(chosen * 1e12, 4),
        "c2_pf": round(chosen * 1e12, 4),
        "c1_units": data["tank"]["c1_units"],
        "c1_side_um": passives.mim_side(chosen, work / "c1"),
        "wiring_fraction": data["tank"]["wiring_fraction"],
        "x_wiring_fraction": data["tank"]["x_wiring_fraction"],
    }
    result["amplifier"] = {
        "r_kohm": round(r_ohms / 1e3, 3),
        "r_top_kohm": round(top / 1e3, 3),
        "r_bottom_kohm": round(bottom / 1e3, 3),
        "r_top_length_um": passives.resistor_length(top, work / "r_top"),
        "r_bottom_length_um": passives.resistor_length(bottom, work / "r_bottom"),
        "iy1_per_ix": ratio,
        "iy1_ua": round(iy1, 2),
        "gm1_us": round(float(np.interp(iy1, result["characterization"]["tt"]["iy_ua"], result["characterization"]["tt"]["gm_us"])), 3),
    }
    result["trim"] = {
        "nominal_itune_ua": round(found["itune"] * 1e6, 3),
        "itune_low_ua": round(ends[0] * 1e6, 3),
        "itune_high_ua": round(ends[1] * 1e6, 3),
    }
    result["trim_dac"] = trim_dac.section(data)
    result["bias"] = bias.section(data, result)

    seconds = time.monotonic() - started
    header = f"# Generated by robgyra size {Path(target_path).name}; do not edit, change design/vco.toml and run make sizing\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(dump(result, header))
    progress(f"wrote {out} in {seconds:.0f} s")
    return result
