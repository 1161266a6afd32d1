"""Figures of the whole-circuit benches, read from the waveforms that their decks write.

Run as `python3 -m acavco.post BENCH [FOLDER]` after the deck; FOLDER defaults to $SIGNOFF_DIR.
Each figure is printed as a line `name = number`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import band, measure

TUNE_STEP = 0.1  # V between sweep points
TUNE_SETTLE = 12e-9  # s taken at the end of each plateau
WAKE_AT = 250e-9  # s after enable rises
WAKE_SPAN = 5e-9  # s of record that ends at the wake instant
FINAL_SPAN = 20e-9  # s at the end of a run that give its final state
BAND = (2.40e9, 2.60e9)
CENTRE = 2.50e9
OXIDE_RATING = 1.95  # V, the range of the pfet_01v8 model
RUN_STEP = 4e-12  # s, the decks' maximum step while the oscillator runs
NOISE_STEP = 100e-12  # s, the start-up noise source's step (benches/noise.inc)


def say(name, value):
    if not np.isfinite(value):
        raise measure.WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


# TUNE

def tune_points(data):
    """(vtune, frequency, output swing, tank swing, record) at each plateau of the staircase."""
    points = []
    for level, start, stop in measure.plateaus(data["time"], data["v(tune_source)"], TUNE_STEP, 1e-4):
        if stop - start < TUNE_SETTLE:
            continue
        span = (stop - TUNE_SETTLE, stop)
        out = data["v(outp)"] - data["v(outn)"]
        tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
        points.append((level, measure.frequency(data["time"], out, *span), measure.amplitude(data["time"], out, *span),
                       measure.amplitude(data["time"], tank, *span), span))
    return points


def tuning_gains(volts, hertz):
    """Gain of each segment between sweep points, in Hz/V."""
    return np.diff(hertz) / np.diff(volts)


def band_least_gain(volts, hertz, edges=BAND):
    """Least gain over the segments of the rising side that reach into the band. Infinite if none does.

    The rising side ends at the curve's peak: a loop that passes the peak locks nowhere, so the
    falling side beyond it is not part of the band's cover.
    """
    rising = int(np.argmax(hertz))
    gains = tuning_gains(volts, hertz)[:rising]
    low, high = np.minimum(hertz[:rising], hertz[1:rising + 1]), np.maximum(hertz[:rising], hertz[1:rising + 1])
    inside = (high >= edges[0]) & (low <= edges[1])
    return float(gains[inside].min()) if inside.any() else float("inf")


def rising_segment(hertz, target):
    """Index of the first segment before the curve's peak whose frequency rises through target, or None."""
    for index in range(int(np.argmax(hertz))):
        if hertz[index] <= target < hertz[index + 1]:
            return index
    return None


def crossing_gain(volts, hertz, target=CENTRE):
    """Gain of the first segment whose frequency rises through target, or None."""
    index = rising_segment(hertz, target)
    return None if index is None else float(tuning_gains(volts, hertz)[index])


def vtune_at(volts, hertz, target):
    """vtune at which the curve first rises through target, interpolated, or None."""
    index = rising_segment(hertz, target)
    if index is None:
        return None
    share = (target - hertz[index]) / (hertz[index + 1] - hertz[index])
    return float(volts[index] + share * (volts[index + 1] - volts[index]))


def tune(folder):
    band.report(folder, say)
    data = measure.read_wrdata(folder / "tune.dat", ["v(tune_source)", "v(vtune)", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)", "v(xdut.xcore.tail)"])
    points = tune_points(data)
    volts = np.array([point[0] for point in points])
    expected = np.round(np.arange(0.2, 1.6 + 1e-9, TUNE_STEP), 6)
    if len(volts) != len(expected) or np.any(np.abs(volts - expected) > 1e-6):
        raise measure.WaveformError(f"the sweep reached vtune {list(volts)}, not 0.2 to 1.6 V in {TUNE_STEP} V steps")
    hertz = np.array([point[1] for point in points])
    for volt, frequency, swing, tank, _ in points:
        tag = f"{volt:.1f}".replace(".", "p")
        say(f"f_v{tag}_ghz", frequency / 1e9)
        say(f"vout_v{tag}_mvpp", swing * 1e3)
        say(f"tank_v{tag}_vpp", tank)
    say("f_lo_ghz", hertz[0] / 1e9)
    say("f_hi_ghz", hertz[-1] / 1e9)
    say("f_peak_ghz", hertz.max() / 1e9)
    say("vtune_peak_v", volts[hertz.argmax()])
    least = band_least_gain(volts, hertz)
    if np.isfinite(least):
        say("kvco_band_least_mhz_v", least / 1e6)
    gain = crossing_gain(volts, hertz)
    if gain is not None:
        say("kvco_mhz_v", gain / 1e6)
    say("vout_least_mvpp", min(point[2] for point in points) * 1e3)
    for edge, name in zip(BAND, ("vtune_band_lo_v", "vtune_band_hi_v")):
        volt = vtune_at(volts, hertz, edge)
        if volt is not None:
            say(name, volt)

    # second harmonic at the stair nearest the band centre
    nearest = int(np.argmin(np.abs(hertz - CENTRE)))
    start, stop = points[nearest][4]
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    common = 0.5 * (data["v(xdut.tp)"] + data["v(xdut.tn)"])
    say("vtune_2f0_v", volts[nearest])
    say("tail_2f0_mv", 1e3 * second_harmonic(data["time"], data["v(xdut.xcore.tail)"], tank, start, stop))
    say("cm_2f0_mv", 1e3 * second_harmonic(data["time"], common, tank, start, stop))

    # device stress, over the measured spans
    time, peaks = data["time"], {"vgc": [], "vgs": [], "vds": []}
    for volt, *_, (start, stop) in points:
        keep = (time >= start) & (time <= stop)
        tp, tn, tail = (data[name][keep] for name in ("v(xdut.tp)", "v(xdut.tn)", "v(xdut.xcore.tail)"))
        peaks["vgc"].append(max(tp.max(), tn.max()) - data["v(vtune)"][keep].min())
        peaks["vgs"].append(max((tn - tail).max(), (tp - tail).max()))
        peaks["vds"].append(max((tp - tail).max(), (tn - tail).max()))
    say("varactor_vgc_peak_v", max(peaks["vgc"]))
    say("varactor_vgc_v0p2_v", peaks["vgc"][0])
    say("pair_vgs_peak_v", max(peaks["vgs"]))
    say("pair_vds_peak_v", max(peaks["vds"]))
    say("varactor_rated_from_v", rated_from(volts, peaks["vgc"]))


def second_harmonic(time, value, reference, start, stop):
    """Peak amplitude of value at twice the frequency of reference, over its whole periods in the window.

    The periods run from the first to the last rising zero crossing of reference, so the sum
    holds an exact number of cycles at 2 f0 whatever the sampling.
    """
    edges = measure.crossings(*measure.window(time, reference, start, stop))
    if len(edges) < 3:
        raise measure.WaveformError(f"{len(edges)} rising crossings from {start:g} to {stop:g} s, 3 needed")
    fundamental = (len(edges) - 1) / (edges[-1] - edges[0])
    return float(abs(measure.harmonic(time, value, edges[0], edges[-1], 2 * fundamental)))


def rated_from(volts, stress, rating=OXIDE_RATING):
    """The least vtune from which every sweep point stays within the rating; above the sweep if none."""
    start = len(volts)
    while start > 0 and stress[start - 1] <= rating:
        start -= 1
    return float(volts[start]) if start < len(volts) else float(volts[-1] + TUNE_STEP)


# WAKE

def rise_time(data):
    """The last time at which enable rises through half its swing."""
    enable = data["v(en)"]
    edges = measure.crossings(data["time"], enable, 0.5 * (enable.max() + enable.min()))
    if not len(edges) or enable.max() - enable.min() < 0.5:
        raise measure.WaveformError("enable never rises")
    return float(edges[-1])


def check_stepping(time, start):
    """Raise unless the record from start on keeps the running step and the noise source steps throughout.

    The noise source steps on breakpoints of its own, and ngspice cuts the step after each one, so
    every step of the source shows as a point on its grid followed by a short step. A source that
    has stopped stepping, which happens when a step lands on its next breakpoint unforced, leaves
    the grid without such points and the oscillator running from the value it froze at.
    """
    time = np.asarray(time, float)
    kept = time[time >= start]
    if len(kept) < 2:
        raise measure.WaveformError(f"the record ends before {start:g} s")
    widest = float(np.diff(kept).max())
    if widest > RUN_STEP * (1 + 1e-6):
        raise measure.WaveformError(f"a step of {widest:.3g} s after {start:g} s, more than {RUN_STEP:g} s")
    grid = np.arange(np.ceil(start / NOISE_STEP), np.floor(kept[-1] / NOISE_STEP)) * NOISE_STEP
    index = np.clip(np.searchsorted(kept, grid - 1e-15), 0, len(kept) - 2)
    stepped = (np.abs(kept[index] - grid) <= 1e-15) & (np.diff(kept)[index] < RUN_STEP / 4)
    if not stepped.all():
        raise measure.WaveformError(f"the noise source stops stepping at {grid[~stepped][0]:.6g} s ({(~stepped).sum()} of {len(grid)} steps missed)")


def final_state(data):
    """Frequency and swings over the last FINAL_SPAN of a run."""
    time = data["time"]
    span = (time[-1] - FINAL_SPAN, time[-1])
    out = data["v(outp)"] - data["v(outn)"]
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    return {"f": measure.frequency(time, out, *span), "out": measure.amplitude(time, out, *span),
            "tank": measure.amplitude(time, tank, *span), "span": span}


def wake(folder):
    band.report(folder, say)
    names = ["v(en)", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)", "v(xdut.nbias)", "i(vsupply)", "i(vbiassupply)"]
    woken, reference = (measure.read_wrdata(folder / file, names) for file in ("wake.dat", "ref.dat"))
    settled, late = final_state(reference), final_state(woken)
    check_stepping(reference["time"], reference["time"][0])
    check_stepping(woken["time"], rise_time(woken))
    instant = rise_time(woken) + WAKE_AT
    if instant > woken["time"][-1]:
        raise measure.WaveformError(f"the wake run ends {instant - woken['time'][-1]:.3g} s before its wake instant")
    span = (instant - WAKE_SPAN, instant)
    time = woken["time"]
    tank = woken["v(xdut.tp)"] - woken["v(xdut.tn)"]
    out = woken["v(outp)"] - woken["v(outn)"]
    amplitude = measure.amplitude(time, tank, *span)
    frequency = measure.frequency(time, out, *span)
    say("amp_ratio", amplitude / settled["tank"])
    say("f_err_pct", 100 * abs(frequency / settled["f"] - 1))
    say("f_ghz", late["f"] / 1e9)
    say("vout_mvpp", late["out"] * 1e3)
    say("f_ref_ghz", settled["f"] / 1e9)
    say("tank_vpp", settled["tank"])

    # tail gate at the wake instant, averaged over the span since it carries ripple from the tank
    gate = time_mean(time, woken["v(xdut.nbias)"], *span)
    final = time_mean(reference["time"], reference["v(xdut.nbias)"], *settled["span"])
    say("tail_step_mv", 1e3 * (gate - final))
    say("tail_tau_ns", 1e9 * measure.recovery_time(time, woken["v(xdut.nbias)"], instant - WAKE_AT, final))

    # supply power, enabled, bias generator included
    volts = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(volts):
        raise measure.WaveformError("SIGNOFF_VDD is not set, so power cannot be computed")
    supply = -time_mean(reference["time"], reference["i(vsupply)"], *settled["span"])
    bias = -time_mean(reference["time"], reference["i(vbiassupply)"], *settled["span"])
    say("i_supply_ma", supply * 1e3)
    say("p_mw", volts * (supply + bias) * 1e3)


def time_mean(time, value, start, stop):
    time, value = measure.window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


# CORE

def core(folder):
    settled = final_state(measure.read_wrdata(folder / "core.dat", ["v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)"]))
    say("tank_vpp", settled["tank"])
    say("f_ghz", settled["f"] / 1e9)


# MISMATCH

def mc(folder):
    band.report(folder, say)
    data = measure.read_wrdata(folder / "mc.dat", ["v(en)", "v(outp)", "v(outn)"])
    time = data["time"]
    span = (time[-1] - FINAL_SPAN, time[-1])
    out = data["v(outp)"] - data["v(outn)"]
    swing = float(out[time >= span[0]].max() - out[time >= span[0]].min())
    try:
        frequency = measure.frequency(time, out, *span)
        duty = measure.duty(time, out, *span)
        swing = measure.amplitude(time, out, *span)
    except measure.WaveformError:
        frequency, duty = 0.0, float("nan")
    started = frequency > 1e9 and swing >= 0.4
    say("vout_mvpp", swing * 1e3)
    say("started", float(started))
    if started:
        say("f_ghz", frequency / 1e9)
        say("duty_pct", 100 * duty)


def selection(folder):
    band.report(folder, say)


BENCHES = {"tune": tune, "wake": wake, "mc": mc, "core": core, "band": selection}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m acavco.post {{{'|'.join(BENCHES)}}} [FOLDER]")
    name = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    folder = Path(name)
    if not name or not folder.is_dir():
        sys.exit("no run folder: give one or set SIGNOFF_DIR")
    try:
        BENCHES[argv[1]](folder)
    except measure.WaveformError as error:
        sys.exit(f"error: {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
