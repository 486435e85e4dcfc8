"""Trim DAC figures, sizing section and schematic"""

import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from postrun import figures as printed, run_post
from robgyra import measure, schematic, sizing, target, trim_dac

CASES = sizing.ROOT / "tests" / "cases" / "trim_dac"
CONFIG = sizing.ROOT / "signoff" / "vco.toml"


@pytest.fixture(scope="module")
def values():
    return trim_dac.bench(sizing.load())


def limit(row, bound):
    with open(CONFIG, "rb") as handle:
        rows = {entry["name"]: entry for entry in tomllib.load(handle)["spec"]}
    return rows[row][bound]


def ideal(values, own=0.25):
    """IY of an exact DAC by itune label and code, with the DAC's own branch at own times IY."""
    codes = np.arange(values["trim_dac_codes"])
    return {point["label"]: point["itune_ua"] * 1e-6 * trim_dac.ideal_gain(values, codes) for point in values["trim_dac_points"]}, own


def table(values, currents, own=0.25, off=1e-13):
    """The bench table for IY by itune label and code, then en low."""
    rows = []
    codes = values["trim_dac_codes"]
    for point in values["trim_dac_points"]:
        for code in range(codes):
            iy = currents[point["label"]][code]
            rows.append([point["itune_ua"] * 1e-6, code, 1, iy, iy * (1 + own)])
    rows.append([values["trim_dac_points"][-1]["itune_ua"] * 1e-6, codes - 1, 0, off, 2 * off])
    return np.array([[index] + row for index, row in enumerate(rows)], dtype=float)


def set_step(currents, label, code, size):
    """Make the step from code to code + 1 size percent, lifting every code above so that no other step moves."""
    currents[label][code + 1:] *= currents[label][code] * (1 + size / 100) / currents[label][code + 1]


def write(path, data):
    lines = [" ".join(f"{name:<20}" for name in trim_dac.COLUMNS)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def found(values, currents, **keywords):
    result = dict(trim_dac.figures(table(values, currents, **keywords), values))
    print("figures: " + ", ".join(f"{name} = {value:.6g}" for name, value in result.items()), flush=True)
    return result


# Figures of an exact DAC

def test_exact_dac_gives_the_law(values):
    currents, own = ideal(values)
    result = found(values, currents, own=own)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["headroom_pct"] == pytest.approx(0, abs=1e-9)

    # The largest step is from code 0, one unit over 58, and the least into code 31, one over 88
    assert result["step_max_pct"] == pytest.approx(100 / 58)
    assert result["step_min_pct"] == pytest.approx(100 / 88)
    assert result["own_ua"] == pytest.approx(own * currents["nominal"][14] * 1e6)
    assert result["iy_off_ua"] == pytest.approx(1e-7)


def test_gain_against_a_hand_calculation(values):
    # Code 14 gives (58 + 14)/72 = 72/72 and code 31 gives (58 + 31)/72 = 89/72
    itune = 37.142e-6
    assert values["trim_dac_points"][1]["itune_ua"] == 37.142
    currents, _ = ideal(values)
    assert currents["nominal"][14] == pytest.approx(itune * 72 / 72)
    assert currents["nominal"][31] == pytest.approx(itune * 89 / 72)
    assert found(values, currents)["gain_code14"] == pytest.approx(1.0)


# Each figure just past its limit

def test_gain_error_just_past_its_limit(values):
    bound = limit("trim_dac_gain_error", "max")
    currents, _ = ideal(values)
    currents["low"][5] *= 1 + (bound + 0.01) / 100
    assert found(values, currents)["gain_error_pct"] == pytest.approx(bound + 0.01)


def test_gain_error_takes_a_low_gain_too(values):
    bound = limit("trim_dac_gain_error", "max")
    currents, _ = ideal(values)
    currents["high"][20] *= 1 - (bound + 0.01) / 100
    assert found(values, currents)["gain_error_pct"] == pytest.approx(bound + 0.01)


def test_step_max_just_past_its_limit(values):
    bound = limit("trim_dac_step_max", "max")
    currents, _ = ideal(values)
    set_step(currents, "nominal", 0, bound + 0.01)
    assert found(values, currents)["step_max_pct"] == pytest.approx(bound + 0.01)


def test_step_min_just_past_its_limit(values):
    bound = limit("trim_dac_step_min", "min")
    currents, _ = ideal(values)
    set_step(currents, "low", 19, bound - 0.01)
    assert found(values, currents)["step_min_pct"] == pytest.approx(bound - 0.01)


def test_headroom_just_past_its_limit(values):
    bound = limit("trim_dac_headroom", "max")
    currents, _ = ideal(values)
    currents["high"][-1] *= 1 + (bound + 0.01) / 100
    assert found(values, currents)["headroom_pct"] == pytest.approx(bound + 0.01)


def test_off_current_just_past_its_limit(values):
    bound = limit("trim_dac_off", "max")
    currents, _ = ideal(values)
    assert found(values, currents, off=-(bound + 0.001) * 1e-6)["iy_off_ua"] == pytest.approx(bound + 0.001)


# Worst steps picked whichever comes first

@pytest.mark.parametrize("order", ["large first", "small first"])
def test_unequal_steps_in_both_orders(values, order):
    currents, _ = ideal(values)
    large, small = (3, 24) if order == "large first" else (24, 3)
    for code, size in ((large, 1.85), (small, 0.6)):
        set_step(currents, "nominal", code, size)
    result = found(values, currents)
    assert result["step_max_pct"] == pytest.approx(1.85)
    assert result["step_min_pct"] == pytest.approx(0.6)


@pytest.mark.parametrize("labels", [("low", "high"), ("high", "low")])
def test_steps_over_the_itune_points(values, labels):
    currents, _ = ideal(values)
    wide, narrow = labels
    set_step(currents, wide, 9, 1.88)
    set_step(currents, narrow, 10, 0.52)
    result = found(values, currents)
    assert result["step_max_pct"] == pytest.approx(1.88)
    assert result["step_min_pct"] == pytest.approx(0.52)


def test_non_monotonic_table_gives_a_negative_step(values):
    currents, _ = ideal(values)
    set_step(currents, "nominal", 15, -0.1)
    result = found(values, currents)
    assert result["step_min_pct"] == pytest.approx(-0.1)
    assert result["step_min_pct"] < limit("trim_dac_step_min", "min")


# Bad tables

@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a number"),
    ("short.txt", "holds 96 rows"),
    ("no_header.txt", "header reads"),
    ("empty.txt", "is empty"),
    ("missing.txt", "not found"),
])
def test_bad_table_fails(values, tmp_path, case, message):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / trim_dac.TABLE)
    with pytest.raises(measure.MeasureError, match=message) as error:
        trim_dac.dc_figures(tmp_path, values)
    print(f"refused: {error.value}", flush=True)


@pytest.mark.parametrize("fault, message", [
    (lambda data: data.__setitem__((5, 2), 7), "do not run through codes"),
    (lambda data: data.__setitem__((40, 1), 20e-6), "itune of the nominal rows"),
    (lambda data: data.__setitem__((-1, 3), 1), "not en low"),
    (lambda data: data.__setitem__((70, 4), -1e-6), "not positive"),
    (lambda data: data.__setitem__((12, 0), 3), "does not count"),
])
def test_wrong_rows_fail(values, fault, message):
    currents, _ = ideal(values)
    data = table(values, currents)
    fault(data)
    with pytest.raises(measure.MeasureError, match=message) as error:
        trim_dac.figures(data, values)
    print(f"refused: {error.value}", flush=True)


# Post script as signoff starts it

def test_post_script_prints_every_figure(values, tmp_path):
    currents, own = ideal(values)
    write(tmp_path / trim_dac.TABLE, table(values, currents, own=own))
    run = run_post("trim_dac_dc", tmp_path)
    print(run.stdout + run.stderr, flush=True)
    assert run.returncode == 0
    result = printed(run.stdout)
    assert set(result) == {"gain_error_pct", "step_max_pct", "step_min_pct", "headroom_pct", "iy_off_ua", "own_ua", "gain_code14"}
    assert result["gain_code14"] == pytest.approx(1.0)


def test_post_script_without_table_fails(tmp_path):
    run = run_post("trim_dac_dc", tmp_path)
    print(run.stderr, flush=True)
    assert run.returncode != 0
    assert "not found" in run.stderr
    assert run.stdout == ""


# Sizing section

def test_section_follows_the_target():
    data = target.load()
    result = trim_dac.section(data)
    assert result["n0"] == data["trim"]["n0"] and result["nd"] == data["trim"]["nd"]
    fingers = {name: count for name, _group, *_nets, count in trim_dac.devices({"trim_dac": result})}
    print(f"fingers: {fingers}", flush=True)
    assert sum(fingers[name] for name in fingers if name.startswith("XMin")) == data["trim"]["nd"] * data["trim_dac"]["mirror_ratio"]
    assert [fingers[f"XMb{bit}"] for bit in range(5)] == [1, 2, 4, 8, 16]
    assert fingers["XMpo"] == data["trim_dac"]["mirror_ratio"] * fingers["XMpd"]


@pytest.mark.parametrize("key, value, message", [
    ("unit_w_um", 5.0, "below the 7 um bin"),
    ("mirror_ratio", 3, "differs from budget.dac_mirror_ratio"),
    ("input_devices", 1, "above the model bin"),
    ("switch_l_um", -0.5, "must be a positive number"),
    ("mirror_fingers", 2.5, "must be a whole number"),
])
def test_bad_target_fails(key, value, message):
    data = target.load()
    data["trim_dac"][key] = value
    with pytest.raises(target.TargetError, match=message) as error:
        trim_dac.section(data)
    print(f"refused: {error.value}", flush=True)


# Schematic

def test_netlist_matches_the_sizing_file(tmp_path):
    out = tmp_path / "trim_dac.spice"
    command = [sys.executable, "-m", "robgyra.schematic", "trim_dac", "--out", str(out), "--work", str(tmp_path / "work")]
    run = subprocess.run(command, cwd=sizing.ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(run.stdout + run.stderr, flush=True)
    assert run.returncode == 0
    ports, instances = schematic.parse_netlist(out)["trim_dac"]
    assert ports == trim_dac.PORTS
    with open(sizing.SIZING, "rb") as handle:
        groups = tomllib.load(handle)["trim_dac"]["device"]
    for name, group, drain, gate, source, bulk, fingers in trim_dac.devices(sizing.load()):
        device = instances.pop(name)
        print(f"checking {name} {' '.join(device['nets'])}", flush=True)
        assert device["nets"] == [drain, gate, source, bulk]
        assert device["model"] == groups[group]["model"]
        assert float(device["parameters"]["W"]) == pytest.approx(groups[group]["w"] * fingers)
        assert float(device["parameters"]["L"]) == pytest.approx(groups[group]["l"])
        assert int(device["parameters"]["nf"]) == fingers
        assert float(device["parameters"]["m"]) == 1
    assert not instances
