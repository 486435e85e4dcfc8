"""Bench post-processing"""

import os
import sys
from pathlib import Path

# Keep numpy's BLAS to one thread, because its idle threads spin on every core while the runs share them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from robgyra import benches, measure, sizing  # noqa: E402

DC_COLUMNS = ["v-sweep", "i(vout)", "iy"]
GM_COLUMNS = ["frequency", "i(vout)", "i(vout)", "iy", "iy"]
INPUT_COLUMNS = ["frequency", "i(vinp)", "i(vinp)"]
OUTPUT_COLUMNS = ["frequency", "i(vout)", "i(vout)"]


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


BENCHES = {"ota_dc": ota_dc, "ota_ac": ota_ac}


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
        bias = benches.bias(sizing.load())
        figures = BENCHES[name](folder, bias)
    except (measure.MeasureError, benches.BenchError, sizing.SizingError) as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is known
    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
