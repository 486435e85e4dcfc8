"""Top-level testbench figures"""

import math

import numpy as np
import pytest

from postrun import figures as printed, run_post
from robgyra import measure, predict, sizing, top, waveform

CASES = sizing.ROOT / "tests" / "cases" / "top"
STEP = 0.25e-9


@pytest.fixture(scope="module")
def values():
    return top.bench(sizing.load())


def sine(frequency, stop_us, vpp=0.25, en_us=top.EN_US, delay_us=0.3, harmonics=(), mean=1.0):
    """Time and v(out) of a run that starts at en plus delay and keeps its amplitude, with harmonics as (order, share)."""
    time = np.arange(0, stop_us * 1e-6, STEP)
    phase = 2 * math.pi * frequency * time
    wave = np.sin(phase) + sum(share * np.sin(order * phase) for order, share in harmonics)
    wave *= vpp / 2
    started = time >= (en_us + delay_us) * 1e-6
    return time, mean + np.where(started, wave, 0.0)


def write(path, columns, header):
    lines = [" ".join(f"{name:<14}" for name in header)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, name, time, voltage, *extra, header=("time", "v(out)")):
    write(folder / name, (time, voltage, *extra), header)


def trim_levels(time, code, high=1.8):
    return [np.full_like(time, high if (code >> bit) & 1 else 0.0) for bit in range(4, -1, -1)]


def show(result):
    print("figures: " + ", ".join(f"{name} = {value:.6g}" for name, value in result), flush=True)
    return dict(result)


# Tuning sweep

def tune_folder(folder, values, frequencies, vpp=0.25):
    for point, frequency in zip(values["tune_points"], frequencies):
        write_run(folder, f"tune_{point['index']}.txt", *sine(frequency, point["stop_us"], vpp=vpp))


def linear(values, low=8e6, high=34e6):
    """Frequencies on a straight line in itune, above the slowest corner's at every point."""
    points = [point["itune_ua"] for point in values["tune_points"]]
    return [low + (high - low) * (itune - points[0]) / (points[-1] - points[0]) for itune in points]


def test_tune_of_a_linear_sweep(tmp_path, values):
    frequencies = linear(values)
    tune_folder(tmp_path, values, frequencies)
    result = show(top.tune_figures(tmp_path, values))
    assert result["fmin_mhz"] == pytest.approx(frequencies[0] / 1e6, rel=1e-5)
    assert result["fmax_mhz"] == pytest.approx(frequencies[-1] / 1e6, rel=1e-5)
    assert result["linearity_pct"] == pytest.approx(0, abs=1e-3)
    assert result["vpp_min"] == pytest.approx(0.25, rel=1e-3)


def test_tune_linearity_against_a_hand_calculation(tmp_path, values):
    # Moving the middle of five equally spaced points by d leaves 0.8*d from the least-squares line
    frequencies = linear(values)
    shift = 0.3e6
    frequencies[2] += shift
    tune_folder(tmp_path, values, frequencies)
    span = frequencies[-1] - frequencies[0]
    assert show(top.tune_figures(tmp_path, values))["linearity_pct"] == pytest.approx(0.8 * shift / span * 100, rel=1e-3)


def test_dead_point_fails_every_tune_figure(tmp_path, values):
    frequencies = linear(values)
    tune_folder(tmp_path, values, frequencies)
    point = values["tune_points"][3]
    write_run(tmp_path, f"tune_{point['index']}.txt", *sine(frequencies[3], point["stop_us"], vpp=0.05))
    result = show(top.tune_figures(tmp_path, values))
    limits = top.spec_limits()["tune"]
    assert result["fmin_mhz"] > limits["fmin_mhz"]["max"]
    assert result["fmax_mhz"] < limits["fmax_mhz"]["min"]
    assert result["linearity_pct"] > limits["linearity_pct"]["max"]


def test_missing_tune_file_fails(tmp_path, values):
    tune_folder(tmp_path, values, linear(values))
    (tmp_path / "tune_5.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        top.tune_figures(tmp_path, values)


# Start-up

@pytest.mark.parametrize("order", ["low slower", "high slower"])
def test_startup_takes_the_slower_end(tmp_path, values, order):
    slow, fast = (0.9, 0.4) if order == "low slower" else (0.4, 0.9)
    for point, delay in zip(values["startup_points"], (slow, fast)):
        write_run(tmp_path, f"startup_{point['label']}.txt", *sine(10e6, values["startup_stop_us"], delay_us=delay))
    result = show(top.startup_figures(tmp_path, values))
    # The envelope is read at half-period peaks, so the step shows up to one period late at 10 MHz
    assert result["startup_us"] == pytest.approx(0.9, abs=0.1)


def test_startup_just_past_its_limit(tmp_path, values):
    limit = top.spec_limits()["startup"]["startup_us"]["max"]
    for point in values["startup_points"]:
        write_run(tmp_path, f"startup_{point['label']}.txt", *sine(20e6, values["startup_stop_us"], delay_us=limit + 0.02))
    assert show(top.startup_figures(tmp_path, values))["startup_us"] > limit


def test_dead_startup_fails(tmp_path, values):
    for point in values["startup_points"]:
        write_run(tmp_path, f"startup_{point['label']}.txt", *sine(20e6, values["startup_stop_us"], vpp=0.02))
    assert show(top.startup_figures(tmp_path, values))["startup_us"] > top.spec_limits()["startup"]["startup_us"]["max"]


# Prediction

@pytest.mark.parametrize("off", [0.05, -0.05, 0.101])
def test_predict_error_against_the_tool(tmp_path, values, off):
    predicted = predict.frequency("tt", values["predict_itune_ua"] * 1e-6, values["top_code"]).frequency
    write_run(tmp_path, "predict.txt", *sine(predicted * (1 + off), values["predict_stop_us"]))
    result = show(top.predict_figures(tmp_path, values, corner="tt"))
    assert result["error_pct"] == pytest.approx(abs(off) * 100, rel=1e-3)
    assert result["predicted_mhz"] == pytest.approx(predicted / 1e6)


def test_predict_needs_its_corner(tmp_path, values, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    write_run(tmp_path, "predict.txt", *sine(20e6, values["predict_stop_us"]))
    with pytest.raises(top.TopError, match="SIGNOFF_CORNER"):
        top.predict_figures(tmp_path, values)


# Trim search

def trim_folder(folder, values, runs):
    for index, (code, frequency) in enumerate(runs):
        time, voltage = sine(frequency, values["nominal_stop_us"])
        write_run(folder, f"trim_{index}.txt", time, voltage, *trim_levels(time, code), header=top.TRIM_COLUMNS)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_trim_picks_the_least_error_in_both_orders(tmp_path, values, order):
    runs = [(16, 19.2e6), (17, 19.85e6), (18, 20.1e6), (19, 20.4e6)]
    if order == "falling":
        runs = [runs[0]] + runs[:0:-1]
    trim_folder(tmp_path, values, runs)
    result = show(top.trim_figures(tmp_path, values))
    assert result["code"] == 18
    assert result["error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_trim_error_just_past_its_limit(tmp_path, values):
    trim_folder(tmp_path, values, [(16, 19.5e6), (17, 20.202e6), (18, 20.5e6), (19, 20.9e6)])
    assert show(top.trim_figures(tmp_path, values))["error_pct"] > 1.0


def test_trim_pin_that_moves_fails(tmp_path, values):
    time, voltage = sine(20e6, values["nominal_stop_us"])
    levels = trim_levels(time, 16)
    levels[1] = np.linspace(0, 1.8, len(time))
    write_run(tmp_path, "trim_0.txt", time, voltage, *levels, header=top.TRIM_COLUMNS)
    with pytest.raises(top.TopError, match="changes"):
        top.code_of(measure.read_table(tmp_path / "trim_0.txt", top.TRIM_COLUMNS), top.TRIM_COLUMNS)


# Operation at 20 MHz

def run20_folder(folder, values, harmonics=(), idd=0.7e-3, frequency=20e6):
    time, voltage = sine(frequency, values["nominal_stop_us"], harmonics=harmonics)
    current = np.full_like(time, idd)
    itune = np.full_like(time, 37.5e-6)
    write_run(folder, "run20.txt", time, voltage, current, itune, *trim_levels(time, 21), header=top.RUN20_COLUMNS)


def test_run20_against_a_hand_made_waveform(tmp_path, values):
    # 3 % second and 4 % third harmonic give sqrt(9 + 16) = 5 % of distortion
    run20_folder(tmp_path, values, harmonics=((2, 0.03), (3, 0.04)))
    result = show(top.run20_figures(tmp_path, values))
    assert result["thd_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["idd_ma"] == pytest.approx(0.7)
    assert result["freq_mhz"] == pytest.approx(20.0, rel=1e-5)
    assert result["code"] == 21
    assert result["itune_ua"] == pytest.approx(37.5)


def test_run20_thd_just_past_its_limit(tmp_path, values):
    run20_folder(tmp_path, values, harmonics=((2, 0.0501),))
    assert show(top.run20_figures(tmp_path, values))["thd_pct"] > top.spec_limits()["run20"]["thd_pct"]["max"]


def test_dead_run20_fails_every_figure(tmp_path, values):
    time = np.arange(0, values["nominal_stop_us"] * 1e-6, STEP)
    flat = np.full_like(time, 1.0)
    write_run(tmp_path, "run20.txt", time, flat, flat * 1e-3, flat * 37e-6, *trim_levels(time, 21), header=top.RUN20_COLUMNS)
    result = show(top.run20_figures(tmp_path, values))
    limits = top.spec_limits()["run20"]
    assert result["idd_ma"] > limits["idd_ma"]["max"]
    assert result["thd_pct"] > limits["thd_pct"]["max"]


@pytest.mark.parametrize("case, message", [("missing", "not found"), ("garbled.txt", "not a number"), ("no_header.txt", "header")])
def test_bad_run20_table_fails_the_post_script(tmp_path, case, message):
    if case != "missing":
        (tmp_path / "run20.txt").write_text((CASES / case).read_text())
    result = run_post("run20", tmp_path)
    print(result.stderr.strip(), flush=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_post_script_prints_run20(tmp_path, values, monkeypatch):
    run20_folder(tmp_path, values)
    result = run_post("run20", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["freq_mhz"] == pytest.approx(20.0, rel=1e-5)


# Deck values

def test_every_run_is_settling_plus_8_periods(values):
    data = sizing.load()
    vco = top.target.load()
    slowest = min(predict.solve(data, vco, corner, values["tune_points"][0]["itune_ua"] * 1e-6, values["top_code"]).frequency
                  for corner in vco["target"]["corners"])
    assert values["tune_points"][0]["stop_us"] >= top.SETTLE_US + waveform.PERIODS / slowest * 1e6
    assert [point["itune_ua"] for point in values["tune_points"]] == sorted(point["itune_ua"] for point in values["tune_points"])
