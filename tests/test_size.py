"""Sizing tool and prediction"""

import math
import tomllib

import numpy as np
import pytest

from robgyra import cli, passives, predict, report, size, sizing, target

CASES = sizing.ROOT / "tests" / "cases" / "size"


# Target file

# Edits of the real target, each with the error it must give
EDITS = {
    "unknown_corner": (('corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]', 'corners = ["tt", "nokit_hot"]'), "'nokit_hot' is not named"),
    "centre_outside": (("f_center_mhz = 20.0", "f_center_mhz = 40.0"), "centre frequency must lie between"),
    "missing_key": (("gm1_r = 2.5", ""), "lacks amplifier.gm1_r"),
    "text_value": (("c1_pf = 1.0", 'c1_pf = "one"'), "is not a number"),
}


def edited_target(folder, name):
    (old, new), _ = EDITS[name]
    text = target.TARGET.read_text()
    assert old in text, f"design/vco.toml no longer holds {old!r}"
    path = folder / f"{name}.toml"
    path.write_text(text.replace(old, new))
    return path


def test_garbled_target_fails():
    with pytest.raises(target.TargetError, match="is not TOML"):
        target.load(CASES / "garbled.toml")


@pytest.mark.parametrize("name", sorted(EDITS))
def test_bad_target_fails(name, tmp_path):
    message = EDITS[name][1]
    print(f"target {name}: expecting '{message}'")
    with pytest.raises(target.TargetError, match=message):
        target.load(edited_target(tmp_path, name))


def test_missing_target_fails(tmp_path):
    with pytest.raises(target.TargetError, match="not found"):
        target.load(tmp_path / "vco.toml")


def test_command_exits_non_zero_on_bad_target(capsys, tmp_path):
    code = cli.main(["size", str(edited_target(tmp_path, "unknown_corner")), "--out", "/dev/null"])
    assert code == 1
    assert "nokit_hot" in capsys.readouterr().err


def test_trim_gain_law():
    data = target.load()
    assert target.trim_gain(data, 14) == pytest.approx(1.0)
    assert target.trim_gain(data, 16) == pytest.approx(74 / 72)
    assert target.trim_gain(data, 0) == pytest.approx(58 / 72)
    assert target.trim_gain(data, 31) == pytest.approx(89 / 72)
    with pytest.raises(target.TargetError):
        target.trim_gain(data, 32)


# Tank and Gm range

def test_centre_gm_matches_hand_formula():
    data = target.load()
    caps = size.tank(data)
    assert caps["c"] == pytest.approx(2e-12)
    assert caps["series"] == pytest.approx(0.5e-12)

    # Hand value: 2 pi 20 MHz sqrt(2 pF * 0.5 pF * 1.03) = 127.5 uS
    hand = 2 * math.pi * 20e6 * math.sqrt(2e-12 * 0.5e-12 * 1.03)
    found = size.gm_for(20e6, caps, 0.03)
    print(f"centre Gm {found * 1e6:.2f} uS, hand {hand * 1e6:.2f} uS")
    assert found == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(127.5e-6, rel=0.002)


def test_gm_range_widens_with_the_capacitance_corners():
    data = target.load()
    caps = size.tank(data)
    flat = {"tt": {"capacitance": 1.0}}
    spread = {"tt": {"capacitance": 1.0}, "ss": {"capacitance": 1.136}, "ff": {"capacitance": 0.873}}
    low_flat, centre, high_flat = size.gm_range(data, caps, flat)
    low, _, high = size.gm_range(data, caps, spread)
    print(f"Gm range {low * 1e6:.1f} to {high * 1e6:.1f} uS, without corners {low_flat * 1e6:.1f} to {high_flat * 1e6:.1f} uS")
    assert low < low_flat < centre < high_flat < high
    assert high / low > 3 * 1.136**0.5 / 0.873**0.5 * 0.9


# IY from a characterisation

def test_iy_for_gm_interpolates():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 120.0]}
    assert size.iy_for_gm(table, 90.0) == pytest.approx(30.0)
    assert size.iy_for_gm(table, 30.0) == pytest.approx(10.0)


def test_iy_for_gm_outside_the_sweep_fails():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 120.0]}
    with pytest.raises(size.SizeError, match="outside"):
        size.iy_for_gm(table, 120.5)
    with pytest.raises(size.SizeError, match="outside"):
        size.iy_for_gm(table, 29.9)


def test_iy_for_gm_refuses_a_falling_gm():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 59.0]}
    with pytest.raises(size.SizeError, match="does not rise"):
        size.iy_for_gm(table, 45.0)


# Fingers

@pytest.mark.parametrize("group, width, count", [("gain", 55.7, 6), ("gain", 64.0, 6), ("input", 9.0, 2), ("fold", 9.0, 1), ("fold", 13.0, 2)])
def test_fingers(group, width, count):
    found, finger = size.fingers(group, width)
    print(f"{group} of {width} um: {found} fingers of {finger} um")
    assert found == count
    assert found * finger == pytest.approx(width, abs=0.01 * found)


# Sizing file text

def test_dump_reads_back(tmp_path):
    data = {"ota": {"ix_ua": 30.0, "iy_ua": [1.0, 2.5], "device": {"gain": {"model": "m", "w": 9.29, "fingers": 6}}}}
    path = tmp_path / "sizing.toml"
    path.write_text(size.dump(data, "# test\n"))
    with open(path, "rb") as handle:
        assert tomllib.load(handle) == data


# Passives against a direct run

def test_resistor_length_gives_its_resistance(tmp_path):
    length = passives.resistor_length(16.5e3, tmp_path / "fit")
    found = passives.resistances((length,), "tt", tmp_path / "check")[0]
    print(f"16.5 kOhm: L = {length} um gives {found / 1e3:.3f} kOhm")
    assert found == pytest.approx(16.5e3, rel=0.005)


def test_mim_side_gives_its_capacitance(tmp_path):
    side = passives.mim_side(1e-12, tmp_path / "fit")
    found = passives.capacitances((side,), "tt", tmp_path / "check")[0]
    print(f"1 pF: side {side} um gives {found * 1e15:.1f} fF")
    assert found == pytest.approx(1e-12, rel=0.01)


def test_passives_refuse_impossible_values(tmp_path):
    with pytest.raises(passives.PassiveError):
        passives.resistor_length(-1.0, tmp_path)
    with pytest.raises(passives.PassiveError):
        passives.resistor_length(100.0, tmp_path / "short")
    with pytest.raises(passives.PassiveError):
        passives.mim_side(0.0, tmp_path)


# Prediction

def test_prediction_matches_the_ideal_tank_by_hand():
    data = sizing.load()
    vco = target.load()
    table = data["characterization"]["tt"]
    itune = data["ota"]["iy_nominal_ua"] * 1e-6
    found = predict.frequency("tt", itune, 14)

    # Hand value: f0 = Gm / (2 pi sqrt(Cx * Ca*Cb/(Ca+Cb))) with the OTA capacitances on each node
    gm = float(np.interp(data["ota"]["iy_nominal_ua"], table["iy_ua"], table["gm_us"])) * 1e-6
    ci = table["ci_ff"][0] * 1e-15
    co = table["co_ff"][0] * 1e-15
    wiring = 1 + data["tank"]["wiring_fraction"]
    cx = data["tank"]["c_pf"] * 1e-12 * wiring + 2 * co + 2 * ci
    ca = data["tank"]["c2_pf"] * 1e-12 * wiring + 2 * co + ci
    cb = data["tank"]["c1_pf"] * 1e-12 * wiring + vco["target"]["load_ff"] * 1e-15 + 2 * ci + co
    hand = gm / (2 * math.pi * math.sqrt(cx * ca * cb / (ca + cb)))
    print(f"tt at {itune * 1e6:.1f} uA, code 14: predicted {found.frequency / 1e6:.3f} MHz, hand {hand / 1e6:.3f} MHz")

    # The OTAs' output conductance, which the hand value leaves out, raises the frequency by about 5 %
    assert found.frequency == pytest.approx(hand, rel=0.10)
    assert found.frequency > hand


def test_prediction_follows_the_trim_gain():
    data = sizing.load()
    itune = data["ota"]["iy_nominal_ua"] * 1e-6
    low = predict.frequency("tt", itune, 10).frequency
    high = predict.frequency("tt", itune, 20).frequency
    ratio = high / low
    print(f"code 20 against code 10: frequency ratio {ratio:.4f}, gain ratio {78 / 68:.4f}")
    assert ratio == pytest.approx(78 / 68, rel=0.03)
    assert ratio > 1


@pytest.mark.parametrize("corner, itune, code, message", [
    ("nokit_hot", 50e-6, 16, "no characterisation"),
    ("tt", -1e-6, 16, "positive current"),
    ("tt", 1e-3, 16, "outside the characterised"),
    ("tt", 50e-6, 40, "trim code"),
])
def test_bad_prediction_request_fails(corner, itune, code, message):
    with pytest.raises(Exception, match=message):
        predict.frequency(corner, itune, code)


def test_frequency_outside_the_sweep_fails():
    data = sizing.load()
    with pytest.raises(report.ReportError, match="outside the characterised"):
        report.itune_for(200e6, "tt", 16, sizing.SIZING, target.TARGET, data)
