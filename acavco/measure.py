"""Waveform measurements of the oscillator benches: frequency, amplitude, duty cycle and settling."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform that cannot be measured: missing, garbled, truncated or too short."""


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the scale and the names asked for. Every line must hold as many
    numbers as the header has names, so a cut or garbled file fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
    table = np.array(rows)
    columns = {name: table[:, header.index(name.lower())] for name in [header[0], *names]}
    columns["time"] = table[:, 0]
    check(columns["time"], columns["time"])
    return columns


def check(time, value):
    """Raise WaveformError unless time rises strictly and both are finite and of one length."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if len(time) < 4:
        raise WaveformError(f"only {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise strictly")
    return time, value


def window(time, value, start, stop):
    """The samples from start to stop, which must lie inside the record."""
    time, value = check(time, value)
    if not start < stop:
        raise WaveformError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4:
        raise WaveformError(f"only {keep.sum()} points from {start:g} to {stop:g} s")
    return time[keep], value[keep]


# EDGES

def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, interpolated linearly, on rising or falling edges."""
    time, value = check(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    before, after = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def frequency(time, value, start, stop, level=0.0, least_cycles=5):
    """Mean frequency over whole periods between the first and last rising crossing in the window."""
    time, value = window(time, value, start, stop)
    edges = crossings(time, value, level)
    if len(edges) < least_cycles + 1:
        raise WaveformError(f"{len(edges)} rising crossings from {start:g} to {stop:g} s, {least_cycles + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def periods(time, value, start, stop, level=0.0):
    """Each period between successive rising crossings in the window."""
    time, value = window(time, value, start, stop)
    return np.diff(crossings(time, value, level))


# SPECTRA

def span(time, value, start, stop):
    """The samples from start to stop, with a sample interpolated at each end."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([ends[0]], value[inside], [ends[1]]))


def mean(time, value, start, stop):
    """Mean of the linear interpolant of the samples from start to stop, which must lie inside the record."""
    time, value = check(time, value)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise WaveformError(f"span {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    moments, samples = span(time, value, start, stop)
    return float(np.trapezoid(samples, moments) / (stop - start))


def harmonic(time, value, start, stop, frequency):
    """Complex amplitude c of value at frequency, so that value holds Re(c exp(j w t)), over whole periods.

    The sum runs over the whole periods that end at stop, and a part period at the start of the
    span is left out, so the mean and the other harmonics of frequency do not leak in. The linear
    interpolant of the samples is integrated exactly, segment by segment, whatever their spacing.
    """
    time, value = check(time, value)
    if not frequency > 0:
        raise WaveformError(f"no harmonic at {frequency:g} Hz")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise WaveformError(f"span {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    count = int(np.floor((stop - start) * frequency + 1e-6))
    if count < 1:
        raise WaveformError(f"span {start:g} to {stop:g} s holds no whole period of {frequency:g} Hz")
    start = stop - count / frequency
    moments, samples = span(time, value, start, stop)

    # each segment is its mean plus a slope about its centre
    omega = 2 * np.pi * frequency
    width = np.diff(moments)
    theta = 0.5 * omega * width
    middle = 0.5 * (samples[1:] + samples[:-1])
    slope = np.diff(samples) / width
    # (sin t - t cos t) / 2 t^2 loses its digits for a short segment, so its series is used there.
    small = theta < 1e-3
    safe = np.where(small, 1.0, theta)
    odd = np.where(small, theta / 6 * (1 - theta ** 2 / 10), (np.sin(safe) - safe * np.cos(safe)) / (2 * safe ** 2))
    parts = np.exp(-0.5j * omega * (moments[1:] + moments[:-1])) * (middle * width * np.sinc(theta / np.pi) - 1j * slope * width ** 2 * odd)
    return 2 * np.sum(parts) / (stop - start)


# LEVELS

def amplitude(time, value, start, stop):
    """Peak-to-peak value in the window, the mean of each whole cycle's own swing.

    A cycle runs from one rising zero crossing of the value less its mean to the next, so a
    window that holds a few cycles of a settling envelope reads the swing of those cycles.
    """
    time, value = window(time, value, start, stop)
    middle = 0.5 * (value.max() + value.min())
    edges = np.searchsorted(time, crossings(time, value, middle))
    if len(edges) < 2:
        raise WaveformError(f"fewer than one whole cycle from {start:g} to {stop:g} s")
    swings = [value[a:b].max() - value[a:b].min() for a, b in zip(edges[:-1], edges[1:])]
    return float(np.mean(swings))


def duty(time, value, start, stop, level=0.0):
    """Share of whole periods, from the first to the last rising crossing, during which value is above level."""
    time, value = window(time, value, start, stop)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 3:
        raise WaveformError(f"{len(rises)} rising crossings from {start:g} to {stop:g} s, 3 needed")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if len(falls) != len(rises) - 1:
        raise WaveformError(f"{len(rises)} rising and {len(falls)} falling crossings do not alternate")
    high = np.sum(falls - rises[:-1])
    return float(high / (last - first))


def settle_time(time, value, final, tolerance):
    """The last time at which value lies farther than tolerance from final; the record's start if never."""
    time, value = check(time, value)
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise WaveformError(f"still {value[-1] - final:+.3g} from its final value at the end of the record")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def recovery_time(time, value, start, final):
    """Time from the largest excursion after start until the excursion has shrunk by e, a time constant."""
    time, value = check(time, value)
    keep = time >= start
    if keep.sum() < 4:
        raise WaveformError(f"the record ends before {start:g} s")
    time, offset = time[keep], value[keep] - final
    peak = int(np.argmax(np.abs(offset)))
    inside = np.nonzero(np.abs(offset[peak:]) <= abs(offset[peak]) / np.e)[0]
    if not len(inside):
        raise WaveformError(f"the excursion of {offset[peak]:+.3g} never shrinks by e within the record")
    return float(time[peak + inside[0]] - time[peak])


def plateaus(time, value, step, tolerance):
    """Spans (level, start, stop) over which value stays within tolerance of one multiple of step."""
    time, value = check(time, value)
    levels = np.round(value / step) * step
    near = np.abs(value - levels) <= tolerance
    spans, begin = [], None
    for index in range(len(time)):
        same = begin is not None and near[index] and levels[index] == levels[begin]
        if begin is not None and not same:
            spans.append((float(levels[begin]), float(time[begin]), float(time[index - 1])))
            begin = None
        if begin is None and near[index]:
            begin = index
    if begin is not None:
        spans.append((float(levels[begin]), float(time[begin]), float(time[-1])))
    return [(round(level, 6), start, stop) for level, start, stop in spans if stop > start]
