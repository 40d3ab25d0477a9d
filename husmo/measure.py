# ==============================================================================
# measure.py                  DAC, settling and loop-gain arithmetic
# ==============================================================================
"""Figures computed from simulated waveforms, free of any file format.

Currents are in A, times in s and frequencies in Hz. Data that cannot give a
figure raise MeasureError. A settling band that is never held, or a loop gain
that never falls through 1, is an answer and comes back as None.
"""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def worst(values):
    """Index and magnitude of the largest absolute value. A tie goes to the first."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(abs(values[index]))


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
@dataclass
class Linearity:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    def inl_worst(self):
        code, value = worst(self.inl)
        return value, code

    def dnl_worst(self):
        index, value = worst(self.dnl)
        return value, index + 1


def endpoint_lsb(current):
    current = np.asarray(current, dtype=float)
    if current.size < 2:
        raise MeasureError("a transfer needs at least two codes")
    return float((current[-1] - current[0]) / (current.size - 1))


def endpoint_linearity(current):
    """Endpoint INL and DNL of a DAC transfer ordered by code, in LSB.

    The definitions are those of "3-bit current steering and thermometer code
    DAC with better INL and DNL" (V.S. Patel, R.M. Soni), section IV
    "Simulation results", under "Integral nonlinearity" and "Differential
    nonlinearity". INL is the output at code n less the reference line at
    that code, and DNL is the actual step into code n less the ideal step.
    The reference line joins the outputs of the first and last codes, so the
    LSB is their difference over 2^N - 1 and INL is zero at both ends. The
    ideal is the binary division of the M-2M ladder in "Analysis of a current
    mode MOST-only D-A converter" (P.E. de Haan, S. van den Elshout,
    E.A.M. Klumperink, K. Bult), section "Operation principle", where each
    stage passes half of its input current, with gain and offset taken out.

    dnl[k] belongs to the step from code k to code k + 1, so code k + 1 is
    the code that it is reported against.
    """
    current = np.asarray(current, dtype=float)
    lsb = endpoint_lsb(current)
    if not lsb > 0:
        raise MeasureError(f"endpoint LSB is not positive ({lsb:.4g} A)")
    codes = np.arange(current.size)
    inl = (current - current[0]) / lsb - codes
    dnl = np.diff(current) / lsb - 1
    return Linearity(lsb, inl, dnl)


def fullscale_error_pct(current, reference, bits=8):
    """Signed error of the top-code current against (2^N - 1)/2^N of the reference."""
    ideal = (2**bits - 1) / 2**bits * reference
    if not ideal > 0:
        raise MeasureError(f"reference current is not positive ({reference:.4g} A)")
    return 100 * (current / ideal - 1)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in increasing order")
    return time


def within(time, start, stop):
    """Raise unless [start, stop] lies inside the record (1 ppm of the span is allowed)."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.4g} s to {stop:.4g} s is outside the record "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)"
        )


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], with both ends interpolated."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    within(time, start, stop)
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def settling_time(time, values, start, stop, final, band):
    """Time from start until values enter and stay within final +- band, up to stop.

    The entry is interpolated between the last sample outside the band and the
    one after it. Returns None when the waveform is still outside the band at
    the last sample of the window.
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    within(time, start, stop)
    if not band > 0:
        raise MeasureError(f"settling band is not positive ({band:.4g})")

    inside = (time > start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside]))
    error = np.concatenate(([np.interp(start, time, values)], values[inside])) - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        return None

    # crossing of the band edge on the side the waveform came from
    edge = np.sign(error[last]) * band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(crossing - start)


def largest_drop(time, values, start, stop, reference):
    """Largest fall of values below reference within [start, stop], never negative."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    within(time, start, stop)
    inside = (time > start) & (time <= stop)
    samples = np.concatenate(([np.interp(start, time, values)], values[inside]))
    return float(max(0.0, np.max(reference - samples)))


def excursion(time, values, start, stop, initial, final):
    """Largest excursion beyond the band from initial to final within [start, stop].

    A step that moves only towards its final value stays inside the band
    between its initial and final values. Anything outside it counts, on
    either side: an overshoot past the final value as well as a glitch the
    wrong way past the initial one. Returns (peak, area). peak is signed,
    positive above the band and negative below it, and zero when the
    waveform never leaves it. area is the time integral of the part outside
    the band, on both sides (A s for a current).
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    within(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))

    low, high = min(initial, final), max(initial, final)
    beyond = samples - np.clip(samples, low, high)
    index = int(np.argmax(np.abs(beyond)))
    outside = np.abs(beyond)
    area = float(np.sum(np.diff(grid) * (outside[1:] + outside[:-1]) / 2))
    return float(beyond[index]), area


def edge_time(time, values, start, stop, low=0.1, high=0.9):
    """Rise or fall time of the first transition after start, in s, or None.

    The swing runs from the value at start to the settled value at stop, so
    a rail that droops during the edge does not move the thresholds. The
    time runs from the first crossing of the low fraction of the swing to
    the first crossing of the high fraction after it, both interpolated.
    Returns None when the waveform never completes the transition, and when
    it does not move (a swing under 1e-9 of its level).
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    within(time, start, stop)
    if not 0 <= low < high <= 1:
        raise MeasureError(f"edge fractions {low} and {high} are not in order within 0 to 1")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    swing = samples[-1] - samples[0]
    if abs(swing) <= 1e-9 * max(abs(samples[0]), abs(samples[-1]), 1e-30):
        return None

    # progress from 0 at the start value to 1 at the settled value
    progress = (samples - samples[0]) / swing
    crossings = []
    begin = 0
    for level in (low, high):
        above = np.flatnonzero(progress[begin:] >= level)
        if above.size == 0:
            return None
        index = begin + int(above[0])
        if index == 0:
            crossings.append(grid[0])
        else:
            fraction = (level - progress[index - 1]) / (progress[index] - progress[index - 1])
            crossings.append(grid[index - 1] + fraction * (grid[index] - grid[index - 1]))
        begin = index
    return float(crossings[1] - crossings[0])


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def wrap_degrees(angle):
    """Angle wrapped into (-180, 180]."""
    return 180.0 - np.mod(180.0 - angle, 360.0)


def unity_crossings(frequency, gain):
    """Every fall of |T| through 1, as (frequency, phase margin in degrees).

    T is the loop gain in the negative-feedback convention, so the closed-loop
    error goes as 1/(1 + T) and the margin is 180 + phase(T). The crossing is
    interpolated in log|T| against log f, and the unwrapped phase is
    interpolated at the same point.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("loop gain needs at least two frequencies, one gain at each")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")

    magnitude = np.abs(gain)
    if magnitude[-1] > 1:
        raise MeasureError(f"|T| = {magnitude[-1]:.4g} at the highest frequency, {frequency[-1]:.4g} Hz, is above 1")

    # |T| of exactly zero would make log|T| infinite
    level = np.log10(np.maximum(magnitude, 1e-300))
    position = np.log10(frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = []
    for index in np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1)):
        fraction = level[index] / (level[index] - level[index + 1])
        at = position[index] + fraction * (position[index + 1] - position[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(10**at), float(wrap_degrees(180.0 + angle))))
    return crossings


def double_injection(voltage_ratio, current_ratio):
    """Loop gain of one break from its voltage and current injection ratios.

    voltage_ratio is Tv = -v(return side)/v(driven side) under a series
    voltage source, and current_ratio is Ti = i(into return side)/i(into
    driven side) under a shunt current source at the same point. Their
    combination (Tv Ti - 1)/(Tv + Ti + 2) is exact for any loading of the
    break (R.D. Middlebrook, "Measurement of loop gain in feedback systems",
    section "Simultaneous voltage and current injection").
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"{tv.size} voltage ratios against {ti.size} current ratios")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("an injection ratio is not finite")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Worst (phase margin, crossover frequency), or None where |T| never falls through 1."""
    crossings = unity_crossings(frequency, gain)
    if not crossings:
        return None
    crossover, margin = min(crossings, key=lambda pair: pair[1])
    return margin, crossover
