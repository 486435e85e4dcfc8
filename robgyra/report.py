"""Sizing report"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from robgyra import benches, bias, headroom, loop, predict, size, sizing, spice, target, trim_dac

SWING = 0.15
KICK = 0.05
PARTS = [
    ("gyrator", "four gyrator OTAs"),
    ("amplifier", "a1 where the loop gain is one"),
    ("divider", "load R split"),
    ("itune", "itune at the corner's code"),
    ("dac", "trim DAC own branch (simulated)"),
    ("bias", "bias block own current, agc low (simulated)"),
    ("amplitude", "limiter and kick (estimate)"),
]


class ReportError(Exception):
    pass


def end_figures(data, vco, corner, itune, code):
    """Frequency, Gm1*R needed and designed, growth and start-up at one tuning current."""
    found = predict.solve(data, vco, corner, itune, code)
    table = predict.characterization(data, corner)
    largest = predict.largest_iy1(data, corner)
    if largest > table["iy_ua"][-1]:
        raise ReportError(f"{corner}: a1's largest IY1 of {largest:.2f} uA lies above the characterised IY")
    model = predict.circuit(data, vco, corner, found.iy_ua, largest, found.frequency)
    designed = model.a1.gm * model.tank.r
    closed = loop.closed_loop(model)
    if closed.status == "grows":
        amplitude = max(vco["target"]["amplitude_vpp"]) / 2
        start = f"{loop.startup_time(closed.growth, kick=KICK, amplitude=amplitude) * 1e6:.2f}"
        growth = f"{closed.growth / 1e6:.2f}"
    else:
        start, growth = f"no start ({closed.status})", "-"
    gyrator = predict.ota_model(table, found.iy_ua, found.frequency)
    return {"frequency": found.frequency, "needed": found.gm1_r, "designed": designed, "growth": growth, "start": start, "gyrator": gyrator}


def shares(data, vco, corner, budget):
    """OTA and load capacitance on a, b and x as a share of the tank capacitor on that node."""
    model = predict.circuit(data, vco, corner, budget["iy_ua"], budget["iy1_ua"], budget["frequency"])
    tank = model.tank
    return (
        model.node_a().capacitance / tank.c2 - 1,
        model.node_b().capacitance / tank.c1 - 1,
        model.node_x().capacitance / tank.c - 1,
    )


def cell_currents(data, budgets, work, workers=4):
    """Own supply current of the bias block and the trim DAC at each corner's itune and code, from their netlists."""
    def one(corner):
        budget = budgets[corner]
        found_bias = spice.run(bias.supply_body(data), corner, work / f"bias_{corner}").value("own_ua")
        found_dac = spice.run(trim_dac.supply_body(data, budget["parts"]["itune"], budget["code"]), corner, work / f"dac_{corner}").value("own_ua")
        return corner, found_bias, found_dac

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {corner: (own_bias, own_dac) for corner, own_bias, own_dac in pool.map(one, budgets)}


def write(target_path=target.TARGET, sizing_path=sizing.SIZING, out="build/sizing/report.md", netlist=None):
    vco = target.load(target_path)
    data = sizing.load(sizing_path)
    corners = vco["target"]["corners"]
    ota = data["ota"]
    amplifier = data["amplifier"]
    tank = data["tank"]
    trim = data["trim"]
    lines = ["# Sizing report", "", f"Written by `robgyra size` from {Path(target_path).name} into {Path(sizing_path).name}.", ""]

    # Tank
    lines += ["## Tank and amplifier", "", "| quantity | value |", "|---|---|"]
    lines += [f"| C | {tank['c_pf']} pF ({data['gyrator']['c_units']} MIM units of {data['gyrator']['c_unit_side_um']} um square) |"]
    lines += [f"| C1 = C2 | {tank['c1_pf']} pF ({tank['c1_units']} MIM units, {tank['c1_side_um']} um square in all) |"]
    lines += [f"| R | {amplifier['r_kohm']} kOhm, {amplifier['r_top_kohm']} kOhm to vdd and {amplifier['r_bottom_kohm']} kOhm to vss |"]
    lines += [f"| a1 | IY1 = {amplifier['iy1_per_ix']} IX1 = {amplifier['iy1_ua']} uA at tt, largest Gm1 {amplifier['gm1_us']} uS |"]
    lines += [f"| IX | {ota['ix_ua']} uA (VREF {ota['vref_v']} V across a copy of RE) |"]
    lines += [f"| IY list | {ota['iy_ua']} uA, nominal {ota['iy_nominal_ua']} uA |"]
    lines += [f"| cascode bias | {ota['cascode']['drop_v']} V from each rail, {ota['cascode']['finger_p_ua']} and {ota['cascode']['finger_n_ua']} uA per pfet and nfet finger |", ""]

    # Devices at tt
    netlist = netlist or sizing.ROOT / "netlist" / "ota.spice"
    work = sizing.ROOT / "build" / "sizing" / "report"
    vcm = ota["vcm"]
    cascode = benches.cascode_lines(data)
    points = headroom.operating_point(netlist, "tt", ota["ix_ua"], ota["iy_ua"][-1], vcm, vcm, vcm, work / "tt_devices", cascode)
    lines += ["## Devices at tt, largest IY", "", "| device | W x fingers / L (um) | ID (uA) | gm/ID (1/V) | vds - vdsat (mV) | region |", "|---|---|---|---|---|---|"]
    sizes = {name: (group, units) for name, group, *_, units in sizing.OTA_MOS}
    for point in points:
        group, units = sizes.get(point.name.upper(), sizes.get(point.name, (None, 1)))
        shape = ""
        if group:
            device = ota["device"][group]
            shape = f"{device['w']} x {round(device['fingers'] * units)} / {device['l']}"
        ratio = point.gm / point.current if point.current > 0 else float("nan")
        lines.append(f"| {point.name} | {shape} | {point.current * 1e6:.2f} | {ratio:.1f} | {(point.vds - point.vdsat) * 1e3:.0f} | {point.region} |")
    lines.append("")

    # Supply budget at the centre frequency
    nominal = trim["nominal_itune_ua"] * 1e-6
    budgets = {corner: size.corner_budget(vco, data, corner, nominal) for corner in corners}

    # Replace the estimates of the bias block and the DAC with their simulated currents
    for corner, (own_bias, own_dac) in cell_currents(data, budgets, work / "cells").items():
        parts = budgets[corner]["parts"]
        parts["bias"], parts["dac"] = own_bias, own_dac
        budgets[corner]["total"] = sum(parts.values())
    centre = vco["target"]["f_center_mhz"]
    lines += [f"## Supply current at {centre} MHz", ""]
    lines += ["| part (uA) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key, label in PARTS:
        lines.append(f"| {label} | " + " | ".join(f"{budgets[c]['parts'][key]:.1f}" for c in corners) + " |")
    lines.append("| total | " + " | ".join(f"{budgets[c]['total']:.0f}" for c in corners) + " |")
    lines.append("| trim code | " + " | ".join(str(budgets[c]["code"]) for c in corners) + " |")
    lines.append("| gyrator IY, a1 IY1 (uA) | " + " | ".join(f"{budgets[c]['iy_ua']:.2f}, {budgets[c]['iy1_ua']:.2f}" for c in corners) + " |")
    worst = max(budgets[c]["total"] for c in corners)
    lines += ["", f"The design target is {vco['budget']['supply_ua']:.0f} uA at every corner, each with the trim code that brings it to {centre} MHz from the nominal itune of {trim['nominal_itune_ua']} uA. The worst corner draws {worst:.0f} uA. a1 is counted at the IY1 where the loop gain is one, which the amplitude loop holds in steady state. The OTA currents include the quarter references of IX and IY, but not the cascode bias, which the bias block supplies.", ""]

    # Start-up and trim at both ends of the tuning sweep
    code = vco["trim"]["bench_code"]
    ends = (trim["itune_low_ua"] * 1e-6, trim["itune_high_ua"] * 1e-6)
    n0, nd, codes = vco["trim"]["n0"], vco["trim"]["nd"], vco["trim"]["codes"]
    lines += ["## Start-up and trim", "", f"The tuning bench sweeps itune from {trim['itune_low_ua']} to {trim['itune_high_ua']} uA at code {code}. Each pair of figures gives the low end, then the high end. The designed Gm1*R is a1's largest Gm1 at the corner times R at the corner, and the growth rate and start-up time are taken with a1 there, from a {KICK * 1e3:.0f} mV kick to 90 % of {max(vco['target']['amplitude_vpp']) / 2} V.", ""]
    lines += ["| corner | f (MHz) | Gm1*R needed | Gm1*R designed | designed over needed | growth (/us) | start-up (us) | OTA lag (deg) | trim gain needed |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        low, high = (end_figures(data, vco, corner, itune, code) for itune in ends)
        margin = min(low["designed"] / low["needed"], high["designed"] / high["needed"])
        gain = budgets[corner]["gain_needed"]
        lines.append(
            f"| {corner} | {low['frequency'] / 1e6:.2f}, {high['frequency'] / 1e6:.2f} | {low['needed']:.2f}, {high['needed']:.2f} | "
            f"{low['designed']:.2f}, {high['designed']:.2f} | {margin:.2f} | {low['growth']}, {high['growth']} | {low['start']}, {high['start']} | "
            f"{low['gyrator'].lag_deg:+.2f}, {high['gyrator'].lag_deg:+.2f} | {gain:.3f} |"
        )
    lines += ["", f"The trim DAC spans a gain of {n0 / nd:.3f} to {(n0 + codes - 1) / nd:.3f}, and the trim gain needed must lie between 0.83 and 1.21 to leave room for mismatch. The OTA lag is the gyrator OTA's excess phase at the oscillation frequency, negative for a lead.", ""]

    # Parasitic share
    lines += ["## Parasitic share", "", "| corner | on a (of C2) | on b with the load (of C1) | on x (of C) |", "|---|---|---|---|"]
    for corner in corners:
        a, b, x = shares(data, vco, corner, budgets[corner])
        lines.append(f"| {corner} | {100 * a:.1f} % | {100 * b:.1f} % | {100 * x:.1f} % |")
    lines += ["", f"The shares count the wiring estimates ({100 * tank['wiring_fraction']:.0f} % on `a` and `b`, {100 * tank['x_wiring_fraction']:.0f} % on `x`) and the OTA capacitances at the centre frequency. The tool keeps the OTAs and the load on `a` and `b` under {100 * vco['tank']['parasitic_max']:.0f} % of C1.", ""]

    # Headroom
    lines += ["## Headroom", "", "| corner | gm_in*RE | worst headroom (mV) |", "|---|---|---|"]
    for corner in corners:
        table = predict.characterization(data, corner)
        worst = None
        for offset in (0.0, SWING, -SWING):
            found = headroom.operating_point(netlist, corner, ota["ix_ua"] / table["resistance_scale"], ota["iy_ua"][-1], vcm + offset, vcm, vcm, work / f"{corner}_{offset:+.2f}", cascode)
            least = min(found, key=lambda p: p.margin)
            if worst is None or least.margin < worst.margin:
                worst = least
            if offset == 0.0:
                gm_in = next(p.gm for p in found if p.name.lower() == "xmin1")
        re_ohms = ota["vref_v"] / (ota["ix_ua"] * 1e-6) * table["resistance_scale"]
        lines.append(f"| {corner} | {gm_in * re_ohms:.2f} | {worst.margin * 1e3:.0f} ({worst.name}) |")
    lines += ["", f"The headroom is the least margin of any device above what saturation needs (vdsat plus 50 mV), with one input at vcm and {SWING} V above or below it, at the largest IY.", ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    print(f"report: wrote {out}", flush=True)
    return out
