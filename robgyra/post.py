"""Bench post-processing"""

import os
import sys
from pathlib import Path

# Keep numpy's BLAS to one thread, because its idle threads spin on every core while the runs share them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from robgyra import benches, gyrator, measure, sizing  # noqa: E402
from robgyra import bias as bias_block  # noqa: E402
from robgyra import top, trim_dac  # noqa: E402

DC_COLUMNS = ["v-sweep", "i(vout)", "iy"]
GM_COLUMNS = ["frequency", "i(vout)", "i(vout)", "iy", "iy"]
INPUT_COLUMNS = ["frequency", "i(vinp)", "i(vinp)"]
OUTPUT_COLUMNS = ["frequency", "i(vout)", "i(vout)"]
GYRATOR_CURRENTS = ["y11", "y21", "y12", "y22", "i(vout)", "i(vcu)", "i(vct)"]
GYRATOR_LEVELS = {"b_dc": "b", "x_dc": "x"}
GYRATOR_PORT = "a_dc"
GYRATOR_COLUMNS = ["frequency"] + [name for current in GYRATOR_CURRENTS for name in (current, current)]
GYRATOR_COLUMNS += ["iy"] + list(GYRATOR_LEVELS) + [GYRATOR_PORT]
GYRATOR_REAL = {name: 1 + 2 * i for i, name in enumerate(GYRATOR_CURRENTS)}
TUNING_MHZ = (10, 20, 30)

# An undriven node further than this from vcm has lost its DC loop
DC_LIMIT = 0.1


def ota_dc(folder, bias):
    """Gm, input range and Gm nonlinearity over the IY list."""
    figures = []
    gms, ranges = [], []
    for k, iy in enumerate(bias["iy_ua"], start=1):
        path = folder / f"ota_dc_iy{k}.txt"
        table = measure.read_table(path, DC_COLUMNS)
        measure.check_column(path, table[:, 2], iy * 1e-6, "IY")
        try:
            found = measure.input_range(table[:, 0], table[:, 1])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"IY = {iy:g} uA: {error}") from None
        gms.append(found.gm0)
        ranges.append(found.least)
        figures.append((f"gm_us_iy{k}", found.gm0 * 1e6))
        figures.append((f"range_mv_iy{k}", found.least * 1e3))

    nonlinearity, _ = measure.gm_nonlinearity(bias["iy_ua"], gms)
    slope = measure.proportional_fit(bias["iy_ua"], gms)
    input_range, _ = measure.least(ranges)
    figures.append(("gm_per_iy_us_per_ua", slope * 1e6))
    figures.append(("gm_nonlinearity_pct", nonlinearity))
    figures.append(("input_range_mv", input_range * 1e3))
    return figures


def complex_column(table):
    return table[:, 1] + 1j * table[:, 2]


def ota_ac(folder, bias):
    """Gm, its phase lag and the port admittances at the smallest, nominal and largest IY."""
    figures = []
    for point in bias["ac_points"]:
        label = point["label"]
        path = folder / f"ota_ac_{label}_gm.txt"
        gm_table = measure.read_table(path, GM_COLUMNS)
        measure.check_column(path, gm_table[:, 3], point["iy_ua"] * 1e-6, "IY")
        input_table = measure.read_table(folder / f"ota_ac_{label}_in.txt", INPUT_COLUMNS)
        output_table = measure.read_table(folder / f"ota_ac_{label}_out.txt", OUTPUT_COLUMNS)
        frequency = gm_table[:, 0]
        for table in (input_table, output_table):
            if not np.array_equal(table[:, 0], frequency):
                raise measure.MeasureError(f"the AC sweeps at {label} differ in frequency")

        # Take currents into the OTA from the sources' branch currents
        gm = complex_column(gm_table)
        input_admittance = -complex_column(input_table)
        output_admittance = -complex_column(output_table)

        index = measure.frequency_index(frequency, 1e6)
        if gm[index].real <= 0:
            raise measure.MeasureError(f"{label}: Gm at 1 MHz has a real part of {gm[index].real:g} S")
        figures.append((f"gm_us_{label}", abs(gm[index]) * 1e6))
        for megahertz in (10, 20, 30):
            lag = measure.phase_lag_deg(frequency, gm, megahertz * 1e6)
            figures.append((f"lag_{megahertz}mhz_deg_{label}", lag))
        figures.append((f"rout_kohm_{label}", measure.resistance(frequency, output_admittance, 1e6) / 1e3))
        figures.append((f"cin_ff_{label}", measure.capacitance(frequency, input_admittance, 1e6) * 1e15))
        figures.append((f"cout_ff_{label}", measure.capacitance(frequency, output_admittance, 1e6) * 1e15))
    return figures


def gyrator_ac(folder, values):
    """Inductance, Q and shunt capacitance of the gyrator at the IY that tunes the tank to 10, 20 and 30 MHz."""
    frequency = None
    iy, two_ports, gms, levels, ports = [], [], [], {}, {}
    for point in values["gyrator_points"]:
        label = point["label"]
        path = folder / f"gyrator_ac_{label}.txt"
        table = measure.read_table(path, GYRATOR_COLUMNS)
        measure.check_column(path, table[:, GYRATOR_COLUMNS.index("iy")], point["iy_ua"] * 1e-6, "IY")
        if frequency is None:
            frequency = table[:, 0]
        elif not np.array_equal(table[:, 0], frequency):
            raise measure.MeasureError(f"the AC sweeps at {label} and iy1 differ in frequency")

        def current(name):
            return table[:, GYRATOR_REAL[name]] + 1j * table[:, GYRATOR_REAL[name] + 1]

        try:
            two_ports.append(gyrator.TwoPort(
                frequency, y11=current("y11"), y12=current("y12"), y21=current("y21"), y22=current("y22"),
            ))
        except gyrator.GyratorError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
        gm = current("i(vout)")[measure.frequency_index(frequency, 1e6)]
        if gm.real <= 0:
            raise measure.MeasureError(f"{path}: Gm of the OTA alone at 1 MHz has a real part of {gm.real:g} S")
        iy.append(point["iy_ua"] * 1e-6)
        gms.append(abs(gm))
        for name, node in GYRATOR_LEVELS.items():
            levels[f"{node} at IY = {point['iy_ua']:g} uA"] = table[0, GYRATOR_COLUMNS.index(name)]
        ports[f"a at IY = {point['iy_ua']:g} uA"] = table[0, GYRATOR_COLUMNS.index(GYRATOR_PORT)]

        # Keep the MIM capacitances of the first point
        if len(iy) == 1:
            omega = 2 * np.pi * frequency
            c_units = (-current("i(vcu)")).imag / omega
            c_tank = (-current("i(vct)")).imag / omega
            if np.any(c_units <= 0) or np.any(c_tank <= 0):
                raise measure.MeasureError(f"{path}: a MIM capacitance is not positive")

    # Check the DC of every undriven node, and keep the level of a that holds b at vcm
    try:
        node, offset = gyrator.largest_offset(levels, values["vcm"])
        _, port_offset = gyrator.largest_offset(ports, values["vcm"])
    except gyrator.GyratorError as error:
        raise measure.MeasureError(str(error)) from None
    if abs(offset) > DC_LIMIT:
        raise measure.MeasureError(
            f"{node} sits {offset * 1e3:+.0f} mV from vcm, beyond {DC_LIMIT * 1e3:.0f} mV, so its DC loop has failed"
        )

    first = measure.frequency_index(frequency, 1e6)
    figures = [
        ("dc_offset_mv", offset * 1e3),
        ("port_offset_mv", port_offset * 1e3),
        ("c_pf", c_units[first] * 1e12),
        ("c_tank_pf", c_tank[first] * 1e12),
    ]
    c_a = c_tank
    c_b = c_tank + values["load_ff"] * 1e-15
    try:
        for k, two_port in enumerate(two_ports, start=1):
            found = gyrator.resonance(two_port, c_a, c_b)
            if found.side != "inside":
                raise measure.MeasureError(f"the resonance at IY = {iy[k - 1] * 1e6:g} uA lies {found.side} the sweep")
            figures.append((f"fres_mhz_iy{k}", found.frequency / 1e6))
        tuned = []
        for megahertz in TUNING_MHZ:
            tuning = gyrator.tune(iy, two_ports, c_a, c_b, megahertz * 1e6)
            tuned.append(tuning)

            # Compare L with C/Gm^2 for the MIM units alone and the lone OTA's Gm at 1 MHz
            gm = gyrator.at_iy(iy, gms, tuning.iy)
            c = gyrator.interpolate(frequency, c_units, tuning.frequency)
            omega = 2 * np.pi * tuning.frequency
            figures += [
                (f"iy_{megahertz}mhz_ua", tuning.iy * 1e6),
                (f"q_{megahertz}mhz", tuning.q),
                (f"l_uh_{megahertz}mhz", tuning.inductance * 1e6),
                (f"rs_ohm_{megahertz}mhz", tuning.resistance),
                (f"l_ratio_{megahertz}mhz", tuning.inductance / (c / gm**2)),
                (f"ca_ff_{megahertz}mhz", tuning.shunt_a.imag / omega * 1e15),
                (f"cb_ff_{megahertz}mhz", tuning.shunt_b.imag / omega * 1e15),
            ]
        figures.append(("q_least", gyrator.least_q(tuned).q))
    except gyrator.GyratorError as error:
        raise measure.MeasureError(str(error)) from None
    return figures


BENCHES = {"ota_dc": ota_dc, "ota_ac": ota_ac, "gyrator_ac": gyrator_ac}
CONTEXTS = {"ota_dc": benches.bias, "ota_ac": benches.bias, "gyrator_ac": benches.context}
BENCHES["trim_dac_dc"] = trim_dac.dc_figures
CONTEXTS["trim_dac_dc"] = trim_dac.bench
BENCHES["bias_tran"] = bias_block.tran_figures
CONTEXTS["bias_tran"] = bias_block.bench
for name, figures in top.BENCHES.items():
    BENCHES[name], CONTEXTS[name] = figures, top.bench


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m robgyra.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise measure.MeasureError(f"run folder {folder} not found")
        values = CONTEXTS[name](sizing.load())
        figures = BENCHES[name](folder, values)
    except (measure.MeasureError, benches.BenchError, sizing.SizingError) as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is known
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
