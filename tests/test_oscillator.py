"""Whole oscillator on the schematic"""

import copy
import math
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np
import pytest

from robgyra import benches, loop, measure, oscillator, passives, predict, size, sizing, spice, target

CASES = sizing.ROOT / "tests" / "cases" / "oscillator"
OTA_NETLIST = sizing.ROOT / "netlist" / "ota.spice"
GYRATOR_NETLIST = sizing.ROOT / "netlist" / "gyrator.spice"
VCO = target.load()
CORNERS = VCO["target"]["corners"]
POINTS = ("20mhz", "low", "high")

KICK = 0.05
STEP = 0.1e-9
STOP = 0.6e-6
WORKERS = 2
MODEL_PASSES = 3

# The fit spans the first 1.5 periods after the 50 mV kick, over which node a already reaches
# about 0.45 V and the OTAs begin to compress, and the loop model leaves out the OTAs'
# common-mode response. 30 % still tells a factor of 2 (-50 % or +100 %) apart with room.
GROWTH_TOLERANCE = 0.30

SUPPLY_TOLERANCE = 0.03
CAPACITANCE_TOLERANCE = 0.02
RESISTANCE_TOLERANCE = 0.01

# a1 senses b on its inverting input and drives a, as in row a of loop.matrix.
# The kick is an initial condition: b starts 50 mV above its DC, with a and x at theirs.
DECK = """
* Supplies of the bias lines, the gyrator, a1 and the R split
vdd vdd 0 {{vdd}}
vddg vddg 0 {{vdd}}
vdda vdda 0 {{vdd}}
vddr vddr 0 {{vdd}}
vss vss 0 0
vcm vcm 0 dc {vcm}

* IX from VREF across a copy of RE, a quarter of it into each OTA's reference
vref vref 0 dc {vref_v}
xrx vref rxs vss {re_model} L={re_length} mult=1
vrx rxs 0 dc 0
fixg vddg ixg vrx 1
iiyg vddg iyg dc {gyrator_reference:.6g}u
fixa vdda ixa vrx 0.25
iiya vdda iya dc {amplifier_reference:.6g}u
{cascode_bias}

* Core
xg a b vcm ixg iyg vcp vcn vddg vss gyrator
xa1 vcm b a ixa iya vcp vcn vdda vss ota
xrtop vddr a vss {resistor} L={r_top_length} mult=1
xrbottom a vss vss {resistor} L={r_bottom_length} mult=1
{capacitors}
cload b vss {load_ff}f
.nodeset v(a)={vcm} v(b)={vcm} v(xg.x)={vcm}
{analysis}
"""

OPERATING_POINT = """.control
op
let gyrator_ua = -i(vddg)*1e6
let amplifier_ua = -i(vdda)*1e6
let divider_ua = -i(vddr)*1e6
print v(a) v(b) v(xg.x) gyrator_ua amplifier_ua divider_ua
.endc"""

TRANSIENT = """.ic v(a)={a:.6f} v(b)={b:.6f} v(xg.x)={x:.6f}
.control
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g}
linearize v(b)
wrdata oscillator.txt v(b)
.endc"""


@pytest.fixture(scope="module")
def data():
    return sizing.load()


@pytest.fixture(scope="module")
def netlists():
    for path in (OTA_NETLIST, GYRATOR_NETLIST):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(sizing.ROOT)} not found; build it with make netlists")
    return [OTA_NETLIST, GYRATOR_NETLIST]


def capacitor_lines(data):
    """C1 on b and C2 on a, each as separate instances of the gyrator's MIM unit."""
    side = data["gyrator"]["c_unit_side_um"]
    lines = []
    for name, node in (("c1", "b"), ("c2", "a")):
        for unit in range(1, data["tank"]["c1_units"] + 1):
            lines.append(f"x{name}u{unit} {node} vss {passives.MIM} W={side} L={side}")
    return "\n".join(lines)


def deck(data, iy_ua, iy1_ua, analysis):
    values = benches.bias(data)
    amplifier = data["amplifier"]
    return DECK.format(
        vcm=values["vcm"],
        vref_v=values["vref_v"],
        re_model=values["re_model"],
        re_length=values["re_length"],
        gyrator_reference=iy_ua,
        amplifier_reference=iy1_ua / 4,
        cascode_bias=values["cascode_bias"],
        resistor=passives.RESISTOR,
        r_top_length=amplifier["r_top_length_um"],
        r_bottom_length=amplifier["r_bottom_length_um"],
        capacitors=capacitor_lines(data),
        load_ff=VCO["target"]["load_ff"],
        analysis=analysis,
    )


def read_transient(path):
    """Time and v(b) columns of the transient's data file."""
    time, voltage = measure.read_table(path, ["time", "v(b)"]).T
    return time, voltage


def started(swing, kick=KICK):
    """Growth above zero over the fit, and a last half period still larger than the kick."""
    return swing.growth() > 0 and swing.peaks[-1] > kick


# Cases

@dataclass(frozen=True)
class Case:
    corner: str
    point: str
    iy_ua: float
    iy1_ua: float

    @property
    def name(self):
        return f"{self.corner}-{self.point}"


@dataclass(frozen=True)
class Run:
    levels: dict
    supply: dict
    swing: oscillator.Swing


def case(data, corner, point):
    """Gyrator IY for 20 MHz or at an end of the tuning sweep, with a1 at its largest IY1."""
    if point == "20mhz":
        iy = size.iy_at(data, VCO, corner, VCO["target"]["f_center_mhz"] * 1e6)
    else:
        iy = data["trim"][f"itune_{point}_ua"] * target.trim_gain(VCO, VCO["trim"]["bench_code"])
    return Case(corner, point, iy, predict.largest_iy1(data, corner))


def simulate(data, found, netlists, folder):
    """Operating point with the supply of each part, then the transient after the kick on b."""
    result = spice.run(deck(data, found.iy_ua, found.iy1_ua, OPERATING_POINT), found.corner, folder / "op", includes=netlists)
    levels = {node: result.value(f"v({node})") for node in ("a", "b", "xg.x")}
    supply = {part: result.value(f"{part}_ua") for part in ("gyrator", "amplifier", "divider")}

    analysis = TRANSIENT.format(a=levels["a"], b=levels["b"] + KICK, x=levels["xg.x"], step=STEP, stop=STOP)
    spice.run(deck(data, found.iy_ua, found.iy1_ua, analysis), found.corner, folder / "tran", includes=netlists)
    time, voltage = read_transient(folder / "tran" / "oscillator.txt")
    return Run(levels, supply, oscillator.swing(time, voltage, levels["b"]))


def selected(session):
    """Names of the cases that the session runs."""
    names = set()
    for item in session.items:
        call = getattr(item, "callspec", None)
        if item.module.__name__ == __name__ and call is not None and "point" in call.params:
            names.add(f"{call.params['corner']}-{call.params['point']}")
    return names


@pytest.fixture(scope="module")
def runs(data, netlists, request, tmp_path_factory):
    """Runs of the cases, each started once, those that the session selects together on a fixed number of workers."""
    found = {}

    def at(name, report):
        if name not in found:
            batch = sorted((selected(request.session) | {name}) - set(found))
            cases = {key: case(data, *key.split("-")) for key in batch}
            report(f"{len(cases)} transients of {STOP * 1e6:g} us on {WORKERS} workers")
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                futures = {
                    pool.submit(simulate, data, item, netlists, tmp_path_factory.mktemp(key)): key
                    for key, item in cases.items()
                }
                for future in as_completed(futures):
                    key = futures[future]
                    try:
                        found[key] = (cases[key], future.result())
                        report(f"{key}: done")
                    except (spice.SpiceError, measure.MeasureError, oscillator.OscillatorError) as error:
                        found[key] = (cases[key], error)
                        report(f"{key}: {error}")
        item, result = found[name]
        if isinstance(result, Exception):
            pytest.fail(f"{name}: {result}")
        return item, result

    return at


def loop_model(data, found):
    """Closed loop of the same case, without the wiring estimates that the schematic lacks."""
    bare = copy.deepcopy(data)
    bare["tank"]["wiring_fraction"] = 0.0
    bare["tank"]["x_wiring_fraction"] = 0.0
    frequency = VCO["target"]["f_center_mhz"] * 1e6
    for _ in range(MODEL_PASSES):
        closed = loop.closed_loop(predict.circuit(bare, VCO, found.corner, found.iy_ua, found.iy1_ua, frequency))
        if closed.frequency is None:
            break
        frequency = closed.frequency
    return closed


# Whole oscillator

def start_case(corner, point):
    return pytest.param(corner, point, id=f"{corner}-{point}")


@pytest.mark.parametrize("corner, point", [start_case(c, p) for c in CORNERS for p in POINTS])
def test_oscillation_starts(corner, point, data, runs, report):
    found, run = runs(f"{corner}-{point}", report)
    rate, frequency = run.swing.growth(), run.swing.frequency()
    model = loop_model(data, found)
    modelled = f"{model.growth / 1e6:.2f} /us at {model.frequency / 1e6:.2f} MHz" if model.growth is not None else model.status
    report(
        f"{found.name}: IY {found.iy_ua:.2f} uA, IY1 {found.iy1_ua:.2f} uA; growth {rate / 1e6:.2f} /us at "
        f"{frequency / 1e6:.2f} MHz (loop model {modelled}); peaks {run.swing.peaks[0] * 1e3:.0f} to "
        f"{run.swing.peaks.max() * 1e3:.0f} mV; supply gyrator {run.supply['gyrator']:.1f} uA, "
        f"a1 {run.supply['amplifier']:.1f} uA, R split {run.supply['divider']:.2f} uA"
    )
    assert started(run.swing), (
        f"{found.name}: growth {rate / 1e6:.2f} /us, last half period at {run.swing.peaks[-1] * 1e3:.1f} mV"
    )


@pytest.mark.parametrize("corner, point", [start_case(c, p) for c in CORNERS for p in POINTS])
def test_supply_against_characterisation(corner, point, data, runs, report):
    found, run = runs(f"{corner}-{point}", report)
    table = predict.characterization(data, corner)
    amplifier = data["amplifier"]

    def ota(iy_ua):
        return float(np.interp(iy_ua, table["iy_ua"], table["supply_ua"]))

    resistance = (amplifier["r_top_kohm"] + amplifier["r_bottom_kohm"]) * 1e3 * table["resistance_scale"]
    expected = {
        "gyrator": 4 * ota(found.iy_ua),
        "amplifier": ota(found.iy1_ua),
        "divider": VCO["target"]["vdd"] / resistance * 1e6,
    }
    report(
        f"{found.name}: " + ", ".join(
            f"{part} {run.supply[part]:.2f} uA (characterisation {expected[part]:.2f})" for part in expected
        )
    )
    for part, value in expected.items():
        assert run.supply[part] == pytest.approx(value, rel=SUPPLY_TOLERANCE), part


def test_growth_against_loop_model(data, runs, report):
    found, run = runs("tt-20mhz", report)
    rate = run.swing.growth()
    model = loop_model(data, found)
    report(
        f"tt at 20 MHz, a1 at IY1 = {found.iy1_ua:.2f} uA: growth {rate / 1e6:.2f} /us from the transient, "
        f"{model.growth / 1e6:.2f} /us from the loop model, {100 * (rate / model.growth - 1):+.1f} % "
        f"(tolerance {100 * GROWTH_TOLERANCE:.0f} %)"
    )
    assert model.status == "grows"
    assert rate == pytest.approx(model.growth, rel=GROWTH_TOLERANCE)


# Deck parts

def subcircuit(path, name):
    """Lines of a subcircuit in a netlist, without comments."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(" ".join(words))
            if words[0].lower() == ".ends":
                return lines
    pytest.fail(f"{path.relative_to(sizing.ROOT)} has no complete subcircuit {name}")


def test_ota_of_gyrator_matches_ota_netlist(netlists, report):
    # ngspice keeps the first definition of a repeated subcircuit, so both netlists must hold the same ota
    alone, inside = (subcircuit(path, "ota") for path in netlists)
    report(f"ota: {len(alone)} lines in {OTA_NETLIST.name}, {len(inside)} in {GYRATOR_NETLIST.name}")
    assert alone == inside


def test_tank_passives_at_tt(data, tmp_path, report):
    unit = passives.capacitances([data["gyrator"]["c_unit_side_um"]], "tt", tmp_path / "mim")[0]
    bank = unit * data["tank"]["c1_units"]
    amplifier = data["amplifier"]
    lengths = [amplifier["r_top_length_um"], amplifier["r_bottom_length_um"]]
    top, bottom = passives.resistances(lengths, "tt", tmp_path / "resistor")
    report(
        f"tt: C1 and C2 {bank * 1e15:.1f} fF each (sizing {data['tank']['c1_pf'] * 1e3:.1f}); R split "
        f"{top / 1e3:.2f} and {bottom / 1e3:.2f} kOhm (sizing {amplifier['r_top_kohm']} and {amplifier['r_bottom_kohm']})"
    )
    assert bank == pytest.approx(data["tank"]["c1_pf"] * 1e-12, rel=CAPACITANCE_TOLERANCE)
    assert top == pytest.approx(amplifier["r_top_kohm"] * 1e3, rel=RESISTANCE_TOLERANCE)
    assert bottom == pytest.approx(amplifier["r_bottom_kohm"] * 1e3, rel=RESISTANCE_TOLERANCE)


# Measurement on synthetic transients

def kicked_sine(rate, frequency=24e6, stop=0.3e-6, reference=1.0, step=STEP):
    """Sine that starts at the kick above a reference and grows or decays at a rate in 1/s."""
    time = np.arange(0.0, stop, step)
    return time, reference + KICK * np.exp(rate * time) * np.cos(2 * math.pi * frequency * time)


@pytest.mark.parametrize("rate", [30e6, -5e6])
def test_growth_and_frequency_of_a_sine(rate, report):
    time, voltage = kicked_sine(rate)
    found = oscillator.swing(time, voltage, 1.0)
    report(
        f"sine at {rate / 1e6:+g} /us and 24 MHz: growth {found.growth() / 1e6:+.4f} /us, "
        f"{found.frequency() / 1e6:.4f} MHz from {len(found.crossings)} crossings"
    )
    assert found.growth() == pytest.approx(rate, rel=0.005)
    assert found.frequency() == pytest.approx(24e6, rel=0.001)


@pytest.mark.parametrize("rate, starts", [(0.2e6, True), (-0.2e6, False)])
def test_start_next_to_zero_growth(rate, starts, report):
    time, voltage = kicked_sine(rate, stop=STOP)
    found = oscillator.swing(time, voltage, 1.0)
    report(f"sine at {rate / 1e6:+g} /us: growth {found.growth() / 1e6:+.4f} /us, last peak {found.peaks[-1] * 1e3:.3f} mV")
    assert started(found) == starts


# The fourth crossing of the 24 MHz sine lies at 7/4 of its period, 72.92 ns
@pytest.mark.parametrize("stop, fits", [(73.1e-9, True), (72.8e-9, False)])
def test_fit_next_to_three_half_periods(stop, fits, report):
    time, voltage = kicked_sine(30e6, stop=stop)
    found = oscillator.swing(time, voltage, 1.0)
    report(f"sine to {stop * 1e9:g} ns: {len(found.crossings)} crossings, {len(found.peaks)} half periods")
    if fits:
        assert found.growth() == pytest.approx(30e6, rel=0.005)
        assert found.frequency() == pytest.approx(24e6, rel=0.001)
    else:
        with pytest.raises(oscillator.OscillatorError, match="2 complete half periods"):
            found.growth()
        with pytest.raises(oscillator.OscillatorError, match="3 times"):
            found.frequency()


def test_fit_of_two_half_periods_refused():
    found = oscillator.swing(*kicked_sine(30e6), 1.0)
    with pytest.raises(oscillator.OscillatorError, match="at least 3"):
        found.growth(2)
    with pytest.raises(oscillator.OscillatorError, match="at least 3"):
        found.frequency(2)


def test_no_crossing_refused():
    time = np.arange(0.0, 0.3e-6, STEP)
    with pytest.raises(oscillator.OscillatorError, match="0 times"):
        oscillator.swing(time, 1.0 + KICK * np.exp(-time / 50e-9), 1.0)


@pytest.mark.parametrize("damage, message", [
    ("nan", "not finite"),
    ("time", "does not rise"),
    ("short", "one column each"),
])
def test_garbled_transient_refused(damage, message):
    time, voltage = kicked_sine(30e6)
    if damage == "nan":
        voltage[100] = math.nan
    elif damage == "time":
        time[100] = time[99]
    else:
        voltage = voltage[:-1]
    with pytest.raises(oscillator.OscillatorError, match=message):
        oscillator.swing(time, voltage, 1.0)


def test_missing_transient_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        read_transient(tmp_path / "oscillator.txt")


def test_garbled_transient_file(report):
    with pytest.raises(measure.MeasureError, match="line 6") as error:
        read_transient(CASES / "garbled.txt")
    report(str(error.value))
