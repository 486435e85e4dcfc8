"""gm/ID tables and look-up"""

import math
import os
import shutil
import time

import numpy as np
import pytest
from scipy.optimize import brentq

from robgyra import gmid, sizing

CASES = sizing.ROOT / "tests" / "cases" / "gmid"
PROCESSES = ("tt", "ss", "ff")

# Gain-cell bias of the OTA, where the inversion coefficient is used
GAIN_LENGTH = 0.25
GAIN_BIAS = {"vds": 0.5, "vsb": 0.3}


def terminal_line(config, line):
    """Write a line to the terminal past the output capture."""
    reporter = config.pluginmanager.getplugin("terminalreporter")
    capture = config.pluginmanager.getplugin("capturemanager")
    if reporter is None or capture is None:
        print(line)
        return
    with capture.global_and_fixture_disabled():
        reporter.write_line(line)


@pytest.fixture(scope="session")
def tables(request):
    """The build's tables of tt, ss and ff at 27 C, swept here only where they are missing or stale."""
    folder = gmid.TABLES
    terminal_line(request.config, f"gm/ID tables: reusing {folder}, sweeping what is missing or stale")
    started = time.monotonic()
    capture = request.config.pluginmanager.getplugin("capturemanager")
    with capture.global_and_fixture_disabled():
        status = gmid.main(["--process", *PROCESSES, "--temp", "27", "--jobs", "2", "--out", str(folder)])
    if status != 0:
        pytest.fail(f"the gm/ID tables in {folder} could not be brought up to date (status {status})")
    terminal_line(request.config, f"gm/ID tables: ready in {time.monotonic() - started:.1f} s")
    return folder


@pytest.fixture
def copied(tables, tmp_path):
    """A private copy of the tt tables at 27 C, to be changed by a test."""
    for kind in gmid.MODELS:
        shutil.copy(gmid.table_path(kind, "tt", 27, tables), gmid.table_path(kind, "tt", 27, tmp_path))
    return tmp_path


def rewrite(path, **changes):
    """Rewrite a stored table with some of its arrays replaced or, given None, dropped."""
    with np.load(path, allow_pickle=False) as stored:
        data = {name: stored[name] for name in stored.files}
    for name, value in changes.items():
        if value is None:
            data.pop(name)
        else:
            data[name] = value(data[name]) if callable(value) else value
    with open(path, "wb") as handle:
        np.savez(handle, **data)


# Synthetic tables from the EKV relation gm/ID = 2/(1 + sqrt(1 + 4*IC))/(n*UT)

SLOPE = 1.35
SPECIFIC = 0.8e-6
THRESHOLD = 0.45
SYNTHETIC_AXES = {
    "l": np.array([0.5, 1.0]),
    "vgs": gmid.VGS,
    "vds": np.array([0.1, 0.5, 1.0, 1.8]),
    "vsb": np.array([0.0, 0.2, 0.4, 0.6]),
}


def thermal_voltage(temp=27.0):
    return gmid.BOLTZMANN * (temp + 273.15) / gmid.CHARGE


def ekv_inversion(vgs):
    """IC at a gate voltage, from (VP - VS)/UT = q - 2 + ln(q - 1) with q = sqrt(1 + 4*IC)."""
    target = (vgs - THRESHOLD) / SLOPE / thermal_voltage()
    logarithm = brentq(lambda t: math.exp(t) + t - 1 - target, -200, 50, xtol=1e-14)
    q = 1 + math.exp(logarithm)
    return (q * q - 1) / 4


def synthetic_table(folder, leak=0.0, hump=0.0):
    """Write an EKV nfet table at tt and 27 C, with a leakage floor or a gm/ID hump if asked."""
    inversion = np.array([ekv_inversion(v) for v in gmid.VGS])
    shape = tuple(len(axis) for axis in SYNTHETIC_AXES.values())
    lengths = SYNTHETIC_AXES["l"][:, None]
    current = inversion[None, :] * SPECIFIC / lengths
    gm_id = 2 / (1 + np.sqrt(1 + 4 * inversion)) / (SLOPE * thermal_voltage())
    gm_id = gm_id * (1 + hump * np.exp(-(((gmid.VGS - 0.55) / 0.04) ** 2)))
    gm_id = gm_id[None, :] * current / (current + leak)
    current = current + leak

    def spread(values):
        return np.broadcast_to(np.asarray(values)[:, :, None, None], shape).copy()

    arrays = {
        "id_w": spread(current),
        "gm_id": spread(gm_id),
        "gds_id": np.full(shape, 0.05),
        "gmb_id": spread(0.3 * gm_id),
        "cgg_w": np.full(shape, 2e-15),
        "cgd_w": np.full(shape, 3e-16),
        "cdd_w": np.full(shape, 5e-16),
    }
    arrays["gm_gds"] = arrays["gm_id"] / arrays["gds_id"]
    arrays["ft"] = arrays["gm_id"] * arrays["id_w"] / (2 * math.pi * arrays["cgg_w"])
    path = gmid.table_path("nfet", "tt", 27, folder)
    gmid.write_table(path, "nfet", "tt", 27, gmid.kit_key("tt"), SYNTHETIC_AXES, arrays)
    return gmid.Table.load("nfet", "tt", 27, folder)


def test_synthetic_ekv_table(tmp_path, report):
    table = synthetic_table(tmp_path)
    bias = {"vds": 0.5, "vsb": 0.2}
    specific = table.specific_current(1.0, **bias)
    slope = table.slope_factor(1.0, **bias)
    report(f"EKV table: Ispec {specific * 1e6:.4f} uA against {SPECIFIC * 1e6} uA, n {slope:.4f} against {SLOPE}")
    assert specific == pytest.approx(SPECIFIC, rel=0.005)
    assert slope == pytest.approx(SLOPE, rel=0.002)

    # IC is 0.1 where gm/ID has fallen to 2/(1 + sqrt(1.4)) of 1/(n*UT)
    knee = 2 / (1 + math.sqrt(1.4)) / (SLOPE * thermal_voltage())
    density = table.density_at_gm_id(1.0, knee, **bias)
    inversion = table.inversion_coefficient(1.0, density, **bias)
    report(f"EKV table: IC {inversion:.4f} at the weak/moderate knee")
    assert inversion == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("leak", [0.0, 1e-13], ids=["peak-first", "peak-inside"])
def test_gm_id_branch_above_peak(leak, tmp_path, report):
    table = synthetic_table(tmp_path, leak=leak)
    bias = {"vds": 1.0, "vsb": 0.0}
    nodes, _ = table.curve(0.5, **bias)
    peak_index = int(np.argmax(nodes[:, table.column("gm_id")]))
    peak = table.peak_gm_id(0.5, **bias)

    # Compare with the VGS of the table without leakage, where gm/ID falls from the first point
    vgs = table.vgs_for_gm_id(0.5, 0.5 * peak, **bias)
    clean = synthetic_table(tmp_path / "clean").vgs_for_gm_id(0.5, 0.5 * peak, **bias)
    report(f"peak of gm/ID at grid point {peak_index}, {peak:.3f} /V; half of it at VGS {vgs:.5f} V, {clean:.5f} V without leakage")
    assert (peak_index == 0) == (leak == 0)
    assert peak == pytest.approx(nodes[:, table.column("gm_id")].max())
    assert vgs > table.vgs[peak_index]
    assert vgs == pytest.approx(clean, abs=1e-3)


def test_hump_is_refused(tmp_path, report):
    table = synthetic_table(tmp_path, hump=0.4)
    bias = {"vds": 1.0, "vsb": 0.0}
    with pytest.raises(gmid.GmidError, match="rises again") as error:
        table.specific_current(0.5, **bias)
    report(f"hump: {error.value}")

    # Ask for a gm/ID halfway between the dip before the hump and the top of the hump
    nodes, _ = table.curve(0.5, **bias)
    values = nodes[:, table.column("gm_id")]
    turns = np.flatnonzero(np.diff(np.sign(np.diff(values)))) + 1
    assert len(turns) == 2
    inside = values[turns].mean()
    with pytest.raises(gmid.GmidError, match="several VGS") as error:
        table.vgs_for_gm_id(0.5, inside, **bias)
    report(f"hump: {error.value}")


# Sweep and direct operating-point check

@pytest.mark.parametrize("process", PROCESSES)
def test_lookup_matches_direct_operating_point(process, tables, report):
    rows = gmid.check_corner(process, 27, tables)
    for row in rows:
        report(gmid.format_row(row))
    kinds = {row[0].split()[3] for row in rows}
    assert kinds == {"nfet", "pfet"}
    assert not gmid.check_misses(rows)

    # One pfet point lies in weak inversion, near the peak of its gm/ID
    pfet = gmid.Table.load("pfet", process, 27, tables)
    weak = [p for p in gmid.CHECK_POINTS if p[0] == "pfet" and pfet.at(*p[1:])["gm_id"] > 0.75 * pfet.peak_gm_id(p[1], p[3], p[4])]
    report(f"{process}: weak-inversion pfet points {weak}")
    assert weak


def test_check_catches_factor_two_and_sign(copied, report):
    rewrite(gmid.table_path("nfet", "tt", 27, copied), id_w=lambda a: 2 * a, cgg_w=lambda a: a / 2)
    rewrite(gmid.table_path("pfet", "tt", 27, copied), gm_id=lambda a: -a)
    misses = gmid.check_misses(gmid.check_corner("tt", 27, copied))
    for row in misses:
        report(f"missed as it must: {gmid.format_row(row)}")
    found = {(row[0].split()[3], row[1]) for row in misses}
    assert {("nfet", "id_w"), ("nfet", "cgg_w"), ("pfet", "gm_id")} <= found


@pytest.mark.parametrize("quantity", list(gmid.CHECK_TOLERANCE))
def test_check_tolerance_limits(quantity, report):
    limit = gmid.CHECK_TOLERANCE[quantity]
    errors = [0.999 * limit, -0.999 * limit, 1.001 * limit, -1.001 * limit, 1.0, -0.5, -2.0, math.nan]
    rows = [("point", quantity, 1 + e, 1.0, e) for e in errors]
    missed = [row[4] for row in gmid.check_misses(rows)]
    report(f"{quantity}: tolerance {100 * limit:g} %, missed {missed}")
    assert len(missed) == 6
    assert all(not abs(e) <= limit for e in missed)


@pytest.mark.parametrize("order", ["larger-first", "larger-last"])
def test_worst_rows_in_both_orders(order):
    rows = [("a", "id_w", 1.0, 1.0, 0.001), ("b", "id_w", 1.0, 1.0, -0.004), ("c", "gm_id", 1.0, 1.0, 0.002)]
    if order == "larger-last":
        rows = rows[::-1]
    worst = gmid.worst_rows(rows)
    assert worst["id_w"][0] == "b"
    assert worst["gm_id"][0] == "c"


def test_sweep_fails_when_the_check_misses(copied, monkeypatch, capsys, report):
    monkeypatch.setattr(gmid, "CHECK_TOLERANCE", {q: 1e-12 for q in gmid.CHECK_TOLERANCE})
    status = gmid.main(["--process", "tt", "--temp", "27", "--out", str(copied)])
    err = capsys.readouterr().err
    report(f"status {status}: {err.strip().splitlines()[-1]}")
    assert status == 1
    assert "miss the direct operating point" in err


def test_width_scaling_of_fingers(tables, report):
    """4 and 12 um fingers against the 6 um reference, at the same gm/ID in moderate and strong inversion."""
    points = (("nfet", 0.5, 0.7125, 0.95, 0.3), ("nfet", 1.0, 0.7625, 0.35, 0.1), ("pfet", 0.5, 1.1125, 0.75, 0.1))
    found = {kind: gmid.Table.load(kind, "tt", 27, tables) for kind in gmid.MODELS}
    for width in (4.0, 12.0):
        rows = gmid.check_corner("tt", 27, tables, points, width=width)
        direct = {(row[0], row[1]): row[3] for row in rows}
        for label, (kind, length, _, vds, vsb) in zip(dict.fromkeys(row[0] for row in rows), points):
            table = found[kind]
            vgs = table.vgs_for_gm_id(length, direct[(label, "gm_id")], vds, vsb)
            looked_up = table.at(length, vgs, vds, vsb)
            density = looked_up["id_w"] / direct[(label, "id_w")] - 1
            gate = looked_up["cgg_w"] / direct[(label, "cgg_w")] - 1
            report(f"{label}: ID/W at the same gm/ID {100 * density:+.2f} %, Cgg/W {100 * gate:+.2f} %")
            assert abs(density) < 0.08
            assert abs(gate) < 0.03


# Inversion coefficient

@pytest.mark.parametrize("process", PROCESSES)
def test_inversion_coefficient(process, tables, report):
    table = gmid.Table.load("nfet", process, 27, tables)
    nodes, _ = table.curve(GAIN_LENGTH, **GAIN_BIAS)
    low, high = np.exp(nodes[[0, -1], table.column("id_w")])
    densities = np.geomspace(low * 1.01, high * 0.99, 40)
    inversion = np.array([table.inversion_coefficient(GAIN_LENGTH, d, **GAIN_BIAS) for d in densities])
    assert np.all(np.diff(inversion) > 0)

    # Take the weak/moderate knee where gm/ID has fallen 15 % below its weak-inversion peak
    peak = table.peak_gm_id(GAIN_LENGTH, **GAIN_BIAS)
    knee = table.inversion_coefficient(GAIN_LENGTH, table.density_at_gm_id(GAIN_LENGTH, 0.85 * peak, **GAIN_BIAS), **GAIN_BIAS)
    one = table.inversion_coefficient(GAIN_LENGTH, table.density_at_gm_id(GAIN_LENGTH, gmid.KNEE * peak, **GAIN_BIAS), **GAIN_BIAS)
    specific = table.specific_current(GAIN_LENGTH, **GAIN_BIAS)
    report(
        f"{process}: Ispec {specific * 1e6:.3f} uA, n {table.slope_factor(GAIN_LENGTH, **GAIN_BIAS):.3f}, "
        f"IC {inversion[0]:.2e} to {inversion[-1]:.3g}, IC {knee:.3f} at 85 % of the gm/ID peak"
    )
    assert 0.04 <= knee <= 0.25
    assert one == pytest.approx(1.0, rel=1e-6)


def test_inversion_coefficient_of_pfet_is_refused(tables, report):
    table = gmid.Table.load("pfet", "tt", 27, tables)
    with pytest.raises(gmid.GmidError, match="hump") as error:
        table.inversion_coefficient(1.0, 1e-7, vds=0.9, vsb=0.0)
    report(str(error.value))


# Refused tables and points

def test_missing_table(tables, report):
    with pytest.raises(gmid.GmidError, match="no gm/ID table") as error:
        gmid.Table.load("nfet", "tt", 50, tables)
    report(str(error.value))
    with pytest.raises(gmid.GmidError, match="unknown device"):
        gmid.Table.load("nfet_g5v0d10v5", "tt", 27, tables)


@pytest.mark.parametrize("field, value", [("models", "0" * 64), ("kit", "/opt/elsewhere/sky130A")])
def test_stale_table(field, value, copied, report):
    rewrite(gmid.table_path("nfet", "tt", 27, copied), **{field: np.array(value)})
    with pytest.raises(gmid.GmidError, match="is stale") as error:
        gmid.Table.load("nfet", "tt", 27, copied)
    report(str(error.value))


def test_stale_table_is_swept_again(copied, capsys, report):
    status = gmid.main(["--process", "tt", "--temp", "27", "--out", str(copied)])
    out = capsys.readouterr().out
    assert status == 0
    assert "tt 27 C is current" in out and "sweeping" not in out

    rewrite(gmid.table_path("pfet", "tt", 27, copied), models=np.array("0" * 64))
    status = gmid.main(["--process", "tt", "--temp", "27", "--out", str(copied)])
    out = capsys.readouterr().out
    report(" | ".join(line for line in out.splitlines() if "sweep" in line))
    assert status == 0
    assert "sweeping 1 corners" in out
    gmid.Table.load("pfet", "tt", 27, copied)


@pytest.mark.parametrize(
    "change, message",
    [
        ("garbled", "cannot be read"),
        ("no gm_id", "lacks gm_id"),
        ("nan", "not finite"),
        ("shape", "has shape"),
        ("negative", "not positive"),
        ("falling axis", "does not rise"),
    ],
)
def test_garbled_table(change, message, copied, report):
    path = gmid.table_path("nfet", "tt", 27, copied)
    if change == "garbled":
        shutil.copy(CASES / "garbled.npz", path)
    elif change == "no gm_id":
        rewrite(path, gm_id=None)
    elif change == "nan":
        rewrite(path, cgg_w=lambda a: np.where(np.arange(a.size).reshape(a.shape) == 7, np.nan, a))
    elif change == "shape":
        rewrite(path, cdd_w=lambda a: a[:, :-1])
    elif change == "negative":
        rewrite(path, id_w=lambda a: -a)
    else:
        rewrite(path, vds=lambda a: a[::-1])
    with pytest.raises(gmid.GmidError, match=message) as error:
        gmid.Table.load("nfet", "tt", 27, copied)
    report(f"{change}: {error.value}")


@pytest.mark.parametrize(
    "name, value, inside",
    [
        ("vds", 1.8, True), ("vds", 1.801, False), ("vds", 0.05, True), ("vds", 0.049, False),
        ("vsb", 1.2, True), ("vsb", 1.201, False), ("vsb", 0.0, True), ("vsb", -0.001, False),
        ("vgs", 1.8, True), ("vgs", 1.801, False), ("vgs", 0.0, True), ("vgs", -0.001, False),
        ("l", 0.25, True), ("l", 0.25 + 2e-6, False), ("l", 0.3, False),
    ],
)
def test_point_outside_grid(name, value, inside, tables, report):
    table = gmid.Table.load("nfet", "tt", 27, tables)
    point = {"l": 0.5, "vgs": 0.7, "vds": 0.9, "vsb": 0.3, name: value}
    if inside:
        assert table.at(**point)["id_w"] > 0
        return
    with pytest.raises(gmid.GmidError, match="outside the grid|not a swept length") as error:
        table.at(**point)
    report(str(error.value))


def test_target_outside_tables(tables, report):
    table = gmid.Table.load("nfet", "tt", 27, tables)
    bias = {"vds": 0.9, "vsb": 0.3}
    nodes, _ = table.curve(0.5, **bias)
    peak = table.peak_gm_id(0.5, **bias)
    lowest, highest = np.exp(nodes[[0, -1], table.column("id_w")])
    assert table.vgs_for_gm_id(0.5, peak, **bias) == pytest.approx(table.vgs[int(np.argmax(nodes[:, table.column("gm_id")]))])
    assert table.vgs_for_density(0.5, highest * 0.999, **bias) < table.vgs[-1]
    cases = [
        lambda: table.vgs_for_gm_id(0.5, peak * 1.001, **bias),
        lambda: table.vgs_for_gm_id(0.5, 0.1, **bias),
        lambda: table.vgs_for_density(0.5, highest * 1.001, **bias),
        lambda: table.vgs_for_density(0.5, lowest * 0.999, **bias),
        lambda: table.gm_id_for_density(0.5, 0.0, **bias),
        lambda: table.density_at_gm_id(0.5, math.nan, **bias),
    ]
    for case in cases:
        with pytest.raises(gmid.GmidError, match="outside what|not positive|not a finite") as error:
            case()
        report(str(error.value))


# Kit

def test_nokit(tables, tmp_path, monkeypatch, capsys, report):
    status = gmid.main(["--kit", "nokit", "--out", str(tmp_path)])
    err = capsys.readouterr().err
    report(f"--kit nokit: status {status}, {err.strip()}")
    assert status == 1
    assert "kit nokit not found under PDK_ROOT" in err
    with pytest.raises(gmid.GmidError, match="kit nokit not found"):
        gmid.Table.load("nfet", "tt", 27, tables, kit="nokit")

    # A PDK root that holds no kit at all
    empty = tmp_path / "nokit"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(gmid.GmidError, match="not found under PDK_ROOT") as error:
        gmid.kit_key("tt")
    report(str(error.value))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(gmid.GmidError, match="PDK_ROOT is not set"):
        gmid.kit_key("tt")


@pytest.mark.parametrize("jobs", [0, (os.cpu_count() or 1) + 1])
def test_jobs_outside_cores(jobs, tmp_path, capsys):
    assert gmid.main(["--jobs", str(jobs), "--out", str(tmp_path)]) == 1
    assert "--jobs" in capsys.readouterr().err


# Raw files

def test_raw_file(report):
    plots = gmid.read_raw(CASES / "dc_two_plots.bin")
    report(f"raw file: {len(plots)} plots of {', '.join(plots[0])}")
    assert [len(plot["v(v-sweep)"]) for plot in plots] == [5, 3]
    assert plots[0]["v(b)"] == pytest.approx(plots[0]["v(v-sweep)"] / 2)


@pytest.mark.parametrize(
    "name, message",
    [
        ("dc_truncated.bin", "truncated"),
        ("ac_complex.bin", "not real"),
        ("garbled.npz", "no binary section"),
        ("absent.bin", "not found"),
    ],
)
def test_bad_raw_file(name, message, report):
    with pytest.raises(gmid.GmidError, match=message) as error:
        gmid.read_raw(CASES / name)
    report(str(error.value))
