"""Figures of the POTQ testbenches, computed from sampled waveforms.

Phase convention: a signal is read as A cos(wt + phi), and phase_err_deg is
wrap(phi1 - phi2 - 90), so io2 lagging io1 by exactly 90 degrees reads 0, a lag of
88 degrees reads -2 and a lag of 92 degrees reads +2.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from potq import MeasureError

WINDOW = 1e-6
MIN_CYCLES = 10
MIN_AMPLITUDE = 10e-6
MIN_SAMPLES_PER_CYCLE = 20
ENVELOPE_TOLERANCE = 0.01
SETTLE_BAND = 0.10
PHASE_LIMIT = 45.0
SAMPLES_PER_CYCLE = 256
HARMONICS = range(2, 11)
MIN_STEP = 0.02
MIN_BIAS = 1e-9
RIN_BAND = 60e6
LAG_FREQUENCY = 20e6
OFF_SPAN = 50e-9
OFF_GAP = 5e-9


# helpers

def wrap_deg(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def swing(x):
    return 0.5 * (float(np.max(x)) - float(np.min(x)))


def last_window(t, span=WINDOW):
    """Mask of the samples in the last `span` seconds of the record."""
    if t[-1] - t[0] < span:
        raise MeasureError(f"record covers {1e6 * (t[-1] - t[0]):.3g} us, shorter than the {1e6 * span:g} us window")
    return t >= t[-1] - span * (1 + 1e-9)


def first_reach(t, x, level):
    """Interpolated time at which x first reaches level."""
    above = np.nonzero(x >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"signal never reaches {level:.4g}")
    i = int(above[0])
    if i == 0:
        return float(t[0])
    fraction = (level - x[i - 1]) / (x[i] - x[i - 1])
    return float(t[i - 1] + fraction * (t[i] - t[i - 1]))


def rising_crossings(t, x):
    """Interpolated times where x, less its mean, rises through zero.

    A crossing counts only after the signal has been below -10% of its swing, so
    ripple near zero does not add cycles.
    """
    y = x - np.mean(x)
    low = -0.1 * swing(y)
    if low >= 0:
        return np.empty(0)
    crossings = []
    armed = False
    for i in range(len(y)):
        if y[i] < low:
            armed = True
        elif armed and y[i] >= 0:
            fraction = -y[i - 1] / (y[i] - y[i - 1])
            crossings.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
            armed = False
    return np.array(crossings)


def whole_cycles(t, x, name="io1"):
    """(first rising crossing, period, count) of the whole cycles in the record."""
    crossings = rising_crossings(t, x)
    count = len(crossings) - 1
    if count < MIN_CYCLES:
        raise MeasureError(f"{name} holds {max(count, 0)} whole cycles, {MIN_CYCLES} needed")
    period = (crossings[-1] - crossings[0]) / count
    inside = np.count_nonzero((t >= crossings[0]) & (t <= crossings[-1]))
    if inside < MIN_SAMPLES_PER_CYCLE * count:
        raise MeasureError(f"{name} has {inside / count:.1f} samples a cycle, {MIN_SAMPLES_PER_CYCLE} needed")
    return float(crossings[0]), float(period), count


def _resample(t, x, start, period, count):
    """x on a uniform grid of exactly `count` cycles from `start`."""
    steps = np.arange(count * SAMPLES_PER_CYCLE)
    grid = start + period * steps / SAMPLES_PER_CYCLE
    return CubicSpline(t, x)(grid), 2 * math.pi * steps / SAMPLES_PER_CYCLE


def sine_fit(t, x, reference):
    """(amplitude, phase in degrees, offset) of x at the frequency of `reference`.

    The fit is a*cos(wt) + b*sin(wt) + c over the whole cycles of the reference, and
    the phase is phi of A cos(wt + phi), counted from the reference's first crossing.
    """
    start, period, count = whole_cycles(t, reference)
    y, angle = _resample(t, x, start, period, count)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (a, b, c), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return math.hypot(a, b), math.degrees(math.atan2(-b, a)), float(c)


def _vertex(t, x, i):
    """Peak of the parabola through samples i-1, i, i+1 (the sample itself at an end)."""
    if i == 0 or i == len(x) - 1:
        return t[i], x[i]
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    slope = (x[i] - x[i - 1]) / (t1 - t0)
    curvature = ((x[i + 1] - x[i]) / (t2 - t1) - slope) / (t2 - t0)
    if curvature == 0:
        return t1, x[i]
    peak = 0.5 * (t0 + t1) - slope / (2 * curvature)
    if not t0 <= peak <= t2:
        return t1, x[i]
    return peak, x[i - 1] + slope * (peak - t0) + curvature * (peak - t0) * (peak - t1)


def envelope(t, x, period, start, stop):
    """Cycle-by-cycle amplitude of x over [start, stop] in steps of one period.

    Each cycle gives half its peak-to-peak swing, placed midway between its maximum
    and its minimum.
    """
    count = int((stop - start) / period * (1 + 1e-9))
    times = np.empty(count)
    amplitudes = np.empty(count)
    for k in range(count):
        low = start + k * period
        first = np.searchsorted(t, low, "left")
        last = np.searchsorted(t, low + period, "right")
        if last - first < 3:
            raise MeasureError(f"fewer than 3 samples in the cycle at {1e6 * low:.4g} us")
        segment_t = t[first:last]
        segment_x = x[first:last]
        t_high, x_high = _vertex(segment_t, segment_x, int(np.argmax(segment_x)))
        t_low, x_low = _vertex(segment_t, segment_x, int(np.argmin(segment_x)))
        times[k] = 0.5 * (t_high + t_low)
        amplitudes[k] = 0.5 * (x_high - x_low)
    return times, amplitudes


def steady_amplitude(t, x, name="io1"):
    """Mean envelope of x over the record, refused when it moves by more than 1%.

    The change is the slope of a straight-line fit to the cycle amplitudes, taken
    across the whole record, against their mean.
    """
    if swing(x) < MIN_AMPLITUDE:
        raise MeasureError(f"{name} swings {1e6 * swing(x):.3g} uA, no oscillation")
    start, period, count = whole_cycles(t, x, name)
    times, amplitudes = envelope(t, x, period, t[0], t[-1])
    if len(amplitudes) < 2:
        raise MeasureError(f"{name} envelope has {len(amplitudes)} cycles")
    slope = np.polyfit(times, amplitudes, 1)[0]
    mean = float(np.mean(amplitudes))
    change = slope * (t[-1] - t[0]) / mean
    if abs(change) > ENVELOPE_TOLERANCE:
        raise MeasureError(
            f"{name} envelope moves {100 * change:+.2f}% across "
            f"{1e6 * (t[-1] - t[0]):.3g} us (limit {100 * ENVELOPE_TOLERANCE:g}%)")
    return mean, period


# oscillator, on the arrays of the last 1 us

def oscillates(t, io1, io2):
    """1 for a steady quadrature oscillation, 0 for none; an unsteady one is refused.

    io2 must swing at least 10 uA as well, because its phase means nothing below that.
    """
    if swing(io1) < MIN_AMPLITUDE:
        return 0
    if len(rising_crossings(t, io1)) - 1 < MIN_CYCLES:
        return 0
    steady_amplitude(t, io1)
    if sine_fit(t, io1, io1)[0] < MIN_AMPLITUDE or sine_fit(t, io2, io1)[0] < MIN_AMPLITUDE:
        return 0
    if abs(phase_err_deg(t, io1, io2)) >= PHASE_LIMIT:
        return 0
    return 1


def freq_mhz(t, io1):
    start, period, count = whole_cycles(t, io1)
    return 1e-6 / period


def amp_ua(t, io1, x):
    """Amplitude of x (io1 or io2) at io1's frequency, in uA."""
    return 1e6 * sine_fit(t, x, io1)[0]


def amp_ratio(t, io1, io2):
    return sine_fit(t, io2, io1)[0] / sine_fit(t, io1, io1)[0]


def phase_err_deg(t, io1, io2):
    phase1 = sine_fit(t, io1, io1)[1]
    phase2 = sine_fit(t, io2, io1)[1]
    return wrap_deg(phase1 - phase2 - 90.0)


def thd_pct(t, io1):
    """THD from a coherent DFT over the whole cycles, harmonics 2 to 10."""
    start, period, count = whole_cycles(t, io1)
    y, _ = _resample(t, io1, start, period, count)
    spectrum = np.abs(np.fft.rfft(y - np.mean(y)))
    fundamental = spectrum[count]
    if fundamental <= 0:
        raise MeasureError("io1 has no fundamental")
    harmonics = spectrum[[k * count for k in HARMONICS]]
    return 100.0 * math.sqrt(float(np.sum(harmonics ** 2))) / fundamental


def idd_ma(t, idd):
    area = np.sum(0.5 * (idd[1:] + idd[:-1]) * np.diff(t))
    return 1e3 * area / (t[-1] - t[0])


def xp_min_v(xp):
    return float(np.min(xp))


def dc_ua(t, io1, x):
    """DC of x (io1 or io2) over io1's whole cycles, in uA, positive out of the pin."""
    return 1e6 * sine_fit(t, x, io1)[2]


def ripple_pct(t, io1, current):
    """Largest harmonic of io1's frequency in `current`, in percent of its DC.

    The DFT runs over io1's whole cycles, so harmonics 1 to 10 of f0 fall on exact bins.
    """
    start, period, count = whole_cycles(t, io1)
    y, _ = _resample(t, current, start, period, count)
    mean = float(np.mean(y))
    if mean <= 0:
        raise MeasureError(f"tail current averages {mean:.3g} A, not a bias current")
    spectrum = 2 * np.abs(np.fft.rfft(y)) / len(y)
    harmonics = spectrum[[k * count for k in range(1, 11)]]
    return 100.0 * float(np.max(harmonics)) / mean


# oscillator, on the whole record

def rising_edges(t, x, level):
    """Interpolated times at which x rises through level."""
    below = x < level
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    return np.array([t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i]) for i in starts])


def en_edges(t, en):
    """Rising 50% points of en, where the level is half of en over the last 1 us."""
    window = last_window(t)
    level = 0.5 * float(np.mean(en[window]))
    if level <= 0:
        raise MeasureError("en is low in the window")
    if en[0] >= level:
        raise MeasureError("en starts high, so it has no rising edge")
    return rising_edges(t, en, level)


def settle_us(t, en, io1, edge=0):
    """Time from a rising 50% point of en (the first unless `edge` picks another) until
    io1's envelope stays within 10% of final."""
    window = last_window(t)
    final, period = steady_amplitude(t[window], io1[window])

    edge = en_edges(t, en)[edge]
    if edge >= t[window][0]:
        raise MeasureError("en rises inside the measurement window")

    times, amplitudes = envelope(t, io1, period, edge, t[-1])
    outside = np.nonzero(np.abs(amplitudes - final) > SETTLE_BAND * final)[0]
    if len(outside) == 0:
        raise MeasureError("io1 is already within 10% of its final amplitude when en rises")
    k = int(outside[-1])
    if k == len(amplitudes) - 1:
        raise MeasureError("io1 envelope leaves the 10% band in its last cycle")
    bound = final * (1 + SETTLE_BAND if amplitudes[k] > final else 1 - SETTLE_BAND)
    fraction = (bound - amplitudes[k]) / (amplitudes[k + 1] - amplitudes[k])
    settled = times[k] + fraction * (times[k + 1] - times[k])
    return 1e6 * (settled - edge)


def idd_off_ua(t, en, idd):
    """Mean supply current over the 50 ns that end 5 ns before en's rising 50% point."""
    level = 0.5 * float(np.max(en))
    if level <= 0 or en[0] >= level:
        raise MeasureError("en has no rising edge")
    edge = first_reach(t, en, level)
    stop = edge - OFF_GAP
    start = stop - OFF_SPAN
    if start < t[0]:
        raise MeasureError(f"en rises at {1e9 * (edge - t[0]):.3g} ns, too early for a 50 ns off window")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than 3 samples in the off window")
    return 1e3 * idd_ma(t[inside], idd[inside])


# amplitude loop

def _agc_step(t, io1, iref):
    """(A0, A1, Apk) of the envelope around the largest jump of iref."""
    i = int(np.argmax(np.abs(np.diff(iref))))
    step = 0.5 * (t[i] + t[i + 1])
    if step - WINDOW < t[0] or t[-1] - WINDOW < step:
        raise MeasureError(f"iref step at {1e6 * step:.3g} us leaves no 1 us window on both sides")

    before = (t >= step - WINDOW) & (t < step)
    after = last_window(t)
    initial, _ = steady_amplitude(t[before], io1[before], "io1 before the step")
    final, period = steady_amplitude(t[after], io1[after], "io1 at the end")
    if abs(final - initial) < MIN_STEP * initial:
        raise MeasureError(f"amplitude moves {100 * (final - initial) / initial:+.2f}% on the step, "
                           f"below the {100 * MIN_STEP:g}% needed to judge overshoot")

    _, amplitudes = envelope(t, io1, period, step, t[-1])
    peak = np.max(amplitudes) if final > initial else np.min(amplitudes)
    return initial, final, float(peak)


def overshoot_pct(t, io1, iref):
    """Envelope overshoot past its final value, relative to the amplitude step."""
    initial, final, peak = _agc_step(t, io1, iref)
    return 100.0 * (peak - final) / (final - initial)


def agc_step_pct(t, io1, iref):
    initial, final, _ = _agc_step(t, io1, iref)
    return 100.0 * (final - initial) / initial


# bias start-up

def start_us(t, vdd, en, ibias):
    """Time from the later of vdd at 90% and en at 50% until ibias stays above 90%.

    Final values are means over the last 10% of the record. The result is negative
    when ibias is already up before that reference.
    """
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    vdd_final = float(np.mean(vdd[tail]))
    en_final = float(np.mean(en[tail]))
    ibias_final = float(np.mean(ibias[tail]))
    if ibias_final < MIN_BIAS:
        raise MeasureError(f"final ibias is {ibias_final:.3g} A, below 1 nA")
    if vdd_final <= 0:
        raise MeasureError("vdd is not up at the end of the record")
    if en_final <= 0.01 * vdd_final:
        raise MeasureError("en is low at the end of the record")

    reference = max(first_reach(t, vdd, 0.9 * vdd_final), first_reach(t, en, 0.5 * en_final))
    if reference >= t[tail][0]:
        raise MeasureError("supply or en comes up inside the last 10% of the record")

    level = 0.9 * ibias_final
    below = np.nonzero(ibias < level)[0]
    if len(below) == 0:
        entered = float(t[0])
    else:
        k = int(below[-1])
        if k == len(t) - 1:
            raise MeasureError("ibias ends below 90% of its final value")
        fraction = (level - ibias[k]) / (ibias[k + 1] - ibias[k])
        entered = float(t[k] + fraction * (t[k + 1] - t[k]))
    return 1e6 * (entered - reference)


# differencing unit, AC

def rin_ohm(f, z):
    """Largest |Z| from the first frequency up to 60 MHz.

    |Z| at 60 MHz itself is interpolated in log f, because a sweep seldom has a point there.
    """
    if f[-1] < RIN_BAND * (1 - 1e-9):
        raise MeasureError(f"sweep stops at {1e-6 * f[-1]:.3g} MHz, below {1e-6 * RIN_BAND:g} MHz")
    magnitude = np.abs(z)
    band = f <= RIN_BAND * (1 + 1e-9)
    edge = np.interp(math.log(RIN_BAND), np.log(f), magnitude)
    return max(float(np.max(magnitude[band])), float(edge))


def pm_deg(f, loop, name="T"):
    """180 + angle(T) where |T| first falls through 1, interpolated in log |T|."""
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise MeasureError(f"|{name}| starts below 1 ({magnitude[0]:.3g})")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasureError(f"|{name}| never falls through 1")
    i = int(falls[0])
    if magnitude[i + 1] > 0:
        fraction = -math.log(magnitude[i]) / (math.log(magnitude[i + 1]) - math.log(magnitude[i]))
    else:
        fraction = (magnitude[i] - 1) / magnitude[i]
    phase = np.unwrap(np.angle(loop[i:i + 2]))
    angle = math.degrees(phase[0] + fraction * (phase[1] - phase[0]))
    return wrap_deg(180.0 + angle)


def rz_kohm(f, z, at=LAG_FREQUENCY):
    """Parallel resistance of the impedance z at `at`, 1/Re(1/z), in kOhm."""
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not reach {1e-6 * at:g} MHz")
    y = 1 / np.asarray(z)
    conductance = np.interp(math.log(at), np.log(f), y.real)
    if conductance <= 0:
        raise MeasureError(f"z node conductance is {conductance:.3g} S at {1e-6 * at:g} MHz, not a loss")
    return 1e-3 / conductance


def lag_deg(f, h, at=LAG_FREQUENCY, name="zio2"):
    """Phase lag of h at `at` against its phase at the first frequency (positive = lag)."""
    if not 0 < f[0] < at <= f[-1]:
        raise MeasureError(f"sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not bracket {1e-6 * at:g} MHz")
    if np.any(h == 0):
        raise MeasureError(f"{name} is zero, so its phase is undefined")
    phase = np.unwrap(np.angle(h))
    at_phase = np.interp(math.log(at), np.log(f), phase)
    return math.degrees(phase[0] - at_phase)
