import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from acavco import jitter
from acavco.measure import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

F0 = 2.5e9
C = 1.6e-18  # s, -110 dBc/Hz at 1 MHz
SETTLING = 10e-6  # s, the time constant of a synthetic frequency drift

# Over seeds, c from a 10 us record spreads by 0.47 dB and the direct spectrum by 0.7 dB.
TOLERANCE = 1.5  # dB, on c and on the named figure
SPECTRUM_TOLERANCE = 2.0  # dB


def record(c=C, frequency=F0, length=10.2e-6, step=4e-12, seed=11, drift=0.0):
    """A sine whose phase is a seeded random walk of diffusion constant c, and whose frequency
    settles by the share drift with a 10 us time constant."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, length, step)
    phase = np.cumsum(rng.normal(0, 2 * np.pi * frequency * np.sqrt(c * step), len(time)))
    phase += 2 * np.pi * frequency * drift * SETTLING * (1 - np.exp(-time / SETTLING))
    return time, 0.6 * np.sin(2 * np.pi * frequency * time + phase)


def walk(c=C, frequency=F0, cycles=25000, seed=3, drift=0.0, white=0.0):
    """Crossing times of a random walk, with the frequency drift of record() and white timing error."""
    rng = np.random.default_rng(seed)
    ideal = np.arange(cycles + 1) / frequency
    edges = ideal + np.cumsum(rng.normal(0, np.sqrt(c / frequency), len(ideal)))
    edges -= drift * SETTLING * (1 - np.exp(-ideal / SETTLING))
    return edges + rng.normal(0, white, len(ideal))


def within(measured, known):
    """Whether c, or a phase noise in dB, lies within TOLERANCE of the known answer."""
    return abs(10 * np.log10(measured / known)) <= TOLERANCE


def within_db(measured, known, tolerance=TOLERANCE):
    return abs(measured - known) <= tolerance


def write_wrdata(path, time, value):
    table = np.column_stack([time, value / 2, -value / 2])
    np.savetxt(path, table, fmt="%.10e", header="time v(outp) v(outn)", comments=" ")


@pytest.fixture(scope="module")
def nominal():
    return jitter.figures(*record())


# KNOWN ANSWER

def test_diffusion_constant_of_a_known_walk(nominal):
    assert within(nominal["c_s"], C)


def test_phase_noise_at_1mhz_of_a_known_walk(nominal):
    known = 10 * np.log10(F0**2 * C / 1e6**2)
    assert known == pytest.approx(-110.0, abs=0.01)
    assert within_db(nominal["pn_1mhz_dbc"], known)
    assert within_db(nominal["pn_1mhz_psd_dbc"], known, SPECTRUM_TOLERANCE)


def test_accumulated_jitter_over_1us(nominal):
    assert within(nominal["jitter_1us_fs"] ** 2, C * 1e-6 * 1e30)


def test_period_jitter(nominal):
    assert nominal["jitter_cycle_fs"] == pytest.approx(np.sqrt(C / F0) * 1e15, rel=0.02)


def test_cycles_after_the_start_up(nominal):
    assert 0 <= round((10.2e-6 - jitter.SETTLE) * F0) - nominal["cycles"] <= 2


def test_a_factor_of_2_lies_outside_the_tolerance(nominal):
    known = jitter.phase_noise(C, F0, 1e6)
    for factor in (2.0, 0.5):
        assert not within(factor * C, C)
        assert not within_db(jitter.phase_noise(factor * C, F0, 1e6), known)
        assert not within_db(known + 10 * np.log10(factor), known, SPECTRUM_TOLERANCE)
    doubled = jitter.figures(*record(c=2 * C, seed=12))
    assert within(doubled["c_s"], 2 * C)
    assert not within(doubled["c_s"], C)
    assert not within_db(doubled["pn_1mhz_dbc"], known)
    assert doubled["pn_1mhz_dbc"] > nominal["pn_1mhz_dbc"]


# FREQUENCY

@pytest.mark.parametrize("frequency", [2.45e9, 2.55e9])
def test_frequency_of_a_clean_sine(frequency):
    time, value = record(c=0.0, frequency=frequency, length=300e-9)
    assert jitter.frequency(jitter.rising_times(time, value)) == pytest.approx(frequency, rel=1e-7)


def test_frequency_of_a_walk(nominal):
    assert nominal["f_ghz"] == pytest.approx(F0 / 1e9, rel=1e-5)


def test_start_up_is_left_out():
    time, value = record(c=0.0, length=300e-9)
    edges = jitter.rising_times(time, value)
    assert edges[0] >= jitter.SETTLE
    assert edges[0] - jitter.SETTLE < 1 / F0


# DRIFT AND WHITE ERROR

def test_a_slow_drift_is_taken_out():
    edges = walk(drift=3e-4)
    spans = jitter.lags(100, 2500)
    assert within(jitter.diffusion(spans / F0, jitter.accumulated_jitter(edges, spans)), C)
    assert jitter.diffusion(spans / F0, jitter.accumulated_jitter(edges, spans, degree=1)) > 4 * C


@pytest.mark.parametrize("drift", [3e-4, -3e-4])
def test_drift_figure_follows_the_frequency(drift):
    ppm = jitter.figures(*record(drift=drift))["drift_ppm"]
    known = drift * (np.exp(-10.2e-6 / SETTLING) - np.exp(-jitter.SETTLE / SETTLING)) * 1e6
    assert ppm == pytest.approx(known, rel=0.05)


def test_white_timing_error_does_not_accumulate():
    spans = jitter.lags(100, 2500)
    assert within(jitter.diffusion(spans / F0, jitter.accumulated_jitter(walk(white=20e-15), spans)), C)


def exact_share(cycles, k, degree):
    """The share of detrend_share() from the whole covariance of a short walk."""
    points = np.arange(cycles + 1)
    steps = np.tril(np.ones((cycles + 1, cycles)), -1)
    basis = np.vander(points - cycles / 2, degree + 1)
    residual = (np.eye(cycles + 1) - basis @ np.linalg.pinv(basis)) @ steps
    count = cycles + 1 - k
    spans = residual[k:] - residual[:-k]
    spans -= spans.mean(axis=0)
    return np.sum(spans**2) / (count * k)


@pytest.mark.parametrize("degree", [1, 3, 4])
def test_detrend_share_against_the_whole_covariance(degree):
    spans = [1, 7, 20, 45]
    shares = jitter.detrend_share(90, spans, degree)
    assert shares == pytest.approx([exact_share(90, k, degree) for k in spans], rel=1e-9)
    assert np.all(np.diff(shares) < 0) and shares[0] < 1


def test_accumulated_jitter_restores_a_long_span():
    edges = [walk(cycles=2000, seed=seed) for seed in range(300)]
    spans = np.array([20, 200])
    known = C * spans / F0
    raw = np.mean([[np.var(e[k:] - e[:-k]) for k in spans] for e in (jitter.timing_error(edge)[0] for edge in edges)], axis=0)
    restored = np.mean([jitter.accumulated_jitter(edge, spans) ** 2 for edge in edges], axis=0)
    assert raw[1] / known[1] < 0.85
    assert restored / known == pytest.approx([1, 1], abs=0.05)


def test_diffusion_of_an_exact_line():
    tau = np.geomspace(40e-9, 1e-6, 12)
    assert jitter.diffusion(tau, np.sqrt(3e-19 * tau)) / 3e-19 == pytest.approx(1, abs=1e-12)


# PHASE NOISE

def test_lorentzian_far_from_its_corner():
    assert jitter.phase_noise(C, F0, 1e6) == pytest.approx(10 * np.log10(F0**2 * C / 1e12), abs=1e-6)
    assert jitter.phase_noise(C, F0, 1e7) - jitter.phase_noise(C, F0, 1e6) == pytest.approx(-20.0, abs=1e-6)


def test_lorentzian_at_its_corner():
    corner = np.pi * F0**2 * C
    peak = jitter.phase_noise(C, F0, corner * 1e-6)
    assert peak == pytest.approx(-10 * np.log10(np.pi**2 * F0**2 * C), abs=1e-3)
    assert jitter.phase_noise(C, F0, corner) == pytest.approx(peak - 10 * np.log10(2), abs=1e-6)


# REFUSALS

def test_a_truncated_record_fails():
    time, value = record(length=5e-6)
    with pytest.raises(WaveformError, match="needs 10 us"):
        jitter.figures(time, value)


@pytest.mark.parametrize("offsets", [(1e6, 1e5), (1e5, 1e6)])
def test_the_lowest_offset_sets_the_record_in_either_order(offsets):
    with pytest.raises(WaveformError, match="100000 Hz"):
        jitter.check_record(walk(cycles=30000), offsets)


@pytest.mark.parametrize("offsets", [(1e6, 2e6), (2e6, 1e6)])
def test_a_record_long_enough_for_every_offset(offsets):
    assert jitter.check_record(walk(cycles=30000), offsets) == 1e6


def test_spans_longer_than_the_record_fail():
    with pytest.raises(WaveformError, match="spans of 2500 cycles"):
        jitter.accumulated_jitter(walk(cycles=20000), [1, 2500])


def test_a_short_spectrum_fails():
    with pytest.raises(WaveformError, match="needed for a spectrum"):
        jitter.spectrum(walk(cycles=15000), F0, 1e6)


def test_a_value_that_is_not_finite_fails():
    time, value = record(c=0.0, length=300e-9)
    value[4000] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        jitter.rising_times(time, value)


def test_time_that_does_not_rise_fails():
    time, value = record(c=0.0, length=300e-9)
    time[5000] = time[4999]
    with pytest.raises(WaveformError, match="rise"):
        jitter.rising_times(time, value)


def test_a_record_inside_its_start_up_fails():
    time, value = record(c=0.0, length=50e-9)
    with pytest.raises(WaveformError, match="start-up"):
        jitter.rising_times(time, value)


def test_a_fit_with_too_few_lags_fails():
    tau = np.array([1e-9, 2e-9, 4e-9])
    with pytest.raises(WaveformError, match="lags"):
        jitter.diffusion(tau, np.sqrt(C * tau))


@pytest.mark.parametrize("power", [0.0, -1.0])
def test_a_fit_that_does_not_grow_fails(power):
    tau = np.geomspace(40e-9, 1e-6, 8)
    with pytest.raises(WaveformError, match="does not grow"):
        jitter.diffusion(tau, 1e-13 * (tau / tau[0]) ** (power / 2))


def test_white_error_alone_is_not_a_walk():
    spans = jitter.lags(100, 2500)
    with pytest.raises(WaveformError, match="does not grow"):
        jitter.diffusion(spans / F0, jitter.accumulated_jitter(walk(c=1e-26, white=20e-15), spans))


def test_a_jitter_of_zero_fails():
    tau = np.geomspace(40e-9, 1e-6, 8)
    with pytest.raises(WaveformError, match="not finite and positive"):
        jitter.diffusion(tau, np.zeros_like(tau))


# COMMAND

def test_command_prints_every_figure(tmp_path, capsys):
    frequency, c = 100e6, 4e-17
    time, value = record(c=c, frequency=frequency, step=100e-12, seed=5)
    write_wrdata(tmp_path / "pn.dat", time, value)
    jitter.main(["jitter", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"f_ghz", "c_s", "pn_1mhz_dbc", "jitter_1us_fs", "cycles"} <= set(printed)
    assert float(printed["f_ghz"]) == pytest.approx(0.1, rel=1e-4)
    assert within_db(float(printed["pn_1mhz_dbc"]), jitter.phase_noise(c, frequency, 1e6), 3.0)


def test_command_reads_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="pn.dat: no such waveform file"):
        jitter.main(["jitter"])


def test_command_exits_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, "-m", "acavco.jitter", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr
    assert not result.stdout


def test_command_without_a_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="no run folder"):
        jitter.main(["jitter"])
    with pytest.raises(SystemExit, match="no run folder"):
        jitter.main(["jitter", str(tmp_path / "nothing")])


@pytest.mark.parametrize("case, message", [("truncated.dat", "values where the header has"), ("garbled.dat", "not a number")])
def test_command_refuses_a_broken_file(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "pn.dat")
    with pytest.raises(SystemExit, match=message):
        jitter.main(["jitter", str(tmp_path)])


def test_command_refuses_a_short_record(tmp_path):
    time, value = record(frequency=100e6, length=2e-6, step=100e-12)
    write_wrdata(tmp_path / "pn.dat", time, value)
    with pytest.raises(SystemExit, match="needs 10 us"):
        jitter.main(["jitter", str(tmp_path)])
