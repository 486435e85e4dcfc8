"""Oscillator waveform measurements"""

import math
import shutil
import tomllib

import numpy as np
import pytest

from robgyra import measure, sizing, spice, target, waveform

CASES = sizing.ROOT / "tests" / "cases" / "waveform"
F0 = 20e6
PERIOD = 1 / F0
STEP = 0.1e-9
VCM = 0.9


@pytest.fixture(scope="module")
def data():
    return target.load()


def limit(row, bound):
    with open(spice.LIMITS, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row][bound]


def times(periods, step=STEP):
    return np.arange(0, periods * PERIOD, step)


def sine(time, amplitude=0.125, offset=VCM, phase=0.3, harmonics=()):
    """A sine at 20 MHz with (order, share, phase) harmonics added."""
    angle = 2 * np.pi * F0 * time
    wave = np.sin(angle + phase)
    for order, share, shift in harmonics:
        wave = wave + share * np.sin(order * (angle + phase) + shift)
    return offset + amplitude * wave


def steps(amplitudes, tail=0.25):
    """Whole periods from a crossing at zero, one amplitude each, and a tail of the last one."""
    time = times(len(amplitudes) + tail)
    index = np.minimum((time / PERIOD).astype(int), len(amplitudes) - 1)
    return time, VCM + np.array(amplitudes)[index] * np.sin(2 * np.pi * F0 * time)


def show(name, value):
    print(f"{name} = {value}", flush=True)
    return value


# Frequency

def test_frequency_of_a_known_sine():
    time = times(12.3)
    f, periods = show("frequency", waveform.frequency(time, sine(time)))
    assert f == pytest.approx(F0, rel=1e-6)
    assert periods == 11


def test_frequency_with_an_offset_and_uneven_steps():
    time = times(12.3)
    time = np.sort(np.concatenate([time, time[3:400:7] + 0.037e-9, time[900:1500:11] + 0.061e-9]))
    assert np.ptp(np.diff(time)) > STEP / 2
    f, _ = show("frequency", waveform.frequency(time, sine(time, offset=1.3, amplitude=0.1)))
    assert f == pytest.approx(F0, rel=1e-6)


def test_frequency_counts_the_periods_after_settling():
    # The 20 crossings from 2.05 to 12.05 periods bound 9 whole periods and a half
    time = times(12.3)
    f, periods = show("frequency", waveform.frequency(time, sine(time), settle=2 * PERIOD))
    assert f == pytest.approx(F0, rel=1e-6)
    assert periods == 9


@pytest.mark.parametrize("periods, settle", [(7.9, None), (12.3, 4.5 * PERIOD)])
def test_frequency_refuses_fewer_than_eight_periods(periods, settle):
    time = times(periods)
    with pytest.raises(waveform.WaveformError, match="whole periods after settling") as error:
        waveform.frequency(time, sine(time), settle=settle)
    print(f"refused: {error.value}", flush=True)


# Distortion

def test_thd_of_a_second_and_a_third_harmonic():
    time = times(10.4)
    wave = sine(time, harmonics=((2, 0.02, 0.4), (3, 0.01, 1.1)))
    assert show("thd_pct", waveform.thd(time, wave)) == pytest.approx(math.sqrt(5), rel=1e-6)


def test_thd_ignores_the_eleventh_harmonic():
    time = times(10.4)
    wave = sine(time, harmonics=((2, 0.02, 0.4), (3, 0.01, 1.1), (11, 0.03, 0.2)))
    assert show("thd_pct", waveform.thd(time, wave)) == pytest.approx(math.sqrt(5), rel=1e-6)


def test_thd_on_uneven_steps():
    time = times(10.4)
    time = np.sort(np.concatenate([time, time[5:4000:13] + 0.043e-9]))
    wave = sine(time, harmonics=((2, 0.03, 0.0), (9, 0.04, 0.7)))
    assert show("thd_pct", waveform.thd(time, wave)) == pytest.approx(5, rel=1e-6)


def test_thd_just_past_its_limit():
    bound = limit("thd", "max")
    time = times(10.4)
    wave = sine(time, harmonics=((3, (bound + 0.01) / 100, 0.5),))
    result = show("thd_pct", waveform.thd(time, wave))
    assert result > bound
    assert result == pytest.approx(bound + 0.01, rel=1e-6)


@pytest.mark.parametrize("periods, step, count, message", [
    (8.6, STEP, 10, "10 whole periods need 21"),
    (10.4, 1.5e-9, 8, "harmonic 9 needs 288"),
    (10.4, STEP, 7, "at least 8 periods"),
    (10.4, STEP, 8.0, "whole number"),
])
def test_thd_refuses_a_short_record(periods, step, count, message):
    time = times(periods, step)
    with pytest.raises(waveform.WaveformError, match=message) as error:
        waveform.thd(time, sine(time), periods=count)
    print(f"refused: {error.value}", flush=True)


# Amplitude and the alive rule

@pytest.mark.parametrize("amplitudes", [(0.125,) * 8 + (0.125, 0.1), (0.125,) * 8 + (0.1, 0.125)])
def test_vpp_takes_the_larger_of_the_last_two_periods(amplitudes):
    time, wave = steps(amplitudes)
    assert show("out_vpp", waveform.vpp(time, wave)) == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("vpp, oscillating", [(0.099, False), (0.101, True)])
def test_alive_at_the_amplitude_edge(vpp, oscillating):
    time = times(10.3)
    found, reason = show("alive", waveform.alive(time, sine(time, amplitude=vpp / 2)))
    assert found is oscillating
    assert ("under 0.1 Vpp" in reason) is not oscillating


@pytest.mark.parametrize("change, oscillating", [(10.1, False), (9.9, True), (-10.1, False), (-9.9, True)])
def test_alive_at_the_change_edge(change, oscillating):
    before = 0.125
    time, wave = steps((before,) * 8 + (before * (1 + change / 100),) * 2)
    found, reason = show("alive", waveform.alive(time, wave))
    assert found is oscillating
    assert f"{change:+.3g} %" in reason


def test_alive_refuses_a_flat_or_decaying_run():
    time = times(10.3)
    for wave in (np.full_like(time, VCM), VCM + 0.05 * np.exp(-time / 50e-9)):
        found, reason = show("alive", waveform.alive(time, wave))
        assert not found
        assert "crosses its reference" in reason


# Start-up

def growth(tau, en=0.1e-6, flat=1.0e-6, stop=2.0e-6, amplitude=0.125):
    """A sine from en that grows as exp((t - flat)/tau) and is flat after flat."""
    time = np.arange(0, stop, STEP)
    envelope = amplitude * np.exp(np.minimum(time - flat, 0) / tau)
    return time, VCM + np.where(time >= en, envelope * np.sin(2 * np.pi * F0 * (time - en)), 0)


@pytest.mark.parametrize("tau", [0.3e-6, 0.5e-6])
def test_startup_against_a_hand_envelope(tau):
    # The envelope reaches 0.9 of its flat value tau*ln(1/0.9) before it turns flat at 1 us
    time, wave = growth(tau)
    expected = 1.0e-6 - tau * math.log(1 / 0.9) - 0.1e-6
    result = show("startup_s", waveform.startup(time, wave, 0.1e-6))
    assert result == pytest.approx(expected, abs=0.5e-9)


def test_startup_of_a_run_that_starts_settled():
    # The first whole half period is the negative one, whose peak lies at a phase of 3*pi/2
    time = times(20.3)
    result = show("startup_s", waveform.startup(time, sine(time, phase=0.3), 0.0))
    assert result == pytest.approx((1.5 * np.pi - 0.3) / (2 * np.pi * F0), abs=STEP)


def test_startup_refuses_an_envelope_that_ends_low():
    time, wave = steps((0.125,) * 9 + (0.07,), tail=0)
    with pytest.raises(waveform.WaveformError, match="envelope ends at") as error:
        waveform.startup(time, wave, 0.0)
    print(f"refused: {error.value}", flush=True)


@pytest.mark.parametrize("en", [-1e-9, 3e-6, math.nan, "0"])
def test_startup_refuses_en_outside_the_record(en):
    time = times(10.3)
    with pytest.raises(waveform.WaveformError, match="does not lie inside") as error:
        waveform.startup(time, sine(time), en)
    print(f"refused: {error.value}", flush=True)


# Linearity

ITUNE = np.array([10.0, 20.0, 30.0, 40.0, 50.0]) * 1e-6
LINE = np.array([10.0, 15.0, 20.0, 25.0, 30.0]) * 1e6


def test_exact_line_gives_zero():
    result, _ = show("linearity", waveform.linearity(ITUNE, LINE))
    assert result == pytest.approx(0, abs=1e-9)


def test_one_point_moved():
    # The fit takes a fifth of a move of the middle point, so it lies 0.8 of the move away, in a span of 20 MHz
    f = LINE.copy()
    f[2] += 0.5e6
    assert show("linearity", waveform.linearity(ITUNE, f)) == (pytest.approx(2.0), 2)


def test_linearity_just_past_its_limit():
    bound = limit("linearity", "max")
    f = LINE.copy()
    f[2] -= (bound + 0.01) / 100 * 20e6 / 0.8
    result, _ = show("linearity", waveform.linearity(ITUNE, f))
    assert result > bound
    assert result == pytest.approx(bound + 0.01)


@pytest.mark.parametrize("moves, worst", [((0.4e6, -0.2e6), 1), ((-0.2e6, 0.4e6), 3)])
def test_two_points_moved_in_both_orders(moves, worst):
    # Moves of +u at 20 uA and -u/2 at 40 uA leave +0.75u at 20 uA
    f = LINE.copy()
    f[[1, 3]] += moves
    assert show("linearity", waveform.linearity(ITUNE, f)) == (pytest.approx(1.5), worst)


@pytest.mark.parametrize("itune, f, message", [
    (ITUNE[:2], LINE[:2], "at least three"),
    (ITUNE[[0, 2, 1, 3, 4]], LINE, "do not rise"),
    (ITUNE[[0, 1, 1, 3, 4]], LINE, "do not rise"),
    (ITUNE, np.where(LINE == 20e6, math.nan, LINE), "not finite"),
    (ITUNE, LINE[:4], "at least three"),
    (ITUNE, np.full(5, 20e6), "does not change"),
    (ITUNE, ["10", "a", "20", "25", "30"], "columns of numbers"),
])
def test_linearity_refuses_bad_points(itune, f, message):
    with pytest.raises(waveform.WaveformError, match=message) as error:
        waveform.linearity(itune, f)
    print(f"refused: {error.value}", flush=True)


# Trim search

def test_predicted_code_from_one_code(data):
    # 18 MHz at code 14 (gain 72/72) needs a gain of 80/72, code 22
    assert show("predicted", waveform.predicted_code({14: 18e6}, data)) == (22, pytest.approx(20e6))


def test_predicted_code_between_two_codes(data):
    # 21 MHz at code 14 gives 19.833 MHz at code 10 and 20.125 MHz at code 11
    assert show("predicted", waveform.predicted_code({14: 21e6}, data)) == (11, pytest.approx(21e6 * 69 / 72))


def test_predicted_code_from_several_codes(data):
    measured = {code: 18e6 * (58 + code) / 72 for code in (3, 14, 30)}
    assert show("predicted", waveform.predicted_code(measured, data)) == (22, pytest.approx(20e6))


def test_predicted_code_stops_at_the_end_of_the_range(data):
    assert show("predicted", waveform.predicted_code({14: 30e6}, data)) == (0, pytest.approx(30e6 * 58 / 72))


@pytest.mark.parametrize("measured, code", [({20: 20.15e6, 21: 19.9e6}, 21), ({20: 19.9e6, 21: 20.15e6}, 20)])
def test_best_code_with_unequal_errors_in_both_orders(data, measured, code):
    found, error = show("best", waveform.best_code(measured, data))
    assert found == code
    assert error == pytest.approx(0.5)


def test_best_code_over_every_code(data):
    measured = {code: 18.1e6 * (58 + code) / 72 for code in range(32)}
    found, error = show("best", waveform.best_code(measured, data))
    assert found == 22
    assert error == pytest.approx(abs(18.1 * 80 / 72 / 20 - 1) * 100)
    assert max(measured, key=lambda code: abs(measured[code] - 20e6)) == 0


def test_best_code_on_a_tie_takes_the_lower(data):
    assert show("best", waveform.best_code({11: 20.2e6, 10: 19.8e6}, data)) == (10, pytest.approx(1.0))


def test_trim_error_just_past_its_limit(data):
    bound = limit("trim_accuracy", "max")
    code, error = show("best", waveform.best_code({12: 20e6 * (1 + (bound + 0.01) / 100), 13: 20.5e6}, data))
    assert code == 12
    assert error > bound
    assert error == pytest.approx(bound + 0.01)


@pytest.mark.parametrize("measured, message", [
    ({}, "holds no codes"),
    (None, "must map codes"),
    ("code 14", "must map codes"),
    ([(1, 2, 3)], "must map codes"),
    ({1: 20e6, "2": 20e6}, "must map codes"),
    ({3.5: 20e6}, "is not one of 0 to 31"),
    ({32: 20e6}, "is not one of 0 to 31"),
    ({True: 20e6}, "is not one of 0 to 31"),
    ({14: "20e6"}, "not a positive number"),
    ({14: math.nan}, "not a positive number"),
    ({14: -20e6}, "not a positive number"),
])
def test_trim_search_refuses_garbled_input(data, measured, message):
    for search in (waveform.predicted_code, waveform.best_code):
        with pytest.raises(waveform.WaveformError, match=message) as error:
            search(measured, data)
        print(f"refused: {error.value}", flush=True)


# Runs without oscillation

def test_dead_figures_fail_their_limits():
    limits = {
        "fmin_mhz": {"max": 10},
        "fmax_mhz": {"min": 30},
        "thd_pct": {"max": 5},
        "ppm_per_c": {"min": -200, "max": 200},
        "wide": {"max": 500, "unit": "mV"},
        "deep": {"min": -5000},
    }
    result = show("dead", waveform.dead_figures(limits))
    assert result == {"fmin_mhz": 999, "fmax_mhz": -999, "thd_pct": 999, "ppm_per_c": 2000, "wide": 5000, "deep": -50000}


def test_dead_figures_fail_every_specification_row():
    with open(spice.LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if "min" in row or "max" in row]
    result = waveform.dead_figures({row["name"]: row for row in rows})
    for row in rows:
        value = show(row["name"], result[row["name"]])
        assert value > row.get("max", math.inf) or value < row.get("min", -math.inf)


@pytest.mark.parametrize("limits, message", [
    ({}, "need a map"),
    ([("thd_pct", 5)], "need a map"),
    ({"thd_pct": 5}, "no min or max"),
    ({"thd_pct": {"unit": "%"}}, "no min or max"),
    ({"thd_pct": {"max": "5"}}, "not a finite number"),
    ({"thd_pct": {"max": math.inf}}, "not a finite number"),
])
def test_dead_figures_refuse_garbled_limits(limits, message):
    with pytest.raises(waveform.WaveformError, match=message) as error:
        waveform.dead_figures(limits)
    print(f"refused: {error.value}", flush=True)


# Bad records

@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("nan.txt", "not finite"),
    ("wrong_header.txt", "header reads"),
    ("short.txt", "holds 1 data lines"),
    ("empty.txt", "is empty"),
    ("falling_time.txt", "does not rise"),
    ("missing.txt", "not found"),
])
def test_bad_record_file_fails(tmp_path, case, message):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "out.txt")
    with pytest.raises(measure.MeasureError, match=message) as error:
        waveform.read_record(tmp_path / "out.txt")
    print(f"refused: {error.value}", flush=True)


def test_good_record_file_reads(tmp_path):
    time = times(10.3)
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, sine(time))]
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    time, wave = waveform.read_record(tmp_path / "out.txt")
    assert show("frequency", waveform.frequency(time, wave))[0] == pytest.approx(F0, rel=1e-6)


@pytest.mark.parametrize("time, voltage, message", [
    ([], [], "at least three"),
    ([0, 1e-9], [0.9, 1.0], "at least three"),
    ([0, 1e-9, 2e-9], [0.9, 1.0], "one column each"),
    ([0, 1e-9, 2e-9], [0.9, math.inf, 0.8], "not finite"),
    ([0, 2e-9, 1e-9], [0.9, 1.0, 0.8], "does not rise"),
    ([0, 1e-9, 2e-9], ["a", 1.0, 0.8], "columns of numbers"),
    (None, None, "one column each"),
])
@pytest.mark.parametrize("measurement", ["frequency", "thd", "vpp", "alive", "startup"])
def test_bad_record_fails(time, voltage, message, measurement):
    function = getattr(waveform, measurement)
    arguments = (time, voltage, 0.0) if measurement == "startup" else (time, voltage)
    with pytest.raises(waveform.WaveformError, match=message) as error:
        function(*arguments)
    print(f"{measurement} refused: {error.value}", flush=True)


@pytest.mark.parametrize("reference", [math.nan, "0.9", True])
def test_bad_reference_fails(reference):
    time = times(10.3)
    for measurement in (waveform.frequency, waveform.thd, waveform.vpp, waveform.alive):
        with pytest.raises(waveform.WaveformError, match="reference") as error:
            measurement(time, sine(time), reference=reference)
        print(f"refused: {error.value}", flush=True)
