"""OTA measurements on synthetic data"""

import shutil
from difflib import SequenceMatcher

import numpy as np
import pytest
from scipy.optimize import brentq

from postrun import figures, run_post
from robgyra import measure, post, sizing

CASES = sizing.ROOT / "tests" / "cases" / "measure"
STEP = 0.005
SWEEP = np.round(np.arange(-0.6, 0.6 + STEP / 2, STEP), 9)
IY = np.array([20.0, 35.0, 52.0, 72.0, 95.0])
SLOPE = 2.5e-6
FREQUENCY = np.arange(1, 31) * 1e6

# tanh(x/a) has lost 10 % of its slope at x = a*atanh(sqrt(0.1))
DROP_POINT = np.arctanh(np.sqrt(0.1))

# Bad copies of the third IY sweep of dc_folder: case, line of the fault, message
# The garbled field is the zero output at zero input, so a reader that takes it as 0.0 lets the run through.
BAD_FILES = [
    ("garbled.txt", 122, "line 122: not a number"),
    ("nan.txt", 62, "line 62: value is not finite"),
    ("no_header.txt", 1, "header reads"),
    ("short_line.txt", 182, "line 182: 2 fields"),
    ("empty.txt", None, "is empty"),
]


def transfer(gm0, positive, negative, vin=SWEEP):
    """Saturating transfer curve whose gm falls 10 % at +positive and -negative."""
    scale_positive = positive / DROP_POINT
    scale_negative = negative / DROP_POINT
    return np.where(
        vin >= 0,
        gm0 * scale_positive * np.tanh(vin / scale_positive),
        gm0 * scale_negative * np.tanh(vin / scale_negative),
    )


def orthogonal_residual(index, size=1.0):
    """Gm residual at one point, less its projection on IY, so the fit slope stays put."""
    unit = np.zeros(len(IY))
    unit[index] = size
    return unit - IY * np.dot(IY, unit) / np.dot(IY, IY)


def gm_with_nonlinearity(target_pct, index):
    """Gm points whose nonlinearity is exactly target_pct, worst at index."""

    def excess(size):
        gm = SLOPE * IY + orthogonal_residual(index, size)
        distance = np.abs(gm - SLOPE * IY)
        return 100 * distance.max() / (gm.max() - gm.min()) - target_pct

    size = brentq(excess, 0.0, 20e-6, xtol=1e-18)
    return SLOPE * IY + orthogonal_residual(index, size)


# Input range

@pytest.mark.parametrize("target_mv", [199.8, 200.2])
def test_input_range_next_to_limit(target_mv, report):
    found = measure.input_range(SWEEP, transfer(120e-6, target_mv / 1e3, target_mv / 1e3))
    report(f"input range for a {target_mv} mV curve: {found.least * 1e3:.3f} mV")
    assert found.least * 1e3 == pytest.approx(target_mv, abs=0.1)
    assert (found.least < 0.2) == (target_mv < 200)


def test_gm_at_zero(report):
    gm0 = measure.input_range(SWEEP, transfer(130e-6, 0.25, 0.3)).gm0
    report(f"Gm at zero input: {gm0 * 1e6:.4f} uS")
    assert gm0 == pytest.approx(130e-6, rel=1e-4)


@pytest.mark.parametrize(
    "positive, negative, side",
    [(0.22, 0.26, "positive"), (0.26, 0.22, "negative")],
)
def test_input_range_lesser_side(positive, negative, side, report):
    found = measure.input_range(SWEEP, transfer(100e-6, positive, negative))
    report(f"sides {found.positive * 1e3:.2f} and {found.negative * 1e3:.2f} mV, least {found.least * 1e3:.2f} mV")
    assert found.positive == pytest.approx(positive, abs=1e-4)
    assert found.negative == pytest.approx(negative, abs=1e-4)
    assert found.least == getattr(found, side)
    assert found.least == pytest.approx(0.22, abs=1e-4)


@pytest.mark.parametrize("ranges, worst", [([0.205, 0.24, 0.26], 0), ([0.26, 0.24, 0.205], 2)])
def test_least_range_over_iy(ranges, worst, report):
    found = [measure.input_range(SWEEP, transfer(50e-6 * (k + 1), r, r + 0.02)).least for k, r in enumerate(ranges)]
    value, index = measure.least(found)
    listed = ", ".join(f"{r * 1e3:.2f}" for r in found)
    report(f"ranges {listed} mV, least {value * 1e3:.2f} mV at point {index + 1}")
    assert index == worst
    assert value == pytest.approx(0.205, abs=1e-4)


def test_no_crossing_fails():
    linear = 100e-6 * SWEEP
    with pytest.raises(measure.MeasureError, match="input range is not found"):
        measure.input_range(SWEEP, linear)


def test_crossing_on_one_side_only_fails():
    curve = np.where(SWEEP >= 0, transfer(100e-6, 0.25, 0.25), 100e-6 * SWEEP)
    with pytest.raises(measure.MeasureError, match="negative side"):
        measure.input_range(SWEEP, curve)


def test_inverted_output_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.input_range(SWEEP, -transfer(100e-6, 0.25, 0.25))


def test_nan_in_sweep_fails():
    curve = transfer(100e-6, 0.25, 0.25)
    curve[100] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.input_range(SWEEP, curve)


def test_unordered_sweep_fails():
    vin = SWEEP.copy()
    vin[[50, 51]] = vin[[51, 50]]
    with pytest.raises(measure.MeasureError, match="input sweep is not monotonic"):
        measure.input_range(vin, transfer(100e-6, 0.25, 0.25))


def test_zigzag_transfer_fails():
    # Alternate the steps, which central differences do not see
    curve = transfer(100e-6, 0.25, 0.25) + 1e-6 * (-1) ** np.arange(len(SWEEP))
    with pytest.raises(measure.MeasureError, match="transfer curve is not monotonic"):
        measure.input_range(SWEEP, curve)


# Gm nonlinearity

@pytest.mark.parametrize("target_pct", [1.99, 2.01])
def test_nonlinearity_next_to_limit(target_pct, report):
    gm = gm_with_nonlinearity(target_pct, 2)
    found, worst = measure.gm_nonlinearity(IY, gm)
    report(f"nonlinearity for a {target_pct} % case: {found:.5f} % at point {worst + 1}")
    assert found == pytest.approx(target_pct, abs=1e-6)
    assert (found > 2) == (target_pct > 2)


@pytest.mark.parametrize("worst", [0, len(IY) - 1])
def test_nonlinearity_worst_point(worst, report):
    gm = gm_with_nonlinearity(1.5, worst)
    found, index = measure.gm_nonlinearity(IY, gm)
    report(f"nonlinearity {found:.4f} % at point {index + 1}")
    assert index == worst
    assert found == pytest.approx(1.5, abs=1e-6)


def test_proportional_fit_through_origin():
    slope = measure.proportional_fit(IY, SLOPE * IY + orthogonal_residual(1, 3e-6))
    assert slope == pytest.approx(SLOPE, rel=1e-12)


def test_gm_falling_with_iy_fails():
    gm = SLOPE * IY
    gm[3] = gm[2] * 0.99
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.gm_nonlinearity(IY, gm)


def test_nan_gm_fails():
    gm = SLOPE * IY
    gm[0] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.gm_nonlinearity(IY, gm)


# Small-signal values

def test_phase_lag_and_admittances(report):
    delay = 5 / (360 * 30e6)
    gm = 120e-6 * np.exp(-2j * np.pi * FREQUENCY * delay)
    lags = [measure.phase_lag_deg(FREQUENCY, gm, f) for f in (10e6, 20e6, 30e6)]
    report(f"lags {', '.join(f'{lag:.4f}' for lag in lags)} degrees")
    assert lags == pytest.approx([5 / 3, 10 / 3, 5.0], abs=1e-9)

    admittance = 5e-6 + 2j * np.pi * FREQUENCY * 6e-15
    assert measure.resistance(FREQUENCY, admittance, 1e6) == pytest.approx(200e3)
    assert measure.capacitance(FREQUENCY, admittance, 20e6) == pytest.approx(6e-15)


def test_missing_frequency_fails():
    with pytest.raises(measure.MeasureError, match="no point at 0.5 MHz"):
        measure.capacitance(FREQUENCY, np.ones(len(FREQUENCY)), 0.5e6)


# Data files

def write_dc(path, vin, iout, iy_ua):
    with open(path, "w") as handle:
        handle.write(" v-sweep         i(vout)         iy             \n")
        for x, i in zip(vin, iout):
            handle.write(f"{x: .8e} {i: .8e} {iy_ua * 1e-6: .8e} \n")


def write_ac(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")


def test_read_table_good(tmp_path):
    path = tmp_path / "good.txt"
    write_dc(path, SWEEP, transfer(100e-6, 0.25, 0.25), 20.0)
    table = measure.read_table(path, post.DC_COLUMNS)
    assert table.shape == (len(SWEEP), 3)


@pytest.mark.parametrize(
    "case, message",
    [(case, message) for case, _, message in BAD_FILES] + [("absent.txt", "not found")],
)
def test_read_table_bad(case, message, report):
    with pytest.raises(measure.MeasureError, match=message) as error:
        measure.read_table(CASES / case, post.DC_COLUMNS)
    report(f"{case}: {error.value}")


# Post script

# The bad-input cases are the IY3 sweep of a sizing whose third IY was 40.5 uA. The good IY3 sweep
# keeps their Gm whatever the sizing, so that a case differs from it only in its IY column and its fault.
CASE_IY = 40.5
CASE_GM = SLOPE * CASE_IY + 1e-6 * np.sin(2)


def good_gm(iy):
    gm = SLOPE * iy + 1e-6 * np.sin(np.arange(len(iy)))
    gm[2] = CASE_GM
    return gm


def case_at(case, iy_ua):
    """A bad-input case with its IY column moved to the sizing's third IY."""
    text = (CASES / case).read_text()
    return text.replace(f"{CASE_IY * 1e-6: .8e}", f"{iy_ua * 1e-6: .8e}")


@pytest.fixture
def dc_folder(tmp_path, ota_bias):
    """Run folder with a good sweep at every IY, ranges rising with IY."""
    iy = np.array(ota_bias["iy_ua"])
    gm = good_gm(iy)
    for k, (current, slope) in enumerate(zip(iy, gm), start=1):
        write_dc(tmp_path / f"ota_dc_iy{k}.txt", SWEEP, transfer(slope, 0.21 + 0.03 * k, 0.2 + 0.03 * k), current)
    return tmp_path


def test_post_dc_good(dc_folder, ota_bias, report):
    process = run_post("ota_dc", dc_folder)
    report(process.stdout.strip().replace("\n", ", "))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    count = len(ota_bias["iy_ua"])
    expected = {f"gm_us_iy{k}" for k in range(1, count + 1)} | {f"range_mv_iy{k}" for k in range(1, count + 1)}
    expected |= {"gm_per_iy_us_per_ua", "gm_nonlinearity_pct", "input_range_mv"}
    assert set(found) == expected
    assert found["input_range_mv"] == pytest.approx(230, abs=0.1)

    iy = np.array(ota_bias["iy_ua"])
    gm = good_gm(iy)
    slope = np.linalg.lstsq(iy[:, None], gm, rcond=None)[0][0]
    expected_pct = 100 * np.max(np.abs(gm - slope * iy)) / np.ptp(gm)
    assert found["gm_nonlinearity_pct"] == pytest.approx(expected_pct, rel=1e-3)


def test_post_dc_missing_file(dc_folder):
    (dc_folder / "ota_dc_iy2.txt").unlink()
    process = run_post("ota_dc", dc_folder)
    assert process.returncode != 0
    assert "ota_dc_iy2.txt not found" in process.stderr
    assert process.stdout == ""


def fault_block(good, bad):
    """First line and length of the one block of good lines that bad changes or leaves out."""
    blocks = [op for op in SequenceMatcher(None, good, bad, autojunk=False).get_opcodes() if op[0] != "equal"]
    if len(blocks) != 1:
        return None, len(blocks)
    _, first, last, _, _ = blocks[0]
    return first + 1, last - first


@pytest.mark.parametrize("case, line, message", BAD_FILES)
def test_post_dc_bad_file(case, line, message, dc_folder, ota_bias, report):
    path = dc_folder / "ota_dc_iy3.txt"
    bad = case_at(case, ota_bias["iy_ua"][2])

    # Check that the case is the good sweep but for its one fault
    if line is not None:
        good = path.read_text().splitlines()
        assert fault_block(good, bad.splitlines()) == (line, 1), f"{case} must differ from the good IY3 sweep at line {line} only"

    path.write_text(bad)
    process = run_post("ota_dc", dc_folder)
    report(process.stderr.strip())
    assert process.returncode != 0
    assert "ota_dc_iy3.txt" in process.stderr
    assert message in process.stderr
    assert process.stdout == ""


def test_post_dc_no_crossing(dc_folder, ota_bias, report):
    write_dc(dc_folder / "ota_dc_iy1.txt", SWEEP, 50e-6 * SWEEP, ota_bias["iy_ua"][0])
    process = run_post("ota_dc", dc_folder)
    report(process.stderr.strip())
    assert process.returncode != 0
    assert "input range is not found" in process.stderr
    assert "input_range_mv" not in process.stdout


def test_post_dc_stale_deck(dc_folder, ota_bias):
    write_dc(dc_folder / "ota_dc_iy1.txt", SWEEP, transfer(50e-6, 0.25, 0.25), ota_bias["iy_ua"][0] + 1)
    process = run_post("ota_dc", dc_folder)
    assert process.returncode != 0
    assert "render the decks again" in process.stderr


def test_post_without_run_folder():
    process = run_post("ota_dc", None)
    assert process.returncode != 0
    assert "SIGNOFF_DIR is not set" in process.stderr


def test_post_unknown_bench(tmp_path):
    process = run_post("ota_xx", tmp_path)
    assert process.returncode != 0
    assert "usage" in process.stderr


@pytest.fixture
def ac_folder(tmp_path, ota_bias):
    """Run folder with AC sweeps of known Gm, lag, resistance and capacitances."""
    omega = 2 * np.pi * FREQUENCY
    delay = 6 / (360 * 30e6)
    for point in ota_bias["ac_points"]:
        label = point["label"]
        gm = 2.5e-6 * point["iy_ua"] * np.exp(-1j * omega * delay)
        iy = np.full(len(FREQUENCY), point["iy_ua"] * 1e-6)
        write_ac(
            tmp_path / f"ota_ac_{label}_gm.txt",
            post.GM_COLUMNS,
            [FREQUENCY, gm.real, gm.imag, iy, np.zeros(len(FREQUENCY))],
        )
        current = -(0.1e-6 + 1j * omega * 12e-15)
        write_ac(tmp_path / f"ota_ac_{label}_in.txt", post.INPUT_COLUMNS, [FREQUENCY, current.real, current.imag])
        current = -(1 / 250e3 + 1j * omega * 5e-15)
        write_ac(tmp_path / f"ota_ac_{label}_out.txt", post.OUTPUT_COLUMNS, [FREQUENCY, current.real, current.imag])
    return tmp_path


def test_post_ac_good(ac_folder, ota_bias, report):
    process = run_post("ota_ac", ac_folder)
    report(process.stdout.strip().replace("\n", ", "))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    assert len(found) == 7 * len(ota_bias["ac_points"])
    for point in ota_bias["ac_points"]:
        label = point["label"]
        assert found[f"gm_us_{label}"] == pytest.approx(2.5 * point["iy_ua"], rel=1e-5)
        assert found[f"lag_10mhz_deg_{label}"] == pytest.approx(2.0, abs=1e-4)
        assert found[f"lag_20mhz_deg_{label}"] == pytest.approx(4.0, abs=1e-4)
        assert found[f"lag_30mhz_deg_{label}"] == pytest.approx(6.0, abs=1e-4)
        assert found[f"rout_kohm_{label}"] == pytest.approx(250, rel=1e-5)
        assert found[f"cin_ff_{label}"] == pytest.approx(12, rel=1e-5)
        assert found[f"cout_ff_{label}"] == pytest.approx(5, rel=1e-5)


def test_post_ac_garbled(ac_folder):
    path = ac_folder / "ota_ac_iynom_out.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    process = run_post("ota_ac", ac_folder)
    assert process.returncode != 0
    assert "ota_ac_iynom_out.txt line 6: not a number" in process.stderr
    assert process.stdout == ""


def test_post_ac_missing_file(ac_folder):
    (ac_folder / "ota_ac_iymax_in.txt").unlink()
    process = run_post("ota_ac", ac_folder)
    assert process.returncode != 0
    assert "ota_ac_iymax_in.txt not found" in process.stderr
