"""Colpitts loop model"""

import math
import os
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from robgyra import loop, measure, sizing, spice

CASES = sizing.ROOT / "tests" / "cases" / "loop"
C = 2e-12
C1 = 1e-12
C2 = 1e-12
R = 20e3
GM = 126e-6
GM1_R = 2.0
LIMIT = 2e-6

# A growth rate at which start-up takes exactly the limit with the default kick
GROWTH_AT_LIMIT = math.log(0.9 * 0.25 / 0.05) / (LIMIT - 0.5e-6)


def ideal(c1=C1, c2=C2, gm=GM, gm1_r=GM1_R, cload=0.0, gyrator=None):
    tank = loop.Tank(c=C, c1=c1, c2=c2, r=R, cload=cload)
    return loop.Loop.matched(tank, gyrator or loop.Ota(gm), loop.Ota(gm1_r / R))


def tank_hz(gm, c, c1, c2):
    return gm / (2 * math.pi * math.sqrt(c * c1 * c2 / (c1 + c2)))


def plan_cubic(s, gm=GM, c1=C1, c2=C2, gm1_r=GM1_R):
    inductance = C / gm**2
    return s**3 * inductance * c1 * R * c2 + s**2 * inductance * c1 + s * R * (c1 + c2) + 1 + gm1_r


# Elements

@pytest.mark.parametrize(
    "build",
    [
        lambda: loop.Ota(gm=-126e-6),
        lambda: loop.Ota(gm=0.0),
        lambda: loop.Ota(gm=math.nan),
        lambda: loop.Ota(gm="126u"),
        lambda: loop.Ota(gm=True),
        lambda: loop.Ota(gm=GM, go=-1e-9),
        lambda: loop.Ota(gm=GM, ci=-1e-15),
        lambda: loop.Ota(gm=GM, co=math.inf),
        lambda: loop.Ota(gm=GM, at_hz=0.0),
        lambda: loop.Ota(gm=GM, lag_deg=90.0),
        lambda: loop.Ota(gm=GM, lag_deg=-90.0),
        lambda: loop.Ota(gm=GM, lag_deg=math.nan),
        lambda: loop.Tank(c=-2e-12, c1=C1, c2=C2, r=R, cload=0.0),
        lambda: loop.Tank(c=C, c1=math.nan, c2=C2, r=R, cload=0.0),
        lambda: loop.Tank(c=C, c1=C1, c2=0.0, r=R, cload=0.0),
        lambda: loop.Tank(c=C, c1=C1, c2=C2, r=math.inf, cload=0.0),
        lambda: loop.Tank(c=C, c1=C1, c2=C2, r=R, cload=-1e-18),
        lambda: loop.Loop.matched(None, loop.Ota(GM), loop.Ota(1e-4)),
        lambda: loop.Loop.matched(loop.Tank(C, C1, C2, R, 0.0), GM, loop.Ota(1e-4)),
    ],
)
def test_garbled_elements_fail(build, report):
    with pytest.raises(loop.LoopError) as error:
        build()
    report(f"rejected: {error.value}")


def test_elements_next_to_limits():
    assert loop.Ota(gm=GM, lag_deg=89.99).tau > 0
    assert loop.Ota(gm=GM, lag_deg=-89.99).tau < 0
    assert loop.Tank(c=C, c1=C1, c2=C2, r=R, cload=0.0).cload == 0.0


@pytest.mark.parametrize("lag", [6.0, -6.0])
def test_excess_phase_exact_at_its_frequency(lag, report):
    ota = loop.Ota(gm=GM, lag_deg=lag, at_hz=30e6)
    gm = ota.transconductance(2j * math.pi * 30e6)
    report(f"lag {lag} deg: phase {math.degrees(np.angle(gm)):.6f} deg, magnitude {abs(gm) / GM:.5f} gm")
    assert math.degrees(np.angle(gm)) == pytest.approx(-lag, abs=1e-9)
    assert abs(gm) == pytest.approx(GM / math.cos(math.radians(lag)), rel=1e-12)


# Loop files

def test_read_ideal_file():
    found = loop.read(CASES / "ideal.toml")
    assert found == ideal()


@pytest.mark.parametrize(
    "name, message",
    [
        ("negative_c.toml", "c must be above 0"),
        ("nan_gm.toml", "gm must be finite"),
        ("missing_r.toml", "incomplete"),
        ("unknown_key.toml", "unknown keys lag"),
        ("text_value.toml", "must be a number"),
        ("not_toml.toml", "not TOML"),
        ("misspelt_section.toml", "unknown sections amplifer"),
        ("absent.toml", "not found"),
    ],
)
def test_garbled_files_fail(name, message, report):
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.read(CASES / name)
    report(f"{name}: {error.value}")


# Loop gain and oscillation condition

@pytest.mark.parametrize("c1, c2", [(1e-12, 1e-12), (1e-12, 1.5e-12), (1.5e-12, 1e-12)])
def test_loop_gain_is_the_paper_ratio(c1, c2):
    frequency = np.array([1e6, 12e6, 20e6, 47e6])
    s = 2j * math.pi * frequency

    # Take the paper's denominator as the plan cubic without Gm1*R
    expected = -GM1_R / (plan_cubic(s, c1=c1, c2=c2) - GM1_R)
    found = loop.loop_gain(frequency, ideal(c1, c2))
    np.testing.assert_allclose(found, expected, rtol=1e-9)


@pytest.mark.parametrize("c1, c2", [(1e-12, 1e-12), (1e-12, 1.5e-12), (1.5e-12, 1e-12)])
def test_oscillation_of_ideal_tank(c1, c2, report):
    expected_hz = tank_hz(GM, C, c1, c2)
    found = loop.oscillation(ideal(c1, c2), expected_hz / 3, expected_hz * 3)
    report(
        f"C1 {c1 * 1e12:g} pF, C2 {c2 * 1e12:g} pF: f {found.frequency / 1e6:.6f} MHz "
        f"(formula {expected_hz / 1e6:.6f}), Gm1*R {found.gm1_r:.6f} (C1/C2 {c1 / c2:.6f})"
    )
    assert found.frequency == pytest.approx(expected_hz, rel=1e-3)
    assert found.gm1_r == pytest.approx(c1 / c2, rel=1e-3)
    assert found.gain == pytest.approx(GM1_R * c2 / c1, rel=1e-3)


def test_oscillation_in_default_bracket():
    found = loop.oscillation(ideal(c1=1.5e-12))
    assert found.frequency == pytest.approx(tank_hz(GM, C, 1.5e-12, C2), rel=1e-3)


def test_oscillation_with_node_capacitances(report):
    # Pick unequal ci and co so that a capacitance booked on the wrong node shows
    gyrator = loop.Ota(gm=GM, ci=30e-15, co=12e-15)
    amplifier = loop.Ota(gm=GM1_R / R, ci=25e-15, co=40e-15)
    tank = loop.Tank(c=C, c1=C1, c2=C2, r=R, cload=50e-15)
    model = loop.Loop.matched(tank, gyrator, amplifier)

    ca = C2 + 40e-15 + 12e-15 + 30e-15
    cb = C1 + 50e-15 + 30e-15 + 25e-15 + 12e-15
    cx = C + 2 * 12e-15 + 2 * 30e-15
    expected_hz = tank_hz(GM, cx, ca, cb)
    found = loop.oscillation(model, 10e6, 30e6)
    report(
        f"loaded nodes: f {found.frequency / 1e6:.5f} MHz (formula {expected_hz / 1e6:.5f}), "
        f"Gm1*R {found.gm1_r:.5f} (Cb/Ca {cb / ca:.5f})"
    )
    assert found.frequency == pytest.approx(expected_hz, rel=1e-3)
    assert found.gm1_r == pytest.approx(cb / ca, rel=1e-3)


def test_output_conductance_raises_the_start_condition(report):
    lossy = ideal(gyrator=loop.Ota(gm=GM, go=5e-6))
    found = loop.oscillation(lossy, 10e6, 30e6)
    report(f"go 5 uS: f {found.frequency / 1e6:.4f} MHz, Gm1*R {found.gm1_r:.4f}")
    assert found.gm1_r > 1.01


def lagging_tank(lag):
    """Tank at 30 MHz with a gyrator of inductor Q 16.7 before the excess phase."""
    gyrator = loop.Ota(gm=189e-6, lag_deg=lag, at_hz=30e6, go=11.31e-6)
    return ideal(gyrator=gyrator)


def test_ideal_tank_alone_decays():
    assert loop.tank_alone(ideal()).status == "decays"


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_self_oscillating_tank_refused(step, report):
    boundary = brentq(lambda lag: max(root.real for root in loop.tank_alone(lagging_tank(lag)).roots), 0.0, 20.0)
    model = lagging_tank(boundary + step)
    report(f"tank alone turns unstable at {boundary:.4f} deg per OTA, testing {boundary + step:.4f} deg")
    if step < 0:
        found = loop.oscillation(model, 10e6, 60e6)
        report(f"  f {found.frequency / 1e6:.4f} MHz, Gm1*R {found.gm1_r:.5f}")
        assert 0 < found.gm1_r < 0.01
    else:
        with pytest.raises(loop.LoopError, match="with a1 off has a root"):
            loop.oscillation(model, 10e6, 60e6)


def test_no_phase_crossing_fails():
    with pytest.raises(loop.LoopError, match="does not cross zero"):
        loop.oscillation(ideal(), 1e6, 5e6)


@pytest.mark.parametrize("low, high", [(30e6, 10e6), (20e6, 20e6), (-1e6, 30e6), (math.nan, 30e6), (10e6, "30M")])
def test_bad_bracket_fails(low, high):
    with pytest.raises(loop.LoopError):
        loop.oscillation(ideal(), low, high)


@pytest.mark.parametrize("frequency", [0.0, -20e6, math.nan, [20e6, math.inf], []])
def test_bad_frequency_fails(frequency):
    with pytest.raises(loop.LoopError):
        loop.loop_gain(frequency, ideal())
    with pytest.raises(loop.LoopError):
        loop.inductor(frequency, ideal())


def test_inductor_takes_one_frequency():
    with pytest.raises(loop.LoopError, match="one frequency"):
        loop.inductor([20e6, 30e6], ideal())


# Closed loop

def test_characteristic_is_the_plan_cubic():
    polynomial = loop.characteristic(ideal())
    inductance = C / GM**2
    expected = np.array([1 + GM1_R, R * (C1 + C2), inductance * C1, inductance * C1 * R * C2])
    np.testing.assert_allclose(polynomial.coef * R / GM**2, expected, rtol=1e-12)


def test_characteristic_against_return_ratio():
    gyrator = loop.Ota(gm=GM, lag_deg=5.0, at_hz=30e6, go=4e-6, ci=30e-15, co=12e-15)
    amplifier = loop.Ota(gm=GM1_R / R, lag_deg=-3.0, at_hz=30e6, go=2e-6, ci=25e-15, co=40e-15)
    model = loop.Loop.matched(loop.Tank(C, C1, C2, R, 50e-15), gyrator, amplifier)
    frequency = np.array([7e6, 20e6, 31e6])
    s = 2j * math.pi * frequency

    # Compare det(Y) with det(Y0)*(1 - T)
    opened = loop.determinant(loop.matrix(model, amplifier=False))
    expected = opened(s) * (1 - loop.loop_gain(frequency, model))
    np.testing.assert_allclose(loop.characteristic(model)(s), expected, rtol=1e-9)


@pytest.mark.parametrize("gm, plan", [(63e-6, 6.3e6), (126e-6, None)])
def test_growth_of_ideal_tank(gm, plan, report):
    found = loop.closed_loop(ideal(gm=gm))
    s = np.array(found.roots)
    residual = np.abs(plan_cubic(s, gm=gm)) / np.abs(plan_cubic(np.abs(s), gm=gm))
    report(f"Gm {gm * 1e6:g} uS: growth {found.growth:.4e} /s at {found.frequency / 1e6:.4f} MHz, {found.status}")
    assert found.status == "grows"
    assert np.all(residual < 1e-9)
    if plan is not None:
        assert found.growth == pytest.approx(plan, rel=0.01)


@pytest.mark.parametrize("ratio", [0.999, 1.001])
@pytest.mark.parametrize("c1, c2", [(1e-12, 1.5e-12), (1.5e-12, 1e-12)])
def test_start_boundary(ratio, c1, c2, report):
    found = loop.closed_loop(ideal(c1, c2, gm1_r=ratio * c1 / c2))
    report(f"Gm1*R {ratio} of C1/C2 = {c1 / c2:.3f}: growth {found.growth:.4e} /s, {found.status}")
    assert found.status == ("grows" if ratio > 1 else "decays")


ROOTS = [-6.9e7, 9.6e6 + 1.3e8j, 9.6e6 - 1.3e8j, -2e6 + 4e8j, -2e6 - 4e8j]


@pytest.mark.parametrize("roots", [ROOTS, ROOTS[::-1]])
def test_dominant_pair_in_either_order(roots):
    assert loop.dominant_pair(roots) == (9.6e6, 1.3e8)
    found = loop.classify(roots)
    assert found.growth == 9.6e6
    assert found.status == "grows"


@pytest.mark.parametrize("roots", [[3e7, -1e6 + 1e8j, -1e6 - 1e8j], [-1e6 - 1e8j, -1e6 + 1e8j, 3e7]])
def test_real_right_root_reported(roots, report):
    found = loop.classify(roots)
    report(f"roots {roots}: {found.status}")
    assert found.growth == -1e6
    assert found.real_right == (3e7,)
    assert found.status.startswith("real root in the right half plane")
    with pytest.raises(loop.LoopError, match="right half plane"):
        found.startup_rate()


def test_no_complex_pair_reported():
    found = loop.classify([-1e6, -2e7, 5e5])
    assert found.growth is None
    assert found.status == "no complex pair"
    with pytest.raises(loop.LoopError, match="no complex pair"):
        found.startup_rate()
    with pytest.raises(loop.LoopError, match="no complex pair"):
        loop.dominant_pair([-1e6, -2e7])


@pytest.mark.parametrize("roots", [[], [math.nan, -1e6], [complex(1e6, math.inf)]])
def test_garbled_roots_fail(roots):
    with pytest.raises(loop.LoopError):
        loop.classify(roots)


def test_decaying_loop_has_no_startup():
    found = loop.closed_loop(ideal(gm1_r=0.5))
    assert found.status == "decays"
    with pytest.raises(loop.LoopError, match="decays"):
        found.startup_rate()


# Transient of the ideal tank

DECK = """* ideal Colpitts tank
g1 0 x a 0 {gm:.6e}
g2 0 x 0 b {gm:.6e}
g3 0 b x 0 {gm:.6e}
g4 0 a 0 x {gm:.6e}
ga1 0 a 0 b {gm1:.6e}
cx x 0 {c:.6e}
c2 a 0 {c2:.6e}
c1 b 0 {c1:.6e}
r a 0 {r:.6e}
.ic v(a)=0 v(b)=1m v(x)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.6e} {stop:.6e} 0 {step:.6e} uic
wrdata tank.txt v(b)
quit
.endc
.end
"""


def transient_growth(folder, gm, stop=1e-6, start=0.3e-6):
    """Envelope growth rate and frequency of v(b) after a 1 mV kick on the ideal tank."""
    period = 1 / tank_hz(gm, C, C1, C2)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(
        DECK.format(gm=gm, gm1=GM1_R / R, c=C, c1=C1, c2=C2, r=R, step=period / 1000, stop=stop)
    )
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run ngspice with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        pytest.fail("ngspice is not installed")
    (folder / "run.log").write_text(process.stdout)
    if process.returncode != 0:
        pytest.fail(f"ngspice exited with {process.returncode} (see {folder / 'run.log'})")
    failures = [line for line in process.stdout.splitlines() if spice.FAILURE.search(line)]
    if failures:
        pytest.fail(f"ngspice reported {failures[0].strip()} (see {folder / 'run.log'})")
    time, voltage = measure.read_table(folder / "tank.txt", ["time", "v(b)"]).T

    # Refine every positive peak with a parabola through its neighbours
    middle = np.arange(1, len(voltage) - 1)
    peak = middle[(voltage[middle] > voltage[middle - 1]) & (voltage[middle] >= voltage[middle + 1]) & (voltage[middle] > 0)]
    left, centre, right = voltage[peak - 1], voltage[peak], voltage[peak + 1]
    offset = 0.5 * (left - right) / (left - 2 * centre + right)
    step = time[peak + 1] - time[peak]
    peak_time = time[peak] + offset * step
    peak_value = centre - 0.25 * (left - right) * offset

    # Fit the log of the peaks after the real root has died away
    late = peak_time >= start
    if late.sum() < 5:
        pytest.fail(f"only {late.sum()} peaks after {start * 1e6:g} us in {folder / 'tank.txt'}")
    growth = np.polyfit(peak_time[late], np.log(peak_value[late]), 1)[0]
    frequency = 1 / np.mean(np.diff(peak_time[late]))
    return growth, frequency, int(late.sum())


@pytest.mark.parametrize("gm", [126e-6, 63e-6])
def test_growth_against_transient(gm, tmp_path, report):
    model = loop.closed_loop(ideal(gm=gm))
    growth, frequency, peaks = transient_growth(tmp_path / f"gm{gm * 1e6:.0f}", gm)
    report(
        f"Gm {gm * 1e6:g} uS: growth {model.growth:.4e} /s (cubic) against {growth:.4e} /s "
        f"(ngspice, {peaks} peaks), {model.frequency / 1e6:.4f} against {frequency / 1e6:.4f} MHz"
    )
    assert growth == pytest.approx(model.growth, rel=0.10)
    assert frequency == pytest.approx(model.frequency, rel=0.02)


# Start-up time

def test_startup_time_by_hand():
    assert loop.startup_time(6.3e6) == pytest.approx(0.5e-6 + math.log(4.5) / 6.3e6, rel=1e-12)
    assert loop.startup_time(2.9e6, kick=1e-3) == pytest.approx(0.5e-6 + math.log(225) / 2.9e6, rel=1e-12)


@pytest.mark.parametrize("ratio", [0.999, 1.001])
def test_startup_time_next_to_limit(ratio, report):
    found = loop.startup_time(ratio * GROWTH_AT_LIMIT)
    report(f"growth {ratio * GROWTH_AT_LIMIT:.5e} /s: start-up {found * 1e6:.5f} us")
    assert (found > LIMIT) == (ratio < 1)
    assert found == pytest.approx(LIMIT, rel=2e-3)


@pytest.mark.parametrize(
    "arguments",
    [
        {"growth": 0.0},
        {"growth": -1e6},
        {"growth": math.nan},
        {"growth": math.inf},
        {"growth": "6e6"},
        {"growth": 6e6, "kick": 0.0},
        {"growth": 6e6, "amplitude": -0.25},
        {"growth": 6e6, "fraction": 1.001},
        {"growth": 6e6, "settling": -1e-9},
        {"growth": 6e6, "kick": 0.2251},
    ],
)
def test_startup_time_bad_input_fails(arguments):
    with pytest.raises(loop.LoopError):
        loop.startup_time(**arguments)


def test_startup_kick_just_below_target():
    assert loop.startup_time(6e6, kick=0.2249) > 0.5e-6


# Active inductor

def test_ideal_inductor(report):
    found = loop.inductor(20e6, ideal())
    report(f"ideal gyrator: L {found.inductance * 1e6:.4f} uH (C/Gm^2 {C / GM**2 * 1e6:.4f}), Q {found.q}")
    assert found.inductance == pytest.approx(C / GM**2, rel=1e-12)
    assert found.q == math.inf


def test_inductor_q_from_output_conductance(report):
    # With go on node x the gyrator gives Rs = (go1 + go2)/Gm^2 in series with L
    go, frequency = 11.8e-6, 30e6
    found = loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, go=go)))
    omega = 2 * math.pi * frequency
    series = 2 * go / GM**2
    expected = omega * (C / GM**2) / series
    report(f"go {go * 1e6:g} uS at 30 MHz: Rs {found.resistance:.2f} Ohm (hand {series:.2f}), Q {found.q:.4f} (hand {expected:.4f})")
    assert found.resistance == pytest.approx(series, rel=1e-9)
    assert found.q == pytest.approx(expected, rel=1e-9)
    assert found.q == pytest.approx(15.97, abs=0.01)


def test_inductor_q_from_excess_phase(report):
    # Without loss Z = jwL*exp(2j*lag), so Q = -cot(2*lag)
    lag = 5.0
    found = loop.inductor(30e6, ideal(gyrator=loop.Ota(gm=GM, lag_deg=lag, at_hz=30e6)))
    expected = -1 / math.tan(math.radians(2 * lag))
    report(f"lag {lag} deg, no loss: Q {found.q:.4f} (hand {expected:.4f})")
    assert found.q == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("lag", [-3.0, 1.0, 3.0, 4.0])
def test_inductor_q_with_phase_and_loss(lag, report):
    go, frequency = 11.8e-6, 30e6
    found = loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, lag_deg=lag, at_hz=frequency, go=go)))

    # Expand (G + jwC)*(1 + jx)^2 with x = tan(lag)
    x = math.tan(math.radians(lag))
    reactive, loss = 2 * math.pi * frequency * C, 2 * go
    expected = (reactive * (1 - x * x) + 2 * x * loss) / (loss * (1 - x * x) - 2 * x * reactive)
    report(f"lag {lag:+g} deg, go {go * 1e6:g} uS at 30 MHz: Q {found.q:.4f} (hand {expected:.4f})")
    assert found.q == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-3.0, 3.0), (3.0, -3.0), (-1.0, 1.0), (1.0, -1.0)])
def test_lead_adds_and_lag_removes_series_resistance(first, second, report):
    # Q = Im/Re is not monotonic through Re = 0, so the order is checked on Rs
    go, frequency = 11.8e-6, 30e6
    lossy = loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, go=go)))
    shifted = {
        lag: loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, lag_deg=lag, at_hz=frequency, go=go)))
        for lag in (first, second)
    }
    lead, lag = min(first, second), max(first, second)
    report(
        f"Rs {shifted[lead].resistance:.1f} Ohm at {lead:+g} deg, {lossy.resistance:.1f} at 0, "
        f"{shifted[lag].resistance:.1f} at {lag:+g} deg"
    )
    assert shifted[lead].resistance > lossy.resistance > shifted[lag].resistance


def test_lag_turns_q_negative_and_lead_keeps_it_positive(report):
    go, frequency = 11.8e-6, 30e6
    lagging = loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, lag_deg=4.0, at_hz=frequency, go=go)))
    leading = loop.inductor(frequency, ideal(gyrator=loop.Ota(gm=GM, lag_deg=-4.0, at_hz=frequency, go=go)))
    report(f"go {go * 1e6:g} uS at 30 MHz: Q {lagging.q:.3f} at 4 deg lag, {leading.q:.3f} at 4 deg lead")
    assert lagging.q < 0 < leading.q
    assert lagging.resistance < 0


@pytest.mark.parametrize("first, second", [(100e-6, 150e-6), (150e-6, 100e-6)])
def test_inductor_of_unequal_gyrator(first, second):
    tank = loop.Tank(C, C1, C2, R, 0.0)
    amplifier = loop.Ota(GM1_R / R)
    model = loop.Loop(tank, loop.Ota(first), loop.Ota(second), loop.Ota(first), loop.Ota(second), amplifier)
    found = loop.inductor(20e6, model)
    assert found.inductance == pytest.approx(C / (first * second), rel=1e-12)
