"""Sizing report"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from robgyra import headroom, loop, predict, sizing, target

SWING = 0.15
KICK = 0.05
ITUNE_MARGIN = 0.03


class ReportError(Exception):
    pass


def itune_for(frequency, corner, code, sizing_path, target_path, data):
    """Tuning current that gives a frequency at a corner and code."""
    table = predict.characterization(data, corner)
    vco = target.load(target_path)
    gain = target.trim_gain(vco, code)
    low = table["iy_ua"][0] * 1.001e-6 / gain
    high = table["iy_ua"][-1] * 0.999e-6 / gain

    def error(itune):
        return predict.frequency(corner, itune, code, sizing_path, target_path).frequency - frequency

    try:
        return brentq(error, low, high, xtol=1e-10)
    except ValueError:
        raise ReportError(f"{corner}: {frequency / 1e6:.2f} MHz lies outside the characterised IY range at code {code}") from None


def tuning_range(corners, sizing_path, target_path, data, vco):
    """itune range of the tuning bench: below f_min and above f_max at every corner, at the bench code."""
    code = vco["trim"]["bench_code"]
    f_min = vco["target"]["f_min_mhz"] * 1e6 * (1 - ITUNE_MARGIN)
    f_max = vco["target"]["f_max_mhz"] * 1e6 * (1 + ITUNE_MARGIN)
    low = min(itune_for(f_min, c, code, sizing_path, target_path, data) for c in corners)
    high = max(itune_for(f_max, c, code, sizing_path, target_path, data) for c in corners)
    return low, high


def corner_loop(data, vco, corner, itune, code, frequency):
    gyrator, amplifier, passive = predict.models(data, vco, corner, itune, code, frequency)
    return loop.Loop.matched(passive, gyrator, amplifier)


def write(target_path=target.TARGET, sizing_path=sizing.SIZING, out="build/sizing/report.md", netlist=None):
    vco = target.load(target_path)
    data = sizing.load(sizing_path)
    corners = vco["target"]["corners"]
    ota = data["ota"]
    lines = ["# Sizing report", "", f"Written by `robgyra size` from {Path(target_path).name} into {Path(sizing_path).name}.", ""]

    # Tank
    tank = data["tank"]
    lines += ["## Tank", "", "| quantity | value |", "|---|---|"]
    lines += [f"| C | {tank['c_pf']} pF (MIM {tank['c_side_um']} um square) |"]
    lines += [f"| C1 = C2 | {tank['c1_pf']} pF (MIM {tank['c1_side_um']} um square) |"]
    lines += [f"| R | {data['amplifier']['r_kohm']} kOhm, {data['amplifier']['r_top_kohm']} kOhm to vdd and {data['amplifier']['r_bottom_kohm']} kOhm to vss |"]
    lines += [f"| Gm1 | {data['amplifier']['gm1_us']} uS at IY1 = {data['amplifier']['iy1_ua']} uA |"]
    lines += [f"| IX | {ota['ix_ua']} uA (VREF {ota['vref_v']} V across a copy of RE) |"]
    lines += [f"| IY list | {ota['iy_ua']} uA, nominal {ota['iy_nominal_ua']} uA |", ""]

    # Devices at tt
    netlist = netlist or sizing.ROOT / "netlist" / "ota.spice"
    work = sizing.ROOT / "build" / "sizing" / "report"
    vcm = ota["vcm"]
    points = headroom.operating_point(netlist, "tt", ota["ix_ua"], ota["iy_ua"][-1], vcm, vcm, vcm, work / "tt_devices")
    lines += ["## Devices at tt, largest IY", "", "| device | W x fingers / L (um) | ID (uA) | gm/ID (1/V) | vds - vdsat (mV) | region |", "|---|---|---|---|---|---|"]
    sizes = {name: (group, units) for name, group, *_, units in sizing.OTA_MOS}
    for point in points:
        group, units = sizes.get(point.name.upper(), sizes.get(point.name, (None, 1)))
        size = ""
        if group:
            device = ota["device"][group]
            size = f"{device['w']} x {device['fingers'] * units} / {device['l']}"
        ratio = point.gm / point.current if point.current > 0 else float("nan")
        lines.append(f"| {point.name} | {size} | {point.current * 1e6:.2f} | {ratio:.1f} | {(point.vds - point.vdsat) * 1e3:.0f} | {point.region} |")
    lines.append("")

    # Corners
    low, high = tuning_range(corners, sizing_path, target_path, data, vco)
    nominal = itune_for(vco["target"]["f_center_mhz"] * 1e6, "tt", vco["trim"]["nominal_code"], sizing_path, target_path, data)
    bench_code = vco["trim"]["bench_code"]
    lines += ["## Tuning", "", f"The tuning bench sweeps itune from {low * 1e6:.2f} to {high * 1e6:.2f} uA at code {bench_code}. The nominal itune, which gives {vco['target']['f_center_mhz']} MHz at tt and code {vco['trim']['nominal_code']}, is {nominal * 1e6:.3f} uA.", ""]
    header = "| corner | gm_in*RE | Gm at ends (uS) | f at ends (MHz) | Q at ends | Gm1*R needed at ends | trim gain needed | start-up (us) | worst headroom (mV) |"
    lines += ["## Corners", "", header, "|---|---|---|---|---|---|---|---|---|"]
    n0, nd, codes = vco["trim"]["n0"], vco["trim"]["nd"], vco["trim"]["codes"]
    trim_low, trim_high = n0 / nd, (n0 + codes - 1) / nd
    for corner in corners:
        table = predict.characterization(data, corner)
        ends = []
        for itune in (low, high):
            found = predict.frequency(corner, itune, bench_code, sizing_path, target_path)
            circuit = corner_loop(data, vco, corner, itune, bench_code, found.frequency)
            ends.append((found.frequency, circuit.g1.gm, loop.inductor(found.frequency, circuit).q, circuit, found.gm1_r))
        f_nominal = predict.frequency(corner, nominal, vco["trim"]["nominal_code"], sizing_path, target_path).frequency
        needed = vco["target"]["f_center_mhz"] * 1e6 / f_nominal
        trim_note = "" if trim_low <= needed <= trim_high else " (outside the DAC)"
        # Start-up at the low end, or the reason it does not start
        closed = loop.closed_loop(ends[0][3])
        if closed.status == "grows":
            start = f"{loop.startup_time(closed.growth, kick=KICK, amplitude=max(vco['target']['amplitude_vpp']) / 2) * 1e6:.2f}"
        else:
            start = f"no start ({closed.status})"

        # Input device and headroom with one input a peak away from vcm
        worst = None
        for offset in (0.0, SWING, -SWING):
            found = headroom.operating_point(netlist, corner, ota["ix_ua"] / table["resistance_scale"], ota["iy_ua"][-1], vcm + offset, vcm, vcm, work / f"{corner}_{offset:+.2f}")
            least = min(found, key=lambda p: p.margin)
            if worst is None or least.margin < worst.margin:
                worst = least
            if offset == 0.0:
                gm_in = next(p.gm for p in found if p.name.lower() == "xmin1")
        re_ohms = ota["vref_v"] / (ota["ix_ua"] * 1e-6) * table["resistance_scale"]
        lines.append(
            f"| {corner} | {gm_in * re_ohms:.2f} | {ends[0][1] * 1e6:.1f} to {ends[1][1] * 1e6:.1f} | "
            f"{ends[0][0] / 1e6:.2f} to {ends[1][0] / 1e6:.2f} | {ends[0][2]:.1f} to {ends[1][2]:.1f} | "
            f"{ends[0][4]:.2f} to {ends[1][4]:.2f} | {needed:.3f}{trim_note} | {start} | {worst.margin * 1e3:.0f} ({worst.name}) |"
        )
    design_gm1_r = data["amplifier"]["gm1_us"] * 1e-6 * data["amplifier"]["r_kohm"] * 1e3
    lines += ["", f"The amplifier is sized for Gm1*R = {design_gm1_r:.2f} at tt. The oscillation starts only where that exceeds the Gm1*R needed. The trim DAC covers a gain of {trim_low:.3f} to {trim_high:.3f}. The headroom is the least margin of any device above what saturation needs (vdsat plus 50 mV), with one input at vcm and {SWING} V above or below it, at the largest IY.", ""]

    # Supply current
    tt = predict.characterization(data, "tt")
    per_ota = float(np.interp(ota["iy_nominal_ua"], tt["iy_ua"], tt["supply_ua"]))
    amplifier = float(np.interp(data["amplifier"]["iy1_ua"], tt["iy_ua"], tt["supply_ua"]))
    divider = vco["target"]["vdd"] / (data["amplifier"]["r_top_kohm"] + data["amplifier"]["r_bottom_kohm"]) * 1e3
    total = 4 * per_ota + amplifier + divider
    lines += ["## Supply current at 20 MHz, tt", "", "| part | current (uA) |", "|---|---|"]
    lines += [f"| four gyrator OTAs with their IX and IY inputs | {4 * per_ota:.0f} |", f"| amplifier OTA with its inputs | {amplifier:.0f} |", f"| load R split | {divider:.0f} |"]
    lines += [f"| total without bias block, trim DAC, limiter and kick | {total:.0f} |", "", f"The limit is {vco['target']['supply_current_ma']} mA.", ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    print(f"report: wrote {out}", flush=True)
    return out
