"""Gyrator two-port"""

import math
from dataclasses import dataclass

import numpy as np

SIDES = ("below", "inside", "above")


class GyratorError(Exception):
    pass


def frequencies(frequency):
    values = np.asarray(frequency, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise GyratorError("the sweep needs at least two frequencies")
    if not np.all(np.isfinite(values)) or values[0] <= 0 or not np.all(np.diff(values) > 0):
        raise GyratorError("the sweep frequencies must be finite, positive and rising")
    return values


def admittance(name, values, size):
    values = np.asarray(values, dtype=complex)
    if values.shape != (size,):
        raise GyratorError(f"{name} holds {values.size} values for {size} frequencies")
    if not np.all(np.isfinite(values)):
        raise GyratorError(f"{name} holds a value that is not finite")
    return values


def per_frequency(name, values, size):
    """A real quantity given once or at every frequency, as an array."""
    try:
        values = np.broadcast_to(np.asarray(values, dtype=float), (size,)).copy()
    except ValueError:
        raise GyratorError(f"{name} must be one value or one for each of {size} frequencies") from None
    if not np.all(np.isfinite(values)):
        raise GyratorError(f"{name} holds a value that is not finite")
    return values


@dataclass(frozen=True, eq=False)
class TwoPort:
    """Y parameters of the gyrator between a (port 1) and b (port 2) over a sweep."""

    frequency: np.ndarray
    y11: np.ndarray
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray

    def __post_init__(self):
        frequency = frequencies(self.frequency)
        object.__setattr__(self, "frequency", frequency)
        for name in ("y11", "y12", "y21", "y22"):
            object.__setattr__(self, name, admittance(name, getattr(self, name), len(frequency)))
        for name in ("y12", "y21"):
            if np.any(getattr(self, name) == 0):
                raise GyratorError(f"{name} is zero at some frequency, so a and b are not coupled")

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    # Take the geometric mean of -1/y12 and -1/y21, as loop.inductor does, so
    # that a mismatch between the two halves is shared. The root of their ratio
    # stays on the principal branch while the two agree to within 90 degrees.
    def series(self):
        forward = -1 / self.y21
        reverse = -1 / self.y12
        return forward * np.sqrt(reverse / forward)

    def inductance(self):
        return self.series().imag / self.omega

    def resistance(self):
        return self.series().real

    def q(self):
        return quality(self.series())

    def shunt_a(self):
        return self.y11 - 1 / self.series()

    def shunt_b(self):
        return self.y22 - 1 / self.series()


def quality(impedance):
    """Im/Re of an impedance, infinite with the sign of Im where Re is zero."""
    impedance = np.asarray(impedance, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        q = impedance.imag / impedance.real
    return np.where(impedance.real == 0, np.copysign(np.inf, impedance.imag), q)


def interpolate(frequency, values, target):
    """Complex or real values at a frequency inside the sweep, linear between points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise GyratorError(
            f"{target / 1e6:g} MHz lies outside the sweep {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz"
        )
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))
    return float(np.interp(target, frequency, values))


# Tank resonance

@dataclass(frozen=True)
class Resonance:
    frequency: float | None
    side: str

    def __post_init__(self):
        if self.side not in SIDES:
            raise GyratorError(f"resonance side {self.side!r} is not one of {', '.join(SIDES)}")
        if (self.frequency is None) != (self.side != "inside"):
            raise GyratorError("a resonance has a frequency exactly when it lies inside the sweep")


def node_capacitances(two_port, c_a, c_b):
    """Capacitances from a and b to ground: the tank's own plus the gyrator's shunt part."""
    size = len(two_port.frequency)
    total_a = per_frequency("C at a", c_a, size) + two_port.shunt_a().imag / two_port.omega
    total_b = per_frequency("C at b", c_b, size) + two_port.shunt_b().imag / two_port.omega
    return total_a, total_b


def resonance(two_port, c_a, c_b):
    """Lowest frequency where L resonates with the series of the capacitances at a and b.

    The search ends where L stops being positive, and what lies above the first resonance is
    left out, because L falls to zero towards the gyrator's own resonance.
    """
    frequency = two_port.frequency
    inductance = two_port.inductance()
    total_a, total_b = node_capacitances(two_port, c_a, c_b)
    inductive = len(frequency) if np.all(inductance > 0) else int(np.argmax(inductance <= 0))

    # Follow the sign of w^2*L*Ca*Cb - (Ca + Cb), the tank's determinant times -L, which rises
    # through zero at the resonance. Mismatched halves give an inductive shunt share at a or b
    # that turns a node's capacitance negative at low frequency, where the ratio form has no root.
    omega = two_port.omega[:inductive]
    excess = omega**2 * inductance[:inductive] * total_a[:inductive] * total_b[:inductive]
    excess -= total_a[:inductive] + total_b[:inductive]
    above = excess >= 0
    if inductive == 0 or not np.any(above):
        if inductive < len(frequency):
            raise GyratorError(f"L is not positive at {frequency[inductive] / 1e6:g} MHz")
        return Resonance(None, "above")
    if above[0]:
        if np.all(above):
            return Resonance(None, "below")
        places = ", ".join(f"{frequency[i] / 1e6:.4g}" for i in np.flatnonzero(above[1:] != above[:-1]))
        raise GyratorError(f"the tank resonates more than once in the sweep (near {places} MHz)")
    i = int(np.argmax(above)) - 1
    for name, values in (("the capacitance at a", total_a), ("the capacitance at b", total_b)):
        if np.any(values[i:i + 2] <= 0):
            raise GyratorError(f"{name} is not positive at {frequency[i] / 1e6:g} MHz, next to the resonance")

    # Interpolate in f squared, where the determinant of an ideal tank is linear
    share = -excess[i] / (excess[i + 1] - excess[i])
    squared = frequency[i] ** 2 + share * (frequency[i + 1] ** 2 - frequency[i] ** 2)
    return Resonance(float(math.sqrt(squared)), "inside")


# Tuning

@dataclass(frozen=True)
class Tuned:
    frequency: float
    iy: float
    impedance: complex
    shunt_a: complex
    shunt_b: complex

    @property
    def inductance(self):
        return self.impedance.imag / (2 * math.pi * self.frequency)

    @property
    def resistance(self):
        return self.impedance.real

    @property
    def q(self):
        return float(quality(self.impedance))


def currents(iy):
    values = np.asarray(iy, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise GyratorError("tuning needs at least two IY points")
    if not np.all(np.isfinite(values)) or values[0] <= 0 or not np.all(np.diff(values) > 0):
        raise GyratorError("the IY points must be finite, positive and rising")
    return values


def check_order(iy, resonances):
    """Require the resonances to rise with IY, those outside the sweep at the ends."""
    order = [SIDES.index(found.side) for found in resonances]
    if any(b < a for a, b in zip(order, order[1:])):
        sides = ", ".join(found.side for found in resonances)
        raise GyratorError(f"the resonances against IY lie {sides} the sweep, not in rising order")
    inside = [(current, found.frequency) for current, found in zip(iy, resonances) if found.side == "inside"]
    for (iy0, f0), (iy1, f1) in zip(inside, inside[1:]):
        if not f1 > f0:
            raise GyratorError(
                f"the resonance falls from {f0 / 1e6:.4g} MHz at IY = {iy0 * 1e6:.4g} uA "
                f"to {f1 / 1e6:.4g} MHz at IY = {iy1 * 1e6:.4g} uA"
            )


def bracket(iy, resonances, target):
    """Index k with the resonances of points k and k + 1 on either side of the target."""
    ends = {"below": -math.inf, "above": math.inf}
    keys = [ends.get(found.side, found.frequency) for found in resonances]
    if not keys[0] <= target <= keys[-1]:
        inside = [found.frequency for found in resonances if found.side == "inside"]
        span = f"{min(inside) / 1e6:.4g} to {max(inside) / 1e6:.4g} MHz" if inside else "no frequency of the sweep"
        raise GyratorError(
            f"{target / 1e6:g} MHz lies outside the IY grid: from IY = {iy[0] * 1e6:.4g} to {iy[-1] * 1e6:.4g} uA "
            f"the tank resonates at {span}"
        )
    k = max(i for i in range(len(keys) - 1) if keys[i] <= target)
    for i in (k, k + 1):
        if resonances[i].side != "inside":
            raise GyratorError(
                f"the resonance at IY = {iy[i] * 1e6:.4g} uA lies {resonances[i].side} the sweep, "
                f"so the IY for {target / 1e6:g} MHz is not found"
            )
    return k


def tune(iy, two_ports, c_a, c_b, target):
    """IY at which the tank resonates at the target frequency, and the gyrator there.

    c_a and c_b are the tank's capacitances at a and b, given once or at every frequency of the sweep.
    """
    iy = currents(iy)
    if len(two_ports) != len(iy):
        raise GyratorError(f"{len(two_ports)} two-ports for {len(iy)} IY points")
    frequency = two_ports[0].frequency
    for two_port in two_ports[1:]:
        if not np.array_equal(two_port.frequency, frequency):
            raise GyratorError("the two-ports differ in frequency")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise GyratorError(f"target frequency {target!r} must be positive")

    resonances = [resonance(two_port, c_a, c_b) for two_port in two_ports]
    check_order(iy, resonances)
    k = bracket(iy, resonances, target)

    # Interpolate IY in log-log, where f goes nearly as a power of IY
    f0, f1 = resonances[k].frequency, resonances[k + 1].frequency
    share = math.log(target / f0) / math.log(f1 / f0)
    found = math.exp(math.log(iy[k]) + share * math.log(iy[k + 1] / iy[k]))

    # Interpolate Z times IY squared, which is near linear in IY because L goes as 1/Gm^2
    weight = (found - iy[k]) / (iy[k + 1] - iy[k])

    def between(quantity):
        low = interpolate(frequency, quantity(k), target)
        high = interpolate(frequency, quantity(k + 1), target)
        return (1 - weight) * low + weight * high

    return Tuned(
        frequency=float(target),
        iy=found,
        impedance=complex(between(lambda i: two_ports[i].series() * iy[i] ** 2) / found**2),
        shunt_a=complex(between(lambda i: two_ports[i].shunt_a())),
        shunt_b=complex(between(lambda i: two_ports[i].shunt_b())),
    )


def at_iy(iy, values, found):
    """A per-IY quantity at an IY between grid points, linear in IY."""
    iy = currents(iy)
    values = np.asarray(values, dtype=float)
    if values.shape != iy.shape or not np.all(np.isfinite(values)):
        raise GyratorError("a per-IY quantity needs one finite value at every IY point")
    if not iy[0] <= found <= iy[-1]:
        raise GyratorError(f"IY = {found * 1e6:.4g} uA lies outside {iy[0] * 1e6:.4g} to {iy[-1] * 1e6:.4g} uA")
    return float(np.interp(found, iy, values))


# Worst cases

def least_q(tuned):
    """Tuned point of least Q."""
    if not tuned:
        raise GyratorError("no tuned points to pick the least Q from")
    return min(tuned, key=lambda point: point.q)


def largest_offset(levels, reference):
    """Name and offset of the DC level furthest from a reference, from a mapping of name to volts."""
    if not levels:
        raise GyratorError("no DC levels to check")
    for name, level in levels.items():
        if not math.isfinite(level):
            raise GyratorError(f"the DC level of {name} is {level}")
    name = max(levels, key=lambda key: abs(levels[key] - reference))
    return name, levels[name] - reference


# Transient envelope

@dataclass(frozen=True)
class Envelope:
    times: np.ndarray
    peaks: np.ndarray

    def rate(self, floor=0.0):
        """Growth rate of the peaks above a floor, from a fit of their logarithm against time."""
        kept = self.peaks > floor
        if kept.sum() < 4:
            raise GyratorError(f"only {kept.sum()} peaks above {floor:g} V to fit the envelope")
        return float(np.polyfit(self.times[kept], np.log(self.peaks[kept]), 1)[0])

    def frequency(self, floor=0.0):
        """Mean frequency of the peaks above a floor."""
        kept = self.times[self.peaks > floor]
        if len(kept) < 2:
            raise GyratorError(f"only {len(kept)} peaks above {floor:g} V to time the envelope")
        return float(1 / np.mean(np.diff(kept)))


def envelope(time, voltage, reference):
    """Positive peaks of voltage - reference, each refined with a parabola."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(voltage, dtype=float) - reference
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 3:
        raise GyratorError("time and voltage must be one column each of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or not np.all(np.diff(time) > 0):
        raise GyratorError("the transient holds a value that is not finite, or time does not rise")

    middle = np.arange(1, len(signal) - 1)
    peak = middle[(signal[middle] > signal[middle - 1]) & (signal[middle] >= signal[middle + 1]) & (signal[middle] > 0)]
    if len(peak) < 2:
        raise GyratorError(f"the transient has {len(peak)} positive peaks")

    # Refine each peak with a parabola, which needs the uniform time step that linearize gives
    left, centre, right = signal[peak - 1], signal[peak], signal[peak + 1]
    curvature = left - 2 * centre + right
    offset = np.where(curvature != 0, 0.5 * (left - right) / np.where(curvature != 0, curvature, 1), 0.0)
    step = time[peak + 1] - time[peak]
    return Envelope(times=time[peak] + offset * step, peaks=centre - 0.25 * (left - right) * offset)
