"""Waveform measurements for the oscillator benches: frequency, harmonics, start-up, pushing."""

import numpy as np


class WaveformError(ValueError):
    """The waveform cannot give the asked figure."""


# WAVEFORM INPUT

def load_wrdata(path, count=None):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise WaveformError(f"{path}: unreadable ({err})") from err
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise WaveformError(f"{path}: expected time/value column pairs, got {data.shape[1]} columns")
    time = data[:, 0]
    values = [data[:, k] for k in range(1, data.shape[1], 2)]
    check(time, *values)
    if count is not None and count != len(values):
        raise WaveformError(f"{path}: {len(values)} vectors, expected {count}")
    return (time, *values)


def check(time, *values):
    """Refuse short, non-finite or non-monotonic waveforms."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise WaveformError("waveform too short")
    if not np.all(np.isfinite(time)):
        raise WaveformError("time has NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise WaveformError("value and time differ in length")
        if not np.all(np.isfinite(value)):
            raise WaveformError("value has NaN or inf")


def window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check(time, value)
    if not start < stop:
        raise WaveformError("empty window")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g}..{stop:g} s outside the run {time[0]:g}..{time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 16:
        raise WaveformError("window holds too few points")
    return time[keep], value[keep]


# FREQUENCY

def rising_crossings(time, value, level=None):
    """Times of rising crossings of level (default: the mean), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if level is None:
        level = value.mean()
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(time, value, start, stop):
    """Mean frequency over whole periods between the first and last rising crossing."""
    t, v = window(time, value, start, stop)
    crossings = rising_crossings(t, v)
    if crossings.size < 3:
        raise WaveformError(f"only {crossings.size} rising crossings: no oscillation")
    periods = np.diff(crossings)
    if periods.max() > 1.5 * np.median(periods):
        raise WaveformError("crossings are irregular: not a settled tone")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# HARMONICS

def phasors(time, value, f0, start, stop, count=3):
    """Complex amplitudes a - jb of harmonics 1..count of f0 (a cos + b sin), over a whole number of
    periods from the window's first sample (least squares)."""
    t, v = window(time, value, start, stop)
    periods = int(np.floor((t[-1] - t[0]) * f0))
    if periods < 4:
        raise WaveformError("fewer than 4 periods in the window")
    points = max(64 * periods, 32 * count * periods)
    grid = t[0] + np.arange(points) / points * periods / f0
    samples = np.interp(grid, t, v)
    columns = [np.ones(points)]
    for k in range(1, count + 1):
        phase = 2 * np.pi * k * f0 * (grid - grid[0])
        columns += [np.cos(phase), np.sin(phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return fit[1::2] - 1j * fit[2::2]


def harmonics(time, value, f0, start, stop, count=3):
    """Peak amplitudes of harmonics 1..count of f0 over a whole number of periods (least squares)."""
    return np.abs(phasors(time, value, f0, start, stop, count))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of peak amplitude (V) into resistance, in dBm."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise WaveformError("zero amplitude has no level in dBm")
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def dbc(harmonic, fundamental):
    if harmonic <= 0 or fundamental <= 0:
        raise WaveformError("zero amplitude has no level in dBc")
    return 20 * np.log10(harmonic / fundamental)


# START-UP

def period_slots(time, value, f0):
    """Whole periods of f0 from the first sample: their edges, each sample's period and whether it is whole."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check(time, value)
    edges = np.arange(time[0], time[-1], 1.0 / f0)
    slot = np.searchsorted(edges, time, side="right") - 1
    return time, value, edges, slot, slot < edges.size - 1


def envelope(time, value, f0):
    """Peak-to-peak amplitude over each whole period, at the period's end time."""
    time, value, edges, slot, full = period_slots(time, value, f0)
    high = np.full(edges.size - 1, -np.inf)
    low = np.full(edges.size - 1, np.inf)
    np.maximum.at(high, slot[full], value[full])
    np.minimum.at(low, slot[full], value[full])
    if edges.size < 3 or not np.all(np.isfinite(high)):
        raise WaveformError("too few samples per period for an envelope")
    return edges[1:], (high - low) / 2


def settle_time(time, amplitude, final, tolerance_db=1.0, start=0.0):
    """First time after which the amplitude stays within tolerance_db of final."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if final <= 0:
        raise WaveformError("no final amplitude")
    ratio = 10 ** (tolerance_db / 20)
    inside = (amplitude >= final / ratio) & (amplitude <= final * ratio) & (time >= start)
    if not inside[-1]:
        raise WaveformError("amplitude has not settled by the end of the run")
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return time[first] - start


def period_mean(time, value, f0):
    """Mean over each whole period of f0, at the period's end time: a rail without its RF ripple."""
    time, value, edges, slot, full = period_slots(time, value, f0)
    if edges.size < 3:
        raise WaveformError("too few periods for a mean")
    weight = np.gradient(time)
    total = np.bincount(slot[full], weights=(value * weight)[full], minlength=edges.size - 1)
    span = np.bincount(slot[full], weights=weight[full], minlength=edges.size - 1)
    if np.any(span <= 0):
        raise WaveformError("a period holds no samples")
    return edges[1:], total / span


def band_entry(time, value, final, tolerance, start=0.0):
    """Time after start from which value stays within final * (1 +- tolerance)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0 or not np.isfinite(final):
        raise WaveformError("no final value")
    after = time >= start
    inside = np.abs(value - final) <= abs(final) * tolerance
    if not after.any() or not inside[-1]:
        raise WaveformError("value has not settled by the end of the run")
    outside = np.nonzero(after & ~inside)[0]
    first = np.nonzero(after)[0][0] if outside.size == 0 else outside[-1] + 1
    return time[first] - start


# PUSHING AND WORST CASES

def pushing_slope(supply, freq):
    """Largest |df/dV| between neighbouring supply points, in the units of freq per volt."""
    supply = np.asarray(supply, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if supply.size < 2 or supply.shape != freq.shape:
        raise WaveformError("pushing needs two or more matching supply and frequency points")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(freq))):
        raise WaveformError("pushing point is NaN")
    order = np.argsort(supply)
    supply, freq = supply[order], freq[order]
    if np.any(np.diff(supply) <= 0):
        raise WaveformError("repeated supply point")
    return float(np.max(np.abs(np.diff(freq) / np.diff(supply))))


def worst(values, sense):
    """Worst of values: the largest for an upper limit ('max'), the smallest for a lower one ('min')."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no finite values to pick from")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
