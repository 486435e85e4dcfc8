"""Oscillator waveform measurements"""

import math
from collections.abc import Mapping
from numbers import Integral, Real

import numpy as np
from scipy.interpolate import CubicSpline

from robgyra import measure, oscillator, target

PERIODS = 8
HARMONICS = 9

# Twice the Nyquist rate of the highest harmonic
SAMPLES_PER_PERIOD = 4 * HARMONICS

ALIVE_VPP = 0.1
ALIVE_CHANGE = 0.10
SETTLED_SHARE = 0.9
SENTINEL = 999


class WaveformError(measure.MeasureError):
    pass


def number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


# Records

def record(time, voltage):
    """Time and voltage of a transient as checked columns."""
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("time and voltage must be columns of numbers") from None
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 3:
        raise WaveformError("time and voltage must be one column each of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise WaveformError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise WaveformError("time does not rise at every step of the record")
    return time, voltage


def read_record(path, name="v(out)"):
    """Time and one voltage from an ngspice wrdata file."""
    table = measure.read_table(path, ("time", name))
    return record(table[:, 0], table[:, 1])


def average(time, voltage, start, stop):
    """Time average of voltage from start to stop."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(times, time, voltage), times) / (stop - start))


def crossings(time, voltage, reference):
    try:
        return oscillator.swing(time, voltage, reference)
    except oscillator.OscillatorError as error:
        raise WaveformError(str(error)) from None


def window(found, periods, skip=0):
    """Start and stop of the last whole periods of a swing, ending skip periods before its last crossing."""
    needed = 2 * (periods + skip) + 1
    if len(found.crossings) < needed:
        raise WaveformError(
            f"the record crosses its reference {len(found.crossings)} times, {periods + skip} whole periods need {needed}"
        )
    stop = len(found.crossings) - 1 - 2 * skip
    return float(found.crossings[stop - 2 * periods]), float(found.crossings[stop])


def check_reference(reference):
    if reference is not None and not number(reference):
        raise WaveformError(f"the reference {reference!r} V is not a finite number")


def swing(time, voltage, reference=None):
    """Crossings and half-period peaks around reference, by default the mean of the last two periods.

    The last two periods are first found around the mean of the whole record.
    """
    check_reference(reference)
    time, voltage = record(time, voltage)
    if reference is None:
        start, stop = window(crossings(time, voltage, average(time, voltage, time[0], time[-1])), 2)
        reference = average(time, voltage, start, stop)
    return crossings(time, voltage, float(reference))


def peak_to_peak(time, voltage, start, stop):
    inside = voltage[(time >= start) & (time <= stop)]
    return float(inside.max() - inside.min())


# Frequency and distortion

def frequency(time, voltage, settle=None, reference=None):
    """Frequency in Hz over every whole period after settle, counted back from the end, and the number of periods."""
    if settle is not None and not number(settle):
        raise WaveformError(f"the settling time {settle!r} s is not a finite number")
    found = swing(time, voltage, reference)
    after = found.crossings if settle is None else found.crossings[found.crossings >= settle]
    periods = max((len(after) - 1) // 2, 0)
    if periods < PERIODS:
        raise WaveformError(f"the record holds {periods} whole periods after settling, the frequency needs {PERIODS}")
    start, stop = window(found, periods)
    return periods / (stop - start), periods


def thd(time, voltage, periods=PERIODS, reference=None):
    """Harmonics 2 to 9 over the fundamental in percent, by FFT over the last whole periods."""
    if isinstance(periods, bool) or not isinstance(periods, Integral) or periods < PERIODS:
        raise WaveformError(f"THD needs a whole number of at least {PERIODS} periods, not {periods!r}")
    time, voltage = record(time, voltage)
    start, stop = window(swing(time, voltage, reference), periods)
    count = np.count_nonzero((time >= start) & (time < stop))
    if count < SAMPLES_PER_PERIOD * periods:
        raise WaveformError(
            f"the last {periods} periods hold {count} samples, harmonic {HARMONICS} needs {SAMPLES_PER_PERIOD * periods}"
        )

    # Resample every record on a cubic spline, because the window ends fall between samples
    grid = start + (stop - start) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(CubicSpline(time, voltage)(grid)))
    harmonics = spectrum[periods * np.arange(1, HARMONICS + 1)]
    return float(100 * math.sqrt(np.sum(harmonics[1:] ** 2)) / harmonics[0])


# Amplitude and start-up

def vpp(time, voltage, reference=None):
    """Peak-to-peak voltage of the last two whole periods."""
    time, voltage = record(time, voltage)
    return peak_to_peak(time, voltage, *window(swing(time, voltage, reference), 2))


def alive(time, voltage, reference=None):
    """Whether a run oscillates, and the reason, from the last two periods and the two before them."""
    check_reference(reference)
    time, voltage = record(time, voltage)

    # Take a sound record that holds no four periods as dead
    try:
        found = swing(time, voltage, reference)
        last, before = (peak_to_peak(time, voltage, *window(found, 2, skip)) for skip in (0, 2))
    except WaveformError as error:
        return False, f"not oscillating: {error}"

    change = last / before - 1
    reading = f"the last two periods swing {last:.4g} Vpp, {100 * change:+.3g} % from the two before"
    if last < ALIVE_VPP:
        return False, f"not oscillating: {reading}, under {ALIVE_VPP:g} Vpp"
    if abs(change) > ALIVE_CHANGE:
        return False, f"not oscillating: {reading}, more than {100 * ALIVE_CHANGE:g} %"
    return True, f"oscillating: {reading}"


def startup(time, voltage, en, reference=None):
    """Time in s from en until the half-period envelope stays at or above 90 % of the settled amplitude.

    The settled amplitude is the mean peak of the last four half periods.
    """
    time, voltage = record(time, voltage)
    if not number(en) or not time[0] <= en < time[-1]:
        raise WaveformError(f"en at {en!r} s does not lie inside the record")
    found = swing(time, voltage, reference)
    after = found.times >= en
    times, peaks = found.times[after], found.peaks[after]
    if len(peaks) < 4:
        raise WaveformError(f"the record holds {len(peaks)} half periods after en, the settled amplitude needs 4")
    settled = float(np.mean(peaks[-4:]))
    threshold = SETTLED_SHARE * settled

    # Interpolate the envelope from the last peak below the threshold to the next
    below = np.flatnonzero(peaks < threshold)
    if len(below) == 0:
        return float(times[0] - en)
    last = int(below[-1])
    if last == len(peaks) - 1:
        raise WaveformError(
            f"the envelope ends at {peaks[-1]:.4g} V, under {100 * SETTLED_SHARE:g} % of its settled {settled:.4g} V"
        )
    share = (threshold - peaks[last]) / (peaks[last + 1] - peaks[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - en)


# Tuning line

def linearity(itune, frequencies):
    """Largest distance of f from its least-squares line against itune and its index.

    The distance is in percent of the measured span, the largest minus the least frequency of the points.
    """
    try:
        itune = np.asarray(itune, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("itune and f must be columns of numbers") from None
    if itune.ndim != 1 or itune.shape != frequencies.shape or len(itune) < 3:
        raise WaveformError("linearity needs at least three itune points with one frequency each")
    if not (np.all(np.isfinite(itune)) and np.all(np.isfinite(frequencies))):
        raise WaveformError("an itune or frequency value is not finite")
    if not np.all(np.diff(itune) > 0):
        raise WaveformError("the itune points do not rise at every step")
    span = frequencies.max() - frequencies.min()
    if span <= 0:
        raise WaveformError("f does not change over the itune sweep")

    slope, intercept = np.polyfit(itune, frequencies, 1)
    distance = np.abs(frequencies - (slope * itune + intercept))
    worst = int(np.argmax(distance))
    return float(100 * distance[worst] / span), worst


# Trim search

def trim_points(measured, data):
    """Codes and frequencies of a trim search by rising code."""
    codes = data["trim"]["codes"]
    try:
        points = sorted(dict(measured).items())
    except (TypeError, ValueError):
        raise WaveformError(f"a trim search must map codes to frequencies, not {measured!r}") from None
    if not points:
        raise WaveformError("the trim search holds no codes")
    for code, f in points:
        if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < codes:
            raise WaveformError(f"trim code {code!r} is not one of 0 to {codes - 1}")
        if not number(f) or f <= 0:
            raise WaveformError(f"the frequency {f!r} at code {code} is not a positive number")
    return [(int(code), float(f)) for code, f in points]


def closest(points, centre):
    """The code whose frequency lies closest to the centre, the lower code on a tie."""
    return min(points, key=lambda point: (abs(point[1] - centre), point[0]))


def predicted_code(measured, data=None):
    """Code whose frequency, scaled by the trim gain from the measured codes, lies closest to the centre, and that frequency.

    The frequency at a gain of one is the least-squares fit of f = k*gain through the measured codes.
    """
    data = target.load() if data is None else data
    points = trim_points(measured, data)
    gains = np.array([target.trim_gain(data, code) for code, _ in points])
    unit = float(np.dot(gains, [f for _, f in points]) / np.dot(gains, gains))
    predictions = [(code, unit * target.trim_gain(data, code)) for code in range(data["trim"]["codes"])]
    return closest(predictions, data["target"]["f_center_mhz"] * 1e6)


def best_code(measured, data=None):
    """Measured code with the least abs(f/20 MHz - 1), the lower code on a tie, and that error in percent."""
    data = target.load() if data is None else data
    centre = data["target"]["f_center_mhz"] * 1e6
    code, f = closest(trim_points(measured, data), centre)
    return code, 100 * abs(f - centre) / centre


# Runs without oscillation

def dead_figures(limits):
    """A value beyond the limit of every figure, so that a run without oscillation fails each row.

    A figure with a max gets the larger of 10 times its limit and 999, and one with only a min the negative of that.
    """
    if not isinstance(limits, Mapping) or not limits:
        raise WaveformError(f"dead figures need a map of figure names to limits, not {limits!r}")
    values = {}
    for name, limit in limits.items():
        if not isinstance(limit, Mapping) or not {"min", "max"} & set(limit):
            raise WaveformError(f"figure {name} has no min or max limit: {limit!r}")
        side = "max" if "max" in limit else "min"
        if not number(limit[side]):
            raise WaveformError(f"the {side} limit of figure {name} is {limit[side]!r}, not a finite number")
        beyond = max(10 * abs(limit[side]), SENTINEL)
        values[name] = beyond if side == "max" else -beyond
    return values
