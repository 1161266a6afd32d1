"""Phase noise of the oscillator from the rising crossings of a long transient record.

Run as `python3 -m acavco.jitter [FOLDER]` after benches/pn_tran.sp; FOLDER defaults to $SIGNOFF_DIR.
Each figure is printed as a line `name = number`.
"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.signal import welch

from . import measure
from .measure import WaveformError
from .post import say

SETTLE = 60e-9  # s of start-up left out at the start of a record
OFFSET = 1e6  # Hz, the offset of the named figure
SPAN = 1e-6  # s, the span of the accumulated-jitter figure
OFFSET_PERIODS = 10  # periods of the lowest offset that a record must hold
LEAST_SPANS = 10  # whole k-cycle spans in the record, at the longest lag
# The fit leaves out spans shorter than 1/25 of the offset's period. In the macro's record the
# walk runs up to a third slower over the first hundred cycles or so than over long spans, most
# likely while amplitude noise is still turning into phase, and the offset sees the long rate.
FIT_SPANS = (0.04, 1.0)  # lags of the fit, in periods of the offset
LAG_COUNT = 16  # lags of the fit, spaced evenly in log
LEAST_LAGS = 4
DRIFT_DEGREE = 4  # polynomial in the cycle number taken out of the crossing times
SEGMENT_PERIODS = 4  # periods of the offset in one segment of the spectrum
BAND = (0.5, 4.0)  # bins of the spectrum, in units of the offset


# CROSSINGS

def rising_times(time, value, settle=SETTLE):
    """Rising zero crossings of value, leaving out the first settle seconds of the record."""
    time, value = measure.check(time, value)
    start = time[0] + settle
    if start >= time[-1]:
        raise WaveformError(f"the record ends at {time[-1]:g} s, inside its {settle:g} s of start-up")
    keep = time >= start
    edges = measure.crossings(time[keep], value[keep])
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} rising crossings after the start-up, 3 needed")
    return edges


def frequency(edges):
    """Mean frequency over the whole periods between the first and last crossing."""
    return (len(edges) - 1) / (edges[-1] - edges[0])


def timing_error(edges, degree=DRIFT_DEGREE):
    """Each crossing's time less a polynomial in the cycle number, fitted over the record.

    The polynomial takes out the mean period and any slow drift of the frequency, such as the
    tail gate settling through its 500 kohm filter, which would otherwise read as phase noise
    at long spans.
    """
    edges = np.asarray(edges, float)
    if len(edges) < degree + 3:
        raise WaveformError(f"{len(edges)} crossings cannot carry a drift of degree {degree}")
    cycles = np.arange(len(edges), dtype=float)
    trend = np.polynomial.Polynomial.fit(cycles, edges, degree)
    return edges - trend(cycles), trend


def detrend_share(cycles, spans, degree=DRIFT_DEGREE):
    """Share of a random walk's k-span variance that is left after timing_error(), for each k.

    The polynomial and the mean of the spans take out part of the walk itself, more so as k
    grows towards the record's length. The share is exact for a walk of independent steps over
    the given number of cycles. It is the expected squared norm of the centred differences of
    the detrended walk, split into the plain walk, the projection onto the polynomials and the
    cross term, so that no matrix as large as the record is formed.
    """
    points = cycles + 1
    basis, _ = np.linalg.qr(np.polynomial.legendre.legvander(np.linspace(-1, 1, points), degree))
    tail = np.cumsum(basis[::-1], axis=0)[::-1][1:]  # each step's weight on the basis
    tail_gram = tail.T @ tail
    index = np.arange(points - 1)
    shares = []
    for k in spans:
        count = points - k
        if k < 1 or count < 2:
            raise WaveformError(f"{cycles} cycles hold no spans of {k} cycles")
        difference = basis[k:] - basis[:-k]
        difference -= difference.mean(axis=0)
        high, low = np.minimum(index, count - 1) + 1, np.maximum(index - k + 1, 0)
        covered = high - low  # spans that hold each step
        running = np.vstack([np.zeros(basis.shape[1]), np.cumsum(difference, axis=0)])
        plain = count * k - covered @ covered / count
        cross = np.sum((running[high] - running[low]) * tail)
        projected = np.trace(difference.T @ difference @ tail_gram)
        shares.append((plain - 2 * cross + projected) / (count * k))
    return np.array(shares)


def check_record(edges, offsets):
    """Raise WaveformError unless the crossings span OFFSET_PERIODS periods of the lowest offset."""
    lowest = min(offsets)
    if lowest <= 0:
        raise WaveformError(f"an offset of {lowest:g} Hz")
    length = edges[-1] - edges[0]
    if length < OFFSET_PERIODS / lowest:
        raise WaveformError(f"{len(edges) - 1} cycles span {length * 1e6:.4g} us, and an offset of {lowest:g} Hz "
                            f"needs {OFFSET_PERIODS / lowest * 1e6:.4g} us")
    return lowest


# ACCUMULATED JITTER

def lags(shortest, longest, count=LAG_COUNT):
    """Whole cycle counts from shortest to longest, spaced evenly in log."""
    if not 1 <= shortest < longest:
        raise WaveformError(f"no lags from {shortest} to {longest} cycles")
    return np.unique(np.round(np.geomspace(shortest, longest, count)).astype(int))


def accumulated_jitter(edges, spans, degree=DRIFT_DEGREE):
    """Standard deviation of the length of the k-cycle spans, for each k in spans.

    The drift is taken out first, and each variance is divided by the share of a random walk's
    variance that the drift's fit leaves.
    """
    error, _ = timing_error(edges, degree)
    cycles = len(error) - 1
    variance = []
    for k in spans:
        if k < 1 or k * LEAST_SPANS > cycles:
            raise WaveformError(f"{cycles} cycles hold fewer than {LEAST_SPANS} spans of {k} cycles")
        variance.append(np.var(error[k:] - error[:-k]))
    return np.sqrt(np.array(variance) / detrend_share(cycles, spans, degree))


def diffusion(tau, sigma):
    """c of sigma^2 = c * tau, fitted by least squares through the origin.

    Each point is weighted by the spread of a variance taken over overlapping spans, which
    goes as c * tau times the square root of tau. The variance must grow at least as the
    square root of tau, so that white timing error alone is not read as a walk.
    """
    tau, sigma = np.asarray(tau, float), np.asarray(sigma, float)
    if tau.shape != sigma.shape or len(tau) < LEAST_LAGS:
        raise WaveformError(f"{len(tau)} lags to fit, {LEAST_LAGS} needed")
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(sigma))) or np.any(tau <= 0) or np.any(sigma <= 0):
        raise WaveformError("a lag or a jitter is not finite and positive")
    growth = np.polyfit(np.log(tau), 2 * np.log(sigma), 1)[0]
    if not growth >= 0.5:
        raise WaveformError(f"the jitter does not grow with the span: its variance goes as tau^{growth:.2f}")
    return float(np.sum(sigma**2 / tau**2) / np.sum(1 / tau))


# PHASE NOISE

def phase_noise(c, f0, offset):
    """Lorentzian spectrum of a phase random walk of diffusion constant c, in dBc/Hz."""
    if not (c > 0 and f0 > 0 and offset > 0):
        raise WaveformError(f"no phase noise for c = {c:g} s, f0 = {f0:g} Hz, offset = {offset:g} Hz")
    return float(10 * np.log10(f0**2 * c / (np.pi**2 * f0**4 * c**2 + offset**2)))


def spectrum(edges, f0, offset):
    """Phase noise at offset, in dBc/Hz, from a Welch spectrum of the crossings' excess phase.

    The spectrum is taken of the period deviations, one a cycle, and divided by the response
    of the difference, so the phase's own low-frequency power does not leak through the window.
    The bins from half to four times the offset are referred to it as 1/f^2 and averaged.
    """
    deviation = np.diff(timing_error(edges)[0])
    length = int(round(SEGMENT_PERIODS * f0 / offset))
    if len(deviation) < 2 * length:
        raise WaveformError(f"{len(deviation)} cycles, {2 * length} needed for a spectrum at {offset:g} Hz")
    hertz, density = welch(deviation, fs=f0, nperseg=length, detrend="linear")
    band = (hertz >= BAND[0] * offset) & (hertz <= BAND[1] * offset)
    phase = (2 * np.pi * f0) ** 2 * density[band] / (2 * np.sin(np.pi * hertz[band] / f0)) ** 2
    single = 0.5 * phase * (hertz[band] / offset) ** 2
    return float(10 * np.log10(single.mean()))


# RECORD

def figures(time, value, settle=SETTLE):
    """Every figure of a record, as {name: value} in the units that the names carry."""
    edges = rising_times(time, value, settle)
    check_record(edges, [OFFSET])
    f0 = frequency(edges)
    longest = f0 / OFFSET
    spans = lags(int(round(FIT_SPANS[0] * longest)), int(round(FIT_SPANS[1] * longest)))
    c = diffusion(spans / f0, accumulated_jitter(edges, spans))
    _, trend = timing_error(edges)
    period = trend.deriv()(np.array([0.0, len(edges) - 1]))
    return {
        "f_ghz": f0 / 1e9,
        "c_s": c,
        "pn_1mhz_dbc": phase_noise(c, f0, OFFSET),
        "pn_1mhz_psd_dbc": spectrum(edges, f0, OFFSET),
        "jitter_1us_fs": np.sqrt(c * SPAN) * 1e15,
        "jitter_cycle_fs": accumulated_jitter(edges, [1])[0] * 1e15,
        "drift_ppm": (period[0] / period[1] - 1) * 1e6,
        "cycles": len(edges) - 1,
    }


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: python3 -m acavco.jitter [FOLDER]")
    name = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not name or not Path(name).is_dir():
        sys.exit(f"no run folder {name!r}: give one or set SIGNOFF_DIR")
    folder = Path(name)
    try:
        data = measure.read_wrdata(folder / "pn.dat", ["v(outp)", "v(outn)"])
        for figure, value in figures(data["time"], data["v(outp)"] - data["v(outn)"]).items():
            say(figure, value)
    except WaveformError as error:
        sys.exit(f"error: pn_tran: {error}")


if __name__ == "__main__":
    main(sys.argv)
