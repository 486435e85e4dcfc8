"""OTA bench measurements"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DROP = 0.10


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class InputRange:
    gm0: float
    positive: float
    negative: float

    @property
    def least(self):
        return min(self.positive, self.negative)


# Data files

def read_table(path, names):
    """Numeric columns of an ngspice wrdata file whose header must read exactly names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"data file {path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"data file {path} is not text") from None
    if not lines:
        raise MeasureError(f"data file {path} is empty")

    header = lines[0].split()
    if header != list(names):
        raise MeasureError(f"{path}: header reads {' '.join(header)!r}, expected {' '.join(names)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: value is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data lines")
    return np.array(rows)


def check_column(path, values, expected, name):
    """Fail unless every value of a column equals the expected one."""
    if not np.allclose(values, expected, rtol=1e-6, atol=0):
        raise MeasureError(f"{path}: {name} is {values[0]:g}, expected {expected:g}; render the decks again")


# Transfer curve

def check_sweep(vin, iout):
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.shape != iout.shape or vin.ndim != 1:
        raise MeasureError("input and output columns differ in length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(iout))):
        raise MeasureError("the sweep holds a value that is not finite")
    if not np.all(np.diff(vin) > 0):
        raise MeasureError("the input sweep is not monotonic")
    if np.count_nonzero(vin < 0) < 2 or np.count_nonzero(vin > 0) < 2:
        raise MeasureError(f"the input sweep {vin[0]:g} to {vin[-1]:g} V does not span zero")
    return vin, iout


def crossing(vin, gm, gm0, threshold, side):
    """Distance from zero to where gm first falls to the threshold on one side, or None."""
    if side > 0:
        order = np.flatnonzero(vin > 0)
    else:
        order = np.flatnonzero(vin < 0)[::-1]
    previous_x, previous_gm = 0.0, gm0
    for i in order:
        if gm[i] <= threshold:
            x = previous_x + (threshold - previous_gm) * (vin[i] - previous_x) / (gm[i] - previous_gm)
            return abs(x)
        previous_x, previous_gm = vin[i], gm[i]
    return None


def input_range(vin, iout, drop=DROP):
    """Gm at zero input, and the peak inputs on each side where the incremental Gm has fallen by drop."""
    vin, iout = check_sweep(vin, iout)
    gm = np.gradient(iout, vin)
    gm0 = float(np.interp(0.0, vin, gm))
    if gm0 <= 0:
        raise MeasureError(f"Gm at zero input is {gm0:g} S, not positive")

    # Find the drop on each side
    threshold = (1 - drop) * gm0
    sides = {}
    for side, name in ((1, "positive"), (-1, "negative")):
        found = crossing(vin, gm, gm0, threshold, side)
        if found is None:
            limit = vin[-1] if side > 0 else vin[0]
            raise MeasureError(
                f"Gm never falls {drop * 100:g} % below its zero-input value up to {limit * 1e3:+.0f} mV "
                f"on the {name} side, so the input range is not found"
            )
        sides[name] = found

    # Require a rising transfer curve inside the range
    inside = (vin >= -sides["negative"]) & (vin <= sides["positive"])
    if not np.all(np.diff(iout[inside]) > 0):
        raise MeasureError("the transfer curve is not monotonic inside the input range")
    return InputRange(gm0=gm0, **sides)


# Gm against IY

def check_points(iy, gm):
    iy = np.asarray(iy, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if iy.shape != gm.shape or iy.ndim != 1 or len(iy) < 2:
        raise MeasureError("Gm needs at least two IY points with one value each")
    if not (np.all(np.isfinite(iy)) and np.all(np.isfinite(gm))):
        raise MeasureError("an IY or Gm value is not finite")
    if not np.all(np.diff(iy) > 0) or iy[0] <= 0:
        raise MeasureError("the IY points are not positive and rising")
    if not np.all(np.diff(gm) > 0):
        raise MeasureError("Gm does not rise with IY at every step: " + ", ".join(f"{g:.4g}" for g in gm))
    return iy, gm


def proportional_fit(iy, gm):
    """Least-squares slope of Gm = k*IY through the origin."""
    iy, gm = check_points(iy, gm)
    return float(np.dot(iy, gm) / np.dot(iy, iy))


def gm_nonlinearity(iy, gm):
    """Largest distance of Gm from the proportional fit, in percent of the Gm span, and its index."""
    iy, gm = check_points(iy, gm)
    slope = proportional_fit(iy, gm)
    distance = np.abs(gm - slope * iy)
    worst = int(np.argmax(distance))
    return float(100 * distance[worst] / (gm.max() - gm.min())), worst


def least(values):
    """Least value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the least from")
    index = int(np.argmin(values))
    return float(values[index]), index


# Small-signal admittances

def frequency_index(frequency, target):
    matches = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
    if len(matches) != 1:
        raise MeasureError(f"the AC sweep has no point at {target / 1e6:g} MHz")
    return int(matches[0])


def phase_lag_deg(frequency, admittance, target):
    """Phase lag of a complex transconductance behind its ideal real value, in degrees."""
    admittance = np.asarray(admittance, dtype=complex)
    if admittance[0].real <= 0:
        raise MeasureError(f"Gm at {frequency[0] / 1e6:g} MHz has a real part of {admittance[0].real:g} S")
    phase = np.unwrap(np.angle(admittance))
    return float(-np.degrees(phase[frequency_index(frequency, target)]))


def capacitance(frequency, admittance, target):
    index = frequency_index(frequency, target)
    return float(np.asarray(admittance)[index].imag / (2 * np.pi * frequency[index]))


def resistance(frequency, admittance, target):
    conductance = np.asarray(admittance)[frequency_index(frequency, target)].real
    if conductance <= 0:
        raise MeasureError(f"the conductance at {target / 1e6:g} MHz is {conductance:g} S, not positive")
    return float(1 / conductance)
