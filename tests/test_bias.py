"""Bias block figures, sizing section and netlist"""

import copy
import tomllib

import numpy as np
import pytest

from postrun import figures as printed, run_post
from robgyra import bias, measure, sizing, target

CASES = sizing.ROOT / "tests" / "cases" / "bias"
CONFIG = sizing.ROOT / "signoff" / "vco.toml"
STEP_US = 0.002


@pytest.fixture(scope="module")
def values():
    return bias.bench(sizing.load())


def limit(row, bound):
    with open(CONFIG, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row][bound]


def waveform(values, ix=15e-6, **changes):
    """A bench table of an exact block: every column by its nominal value, settled at en plus settle_us."""
    times = values["t"]
    time = np.arange(0, times["stop"] + STEP_US / 2, STEP_US) * 1e-6
    settle = changes.get("settle_us", 0.2)
    settle_low = changes.get("settle_low_us", settle)
    vdd = 1.8

    def current(settled, final):
        # Rise from zero at en and land 2 % high, then step into the band at en plus settled
        after = time - times["en"] * 1e-6
        shape = np.where(after < 0, 0.0, np.where(after < settled * 1e-6, 1.02, 1.0))
        return final * shape

    supply = np.full_like(time, vdd)
    supply[(time > times["nominal_ramp"] * 1e-6) & (time <= times["high"] * 1e-6)] = vdd * 1.05
    supply[(time > times["high_ramp"] * 1e-6) & (time <= times["low"] * 1e-6)] = vdd * 0.95
    ix_wave = current(settle, ix)
    pushing = changes.get("pushing_pct_per_v", 0.5) / 100 * vdd * 0.05
    ix_wave[(time > times["nominal_ramp"] * 1e-6) & (time <= times["high"] * 1e-6)] *= 1 + pushing
    ix_wave[(time > times["high_ramp"] * 1e-6) & (time <= times["low"] * 1e-6)] *= 1 - pushing
    ratio = values["bias_iy1_per_ix1"]
    ix1 = current(settle, ix / 4 * (1 + changes.get("ix1_pct", 0) / 100))
    iy1 = current(settle, ratio * ix / 4 * (1 + changes.get("iy1_pct", 0) / 100))
    iy1[time > times["agc"] * 1e-6] *= changes.get("agc_pct", 3) / 100
    vcm = 1.0 + changes.get("vcm_mv", 0) * 1e-3
    own = changes.get("own_ua", 30) * 1e-6
    idd = ix_wave + ix1 + iy1 + own
    idd[time < times["en"] * 1e-6] = changes.get("off_ua", 0.6) * 1e-6
    columns = {
        "time": time,
        "i_ix": ix_wave,
        "i_ix1": ix1,
        "i_iy1": iy1,
        "i_ilim": current(settle, ix / 16),
        "v_vcm": np.full_like(time, vcm),
        "v_aref": np.full_like(time, 1.0),
        "v_kick": np.full_like(time, vcm + changes.get("kick_mv", 50) * 1e-3),
        "v_amp": np.full_like(time, vcm + changes.get("amplitude_mv", 125) * 1e-3),
        "drop_n": np.full_like(time, changes.get("drop_n", 0.42)),
        "drop_p": np.full_like(time, changes.get("drop_p", 0.43)),
        "i_dd": idd,
        "i_re": np.full_like(time, ix / (1 + changes.get("re_ix_pct", 0) / 100)),
        "v_dd": supply,
        "i_ix_low": current(settle_low, ix * 0.998),
    }
    return np.column_stack([columns[name] for name in bias.COLUMNS])


def found(values, **changes):
    result = dict(bias.figures(waveform(values, **changes), values))
    print("figures: " + ", ".join(f"{name} = {value:.6g}" for name, value in result.items()), flush=True)
    return result


def write(path, data):
    lines = [" ".join(f"{name:<16}" for name in bias.COLUMNS)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# Figures of an exact block

def test_exact_block_gives_its_design_values(values):
    result = found(values)
    assert result["re_ix_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["ix_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["ix1_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["iy1_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["vcm_error_mv"] == pytest.approx(0, abs=1e-9)
    assert result["kick_mv"] == pytest.approx(50)
    assert result["amplitude_ref_mv"] == pytest.approx(125)
    assert result["pushing_pct_per_v"] == pytest.approx(0.5)
    assert result["own_ua"] == pytest.approx(30)
    assert result["off_ua"] == pytest.approx(0.6)
    assert result["agc_pct"] == pytest.approx(3)
    assert result["ix_ua"] == pytest.approx(15)


def test_settling_against_a_hand_reading(values):
    # The waveform leaves the 1 % band at en plus 0.2 us, so the first sample inside is 0.2 us after en
    assert found(values, settle_us=0.2)["settle_us"] == pytest.approx(0.2, abs=STEP_US)


def test_iy1_design_value_is_whole_fingers():
    found = sizing.load()["bias"]
    assert found["iy1_per_ix1"] == found["iy1_fingers"] / found["ix1_fingers"]
    assert found["iy1_per_ix1"] >= sizing.load()["amplifier"]["iy1_per_ix"]


# Each figure just past its limit

@pytest.mark.parametrize("row, figure, change, value", [
    ("bias_re_ix", "re_ix_error_pct", "re_ix_pct", 2.01),
    ("bias_ix1", "ix1_error_pct", "ix1_pct", 3.01),
    ("bias_iy1", "iy1_error_pct", "iy1_pct", -3.01),
    ("bias_vcm", "vcm_error_mv", "vcm_mv", 20.1),
    ("bias_settle", "settle_us", "settle_us", 0.51),
    ("bias_pushing", "pushing_pct_per_v", "pushing_pct_per_v", 2.01),
    ("bias_own_current", "own_ua", "own_ua", 60.1),
    ("bias_off_current", "off_ua", "off_ua", 1.01),
    ("bias_agc_range", "agc_pct", "agc_pct", 10.1),
])
def test_figure_just_past_its_limit(values, row, figure, change, value):
    bound = limit(row, "max")
    result = found(values, **{change: value})
    assert result[figure] > bound
    assert result[figure] == pytest.approx(abs(value), abs=STEP_US if figure == "settle_us" else 1e-6)


def test_ix_just_past_its_limit(values):
    bound = limit("bias_ix", "max")
    assert found(values, ix=15e-6 * (1 + (bound + 0.01) / 100))["ix_error_pct"] == pytest.approx(bound + 0.01)


@pytest.mark.parametrize("row, figure, change, value, bound", [
    ("bias_kick", "kick_mv", "kick_mv", 39.9, "min"),
    ("bias_kick", "kick_mv", "kick_mv", 60.1, "max"),
    ("bias_amplitude_ref", "amplitude_ref_mv", "amplitude_mv", 114.9, "min"),
    ("bias_amplitude_ref", "amplitude_ref_mv", "amplitude_mv", 135.1, "max"),
])
def test_tap_just_past_its_limit(values, row, figure, change, value, bound):
    result = found(values, **{change: value})[figure]
    assert result == pytest.approx(value)
    assert (result < limit(row, "min")) if bound == "min" else (result > limit(row, "max"))


# Worst cases picked whichever comes first

@pytest.mark.parametrize("order", ["n first", "p first"])
def test_cascode_drops_in_both_orders(values, order):
    low, high = 0.29, 0.56
    drops = {"drop_n": low, "drop_p": high} if order == "n first" else {"drop_n": high, "drop_p": low}
    result = found(values, **drops)
    assert result["drop_min_v"] == pytest.approx(low)
    assert result["drop_max_v"] == pytest.approx(high)
    assert result["drop_min_v"] < limit("bias_cascode_drop_min", "min")
    assert result["drop_max_v"] > limit("bias_cascode_drop_max", "max")


@pytest.mark.parametrize("order", ["nominal slower", "low supply slower"])
def test_settling_takes_the_slower_block(values, order):
    slow, fast = 0.45, 0.15
    times = {"settle_us": slow, "settle_low_us": fast} if order == "nominal slower" else {"settle_us": fast, "settle_low_us": slow}
    assert found(values, **times)["settle_us"] == pytest.approx(slow, abs=STEP_US)


def test_pushing_takes_either_sense(values):
    assert found(values, pushing_pct_per_v=-1.5)["pushing_pct_per_v"] == pytest.approx(1.5)


# Runs that cannot be judged

def test_unsettled_current_fails(values):
    with pytest.raises(measure.MeasureError, match="still outside"):
        bias.settle_us([0, 1e-7, 2e-7, 3e-7], [0, 1, 2, 3], 0.0, 0.3)


def test_dead_block_fails(values):
    data = waveform(values)
    data[:, bias.COLUMNS.index("i_ix_low")] = 0
    with pytest.raises(measure.MeasureError, match="did not start"):
        bias.figures(data, values)


def test_negative_current_fails(values):
    data = waveform(values)
    data[:, bias.COLUMNS.index("i_iy1")] *= -1
    with pytest.raises(measure.MeasureError, match="must be positive"):
        bias.figures(data, values)


def test_short_table_fails(values):
    data = waveform(values)
    data = data[data[:, 0] < 1.5e-6]
    with pytest.raises(measure.MeasureError, match="before"):
        bias.figures(data, values)


@pytest.mark.parametrize("case, message", [
    ("missing", "not found"),
    ("empty.txt", "empty"),
    ("no_header.txt", "header"),
    ("garbled.txt", "not a number"),
])
def test_bad_bench_table_fails_the_post_script(tmp_path, case, message):
    if case != "missing":
        (tmp_path / bias.TABLE).write_text((CASES / case).read_text())
    result = run_post("bias_tran", tmp_path)
    print(result.stderr.strip(), flush=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_post_script_prints_every_figure(tmp_path, values):
    write(tmp_path / bias.TABLE, waveform(values))
    result = run_post("bias_tran", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["re_ix_error_pct"] == pytest.approx(0, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(0.2, abs=STEP_US)


# Sizing section and netlist

def test_section_rounds_iy1_up_to_whole_fingers():
    data = target.load()
    result = copy.deepcopy(sizing.load())
    result["amplifier"]["iy1_per_ix"] = 4.895
    assert bias.section(data, result)["iy1_fingers"] == 40
    result["amplifier"]["iy1_per_ix"] = 5.0
    assert bias.section(data, result)["iy1_fingers"] == 40
    result["amplifier"]["iy1_per_ix"] = 5.01
    assert bias.section(data, result)["iy1_fingers"] == 41


def test_section_refuses_ix_fingers_not_in_quarters():
    data = copy.deepcopy(target.load())
    data["bias"]["ix_fingers"] = 30
    with pytest.raises(target.TargetError, match="multiple of 4"):
        bias.section(data, sizing.load())


def test_section_refuses_a_tap_outside_one_copy():
    data = copy.deepcopy(target.load())
    data["bias"]["kick_mv"] = 80.0
    with pytest.raises(target.TargetError, match="inside one top copy"):
        bias.section(data, sizing.load())


@pytest.mark.parametrize("key, value", [("core_fingers", 0), ("r1_length_um", -1.0), ("pnp_ratio", 2.5), ("kick_mv", "50")])
def test_section_refuses_bad_values(key, value):
    data = copy.deepcopy(target.load())
    data["bias"][key] = value
    with pytest.raises(target.TargetError, match=key):
        bias.section(data, sizing.load())


def test_sizing_file_without_bias_fails():
    data = copy.deepcopy(sizing.load())
    del data["bias"]
    with pytest.raises(sizing.SizingError, match="no \\[bias\\]"):
        bias.devices(data)


@pytest.mark.parametrize("fingers, split", [(3, [3]), (4, [2, 2]), (5, [3, 2]), (6, [3, 3]), (7, [3, 2, 2]), (8, [8])])
def test_mirror_avoids_the_missing_model_bin(fingers, split):
    found = sizing.load()["bias"]
    rows = bias.mirror("XMtest", "d", found, fingers)
    assert [parameters["nf"] for _name, _model, _nets, parameters in rows] == split
    assert sum(parameters["W"] for *_rest, parameters in rows) == pytest.approx(fingers * found["finger_w_um"])


@pytest.mark.parametrize("key, value, message", [("divider_copies", 2, "no whole top copy"), ("vcn_w_um", 0.4, "device minimum")])
def test_sizing_file_with_bad_bias_fails(key, value, message):
    data = copy.deepcopy(sizing.load())
    data["bias"][key] = value
    with pytest.raises(sizing.SizingError, match=message):
        bias.devices(data)


def test_netlist_has_every_port_and_unique_names():
    data = sizing.load()
    rows = bias.devices(data)
    names = [row[0] for row in rows]
    assert len(names) == len(set(names))
    nets = {net for _name, _model, row_nets, _parameters in rows for net in row_nets}
    assert set(bias.PORTS) <= nets
    text = bias.netlist(data)
    assert text.startswith(".subckt bias " + " ".join(bias.PORTS))
    assert " m=" not in text


def test_divider_copies_add_up():
    found = sizing.load()["bias"]
    kick, amplitude = found["kick_lengths_um"], found["amplitude_lengths_um"]
    assert sum(kick) == pytest.approx(found["top_length_um"], abs=0.02)
    assert sum(amplitude) == pytest.approx(found["top_length_um"], abs=0.02)
    rows = bias.devices(sizing.load())
    top = [row for row in rows if row[0].startswith(("XRt", "XRk", "XRm"))]
    bottom = [row for row in rows if row[0].startswith("XRc")]
    assert len(top) == found["divider_copies"] - 2 + 4
    assert len(bottom) == found["divider_copies"]
