"""Gyrator two-port, tank and swing"""

import math
import shutil

import numpy as np
import pytest

from postrun import figures, run_post
from robgyra import benches, gyrator, loop, measure, post, predict, sizing, spice

CASES = sizing.ROOT / "tests" / "cases" / "gyrator"
NETLIST = sizing.ROOT / "netlist" / "gyrator.spice"
CORNERS = list(spice.corners())
SWEEP = np.linspace(1e6, 80e6, 159)
C = 2e-12
C_TANK = 1e-12
GM = 190e-6
GO = 13.5e-6

# Gm and go of the ideal OTAs per ampere of IY, near the kit's OTA at 80 uA
GM_PER_IY = 2.4
GO_PER_IY = 0.17

Q_LIMIT = 5.0
KICK = 0.05
KICK_END = 2.1e-9
SWING_LIMIT = 0.10

# The decay rate is compared with loop.tank_alone within this fraction. The model
# holds |Gm| at its 1 MHz value, which at tt lies 5.6 % under the OTA's |Gm| at
# 30 MHz, so its tank resonates 5 % low and its loss from the OTAs' lead, which
# goes as the square of the frequency, is 14 % low there.
DECAY_TOLERANCE = 0.20

# Fit the envelope above this, far over the solver's noise
FIT_FLOOR = 1e-3


@pytest.fixture(scope="module")
def values():
    return benches.context(sizing.load())


def series_capacitance(c_a, c_b):
    return c_a * c_b / (c_a + c_b)


# Ideal two-ports

def ideal_two_port(frequency=SWEEP, gm=(GM, GM, GM, GM), go=(GO, GO, GO, GO), c=C, c_a=0.0, c_b=0.0):
    """Y parameters of four ideal OTAs with output conductances, C on x and shunt capacitors on a and b."""
    g1, g2, g3, g4 = gm
    s = 2j * np.pi * np.asarray(frequency)
    node_x = go[0] + go[1] + s * c
    node_a = go[3] + s * c_a
    node_b = go[2] + s * c_b
    return gyrator.TwoPort(
        frequency,
        y11=node_a + g1 * g4 / node_x,
        y12=-g2 * g4 / node_x,
        y21=-g1 * g3 / node_x,
        y22=node_b + g2 * g3 / node_x,
    )


def ideal_loop(gm, go):
    tank = loop.Tank(c=C, c1=C_TANK, c2=C_TANK, r=1e15, cload=0.0)
    otas = [loop.Ota(gm=g, go=o) for g, o in zip(gm, go)]
    return loop.Loop(tank, *otas, loop.Ota(gm=1e-12))


def test_ideal_inductance_and_q(report):
    # Node x carries go of g1 and g2, so Z = (2 go + jwC)/Gm^2, L = C/Gm^2 and Q = wC/(2 go)
    two_port = ideal_two_port()
    index = measure.frequency_index(SWEEP, 30e6)
    omega = 2 * math.pi * 30e6
    hand = omega * C / (2 * GO)
    model = loop.inductor(30e6, ideal_loop([GM] * 4, [GO] * 4))
    found_l, found_q = two_port.inductance()[index], two_port.q()[index]
    report(
        f"ideal gyrator at 30 MHz: L {found_l * 1e6:.3f} uH (C/Gm^2 {C / GM**2 * 1e6:.3f}), "
        f"Q {found_q:.4f} (hand {hand:.4f}, loop {model.q:.4f})"
    )
    assert found_l == pytest.approx(C / GM**2, rel=0.01)
    assert found_q == pytest.approx(hand, rel=0.01)
    assert found_q == pytest.approx(model.q, rel=1e-9)
    assert two_port.resistance()[index] == pytest.approx(2 * GO / GM**2, rel=1e-9)


def test_port_loads_stay_in_shunt():
    two_port = ideal_two_port(c_a=30e-15, c_b=45e-15)
    plain = ideal_two_port(go=(GO, GO, 0.0, 0.0))
    omega = two_port.omega
    assert np.allclose(two_port.series(), plain.series(), rtol=1e-12)
    assert np.allclose(two_port.shunt_a().imag / omega, 30e-15, rtol=1e-9)
    assert np.allclose(two_port.shunt_b().imag / omega, 45e-15, rtol=1e-9)
    assert np.allclose(two_port.shunt_a().real, GO, rtol=1e-9)


@pytest.mark.parametrize("first, second", [(150e-6, 230e-6), (230e-6, 150e-6)])
def test_unequal_gyrator(first, second, report):
    gm = (first, second, first, second)
    two_port = ideal_two_port(gm=gm, go=(0.0, 0.0, 0.0, 0.0))
    model = loop.inductor(20e6, ideal_loop(gm, [0.0] * 4))
    index = measure.frequency_index(SWEEP, 20e6)
    found = two_port.inductance()[index]
    report(
        f"g1 = g3 = {first * 1e6:g} uS, g2 = g4 = {second * 1e6:g} uS: "
        f"L {found * 1e6:.4f} uH, loop {model.inductance * 1e6:.4f} uH"
    )
    assert found == pytest.approx(C / (first * second), rel=1e-9)
    assert found == pytest.approx(model.inductance, rel=1e-9)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda y: {**y, "y21": np.full(len(SWEEP), np.nan)}, "not finite"),
        (lambda y: {**y, "y12": y["y12"][:-1]}, f"{len(SWEEP) - 1} values for {len(SWEEP)}"),
        (lambda y: {**y, "y21": np.where(np.arange(len(SWEEP)) == 38, 0, y["y21"])}, "not coupled"),
        (lambda y: {**y, "frequency": SWEEP[::-1]}, "rising"),
        (lambda y: {**y, "frequency": SWEEP[:1], **{k: y[k][:1] for k in ("y11", "y12", "y21", "y22")}}, "two frequencies"),
    ],
)
def test_garbled_two_port_fails(change, message, report):
    good = ideal_two_port()
    fields = {name: getattr(good, name) for name in ("frequency", "y11", "y12", "y21", "y22")}
    with pytest.raises(gyrator.GyratorError, match=message) as error:
        gyrator.TwoPort(**change(fields))
    report(f"rejected: {error.value}")


# Resonance and tuning

def test_resonance_of_ideal_tank(report):
    c_a, c_b = 1.00e-12, 1.05e-12
    found = gyrator.resonance(ideal_two_port(go=(0.0,) * 4, c_a=20e-15, c_b=25e-15), c_a, c_b)
    hand = GM / (2 * math.pi * math.sqrt(C * series_capacitance(c_a + 20e-15, c_b + 25e-15)))
    report(f"ideal tank: {found.frequency / 1e6:.5f} MHz, hand {hand / 1e6:.5f} MHz")
    assert found.side == "inside"
    assert found.frequency == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("gm, side", [(5e-6, "below"), (2e-3, "above")])
def test_resonance_outside_sweep(gm, side):
    found = gyrator.resonance(ideal_two_port(gm=(gm,) * 4), C_TANK, C_TANK)
    assert found.side == side
    assert found.frequency is None


def test_resonance_needs_positive_inductance():
    with pytest.raises(gyrator.GyratorError, match="L is not positive"):
        gyrator.resonance(ideal_two_port(c=-C), C_TANK, C_TANK)


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_resonance_of_mismatched_gyrator(first, second, report):
    # g1*g4 and g2*g3 differ by 20 %, which leaves a shunt inductance at a or b that outweighs
    # its capacitor at 1 MHz. The tank still resonates once, at w^2 = (Ca*g2*g3 + Cb*g1*g4)/(C*Ca*Cb).
    gm = (GM * first, GM * second, GM, GM)
    two_port = ideal_two_port(gm=gm, go=(0.0,) * 4)
    c_a, c_b = C_TANK, 1.05 * C_TANK
    total_a, total_b = gyrator.node_capacitances(two_port, c_a, c_b)
    found = gyrator.resonance(two_port, c_a, c_b)
    g1, g2, g3, g4 = gm
    hand = math.sqrt((c_a * g2 * g3 + c_b * g1 * g4) / (C * c_a * c_b)) / (2 * math.pi)
    report(
        f"g1 {first:g} Gm, g2 {second:g} Gm: C at a {total_a[0] * 1e15:.0f} fF and at b {total_b[0] * 1e15:.0f} fF "
        f"at 1 MHz; resonance {found.frequency / 1e6:.5f} MHz, hand {hand / 1e6:.5f} MHz"
    )
    assert min(total_a[0], total_b[0]) < 0
    assert found.side == "inside"
    assert found.frequency == pytest.approx(hand, rel=1e-6)


def self_resonant_two_port(self_hz):
    """Ideal gyrator whose node x turns inductive above a frequency, so that L changes sign there.

    The frequency must lie between points of the sweep, where node x would have no admittance.
    """
    s = 2j * np.pi * SWEEP
    node_x = s * C * (1 - (SWEEP / self_hz) ** 2)
    return gyrator.TwoPort(SWEEP, y11=GM**2 / node_x, y12=-(GM**2) / node_x, y21=-(GM**2) / node_x, y22=GM**2 / node_x)


def test_resonance_below_self_resonance(report):
    # Take the lower root of f^2*(1 - f^2/fs^2) = f0^2; the upper one lies next to the gyrator's own resonance
    self_hz = 75.25e6
    f0 = GM / (2 * math.pi * math.sqrt(C * series_capacitance(C_TANK, C_TANK)))
    hand = self_hz * math.sqrt((1 - math.sqrt(1 - 4 * (f0 / self_hz) ** 2)) / 2)
    found = gyrator.resonance(self_resonant_two_port(self_hz), C_TANK, C_TANK)
    report(f"L zero at {self_hz / 1e6:g} MHz: resonance {found.frequency / 1e6:.4f} MHz, hand {hand / 1e6:.4f} MHz")
    assert found.frequency == pytest.approx(hand, rel=1e-4)


def test_resonance_above_self_resonance_fails():
    with pytest.raises(gyrator.GyratorError, match="L is not positive at 20.5 MHz"):
        gyrator.resonance(self_resonant_two_port(20.25e6), C_TANK, C_TANK)


def power_law_grid(iy, go_per_iy=GO_PER_IY, exponent=1.0):
    """Two-ports of ideal gyrators with Gm proportional to IY and go to IY**exponent."""
    two_ports = []
    for current in iy:
        gm = GM_PER_IY * current
        go = go_per_iy * current**exponent
        two_ports.append(ideal_two_port(gm=(gm,) * 4, go=(go,) * 4))
    return two_ports


def hand_tuning(target, c_b_extra=0.0):
    iy = 2 * math.pi * target * math.sqrt(C * series_capacitance(C_TANK, C_TANK + c_b_extra)) / GM_PER_IY
    return iy, 2 * math.pi * target * C / (2 * GO_PER_IY * iy)


@pytest.mark.parametrize("target", [10e6, 20e6, 30e6])
def test_tune_exact_for_proportional_gm(target, report):
    # Z*IY^2 is linear in IY and f a power of IY here, so both interpolations are exact
    iy = np.geomspace(15e-6, 120e-6, 12)
    found = gyrator.tune(iy, power_law_grid(iy), C_TANK, C_TANK, target)
    iy_hand, q_hand = hand_tuning(target)
    report(
        f"{target / 1e6:g} MHz: IY {found.iy * 1e6:.4f} uA (hand {iy_hand * 1e6:.4f}), "
        f"Q {found.q:.5f} (hand {q_hand:.5f})"
    )
    assert found.iy == pytest.approx(iy_hand, rel=1e-6)
    assert found.q == pytest.approx(q_hand, rel=1e-6)
    assert found.inductance == pytest.approx(C / (GM_PER_IY * iy_hand) ** 2, rel=1e-6)


@pytest.mark.parametrize("target", [4e6, 55e6])
def test_tune_outside_grid_fails(target, report):
    iy = np.geomspace(15e-6, 120e-6, 12)
    with pytest.raises(gyrator.GyratorError, match="outside the IY grid") as error:
        gyrator.tune(iy, power_law_grid(iy), C_TANK, C_TANK, target)
    report(f"rejected: {error.value}")


def test_tune_next_to_sweep_edge_fails():
    # The lowest IY resonates below the sweep, and 6 MHz lies between it and the next
    iy = np.array([1e-6, 20e-6, 40e-6])
    with pytest.raises(gyrator.GyratorError, match="lies below the sweep"):
        gyrator.tune(iy, power_law_grid(iy), C_TANK, C_TANK, 6e6)


def test_tune_resonance_must_rise():
    iy = np.array([20e-6, 40e-6, 60e-6])
    two_ports = power_law_grid(iy)
    two_ports[1], two_ports[2] = two_ports[2], two_ports[1]
    with pytest.raises(gyrator.GyratorError, match="resonance falls"):
        gyrator.tune(iy, two_ports, C_TANK, C_TANK, 20e6)


def test_tune_bad_iy_fails():
    iy = np.array([20e-6, 20e-6, 60e-6])
    with pytest.raises(gyrator.GyratorError, match="rising"):
        gyrator.tune(iy, power_law_grid(iy), C_TANK, C_TANK, 20e6)


# Worst cases

def tuned_with_q(q):
    return gyrator.Tuned(frequency=30e6, iy=80e-6, impedance=complex(1.0, q), shunt_a=0j, shunt_b=0j)


@pytest.mark.parametrize("values", [(6.0, 4.0, 9.0), (9.0, 4.0, 6.0), (4.0, 6.0, 9.0), (9.0, 6.0, 4.0), (3.0, -2.0, 7.0)])
def test_least_q_in_any_order(values):
    assert gyrator.least_q([tuned_with_q(q) for q in values]).q == pytest.approx(min(values))


@pytest.mark.parametrize(
    "levels, name, offset",
    [
        ({"x": 1.02, "b": 0.94}, "b", -0.06),
        ({"b": 0.94, "x": 1.02}, "b", -0.06),
        ({"x": 1.07, "b": 0.96}, "x", 0.07),
        ({"b": 0.96, "x": 1.07}, "x", 0.07),
    ],
)
def test_largest_offset_in_any_order(levels, name, offset):
    found = gyrator.largest_offset(levels, 1.0)
    assert found[0] == name
    assert found[1] == pytest.approx(offset)


def test_largest_offset_refuses_nan():
    with pytest.raises(gyrator.GyratorError, match="nan"):
        gyrator.largest_offset({"x": math.nan, "b": 1.0}, 1.0)


# Envelope

@pytest.mark.parametrize("rate", [-8e6, 3e6])
def test_envelope_of_damped_sine(rate, report):
    time = np.arange(0, 2e-6, 0.25e-9)
    voltage = 0.9 + 0.05 * np.exp(rate * time) * np.sin(2 * np.pi * 29.7e6 * time)
    found = gyrator.envelope(time, voltage, 0.9)
    report(f"rate {rate:.3g} /s: fitted {found.rate(FIT_FLOOR):.5g} /s at {found.frequency(FIT_FLOOR) / 1e6:.4f} MHz")
    assert found.rate(FIT_FLOOR) == pytest.approx(rate, rel=0.01)
    assert found.frequency(FIT_FLOOR) == pytest.approx(29.7e6, rel=0.001)
    assert (found.peaks[-1] < found.peaks[0]) == (rate < 0)


def test_envelope_needs_peaks():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(gyrator.GyratorError, match="positive peaks"):
        gyrator.envelope(time, np.full(len(time), 0.9), 0.9)
    with pytest.raises(gyrator.GyratorError, match="not finite"):
        gyrator.envelope(time, np.where(time > 5e-7, np.nan, 0.9), 0.9)


# Post script on written sweeps

def write_sweeps(folder, values, go_per_iy=GO_PER_IY, exponent=1.0, gm_per_iy=GM_PER_IY, levels=None):
    """Files as the deck writes them, for ideal gyrators with Gm proportional to IY."""
    omega = 2 * np.pi * SWEEP
    for point in values["gyrator_points"]:
        iy = point["iy_ua"] * 1e-6
        gm = gm_per_iy * iy
        go = go_per_iy * iy**exponent
        two_port = ideal_two_port(gm=(gm,) * 4, go=(go,) * 4)
        currents = {
            "y11": two_port.y11,
            "y21": two_port.y21,
            "y12": two_port.y12,
            "y22": two_port.y22,
            "i(vout)": np.full(len(SWEEP), gm, dtype=complex),
            "i(vcu)": -1j * omega * C,
            "i(vct)": -1j * omega * C_TANK,
        }
        columns = [SWEEP]
        for name in post.GYRATOR_CURRENTS:
            columns += [currents[name].real, currents[name].imag]
        columns.append(np.full(len(SWEEP), iy))
        for name in [*post.GYRATOR_LEVELS, post.GYRATOR_PORT]:
            columns.append(np.full(len(SWEEP), (levels or {}).get(name, values["vcm"])))
        lines = [" ".join(f"{name:<15}" for name in post.GYRATOR_COLUMNS)]
        lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
        (folder / f"gyrator_ac_{point['label']}.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_post_good(tmp_path, values, report):
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    load = values["load_ff"] * 1e-15
    for megahertz in post.TUNING_MHZ:
        iy, q = hand_tuning(megahertz * 1e6, load)
        report(
            f"{megahertz} MHz: IY {found[f'iy_{megahertz}mhz_ua']:.4f} uA (hand {iy * 1e6:.4f}), "
            f"Q {found[f'q_{megahertz}mhz']:.5f} (hand {q:.5f}), L ratio {found[f'l_ratio_{megahertz}mhz']:.6f}"
        )
        assert found[f"iy_{megahertz}mhz_ua"] == pytest.approx(iy * 1e6, rel=1e-5)
        assert found[f"q_{megahertz}mhz"] == pytest.approx(q, rel=1e-5)
        assert found[f"l_ratio_{megahertz}mhz"] == pytest.approx(1.0, rel=1e-5)
        assert found[f"ca_ff_{megahertz}mhz"] == pytest.approx(0.0, abs=1e-3)
    assert found["c_pf"] == pytest.approx(C * 1e12, rel=1e-6)
    assert found["dc_offset_mv"] == 0.0
    assert found["port_offset_mv"] == 0.0


@pytest.mark.parametrize("ratio", [0.998, 1.002])
def test_post_q_next_to_limit(ratio, tmp_path, values, report):
    # Choose go so that Q at the 30 MHz IY is the ratio times the limit
    iy, q = hand_tuning(30e6, values["load_ff"] * 1e-15)
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, go_per_iy=GO_PER_IY * q / (ratio * Q_LIMIT)))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)["q_30mhz"]
    report(f"Q at 30 MHz made {ratio * Q_LIMIT:.3f}: printed {found:.5f}")
    assert found == pytest.approx(ratio * Q_LIMIT, rel=1e-5)
    assert (found >= Q_LIMIT) == (ratio > 1)


def test_post_negative_q_printed(tmp_path, values, report):
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, go_per_iy=-GO_PER_IY))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    report(f"negative go: q_30mhz = {found['q_30mhz']:.4f}, q_least = {found['q_least']:.4f}")
    assert found["q_30mhz"] < 0
    assert found["q_least"] == min(found[f"q_{megahertz}mhz"] for megahertz in post.TUNING_MHZ)


@pytest.mark.parametrize("exponent, least", [(1.3, 30), (0.7, 10)])
def test_post_least_q_in_either_order(exponent, least, tmp_path, values, report):
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, go_per_iy=GO_PER_IY * 80e-6 ** (1 - exponent), exponent=exponent))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    qs = {megahertz: found[f"q_{megahertz}mhz"] for megahertz in post.TUNING_MHZ}
    report(f"go as IY^{exponent}: Q {qs}, least {found['q_least']:.4f}")
    assert min(qs, key=qs.get) == least
    assert found["q_least"] == qs[least]


@pytest.mark.parametrize("top_hz, message", [(17e6, "outside the IY grid"), (1.2 * SWEEP[-1], "above the sweep")])
def test_post_resonance_outside_grid_fails(top_hz, message, tmp_path, values, report):
    # Choose Gm per IY so that the largest IY of the grid resonates at top_hz
    series = series_capacitance(C_TANK, C_TANK + values["load_ff"] * 1e-15)
    gm_per_iy = 2 * math.pi * top_hz * math.sqrt(C * series) / (values["gyrator_points"][-1]["iy_ua"] * 1e-6)
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, gm_per_iy=gm_per_iy))
    report(process.stderr.strip())
    assert process.returncode != 0
    assert message in process.stderr
    assert process.stdout == ""


@pytest.mark.parametrize("offset, fails", [(0.099, False), (0.101, True), (-0.101, True)])
def test_post_dc_offset_next_to_limit(offset, fails, tmp_path, values, report):
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, levels={"x_dc": values["vcm"] + offset}))
    report(f"x {offset * 1e3:+.0f} mV from vcm: exit {process.returncode} {process.stderr.strip()}")
    assert (process.returncode != 0) == fails
    if not fails:
        assert figures(process.stdout)["dc_offset_mv"] == pytest.approx(offset * 1e3)


def test_post_port_offset_printed(tmp_path, values, report):
    # The level of a is the servo's answer to the gyrator's offset, so it is printed and not judged
    process = run_post("gyrator_ac", write_sweeps(tmp_path, values, levels={"a_dc": values["vcm"] - 0.150}))
    assert process.returncode == 0, process.stderr
    found = figures(process.stdout)
    report(f"a 150 mV below vcm: port_offset_mv {found['port_offset_mv']:.3f}, dc_offset_mv {found['dc_offset_mv']:.3f}")
    assert found["port_offset_mv"] == pytest.approx(-150.0)
    assert found["dc_offset_mv"] == 0.0


def test_post_missing_file(tmp_path, values):
    write_sweeps(tmp_path, values)
    (tmp_path / "gyrator_ac_iy5.txt").unlink()
    process = run_post("gyrator_ac", tmp_path)
    assert process.returncode != 0
    assert "gyrator_ac_iy5.txt not found" in process.stderr
    assert process.stdout == ""


@pytest.mark.parametrize(
    "case, message", [("garbled.txt", "line 3"), ("nan.txt", "not finite"), ("wrong_header.txt", "header")]
)
def test_post_bad_file(case, message, tmp_path, values, report):
    write_sweeps(tmp_path, values)
    shutil.copy(CASES / case, tmp_path / "gyrator_ac_iy3.txt")
    process = run_post("gyrator_ac", tmp_path)
    report(process.stderr.strip())
    assert process.returncode != 0
    assert "gyrator_ac_iy3.txt" in process.stderr and message in process.stderr
    assert process.stdout == ""


def test_post_stale_deck(tmp_path, values):
    write_sweeps(tmp_path, values)
    path = tmp_path / "gyrator_ac_iy1.txt"
    path.write_text(path.read_text().replace(f"{values['gyrator_points'][0]['iy_ua'] * 1e-6: .8e}", f"{1e-6: .8e}"))
    process = run_post("gyrator_ac", tmp_path)
    assert process.returncode != 0
    assert "render the decks again" in process.stderr


# Bench deck on ideal OTAs

# Each OTA's reference takes a quarter of its IY, so IY is four times the
# current in riy. The 1 nA in go keeps the first iteration of the operating
# point, where IY is still zero, from a singular matrix. It moves go by under 1e-4.
IDEAL = """* ideal OTA and gyrator
.subckt ota inp inn out ix iy vcp vcn vdd vss
rix ix vss 1k
riy iy vss 1k
bgm vss out i = {gm_per_iy:.6g}*4*v(iy)/1000*(v(inp)-v(inn))
bgo out vss i = {go_per_iy:.6g}*(4*v(iy)/1000 + 1e-9)*(v(out)-{vcm})
.ends
.subckt gyrator a b vcm ix iy vcp vcn vdd vss
xg1 a vcm x ix iy vcp vcn vdd vss ota
xg2 vcm b x ix iy vcp vcn vdd vss ota
xg3 x vcm b ix iy vcp vcn vdd vss ota
xg4 vcm x a ix iy vcp vcn vdd vss ota
{units}
.ends
"""


def deck_body(data):
    """The gyrator_ac deck without its title line, as the runner adds its own."""
    return benches.deck_text("gyrator_ac", data).split("\n", 1)[1]


def test_bench_on_ideal_otas(tmp_path, values, report):
    units = "\n".join(
        f"xc{k} x vss {values['mim_model']} W={values['c_unit_side_um']} L={values['c_unit_side_um']}"
        for k in range(1, values["c_units"] + 1)
    )
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(IDEAL.format(gm_per_iy=GM_PER_IY, go_per_iy=GO_PER_IY, vcm=values["vcm"], units=units))
    report("tt: gyrator_ac deck on ideal OTAs")
    spice.run(deck_body(sizing.load()), "tt", tmp_path / "run", includes=[netlist])
    found = dict(post.gyrator_ac(tmp_path / "run", values))

    # Compare with the hand values for the measured MIM capacitances
    c, c_tank = found["c_pf"] * 1e-12, found["c_tank_pf"] * 1e-12
    series = series_capacitance(c_tank, c_tank + values["load_ff"] * 1e-15)
    for megahertz in post.TUNING_MHZ:
        omega = 2 * math.pi * megahertz * 1e6
        iy = omega * math.sqrt(c * series) / GM_PER_IY
        q = omega * c / (2 * GO_PER_IY * iy)
        report(
            f"{megahertz} MHz: IY {found[f'iy_{megahertz}mhz_ua']:.4f} uA (hand {iy * 1e6:.4f}), "
            f"Q {found[f'q_{megahertz}mhz']:.4f} (hand {q:.4f}), L ratio {found[f'l_ratio_{megahertz}mhz']:.5f}"
        )
        assert found[f"l_ratio_{megahertz}mhz"] == pytest.approx(1.0, rel=0.01)
        assert found[f"q_{megahertz}mhz"] == pytest.approx(q, rel=0.01)
        assert found[f"iy_{megahertz}mhz_ua"] == pytest.approx(iy * 1e6, rel=0.01)
    assert abs(found["dc_offset_mv"]) < 1.0


# Schematic at every corner

@pytest.fixture(scope="module")
def gyrator_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(sizing.ROOT)} not found; build it with make netlists")
    return NETLIST


@pytest.fixture(scope="module")
def bench(gyrator_netlist, values, tmp_path_factory):
    """Figures of the gyrator_ac deck at a corner, run once per corner."""
    found = {}

    def at(corner, report):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"gyrator_ac_{corner}")
            report(f"{corner}: gyrator_ac deck on {gyrator_netlist.relative_to(sizing.ROOT)}")
            spice.run(deck_body(sizing.load()), corner, folder, includes=[gyrator_netlist])
            found[corner] = dict(post.gyrator_ac(folder, values))
            report(
                f"{corner}: " + ", ".join(
                    f"Q {found[corner][f'q_{m}mhz']:.3f} at {m} MHz ({found[corner][f'iy_{m}mhz_ua']:.2f} uA)"
                    for m in post.TUNING_MHZ
                )
            )
        return found[corner]

    return at


def tank_deck(values, iy_ua, analysis):
    """Gyrator with C2 at a, C1 and the load at b, and a at vcm through an ideal 1 H inductor."""
    side = values["tank_side_um"]
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 dc {values['vcm']}
vref vref 0 dc {values['vref_v']}
xrx vref rxs vss {values['re_model']} L={values['re_length']} mult=1
vrx rxs 0 dc 0
fix vdd ix vrx 1
iiy vdd iy dc {iy_ua:.6g}u
{values['cascode_bias']}
xg a b vcm ix iy vcp vcn vdd vss gyrator
* Hold a at vcm at DC only, as the load R does in the oscillator, so the OTAs sit at their own operating point
lbias a vcm 1
xc2 a 0 {values['mim_model']} W={side} L={side}
xc1 b 0 {values['mim_model']} W={side} L={side}
cload b 0 {values['load_ff']}f
{analysis}
"""


def tank_transient(corner, iy_ua, values, netlist, folder):
    """Envelope of v(b) - v(a) after a kick between a and b, and the DC levels of a, b and x."""
    operating_point = ".control\nop\nprint v(a) v(b) v(xg.x)\n.endc"
    result = spice.run(tank_deck(values, iy_ua, operating_point), corner, folder / "op", includes=[netlist])
    levels = {node: result.value(f"v({node})") for node in ("a", "b", "xg.x")}

    # Kick with a 1 ns current pulse from a into b, which moves b - a by about KICK.
    # A kick of b alone also lifts a and b together by half of it, which relaxes only
    # through the 1 H (near 130 kHz), so every OTA would sit off its bias for the whole record.
    c_tank = sizing.load()["tank"]["c1_pf"] * 1e-12
    charge = KICK * series_capacitance(c_tank, c_tank)
    analysis = f"""ikick a b dc 0 pulse(0 {charge / 1e-9:.6g} 1n 0.1n 0.1n 0.9n 1)
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 2u
linearize v(a) v(b)
wrdata tank.txt v(a) v(b)
.endc"""
    spice.run(tank_deck(values, iy_ua, analysis), corner, folder / "tran", includes=[netlist])
    time, a, b = measure.read_table(folder / "tran" / "tank.txt", ["time", "v(a)", "v(b)"]).T

    # Follow the difference after the pulse, which leaves out the mode where a and b move together
    after = time > KICK_END
    return gyrator.envelope(time[after], (b - a)[after], levels["b"] - levels["a"]), levels


# Listed misses of the schematic at ff_hot, where the OTAs lag at 10 MHz at the 10 MHz IY,
# which outweighs their go: the bench gives Q = -68 there and the tank alone grows.
NEGATIVE_Q = pytest.mark.xfail(
    strict=True,
    reason="ff_hot: the OTAs lag at 10 MHz, so the inductor Q at the 10 MHz IY is -68 and the tank alone grows at +4.9e5 /s",
)


def tank_case(corner, megahertz):
    marks = [NEGATIVE_Q] if (corner, megahertz) == ("ff_hot", 10) else []
    return pytest.param(corner, megahertz, id=f"{corner}-{megahertz}mhz", marks=marks)


@pytest.mark.parametrize("corner, megahertz", [tank_case(corner, m) for corner in CORNERS for m in (30, 10)])
def test_tank_alone_decays(corner, megahertz, bench, values, gyrator_netlist, tmp_path, report):
    iy = bench(corner, report)[f"iy_{megahertz}mhz_ua"]
    found, levels = tank_transient(corner, iy, values, gyrator_netlist, tmp_path)
    first, last = found.peaks[:3].mean(), found.peaks[-3:].mean()
    rate = found.rate(floor=FIT_FLOOR)
    report(
        f"{corner} at the {megahertz} MHz IY ({iy:.2f} uA): DC a {levels['a']:.4f} V, b {levels['b']:.4f} V, "
        f"x {levels['xg.x']:.4f} V; peaks {first * 1e3:.3g} mV first, {last * 1e3:.3g} mV last; "
        f"rate {rate:.4g} /s at {found.frequency(floor=FIT_FLOOR) / 1e6:.3f} MHz"
    )
    assert last < first, f"{corner}: the tank alone grows at the {megahertz} MHz IY"
    assert rate < 0


@pytest.mark.parametrize("megahertz", [30, 10])
def test_decay_rate_against_loop_model(megahertz, bench, values, gyrator_netlist, tmp_path, report):
    corner = "tt"
    figures_found = bench(corner, report)
    iy = figures_found[f"iy_{megahertz}mhz_ua"]
    found, _ = tank_transient(corner, iy, values, gyrator_netlist, tmp_path)
    rate = found.rate(floor=FIT_FLOOR)

    # Build the tank alone from the characterisation, with no amplifier on a
    data = sizing.load()
    table = predict.characterization(data, corner)
    ota = predict.ota_model(table, iy, megahertz * 1e6)
    c_tank = figures_found["c_tank_pf"] * 1e-12
    tank = loop.Tank(c=figures_found["c_pf"] * 1e-12, c1=c_tank, c2=c_tank, r=1e15, cload=values["load_ff"] * 1e-15)
    model = loop.tank_alone(loop.Loop.matched(tank, ota, loop.Ota(gm=1e-12)))
    report(
        f"{corner} at the {megahertz} MHz IY: rate {rate:.4g} /s from the transient, {model.growth:.4g} /s from "
        f"loop.tank_alone, {100 * (rate / model.growth - 1):+.1f} % (tolerance {100 * DECAY_TOLERANCE:.0f} %)"
    )
    assert model.growth < 0
    assert rate == pytest.approx(model.growth, rel=DECAY_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_swing_of_x_follows_b(corner, bench, values, gyrator_netlist, tmp_path, report):
    found = bench(corner, report)
    iy = found["iy_20mhz_ua"]
    analysis = """iin 0 a dc 0 ac 1u
.control
set wr_singlescale
set wr_vecnames
ac lin 161 16meg 24meg
wrdata swing.txt v(a) v(b) v(xg.x)
.endc"""
    spice.run(tank_deck(values, iy, analysis), corner, tmp_path, includes=[gyrator_netlist])
    table = measure.read_table(tmp_path / "swing.txt", ["frequency", "v(a)", "v(a)", "v(b)", "v(b)", "v(xg.x)", "v(xg.x)"])
    frequency = table[:, 0]
    a, b, x = (np.abs(table[:, k] + 1j * table[:, k + 1]) for k in (1, 3, 5))

    # Drive at the peak of b, inside the sweep
    peak = int(np.argmax(b))
    if peak in (0, len(frequency) - 1):
        pytest.fail(f"{corner}: the response of b peaks at the sweep's edge, {frequency[peak] / 1e6:g} MHz")
    ratio = x[peak] / b[peak]

    # Expect |x|/|b| = (1 + Cb/Ca)*sqrt(Cs/Cx) in the tank mode, with Cx from the MIM units and the characterised OTAs
    ota = predict.ota_model(predict.characterization(sizing.load(), corner), iy, 20e6)
    c_a = (found["c_tank_pf"] + found["ca_ff_20mhz"] / 1e3) * 1e-12
    c_b = (found["c_tank_pf"] + (found["cb_ff_20mhz"] + values["load_ff"]) / 1e3) * 1e-12
    c_x = found["c_pf"] * 1e-12 + 2 * (ota.ci + ota.co)
    hand = (1 + c_b / c_a) * math.sqrt(series_capacitance(c_a, c_b) / c_x)
    report(
        f"{corner} at the 20 MHz IY ({iy:.2f} uA), peak at {frequency[peak] / 1e6:.2f} MHz: "
        f"|a| {a[peak] * 1e3:.2f} mV, |b| {b[peak] * 1e3:.2f} mV, |x| {x[peak] * 1e3:.2f} mV per uA; "
        f"|x|/|b| {ratio:.3f} (hand {hand:.3f}), |a|/|b| {a[peak] / b[peak]:.3f} (hand {c_b / c_a:.3f})"
    )
    assert frequency[peak] == pytest.approx(20e6, rel=0.05)
    assert ratio == pytest.approx(hand, rel=0.05)
    assert abs(ratio - 1) <= SWING_LIMIT, f"{corner}: |x| is {100 * (ratio - 1):+.1f} % from |b|"


@pytest.mark.parametrize(
    "corner", [pytest.param(corner, marks=[NEGATIVE_Q] if corner == "ff_hot" else []) for corner in CORNERS]
)
def test_q_positive_over_range(corner, bench, report):
    found = bench(corner, report)
    assert found["q_least"] > 0, f"{corner}: the inductor Q falls to {found['q_least']:.3f} in the tuning range"


# Listed miss: at 10 MHz the inductor's Q of about 44 rests on a series resistance of about 1 kOhm,
# and 5 % of it is the loss of 0.03 degree of OTA phase.
LOW_END_Q = pytest.mark.xfail(strict=True, reason="tt, 10 MHz: Q is 44.28 on the bench and 42.12 in the loop model (5.1 %)")


@pytest.mark.parametrize("megahertz", [pytest.param(m, marks=[LOW_END_Q] if m == 10 else []) for m in post.TUNING_MHZ])
def test_bench_against_loop_model(megahertz, bench, report):
    # Compare with loop.inductor built from the characterisation of the same corner, holding L to 5 %
    corner = "tt"
    found = bench(corner, report)
    iy = found[f"iy_{megahertz}mhz_ua"]
    ota = predict.ota_model(predict.characterization(sizing.load(), corner), iy, megahertz * 1e6)
    tank = loop.Tank(c=found["c_pf"] * 1e-12, c1=C_TANK, c2=C_TANK, r=1e15, cload=0.0)
    model = loop.inductor(megahertz * 1e6, loop.Loop.matched(tank, ota, loop.Ota(gm=1e-12)))
    q, inductance = found[f"q_{megahertz}mhz"], found[f"l_uh_{megahertz}mhz"] * 1e-6
    report(
        f"{corner} at {megahertz} MHz ({iy:.2f} uA): Q {q:.3f} bench, {model.q:.3f} loop; "
        f"L {inductance * 1e6:.2f} uH bench, {model.inductance * 1e6:.2f} uH loop"
    )
    assert q == pytest.approx(model.q, rel=0.05)
    assert inductance == pytest.approx(model.inductance, rel=0.05)
