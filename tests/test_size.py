"""Sizing tool and prediction"""

import math
import tomllib

import numpy as np
import pytest

from robgyra import cli, passives, predict, size, sizing, target

CASES = sizing.ROOT / "tests" / "cases" / "size"


# Target file

# Edits of the real target, each with the error it must give
EDITS = {
    "unknown_corner": (('corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]', 'corners = ["tt", "nokit_hot"]'), "'nokit_hot' is not named"),
    "centre_outside": (("f_center_mhz = 20.0", "f_center_mhz = 40.0"), "centre frequency must lie between"),
    "missing_key": (("start_margin = 2.0", ""), "lacks amplifier.start_margin"),
    "text_value": (("c1_pf = 0.5", 'c1_pf = "one"'), "is not a number"),
    "c1_range_reversed": (("c1_min_pf = 0.3", "c1_min_pf = 0.9"), "lies above tank.c1_max_pf"),
    "parasitic_whole": (("parasitic_max = 0.25", "parasitic_max = 1.0"), "below 1"),
    "r_range_reversed": (("r_min_kohm = 50.0", "r_min_kohm = 81.0"), "lies above amplifier.r_max_kohm"),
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

PARASITIC = {"a": 20e-15, "b": 30e-15, "x": 40e-15}


def test_node_caps_by_hand():
    data = target.load()
    caps = size.node_caps(data, 0.5e-12, PARASITIC)

    # Hand values with 3 % wiring on a and b, 10 % on x, and the 50 fF load on b
    c_a = 0.5e-12 * 1.03 + 20e-15
    c_b = 0.5e-12 * 1.03 + 30e-15 + 50e-15
    c_x = c_b * (c_a + c_b) / c_a
    print(f"Ca {c_a * 1e15:.1f} fF, Cb {c_b * 1e15:.1f} fF, Cx wanted {c_x * 1e15:.1f} fF, C {caps['c_units']} units of {caps['unit'] * 1e15:.0f} fF")
    assert caps["a"] == pytest.approx(c_a) and caps["b"] == pytest.approx(c_b)
    assert caps["unit"] == pytest.approx(0.125e-12)
    assert caps["c_units"] == 9
    assert caps["c"] == pytest.approx(9 * 0.125e-12)
    assert caps["x"] == pytest.approx(9 * 0.125e-12 * 1.10 + 40e-15)
    assert abs(caps["x"] - c_x) <= 0.125e-12 * 1.10 / 2


def test_centre_gm_matches_hand_formula():
    data = target.load()
    caps = size.node_caps(data, 0.5e-12, PARASITIC)

    # Hand value: 2 pi 20 MHz sqrt(1.2775 pF * 0.535 pF * 0.595 pF / 1.13 pF) = 75.38 uS
    hand = 2 * math.pi * 20e6 * math.sqrt(1.2775e-12 * 0.535e-12 * 0.595e-12 / 1.13e-12)
    found = size.gm_for(20e6, caps)
    print(f"centre Gm {found * 1e6:.2f} uS, hand {hand * 1e6:.2f} uS")
    assert found == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(75.38e-6, rel=0.001)


def test_gm_range_widens_with_the_capacitance_corners():
    data = target.load()
    caps = size.node_caps(data, 0.5e-12, size.first_parasitic(data))
    flat = {"tt": {"capacitance": 1.0}}
    spread = {"tt": {"capacitance": 1.0}, "ss": {"capacitance": 1.136}, "ff": {"capacitance": 0.873}}
    low_flat, centre, high_flat = size.gm_range(data, caps, flat)
    low, _, high = size.gm_range(data, caps, spread)
    print(f"Gm range {low * 1e6:.1f} to {high * 1e6:.1f} uS, without corners {low_flat * 1e6:.1f} to {high_flat * 1e6:.1f} uS")
    assert low < low_flat < centre < high_flat < high
    assert high / low > 3 * 1.136**0.5 / 0.873**0.5 * 0.9


# Choice of C1 against the budget

def budget_of(*totals):
    return {"budgets": {f"corner{k}": {"total": total} for k, total in enumerate(totals)}, "share": 0.2}


@pytest.mark.parametrize("totals, fits", [
    ((750.0, 700.0), True),
    ((700.0, 750.0), True),
    ((750.5, 700.0), False),
    ((700.0, 750.5), False),
])
def test_budget_fits_at_the_worst_corner(totals, fits):
    data = target.load()
    ok, worst = size.fits(data, budget_of(*totals))
    print(f"totals {totals}: worst {worst} uA, fits {ok}")
    assert ok is fits
    assert worst == max(totals)


@pytest.mark.parametrize("share, fits", [(0.25, True), (0.2501, False)])
def test_budget_refuses_parasitics_over_their_share(share, fits):
    data = target.load()
    found = budget_of(700.0)
    found["share"] = share
    assert size.fits(data, found)[0] is fits


@pytest.mark.parametrize("worst, chosen", [
    ({0.8: 800.0, 0.75: 760.0, 0.7: 740.0}, 0.7),
    ({0.8: 760.0, 0.75: 740.0, 0.7: 700.0}, 0.75),
    ({0.8: 749.0, 0.75: 800.0}, 0.8),
])
def test_largest_c1_that_fits(worst, chosen, monkeypatch):
    data = target.load()
    monkeypatch.setattr(size, "core", lambda data, result, c1: dict(budget_of(worst.get(round(c1 * 1e12, 3), 1000.0)), r_ohms=60e3))
    found = size.choose_c1(data, None)
    print(f"worst supply by C1 {worst}: chose {found} pF")
    assert found == pytest.approx(chosen)


def test_no_c1_fits(monkeypatch):
    data = target.load()
    monkeypatch.setattr(size, "core", lambda data, result, c1: dict(budget_of(751.0), r_ohms=60e3))
    with pytest.raises(size.SizeError, match="no C1"):
        size.choose_c1(data, None)


# IY from a characterisation

def test_iy_for_gm_interpolates():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 120.0]}
    assert predict.iy_for_gm(table, 90.0) == pytest.approx(30.0)
    assert predict.iy_for_gm(table, 30.0) == pytest.approx(10.0)


def test_iy_for_gm_outside_the_sweep_fails():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 120.0]}
    with pytest.raises(predict.PredictError, match="outside"):
        predict.iy_for_gm(table, 120.5)
    with pytest.raises(predict.PredictError, match="outside"):
        predict.iy_for_gm(table, 29.9)


def test_iy_for_gm_refuses_a_falling_gm():
    table = {"iy_ua": [10.0, 20.0, 40.0], "gm_us": [30.0, 60.0, 59.0]}
    with pytest.raises(predict.PredictError, match="does not rise"):
        predict.iy_for_gm(table, 45.0)


# Fingers

@pytest.mark.parametrize("group, width, count", [
    ("gain", 55.7, 6), ("gain", 64.0, 6), ("input", 9.0, 2), ("fold", 9.0, 4), ("fold", 40.0, 4), ("fold", 50.0, 8),
    ("ytail", 30.0, 4), ("ytail", 80.0, 8), ("cascode_n", 5.2, 1),
])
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
    assert found == pytest.approx(1e-12, rel=0.01, abs=0)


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
    cx = data["tank"]["c_pf"] * 1e-12 * (1 + data["tank"]["x_wiring_fraction"]) + 2 * co + 2 * ci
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
    with pytest.raises(size.SizeError, match="lies outside IY"):
        size.iy_at(data, target.load(), "tt", 200e6)


# Amplifier ratio

class FakePrediction:
    def __init__(self, gm1_r):
        self.gm1_r = gm1_r
        self.frequency = 20e6


@pytest.mark.parametrize("needs, expected", [((2.0, 3.0), 30.0), ((3.0, 2.0), 30.0), ((2.0, 2.00041), 20.005)])
def test_amplifier_ratio_takes_the_worst_need(needs, expected, monkeypatch):
    data = target.load()
    data["target"]["corners"] = ["tt"]
    data["amplifier"]["start_margin"] = 2.0

    # Gm = IY and IX = 10 uA, so the ratio is margin * need / R / IX in uS per uA
    table = {"iy_ua": [1.0, 1000.0], "gm_us": [1.0, 1000.0], "ix_ua": [10.0], "resistance_scale": 1.0, "go_us": [0.0, 0.0], "ci_ff": [0.0, 0.0], "co_ff": [0.0, 0.0]}
    for megahertz in (10, 20, 30):
        table[f"gm_{megahertz}mhz_us"] = [1.0, 1000.0]
        table[f"lag_{megahertz}mhz_deg"] = [0.0, 0.0]
    trial = {"characterization": {"tt": table}, "amplifier": {"r_kohm": 20.0}}
    answers = iter(needs)
    monkeypatch.setattr(predict, "at_iy", lambda *arguments: FakePrediction(next(answers)))
    ratio = size.amplifier_ratio(data, trial, (10e-6, 60e-6))
    print(f"needs {needs}: IY1/IX1 = {ratio}")
    assert ratio == pytest.approx(expected)


# The committed core against its design target

@pytest.fixture(scope="module")
def committed():
    return target.load(), sizing.load()


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_committed_core_meets_the_budget(corner, committed, report):
    vco, data = committed
    found = size.corner_budget(vco, data, corner, data["trim"]["nominal_itune_ua"] * 1e-6)
    parts = ", ".join(f"{name} {value:.0f}" for name, value in found["parts"].items())
    report(f"{corner}: {found['total']:.0f} uA at code {found['code']} ({parts}), trim gain needed {found['gain_needed']:.3f}")
    assert found["total"] == pytest.approx(sum(found["parts"].values()))
    assert found["total"] <= vco["budget"]["supply_ua"]
    assert 0.83 <= found["gain_needed"] <= 1.21
    assert abs(found["frequency"] / 20e6 - 1) < 0.001


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_committed_amplifier_has_twice_the_need(corner, committed, report):
    vco, data = committed
    code = vco["trim"]["bench_code"]
    for itune in (data["trim"]["itune_low_ua"] * 1e-6, data["trim"]["itune_high_ua"] * 1e-6):
        found = predict.solve(data, vco, corner, itune, code)
        model = predict.circuit(data, vco, corner, found.iy_ua, predict.largest_iy1(data, corner), found.frequency)
        designed = model.a1.gm * model.tank.r
        report(f"{corner} at {itune * 1e6:.2f} uA: {found.frequency / 1e6:.2f} MHz, Gm1*R needed {found.gm1_r:.2f}, designed {designed:.2f}")
        assert designed >= 2 * found.gm1_r * 0.999


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_amplifier_sits_where_the_loop_gain_is_one(corner, committed, report):
    vco, data = committed
    found = predict.solve(data, vco, corner, data["trim"]["itune_low_ua"] * 1e-6, vco["trim"]["bench_code"])
    model = predict.circuit(data, vco, corner, found.iy_ua, found.iy1_ua, found.frequency)
    gain = model.a1.gm * model.tank.r / found.gm1_r
    report(f"{corner}: a1 at IY1 = {found.iy1_ua:.2f} uA gives Gm1*R {model.a1.gm * model.tank.r:.3f} against {found.gm1_r:.3f} needed")
    assert gain == pytest.approx(1.0, rel=0.02)
    assert found.iy1_ua < predict.largest_iy1(data, corner)
