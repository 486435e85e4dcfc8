"""Top-level testbenches"""

import math
import os
import tomllib
from pathlib import Path

import numpy as np

from robgyra import measure, predict, sizing, target, waveform

LIMITS = sizing.ROOT / "signoff" / "vco.limits.toml"

# Transient settings of every top-level deck
STEP_NS = 0.25
EN_US = 0.05
SETTLE_US = 1.5
STARTUP_STOP_US = 3.5
PERIOD_MARGIN = 1.25
TUNE_POINTS = 5

# Frequencies that the benches aim at, in Hz
TARGET_HZ = 20e6


class TopError(measure.MeasureError):
    pass


def spec_limits(path=LIMITS):
    """Bounds of every figure that a specification row reads, by bench and figure."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        bounds = found.setdefault(bench, {}).setdefault(figure, {})
        for key in ("min", "max"):
            if key in row:
                bounds[key] = min(bounds.get(key, math.inf), row[key]) if key == "max" else max(bounds.get(key, -math.inf), row[key])
    return found


def dead(bench, names, path=LIMITS):
    """Figures beyond their limits for a run that does not oscillate, with the bench's own figures at 999."""
    limits = spec_limits(path).get(bench, {})
    values = waveform.dead_figures({name: limits[name] for name in names if name in limits})
    return [(name, values.get(name, waveform.SENTINEL)) for name in names]


# Deck values

def code_bits(code, bits=5):
    return [(bit, (code >> bit) & 1) for bit in range(bits - 1, -1, -1)]


def stop_us(data, vco, itune, code, settle=SETTLE_US):
    """Settling plus 8 periods at the slowest corner's predicted frequency, with a margin."""
    slowest = min(predict.solve(data, vco, corner, itune, code).frequency for corner in vco["target"]["corners"])
    if not slowest > 0:
        raise TopError(f"the prediction gives no frequency at itune {itune * 1e6:.3f} uA and code {code}")
    return round(settle + PERIOD_MARGIN * waveform.PERIODS / slowest * 1e6, 3)


def bench(data, vco=None):
    """Values of the top-level decks."""
    vco = vco or target.load()
    trim = data.get("trim")
    if not isinstance(trim, dict):
        raise sizing.SizingError("sizing file has no [trim] table")
    low, nominal, high = (trim[key] * 1e-6 for key in ("itune_low_ua", "nominal_itune_ua", "itune_high_ua"))
    code = vco["trim"]["bench_code"]
    points = [low + (high - low) * index / (TUNE_POINTS - 1) for index in range(TUNE_POINTS)]
    nominal_code = vco["trim"]["nominal_code"]
    return {
        "top_step_ns": STEP_NS,
        "top_en_us": EN_US,
        "top_en_edge_us": round(EN_US + 0.001, 6),
        "top_load_ff": vco["target"]["load_ff"],
        "top_code": code,
        "top_bits": code_bits(code),
        "top_nominal_bits": code_bits(nominal_code),
        "top_nominal_code": nominal_code,
        "top_n0": vco["trim"]["n0"],
        "top_codes": vco["trim"]["codes"],
        "top_target_mhz": TARGET_HZ / 1e6,
        "tune_points": [{"index": index + 1, "itune_ua": round(point * 1e6, 4), "stop_us": stop_us(data, vco, point, code)}
                        for index, point in enumerate(points)],
        "startup_points": [{"label": "low", "itune_ua": trim["itune_low_ua"]}, {"label": "high", "itune_ua": trim["itune_high_ua"]}],
        "startup_stop_us": STARTUP_STOP_US,
        "predict_itune_ua": trim["nominal_itune_ua"],
        "predict_stop_us": stop_us(data, vco, nominal, code),
        "nominal_stop_us": stop_us(data, vco, nominal, nominal_code),
        "trim_settle_us": round(EN_US + SETTLE_US, 6),
    }


# Figures

def record(folder, name, columns=("time", "v(out)")):
    table = measure.read_table(Path(folder) / name, list(columns))
    return table


def run_figures(time, voltage, settle_s):
    """Alive, frequency in Hz and Vpp of one run, or the reason it is dead."""
    ok, reason = waveform.alive(time, voltage)
    if not ok:
        return None, reason
    frequency, _periods = waveform.frequency(time, voltage, settle=settle_s)
    return {"frequency": frequency, "vpp": waveform.vpp(time, voltage)}, ""


def tune_figures(folder, values):
    points = values["tune_points"]
    found = []
    for point in points:
        table = record(folder, f"tune_{point['index']}.txt")
        result, reason = run_figures(table[:, 0], table[:, 1], (values["top_en_us"] + SETTLE_US) * 1e-6)
        if result is None:
            print(f"tune: itune {point['itune_ua']} uA does not oscillate: {reason}", flush=True)
            return dead("tune", ["fmin_mhz", "fmax_mhz", "linearity_pct", "vpp_min", "vpp_max"])
        found.append(result)
    frequencies = [entry["frequency"] for entry in found]
    linearity, _worst = waveform.linearity([point["itune_ua"] for point in points], frequencies)
    vpp = [entry["vpp"] for entry in found]
    return [
        ("fmin_mhz", frequencies[0] / 1e6),
        ("fmax_mhz", frequencies[-1] / 1e6),
        ("linearity_pct", linearity),
        ("vpp_min", min(vpp)),
        ("vpp_max", max(vpp)),
    ]


def startup_figures(folder, values):
    times, vpp = [], []
    for point in values["startup_points"]:
        table = record(folder, f"startup_{point['label']}.txt")
        time, voltage = table[:, 0], table[:, 1]
        ok, reason = waveform.alive(time, voltage)
        if not ok:
            print(f"startup: the {point['label']} end does not oscillate: {reason}", flush=True)
            return dead("startup", ["startup_us", "vpp_min", "vpp_max"])
        times.append(waveform.startup(time, voltage, values["top_en_us"] * 1e-6) * 1e6)
        vpp.append(waveform.vpp(time, voltage))
    return [("startup_us", max(times)), ("vpp_min", min(vpp)), ("vpp_max", max(vpp))]


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise TopError("SIGNOFF_CORNER is not set")
    return corner


def predict_figures(folder, values, corner=None):
    corner = corner or corner_name()
    table = record(folder, "predict.txt")
    result, reason = run_figures(table[:, 0], table[:, 1], (values["top_en_us"] + SETTLE_US) * 1e-6)
    if result is None:
        print(f"predict: the run does not oscillate: {reason}", flush=True)
        return dead("predict", ["error_pct", "freq_mhz", "predicted_mhz"])
    predicted = predict.frequency(corner, values["predict_itune_ua"] * 1e-6, values["top_code"]).frequency
    if not predicted > 0:
        raise TopError(f"the prediction at {corner} is {predicted} Hz")
    return [
        ("error_pct", abs(result["frequency"] / predicted - 1) * 100),
        ("freq_mhz", result["frequency"] / 1e6),
        ("predicted_mhz", predicted / 1e6),
    ]


def code_of(table, columns):
    """Trim code of a run, read from the levels on its trim pins."""
    levels = [table[:, columns.index(f"v(trim{bit})")] for bit in range(4, -1, -1)]
    high = max(float(np.max(level)) for level in levels)
    code = 0
    for bit, level in zip(range(4, -1, -1), levels):
        if np.ptp(level) > 0.01 * max(high, 1e-3):
            raise TopError(f"trim{bit} changes during the run")
        if level[0] > high / 2:
            code += 1 << bit
    return code


TRIM_COLUMNS = ["time", "v(out)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
RUN20_COLUMNS = ["time", "v(out)", "idd", "itune_set", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
TRIM_RUNS = 4


def trim_figures(folder, values):
    measured = {}
    for index in range(TRIM_RUNS):
        table = record(folder, f"trim_{index}.txt", TRIM_COLUMNS)
        code = code_of(table, TRIM_COLUMNS)
        result, reason = run_figures(table[:, 0], table[:, 1], values["trim_settle_us"] * 1e-6)
        if result is None:
            print(f"trim: the run at code {code} does not oscillate: {reason}", flush=True)
            return dead("trim", ["error_pct", "code", "freq_mhz"])
        measured[code] = result["frequency"]
        print(f"trim: code {code} gives {result['frequency'] / 1e6:.4f} MHz", flush=True)
    code, error = waveform.best_code(measured)
    return [("error_pct", error), ("code", code), ("freq_mhz", measured[code] / 1e6)]


def run20_figures(folder, values):
    table = record(folder, "run20.txt", RUN20_COLUMNS)
    time, voltage = table[:, 0], table[:, 1]
    names = ["idd_ma", "thd_pct", "freq_mhz", "out_vpp", "code", "itune_ua"]
    result, reason = run_figures(time, voltage, values["trim_settle_us"] * 1e-6)
    if result is None:
        print(f"run20: the run does not oscillate: {reason}", flush=True)
        return dead("run20", names)

    # Average the supply current over the last whole periods
    start, stop = waveform.window(waveform.swing(time, voltage), waveform.PERIODS)
    idd = waveform.average(time, table[:, 2], start, stop)
    return [
        ("idd_ma", idd * 1e3),
        ("thd_pct", waveform.thd(time, voltage, waveform.PERIODS)),
        ("freq_mhz", result["frequency"] / 1e6),
        ("out_vpp", result["vpp"]),
        ("code", code_of(table, RUN20_COLUMNS)),
        ("itune_ua", float(table[-1, 3]) * 1e6),
    ]


BENCHES = {
    "tune": tune_figures,
    "startup": startup_figures,
    "predict": predict_figures,
    "trim": trim_figures,
    "run20": run20_figures,
}
