"""MIM side against the kit model"""

import pytest

from robgyra import passives, sizing

# mim_side rounds the side to this step
STEP = 0.05

# Allowance for the two-point fit, which has no term for the kit's constant Ca*dw^2 (0.045 fF at tt)
FIT = 0.001


def capacitor(name):
    """Target capacitance of a tank capacitor or of one unit of the gyrator's C, in farads."""
    data = sizing.load()
    if name == "tank":
        return data["tank"]["c1_pf"] * 1e-12
    return data["tank"]["c_pf"] / data["gyrator"]["c_units"] * 1e-12


# The kit's MIM is Ca*(W + dw)*(L + dw), so a square of side s holds Ca*(s^2 + 2*dw*s + dw^2), with
# the edge term 2*Ca*dw*s about 1.6 % of C at 18.55 um and 3.2 % at 9.2 um. Half a rounding step moves
# C by STEP/(s + dw) (0.27 % and 0.53 %), and the target must lie within that of the run at the side,
# plus FIT. A halved edge term misses by about 0.8 % and 1.6 % before rounding.
@pytest.mark.parametrize("name", ["tank", "unit"])
def test_mim_side_holds_its_capacitance(name, tmp_path, report):
    farads = capacitor(name)
    side = passives.mim_side(farads, tmp_path / "fit")

    # Run the kit model at the side and half a step either way
    low, found, high = passives.capacitances((side - STEP / 2, side, side + STEP / 2), "tt", tmp_path / "check")
    tolerance = (high - low) / (2 * found) + FIT
    error = found / farads - 1
    report(
        f"{name} {farads * 1e15:.1f} fF: side {side} um gives {found * 1e15:.2f} fF, "
        f"{100 * error:+.3f} % against {100 * tolerance:.3f} % allowed"
    )
    assert low < found < high
    assert found == pytest.approx(farads, rel=tolerance, abs=0)
