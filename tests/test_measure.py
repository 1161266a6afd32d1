from pathlib import Path

import numpy as np
import pytest

from acavco import measure, post
from selection import write_record

CASES = Path(__file__).parent / "cases"


def sine(frequency=2.5e9, amplitude=0.45, offset=0.0, length=20e-9, step=4e-12, phase=0.3):
    time = np.arange(0, length, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))


# FREQUENCY

@pytest.mark.parametrize("frequency", [2.25e9, 2.5e9, 2.75e9])
def test_frequency_of_a_sine(frequency):
    time, value = sine(frequency)
    assert measure.frequency(time, value, 2e-9, 18e-9) == pytest.approx(frequency, rel=1e-4)


def test_frequency_ignores_offset_when_level_follows():
    time, value = sine(offset=1.8)
    assert measure.frequency(time, value, 2e-9, 18e-9, level=1.8) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_of_a_frequency_step_reads_each_window():
    time = np.arange(0, 40e-9, 4e-12)
    phase = 2 * np.pi * np.where(time < 20e-9, 2.4e9 * time, 2.4e9 * 20e-9 + 2.6e9 * (time - 20e-9))
    value = np.sin(phase)
    assert measure.frequency(time, value, 2e-9, 19e-9) == pytest.approx(2.4e9, rel=1e-4)
    assert measure.frequency(time, value, 21e-9, 39e-9) == pytest.approx(2.6e9, rel=1e-4)


def test_crossings_tell_rise_from_fall():
    time, value = sine(frequency=1e9, phase=0.0, length=3e-9)
    rises = measure.crossings(time, value, edge="rise")
    falls = measure.crossings(time, value, edge="fall")
    assert rises[1] == pytest.approx(1e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_too_few_cycles_fail():
    time, value = sine(length=2.2e-9)
    with pytest.raises(measure.WaveformError, match="rising crossings"):
        measure.frequency(time, value, 0, 2.1e-9)


def test_a_flat_line_has_no_frequency():
    time = np.arange(0, 20e-9, 4e-12)
    with pytest.raises(measure.WaveformError):
        measure.frequency(time, np.full_like(time, 1.8), 2e-9, 18e-9)


# AMPLITUDE

def test_amplitude_is_peak_to_peak():
    time, value = sine(amplitude=0.45, offset=1.8)
    assert measure.amplitude(time, value, 2e-9, 18e-9) == pytest.approx(0.9, rel=1e-3)


def test_amplitude_reads_the_window_of_a_growing_envelope():
    time = np.arange(0, 40e-9, 4e-12)
    envelope = np.where(time < 20e-9, 0.2, 0.6)
    value = envelope * np.sin(2 * np.pi * 2.5e9 * time)
    assert measure.amplitude(time, value, 5e-9, 15e-9) == pytest.approx(0.4, rel=1e-3)
    assert measure.amplitude(time, value, 25e-9, 35e-9) == pytest.approx(1.2, rel=1e-3)


# DUTY

@pytest.mark.parametrize("share", [0.47, 0.5, 0.53])
def test_duty_of_a_square_wave(share):
    time = np.arange(0, 20e-9, 1e-12)
    phase = (time * 2.5e9 + 0.1) % 1.0
    value = np.where(phase < share, 0.6, -0.6) + 0.01 * np.sin(2 * np.pi * 2.5e9 * time)
    assert measure.duty(time, value, 1e-9, 19e-9) == pytest.approx(share, abs=2e-3)


def test_duty_sign_follows_the_level():
    time = np.arange(0, 20e-9, 1e-12)
    value = np.sin(2 * np.pi * 2.5e9 * time) + 0.3
    high = measure.duty(time, value, 1e-9, 19e-9)
    low = measure.duty(time, -value, 1e-9, 19e-9)
    assert high > 0.55 and low < 0.45
    assert high + low == pytest.approx(1.0, abs=1e-3)


# HARMONIC
# Each record holds a mean, a fundamental and a second harmonic, sampled unevenly as ngspice
# writes it. Linear interpolation of samples at most 3 ps apart reads 2.5 GHz 1e-4 low and
# 5 GHz 4e-4 low, hence the tolerances.

F0 = 2.5e9


def uneven(length=8e-9, seed=5):
    rng = np.random.default_rng(seed)
    return np.cumsum(rng.uniform(0.5e-12, 3e-12, int(length / 1.6e-12)))


def record(time, first=0.3 * np.exp(-0.4j), second=0.05 * np.exp(1.0j), mean=0.9):
    phase = 2 * np.pi * F0 * time
    return mean + (first * np.exp(1j * phase)).real + (second * np.exp(2j * phase)).real


@pytest.mark.parametrize("start, stop", [(2e-9, 6e-9), (2.4e-9, 7.6e-9), (0.4e-9, 1.2e-9)])
def test_harmonic_of_whole_periods(start, stop):
    time = uneven()
    value = record(time)
    assert measure.harmonic(time, value, start, stop, F0) == pytest.approx(0.3 * np.exp(-0.4j), abs=1e-4)
    assert measure.harmonic(time, value, start, stop, 2 * F0) == pytest.approx(0.05 * np.exp(1.0j), abs=1e-4)


@pytest.mark.parametrize("start", [2.13e-9, 2.39e-9, 1.61e-9])
def test_harmonic_of_a_span_of_part_periods_takes_the_whole_ones_before_its_end(start):
    time = uneven()
    value = record(time)
    stop = 6e-9
    whole = measure.harmonic(time, value, stop - np.floor((stop - start) * F0) / F0, stop, F0)
    assert measure.harmonic(time, value, start, stop, F0) == whole
    assert whole == pytest.approx(0.3 * np.exp(-0.4j), abs=1e-4)


def test_harmonic_is_exact_on_a_linear_record():
    # A triangle wave sampled at its corners is its own interpolant: fundamental 8/pi^2.
    time = np.arange(41) / (4 * F0)
    value = np.array([0.0, 1.0, 0.0, -1.0] * 10 + [0.0]) + 0.7
    assert measure.harmonic(time, value, 0.0, time[-1], F0) == pytest.approx(-8j / np.pi ** 2, rel=1e-12, abs=1e-15)
    assert abs(measure.harmonic(time, value, 0.0, time[-1], 2 * F0)) < 1e-14


def test_harmonic_of_short_steps_near_a_breakpoint():
    time = np.sort(np.concatenate((uneven(), 3e-9 + np.logspace(-18, -13, 30))))
    assert measure.harmonic(time, record(time), 2e-9, 6e-9, F0) == pytest.approx(0.3 * np.exp(-0.4j), abs=1e-4)


def test_mean_of_whole_periods_with_its_ends_interpolated():
    time = uneven()
    assert measure.mean(time, record(time), 2.0003e-9, 6.0003e-9) == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(2e-9, 2.3e-9), (-1e-9, 4e-9), (2e-9, 9e-9)])
def test_harmonic_of_no_whole_period_or_outside_the_record_fails(start, stop):
    time = uneven()
    with pytest.raises(measure.WaveformError):
        measure.harmonic(time, record(time), start, stop, F0)


# SETTLING AND PLATEAUS

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 10001)
    value = 1 - np.exp(-time / 10e-9)
    assert measure.settle_time(time, value, 1.0, 0.1) == pytest.approx(10e-9 * np.log(10), rel=1e-3)


def test_unsettled_record_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.WaveformError, match="end of the record"):
        measure.settle_time(time, time * 1e8, 2.0, 0.01)


def test_plateaus_of_a_staircase():
    time = np.linspace(0, 30e-9, 3001)
    value = 0.2 + 0.1 * np.floor(time / 10e-9)
    found = measure.plateaus(time, value, 0.1, 1e-3)
    assert [level for level, *_ in found] == [0.2, 0.3, 0.4]
    assert found[1][1] == pytest.approx(10e-9, abs=2e-11)


# WORST PICKS

@pytest.mark.parametrize("gains", [(400e6, 900e6), (900e6, 400e6)])
def test_band_least_gain_takes_the_smaller_in_either_order(gains):
    volts = np.array([0.5, 0.6, 0.7, 0.8])
    hertz = np.array([2.42e9, 2.42e9 + gains[0] * 0.1])
    hertz = np.append(hertz, [hertz[-1] + gains[1] * 0.1, 2.9e9])
    assert post.band_least_gain(volts, hertz) == pytest.approx(min(gains), rel=1e-9)


def test_band_least_gain_sees_a_fall_inside_the_band():
    volts = np.array([0.2, 0.5, 0.8, 1.1])
    hertz = np.array([2.30e9, 2.55e9, 2.50e9, 2.70e9])
    assert post.band_least_gain(volts, hertz) < 0


def test_band_least_gain_leaves_out_segments_outside_the_band():
    volts = np.array([0.2, 0.5, 0.8, 1.1])
    hertz = np.array([2.00e9, 2.05e9, 2.50e9, 2.90e9])
    assert post.band_least_gain(volts, hertz) == pytest.approx(0.4e9 / 0.3, rel=1e-9)


# A turned-over curve: rising to 2.70 GHz at 0.6 V, then falling. The rising segments in the band
# have 1.2, 0.7 and 1.3 GHz/V, so 0.7 GHz/V is the least whatever the falling tail does.
RISING = [2.30e9, 2.38e9, 2.50e9, 2.57e9, 2.70e9]


@pytest.mark.parametrize("tail", [[2.58e9, 2.50e9, 2.45e9, 2.42e9], [2.68e9, 2.65e9, 2.63e9, 2.61e9],
                                  [2.62e9, 2.55e9, 2.38e9, 2.20e9]])
def test_band_least_gain_takes_the_rising_side_of_a_turned_over_curve(tail):
    volts = np.round(np.arange(0.2, 1.01, 0.1), 6)
    assert post.band_least_gain(volts, np.array(RISING + tail)) == pytest.approx(0.7e9, rel=1e-9)


@pytest.mark.parametrize("gains", [(0.7e9, 1.0e9), (1.0e9, 0.7e9)])
def test_band_least_gain_on_the_rising_side_in_either_order(gains):
    volts = np.array([0.2, 0.3, 0.4, 0.5, 0.6])
    hertz = np.array([2.38e9, 2.38e9 + 0.1 * gains[0], 2.38e9 + 0.1 * sum(gains), 2.75e9, 2.60e9])
    assert post.band_least_gain(volts, hertz) == pytest.approx(0.7e9, rel=1e-6)


@pytest.mark.parametrize("hertz", [[2.30e9, 2.45e9, 2.62e9, 2.58e9, 2.75e9, 2.70e9],
                                   [2.30e9, 2.42e9, 2.38e9, 2.55e9, 2.75e9, 2.70e9]])
def test_band_least_gain_sees_a_dip_across_a_band_edge_below_the_peak(hertz):
    volts = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    assert post.band_least_gain(volts, np.array(hertz)) == pytest.approx(-0.4e9, rel=1e-6)


def test_band_least_gain_of_a_curve_that_only_falls_is_infinite():
    volts = np.array([0.2, 0.3, 0.4])
    assert post.band_least_gain(volts, np.array([2.60e9, 2.50e9, 2.40e9])) == float("inf")


def test_crossing_gain_at_the_centre():
    volts = np.array([0.2, 0.3, 0.4])
    hertz = np.array([2.45e9, 2.53e9, 2.60e9])
    assert post.crossing_gain(volts, hertz) == pytest.approx(800e6, rel=1e-9)
    assert post.crossing_gain(volts, hertz[::-1]) is None


def test_vtune_at_a_band_edge():
    volts = np.array([0.2, 0.3, 0.4])
    hertz = np.array([2.30e9, 2.50e9, 2.70e9])
    assert post.vtune_at(volts, hertz, 2.40e9) == pytest.approx(0.25, abs=1e-9)
    assert post.vtune_at(volts, hertz, 2.60e9) == pytest.approx(0.35, abs=1e-9)
    assert post.vtune_at(volts, hertz[::-1], 2.40e9) is None


@pytest.mark.parametrize("stress, first", [((2.1, 2.0, 1.9, 1.8), 0.4), ((1.9, 2.0, 1.9, 1.8), 0.4),
                                           ((1.9, 1.8, 1.7, 1.6), 0.2), ((2.1, 2.0, 2.0, 1.96), 0.6)])
def test_rated_from_finds_the_last_overstress(stress, first):
    assert post.rated_from(np.array([0.2, 0.3, 0.4, 0.5]), list(stress)) == pytest.approx(first)


# BROKEN INPUT

def test_truncated_file_fails():
    with pytest.raises(measure.WaveformError, match="values where the header has"):
        measure.read_wrdata(CASES / "truncated.dat", ["v(outp)"])


def test_garbled_file_fails():
    with pytest.raises(measure.WaveformError, match="not a number"):
        measure.read_wrdata(CASES / "garbled.dat", ["v(outp)"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(measure.WaveformError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.dat", ["v(outp)"])
    time, value = sine()
    write(tmp_path / "one.dat", {"time": time, "v(outp)": value})
    with pytest.raises(measure.WaveformError, match="no column"):
        measure.read_wrdata(tmp_path / "one.dat", ["v(outn)"])


def test_time_that_runs_back_fails():
    time, value = sine()
    time[50] = time[40]
    with pytest.raises(measure.WaveformError, match="rise strictly"):
        measure.frequency(time, value, 1e-9, 10e-9)


def test_window_outside_the_record_fails():
    time, value = sine(length=10e-9)
    with pytest.raises(measure.WaveformError, match="outside the record"):
        measure.amplitude(time, value, 5e-9, 20e-9)


# WHOLE POST

def test_mc_post_fails_without_its_band_selection(tmp_path):
    time, value = sine(length=60e-9, amplitude=0.3)
    write(tmp_path / "mc.dat", {"time": time, "v(en)": np.where(time > 5e-9, 1.8, 0.0), "v(outp)": 1.5 + value, "v(outn)": 1.5 - value})
    with pytest.raises(measure.WaveformError, match="select.dat"):
        post.mc(tmp_path)


def test_mc_post_reads_a_sine(tmp_path, capsys):
    time, value = sine(length=60e-9, amplitude=0.3)
    enable = np.where(time > 5e-9, 1.8, 0.0)
    write(tmp_path / "mc.dat", {"time": time, "v(en)": enable, "v(outp)": 1.5 + value, "v(outn)": 1.5 - value})
    write_record(tmp_path)
    post.mc(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["band_code"]) == 8
    assert float(printed["started"]) == 1
    assert float(printed["vout_mvpp"]) == pytest.approx(1200, rel=1e-3)
    assert float(printed["f_ghz"]) == pytest.approx(2.5, rel=1e-4)
    assert float(printed["duty_pct"]) == pytest.approx(50, abs=0.2)


def test_mc_post_flags_a_sample_that_never_starts(tmp_path, capsys):
    time = np.arange(0, 60e-9, 4e-12)
    write(tmp_path / "mc.dat", {"time": time, "v(en)": np.where(time > 5e-9, 1.8, 0.0),
                                "v(outp)": np.full_like(time, 1.5), "v(outn)": np.full_like(time, 1.5)})
    write_record(tmp_path)
    post.mc(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["started"]) == 0
    assert "duty_pct" not in printed


# RECOVERY

def dip(tau, depth=-0.5, start=10e-9, final=1.1, length=400e-9, step=0.1e-9):
    time = np.arange(0, length, step)
    value = np.where(time < start, final, final + depth * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("tau", [20e-9, 45e-9, 90e-9])
def test_recovery_time_of_an_exponential(tau):
    time, value = dip(tau)
    assert measure.recovery_time(time, value, 5e-9, 1.1) == pytest.approx(tau, rel=0.01)


def test_recovery_time_tells_a_factor_of_two():
    time, value = dip(45e-9)
    assert not measure.recovery_time(time, value, 5e-9, 1.1) == pytest.approx(90e-9, rel=0.2)


def test_recovery_time_of_a_rise_as_of_a_dip():
    time, value = dip(30e-9, depth=+0.3)
    assert measure.recovery_time(time, value, 5e-9, 1.1) == pytest.approx(30e-9, rel=0.01)


def test_recovery_time_fails_when_the_record_is_cut():
    time, value = dip(45e-9, length=40e-9)
    with pytest.raises(measure.WaveformError):
        measure.recovery_time(time, value, 5e-9, 1.1)


def test_recovery_time_fails_on_garbage():
    time, value = dip(45e-9)
    value[100] = np.nan
    with pytest.raises(measure.WaveformError):
        measure.recovery_time(time, value, 5e-9, 1.1)


def test_crossing_gain_leaves_out_a_rise_past_the_peak():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    assert post.crossing_gain(volts, np.array([2.55e9, 2.60e9, 2.45e9, 2.52e9])) is None
    assert post.crossing_gain(volts, np.array([2.45e9, 2.55e9, 2.40e9, 2.52e9])) == pytest.approx(1e9, rel=1e-9)
    assert post.vtune_at(volts, np.array([2.55e9, 2.60e9, 2.45e9, 2.52e9]), 2.5e9) is None
