"""Oscillator transient measurements"""

import math
from dataclasses import dataclass

import numpy as np

# Half periods in a start-up fit
FIT_HALF_PERIODS = 3


class OscillatorError(Exception):
    pass


def half_periods(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < FIT_HALF_PERIODS:
        raise OscillatorError(f"a fit needs a whole number of at least {FIT_HALF_PERIODS} half periods, not {count!r}")
    return count


@dataclass(frozen=True, eq=False)
class Swing:
    """Zero crossings of a transient and the peak of each complete half period between them."""

    crossings: np.ndarray
    times: np.ndarray
    peaks: np.ndarray

    def growth(self, count=FIT_HALF_PERIODS):
        """Growth rate in 1/s of the first half-period peaks, from a fit of their logarithm against time."""
        count = half_periods(count)
        if len(self.peaks) < count:
            raise OscillatorError(f"the transient holds {len(self.peaks)} complete half periods, the fit needs {count}")
        slope, _ = np.polyfit(self.times[:count], np.log(self.peaks[:count]), 1)
        return float(slope)

    def frequency(self, count=FIT_HALF_PERIODS):
        """Frequency in Hz from the zero crossings that bound the first half periods."""
        count = half_periods(count)
        if len(self.crossings) < count + 1:
            raise OscillatorError(
                f"the transient crosses its reference {len(self.crossings)} times, {count} half periods need {count + 1}"
            )
        return count / (2 * float(self.crossings[count] - self.crossings[0]))


def vertex(time, signal, index):
    """Time and value of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(signal) - 1:
        return time[index], signal[index]
    t0 = time[index]
    curve = np.polyfit(time[index - 1:index + 2] - t0, signal[index - 1:index + 2], 2)
    if curve[0] == 0:
        return t0, signal[index]

    # Keep the vertex between the neighbours, where the parabola stands for the waveform
    offset = min(max(-curve[1] / (2 * curve[0]), time[index - 1] - t0), time[index + 1] - t0)
    return t0 + offset, float(np.polyval(curve, offset))


def swing(time, voltage, reference):
    """Crossings of voltage through a reference, and the peak of voltage - reference in each half period.

    The part before the first crossing holds the kick and is not a half period.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(voltage, dtype=float) - reference
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 3:
        raise OscillatorError("time and voltage must be one column each of at least three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise OscillatorError("the transient holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise OscillatorError("time does not rise at every step of the transient")
    if not math.isfinite(reference):
        raise OscillatorError(f"the reference {reference} V is not finite")

    # Interpolate the crossings linearly
    before = np.flatnonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))
    if len(before) < 2:
        raise OscillatorError(f"the transient crosses its reference {len(before)} times, so no half period is complete")
    share = signal[before] / (signal[before] - signal[before + 1])
    crossings = time[before] + share * (time[before + 1] - time[before])

    # Take the largest excursion between each pair of crossings
    times, peaks = [], []
    for start, stop in zip(before[:-1] + 1, before[1:] + 1):
        index = start + int(np.argmax(np.abs(signal[start:stop])))
        at, value = vertex(time, signal, index)
        times.append(at)
        peaks.append(abs(value))
    peaks = np.array(peaks)
    if np.any(peaks <= 0):
        raise OscillatorError("a half period of the transient has no excursion from its reference")
    return Swing(crossings=crossings, times=np.array(times), peaks=peaks)
