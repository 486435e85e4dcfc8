"""Colpitts loop model"""

import math
import numbers
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

GRID_POINTS = 400
REAL_TOLERANCE = 1e-9


class LoopError(Exception):
    pass


def number(owner, name, value, least=0.0, zero=False):
    """A finite real value above least (or equal to it where zero is allowed)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LoopError(f"{owner} {name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LoopError(f"{owner} {name} must be finite, not {value}")
    if value < least or (value == least and not zero):
        relation = "at least" if zero else "above"
        raise LoopError(f"{owner} {name} must be {relation} {least:g}, not {value:g}")
    return value


# Elements

@dataclass(frozen=True)
class Ota:
    gm: float
    lag_deg: float = 0.0
    at_hz: float = 20e6
    go: float = 0.0
    ci: float = 0.0
    co: float = 0.0

    def __post_init__(self):
        number("OTA", "gm", self.gm)
        number("OTA", "at_hz", self.at_hz)
        for name in ("go", "ci", "co"):
            number("OTA", name, getattr(self, name), zero=True)
        lag = number("OTA", "lag_deg", self.lag_deg, least=-math.inf)
        if abs(lag) >= 90.0:
            raise LoopError(f"OTA lag_deg must lie strictly between -90 and 90, not {lag:g}")

    # The excess phase is modelled as gm*(1 - s*tau) so that the characteristic
    # equation stays a polynomial. The phase is exact at at_hz, but the magnitude
    # there is gm/cos(lag), which is 1 % high at 8 degrees.
    @property
    def tau(self):
        return math.tan(math.radians(self.lag_deg)) / (2 * math.pi * self.at_hz)

    def polynomial(self):
        return Polynomial([self.gm, -self.gm * self.tau])

    def transconductance(self, s):
        return self.gm * (1 - np.asarray(s) * self.tau)


@dataclass(frozen=True)
class Tank:
    c: float
    c1: float
    c2: float
    r: float
    cload: float

    def __post_init__(self):
        for name in ("c", "c1", "c2", "r"):
            number("tank", name, getattr(self, name))
        number("tank", "cload", self.cload, zero=True)


@dataclass(frozen=True)
class Node:
    capacitance: float
    conductance: float

    def polynomial(self):
        return Polynomial([self.conductance, self.capacitance])


@dataclass(frozen=True)
class Loop:
    tank: Tank
    g1: Ota
    g2: Ota
    g3: Ota
    g4: Ota
    a1: Ota

    def __post_init__(self):
        if not isinstance(self.tank, Tank):
            raise LoopError(f"loop tank must be a Tank, not {self.tank!r}")
        for name in ("g1", "g2", "g3", "g4", "a1"):
            if not isinstance(getattr(self, name), Ota):
                raise LoopError(f"loop {name} must be an Ota, not {getattr(self, name)!r}")

    @classmethod
    def matched(cls, tank, gyrator, amplifier):
        return cls(tank, gyrator, gyrator, gyrator, gyrator, amplifier)

    def node_a(self):
        t = self.tank
        return Node(t.c2 + self.a1.co + self.g4.co + self.g1.ci, 1 / t.r + self.a1.go + self.g4.go)

    def node_b(self):
        t = self.tank
        return Node(t.c1 + t.cload + self.g2.ci + self.a1.ci + self.g3.co, self.g3.go)

    def node_x(self):
        return Node(
            self.tank.c + self.g1.co + self.g2.co + self.g3.ci + self.g4.ci,
            self.g1.go + self.g2.go,
        )

    def estimate_hz(self):
        """Ideal tank frequency with the node capacitances and the mean gyrator gm."""
        gm = (self.g1.gm * self.g2.gm * self.g3.gm * self.g4.gm) ** 0.25
        ca, cb = self.node_a().capacitance, self.node_b().capacitance
        return gm / (2 * math.pi * math.sqrt(self.node_x().capacitance * ca * cb / (ca + cb)))


def from_mapping(data):
    """A loop from a table with tank, gyrator and amplifier sections."""
    if not isinstance(data, dict):
        raise LoopError(f"loop description must be a table, not {type(data).__name__}")
    sections = {"tank": Tank, "gyrator": Ota, "amplifier": Ota}
    unknown = sorted(set(data) - set(sections))
    if unknown:
        raise LoopError(f"loop description has unknown sections {', '.join(unknown)}")

    built = {}
    for section, kind in sections.items():
        entries = data.get(section)
        if not isinstance(entries, dict):
            raise LoopError(f"loop description lacks the table [{section}]")
        names = {field.name for field in fields(kind)}
        unknown = sorted(set(entries) - names)
        if unknown:
            raise LoopError(f"[{section}] has unknown keys {', '.join(unknown)}")
        try:
            built[section] = kind(**entries)
        except TypeError as error:
            raise LoopError(f"[{section}] is incomplete: {error}") from None
    return Loop.matched(built["tank"], built["gyrator"], built["amplifier"])


def read(path):
    """A loop from a TOML file laid out as from_mapping expects."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"loop file {path} not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"loop file {path} is not TOML: {error}") from None
    try:
        return from_mapping(data)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None


# Nodal matrix

def matrix(loop, scale=1.0, amplifier=True):
    """Nodal matrix over (a, b, x) as polynomials in s/scale, with or without a1."""
    def stretch(polynomial):
        return Polynomial(polynomial.coef * scale ** np.arange(len(polynomial.coef)))

    zero = Polynomial([0.0])
    g1, g2, g3, g4 = (stretch(ota.polynomial()) for ota in (loop.g1, loop.g2, loop.g3, loop.g4))
    a1 = stretch(loop.a1.polynomial()) if amplifier else zero
    ya, yb, yx = (stretch(node.polynomial()) for node in (loop.node_a(), loop.node_b(), loop.node_x()))

    # Move the OTA output currents to the left of KCL, so every row sums to zero
    return [
        [ya, a1, g4],
        [zero, yb, -g3],
        [-g1, g2, yx],
    ]


def determinant(rows):
    (a, b, c), (d, e, f), (g, h, i) = rows
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def frequencies(frequency):
    values = np.asarray(frequency, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LoopError(f"frequencies must be finite and positive, not {frequency!r}")
    return values


def single_frequency(frequency):
    values = frequencies(frequency)
    if values.size != 1:
        raise LoopError(f"expected one frequency, not {values.size}")
    return float(values.ravel()[0])


def loop_gain(frequency, loop):
    """Return ratio v(b)/v(test) with the loop broken at the input of a1."""
    f = frequencies(frequency)
    s = 2j * math.pi * f.ravel()

    # Solve the nodes with a1 driven from the test source
    rows = matrix(loop, amplifier=False)
    admittance = np.array([[entry(s) for entry in row] for row in rows]).transpose(2, 0, 1)
    drive = np.zeros((len(s), 3, 1), dtype=complex)
    drive[:, 0, 0] = -loop.a1.transconductance(s)
    gain = np.linalg.solve(admittance, drive)[:, 1, 0]
    return gain.reshape(f.shape) if f.ndim else complex(gain[0])


# Oscillation condition

@dataclass(frozen=True)
class Oscillation:
    frequency: float
    gain: float
    gm1_r: float


def oscillation(loop, low=None, high=None):
    """Frequency where the loop gain phase crosses zero, and the Gm1*R for unit magnitude there.

    The bracket defaults to an octave either side of the ideal tank frequency.
    """
    if low is None:
        low = loop.estimate_hz() / 2
    if high is None:
        high = loop.estimate_hz() * 2
    low = number("bracket", "low", low)
    high = number("bracket", "high", high)
    if high <= low:
        raise LoopError(f"bracket {low:g} to {high:g} Hz is empty")

    # Refuse a tank that oscillates on its own, where a zero phase means nothing
    alone = tank_alone(loop)
    largest = max(root.real for root in alone.roots)
    if largest >= 0:
        raise LoopError(
            f"the tank with a1 off has a root at {largest:.4g} /s in the right half plane, "
            "so the loop gain gives no oscillation condition"
        )

    # Find sign changes of the imaginary part where the real part is positive
    grid = np.geomspace(low, high, GRID_POINTS)
    gain = loop_gain(grid, loop)
    change = (np.signbit(gain.imag[:-1]) != np.signbit(gain.imag[1:])) & (gain.real[:-1] > 0) & (gain.real[1:] > 0)
    starts = np.flatnonzero(change)
    if len(starts) == 0:
        raise LoopError(f"the loop gain phase does not cross zero between {low:.6g} and {high:.6g} Hz")
    if len(starts) > 1:
        places = ", ".join(f"{grid[i]:.4g}" for i in starts)
        raise LoopError(f"the loop gain phase crosses zero {len(starts)} times (near {places} Hz)")

    # Refine the crossing
    i = starts[0]
    frequency = brentq(lambda f: np.angle(loop_gain(f, loop)), grid[i], grid[i + 1], xtol=1e-9, rtol=1e-13)
    magnitude = abs(loop_gain(frequency, loop))
    return Oscillation(frequency=frequency, gain=magnitude, gm1_r=loop.a1.gm * loop.tank.r / magnitude)


# Closed loop

def characteristic(loop, scale=1.0, amplifier=True):
    """Determinant of the nodal matrix, with a1 in place or off, as a polynomial in s/scale."""
    number("polynomial", "scale", scale)
    return determinant(matrix(loop, scale, amplifier)).trim()


def complex_pairs(roots):
    """Upper members of the complex pairs among roots."""
    roots = np.asarray(roots, dtype=complex)
    upper = np.abs(roots.imag) > REAL_TOLERANCE * np.abs(roots)
    return roots[upper & (roots.imag > 0)]


def dominant_pair(roots):
    """Complex pair with the largest real part, as (growth, omega)."""
    pairs = complex_pairs(roots)
    if len(pairs) == 0:
        raise LoopError(f"no complex pair among the roots {np.array2string(np.asarray(roots))}")
    chosen = pairs[np.argmax(pairs.real)]
    return float(chosen.real), float(chosen.imag)


def real_right_roots(roots):
    roots = np.asarray(roots, dtype=complex)
    real = np.abs(roots.imag) <= REAL_TOLERANCE * np.abs(roots)
    return tuple(sorted(float(root.real) for root in roots[real] if root.real > 0))


@dataclass(frozen=True)
class ClosedLoop:
    roots: tuple
    growth: float | None
    frequency: float | None
    real_right: tuple

    @property
    def status(self):
        if self.growth is None:
            return "no complex pair"
        if self.real_right:
            return f"real root in the right half plane at {max(self.real_right):.4g} /s"
        return "grows" if self.growth > 0 else "decays"

    def startup_rate(self):
        """Growth rate of an oscillation that starts as a sine."""
        if self.status != "grows":
            raise LoopError(f"closed loop does not start as a sine: {self.status}")
        return self.growth


def classify(roots):
    roots = np.asarray(roots, dtype=complex)
    if roots.size == 0 or not np.all(np.isfinite(roots)):
        raise LoopError(f"roots must be finite, not {np.array2string(roots)}")
    growth = frequency = None
    if len(complex_pairs(roots)):
        growth, omega = dominant_pair(roots)
        frequency = omega / (2 * math.pi)
    return ClosedLoop(tuple(complex(root) for root in roots), growth, frequency, real_right_roots(roots))


def closed_loop(loop, amplifier=True):
    """Roots of the loop, closed or with a1 off, and the growth of the dominant pair."""
    # Scale s by the tank frequency to keep the companion matrix well conditioned
    scale = 2 * math.pi * loop.estimate_hz()
    return classify(characteristic(loop, scale, amplifier).roots() * scale)


def tank_alone(loop):
    return closed_loop(loop, amplifier=False)


def startup_time(growth, kick=0.05, amplitude=0.25, fraction=0.9, settling=0.5e-6):
    """Bias settling plus the time for the kick to grow to fraction of the amplitude."""
    growth = number("start-up", "growth rate", growth)
    kick = number("start-up", "kick", kick)
    amplitude = number("start-up", "amplitude", amplitude)
    fraction = number("start-up", "fraction", fraction)
    settling = number("start-up", "settling", settling, zero=True)
    if fraction > 1:
        raise LoopError(f"start-up fraction must be at most 1, not {fraction:g}")
    if fraction * amplitude <= kick:
        raise LoopError(f"kick {kick:g} V is not below {fraction:g} of the amplitude {amplitude:g} V")
    return settling + math.log(fraction * amplitude / kick) / growth


# Active inductor

@dataclass(frozen=True)
class Inductor:
    impedance: complex
    inductance: float
    resistance: float
    q: float


def inductor(frequency, loop):
    """Series element between a and b of the gyrator alone, with node x loaded."""
    f = single_frequency(frequency)
    s = 2j * math.pi * f

    # Take the geometric mean of the two transfer admittances, so that a mismatch
    # between g1 and g2 or g3 and g4 is shared and no side of the two-port is picked.
    # Each principal root is safe because every OTA phase lies within 90 degrees.
    root = 1.0
    for ota in (loop.g1, loop.g2, loop.g3, loop.g4):
        root *= np.sqrt(complex(ota.transconductance(s)))
    impedance = complex(loop.node_x().polynomial()(s) / root)

    if impedance.real == 0:
        q = math.copysign(math.inf, impedance.imag)
    else:
        q = impedance.imag / impedance.real
    return Inductor(impedance, impedance.imag / (2 * math.pi * f), impedance.real, q)
