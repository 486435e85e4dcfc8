"""Frequency prediction against a hand calculation"""

import math
import tomllib

import pytest

from robgyra import predict, sizing, target

CASES = sizing.ROOT / "tests" / "cases" / "predict"
IDEAL = CASES / "ideal.toml"
ITUNE = 40e-6


def trim_gain(code):
    return (58 + code) / 72


def hand_frequency(itune, code):
    """Tank frequency of the ideal case by hand, with the tuning current through the trim law."""
    with open(IDEAL, "rb") as handle:
        data = tomllib.load(handle)
    table = data["characterization"]["tt"]
    tank = data["tank"]
    load = target.load()["target"]["load_ff"] * 1e-15

    # Take Gm from the proportional table and the node capacitances from the scaled tank and the load on b
    gm = table["gm_us"][-1] / table["iy_ua"][-1] * itune * trim_gain(code)
    scale = table["capacitance_scale"] * (1 + tank["wiring_fraction"])
    cx = tank["c_pf"] * 1e-12 * table["capacitance_scale"] * (1 + tank["x_wiring_fraction"])
    ca = tank["c2_pf"] * 1e-12 * scale
    cb = tank["c1_pf"] * 1e-12 * scale + load
    return gm / (2 * math.pi * math.sqrt(cx * ca * cb / (ca + cb)))


# With ideal OTAs the loop gain is Gm1*R*Ca/Cb, real, exactly where w^2 = Gm^2*(Ca + Cb)/(Cx*Ca*Cb),
# so R and a1 set only the gain there and the closed form holds to the root finder's precision.
@pytest.mark.parametrize("code", [0, 25, 31])
def test_frequency_at_a_code_matches_the_hand_value(code, report):
    found = predict.frequency("tt", ITUNE, code, sizing_path=IDEAL)
    hand = hand_frequency(ITUNE, code)
    report(f"code {code}: IY {ITUNE * 1e6 * trim_gain(code):.3f} uA, predicted {found.frequency / 1e6:.6f} MHz, hand {hand / 1e6:.6f} MHz")
    assert found.iy_ua == pytest.approx(ITUNE * 1e6 * trim_gain(code), rel=1e-12)
    assert found.frequency == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize(
    "code",
    [-1, 32, 14.5],
)
def test_code_outside_the_dac_fails(code, report):
    with pytest.raises(target.TargetError, match="trim code") as error:
        predict.frequency("tt", ITUNE, code, sizing_path=IDEAL)
    report(f"code {code}: {error.value}")


@pytest.mark.parametrize(
    "case, error, message",
    [
        ("garbled.toml", sizing.SizingError, "is not TOML"),
        ("no_amplifier.toml", predict.PredictError, r"no \[amplifier\] table"),
        ("absent.toml", sizing.SizingError, "not found"),
    ],
)
def test_bad_sizing_file_fails(case, error, message, report):
    with pytest.raises(error, match=message) as raised:
        predict.frequency("tt", ITUNE, 16, sizing_path=CASES / case)
    report(f"{case}: {raised.value}")


@pytest.mark.parametrize("itune", [math.nan, 0.0, -40e-6])
def test_bad_tuning_current_fails(itune, report):
    with pytest.raises(predict.PredictError, match="positive current") as raised:
        predict.frequency("tt", itune, 16, sizing_path=IDEAL)
    report(f"itune {itune}: {raised.value}")
