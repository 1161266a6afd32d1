import importlib.util

import numpy as np
import pytest

from acavco import model, modelbench, modelruns
from acavco.model import ModelError
from acavco.modelruns import BenchError
from acavco.measure import WaveformError
from planted import planted_copy
from test_model import KELVIN, drive, tank

PHASES = 2 * np.pi * np.arange(32) / 32
FINE = 2 * np.pi * np.arange(3200) / 3200
DENSITY = (5e-12) ** 2


# KNOWN ANSWERS

def known_answer_misses(module):
    """Names of the known-answer cases that a model module gets wrong."""
    misses = []
    phase, amplitude = module.cycle_parts(PHASES, np.full(32, DENSITY))
    if not (np.isclose(phase, DENSITY, rtol=1e-12, atol=0) and np.isclose(amplitude, DENSITY, rtol=1e-12, atol=0)):
        misses.append("stationary")
    crossings = np.where(np.isclose(np.cos(PHASES), 0, atol=1e-9), DENSITY, 0.0)
    phase, amplitude = module.cycle_parts(PHASES, crossings)
    if not (np.isclose(phase, DENSITY / 8, rtol=1e-12, atol=0) and amplitude < 1e-30 * DENSITY):
        misses.append("crossings")
    peaks = np.where(np.isclose(np.sin(PHASES), 0, atol=1e-9), DENSITY, 0.0)
    phase, amplitude = module.cycle_parts(PHASES, peaks)
    if not (np.isclose(amplitude, DENSITY / 8, rtol=1e-12, atol=0) and phase < 1e-30 * DENSITY):
        misses.append("peaks")
    return misses


def test_known_answers_of_the_cycle_weighting():
    assert known_answer_misses(model) == []


def test_a_doubled_weight_is_caught(tmp_path):
    copy = planted_copy(tmp_path, "acavco/model.py", "cycle_weight_doubled.patch")
    spec = importlib.util.spec_from_file_location("doubled_model", copy)
    doubled = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(doubled)
    assert known_answer_misses(doubled) == ["stationary", "crossings", "peaks"]


def test_stationary_parts_give_the_balanced_figure():
    model_tank = tank()
    state = model_tank.state()
    inductor = 4 * model.BOLTZMANN * KELVIN * model_tank.inductor_conductance(state["omega"])
    pair = model_tank.noise_current - inductor
    model_tank.cycle = {"pair_phase": pair, "pair_amplitude": pair, "tail_phase": 0.0, "tail_amplitude": 0.0}
    weighted = model_tank.phase_noise([1e5, 1e6])["terms"]
    balanced = model_tank.phase_noise([1e5, 1e6], balanced=True)["terms"]
    for term in ("tank", "ampm", "total"):
        assert np.allclose(weighted[term], balanced[term], rtol=1e-9, atol=0)


def test_weighted_terms_add_up():
    model_tank = tank(cycle={"pair_phase": 1e-23, "pair_amplitude": 3e-23, "tail_phase": 2e-23, "tail_amplitude": 0.5e-23})
    terms = model_tank.phase_noise([1e6])["terms"]
    assert np.allclose(terms["tank"], sum(terms[name] for name in ("pair", "tail", "inductor", "varactor", "substrate")),
                       rtol=1e-12, atol=0)
    assert terms["tail"] == pytest.approx(2 * terms["pair"], rel=1e-12, abs=0)
    assert np.allclose(terms["total"], terms["tank"] + terms["tune"] + terms["push"] + terms["ampm"], rtol=1e-12, atol=0)


def test_amplitude_part_feeds_am_to_pm_only():
    low = tank(drive=drive(slope=10e-15), cycle={"pair_phase": 1e-23, "pair_amplitude": 1e-23, "tail_phase": 0.0, "tail_amplitude": 0.0})
    high = tank(drive=drive(slope=10e-15), cycle={"pair_phase": 1e-23, "pair_amplitude": 4e-23, "tail_phase": 0.0, "tail_amplitude": 0.0})
    low_terms, high_terms = (case.phase_noise([1e6])["terms"] for case in (low, high))
    assert high_terms["tank"] == pytest.approx(low_terms["tank"], rel=1e-12, abs=0)
    assert high_terms["ampm"] > low_terms["ampm"]


@pytest.mark.parametrize("phases", [PHASES[:-1], PHASES + 0.1, np.linspace(0, 2 * np.pi, 32), PHASES[:4]])
def test_phases_that_are_not_one_even_cycle_fail(phases):
    with pytest.raises(ModelError):
        model.cycle_parts(phases, np.full(len(phases), DENSITY))


def test_negative_density_fails():
    with pytest.raises(ModelError):
        model.cycle_parts(PHASES, np.full(32, -DENSITY))


# TAIL NEAR 2 F0

def test_tail_through_a_hard_switching_pair():
    """Half the tail current steered to each side as the tank changes sign: alpha = sign(cos)/2."""
    phase, amplitude = model.tail_parts(FINE, 0.5 * np.sign(np.cos(FINE)), DENSITY)
    assert phase == pytest.approx(16 / (9 * np.pi ** 2) * DENSITY, rel=2e-3, abs=0)
    assert amplitude == pytest.approx(4 / (9 * np.pi ** 2) * DENSITY, rel=2e-3, abs=0)


def test_tail_through_a_constant_steering_moves_no_phase():
    phase, amplitude = model.tail_parts(PHASES, np.full(32, 0.4), DENSITY)
    assert phase < 1e-12 * DENSITY and amplitude < 1e-12 * DENSITY


def test_second_harmonic_of_a_known_wave():
    wave = 0.3 + 0.2 * np.cos(2 * PHASES + 0.7) + 0.1 * np.sin(PHASES)
    assert model.second_harmonic(PHASES, wave) == pytest.approx(0.2, rel=1e-9, abs=0)


# SUBSTRATE

def test_sheet_resistance_of_a_contacted_rectangle():
    assert model.sheet_resistance(1200.0, 10.0, 40.0) == pytest.approx(1200.0 * 0.25 / 12, rel=1e-9, abs=0)


def test_substrate_conductance_of_a_series_rc():
    omega, capacitance, resistance = 2 * np.pi * 2.5e9, 80e-15, 200.0
    side = omega ** 2 * capacitance ** 2 * resistance / (1 + (omega * capacitance * resistance) ** 2)
    assert model.substrate_conductance(omega, [(capacitance, resistance)]) == pytest.approx(side / 2, rel=1e-9, abs=0)


def test_drawn_well_path():
    capacitance, resistance = model.substrate_sides()["well"]
    assert capacitance == pytest.approx(27.18 * 15.78 * 120e-18, rel=1e-9, abs=0)
    ratio = 15.78 / 27.18
    assert resistance == pytest.approx(950 * ratio / 12 + 4400 * ratio / 12 + 4400 * 0.71 / (2 * (27.18 + 15.78)))


def test_substrate_loss_lowers_the_amplitude_and_adds_its_term():
    plain = tank()
    lossy = tank(substrate=((80e-15, 200.0),))
    assert lossy.state()["amplitude"] < plain.state()["amplitude"]
    assert lossy.state()["substrate"] > 0 and plain.state()["substrate"] == 0
    assert lossy.phase_noise([1e6])["terms"]["substrate"][0] > 0


# THE WEIGHTING RUN

def write_weighting(path, frequency=2.5e9, amplitude=0.8, drift=0.0, periods=8):
    time = np.arange(0, periods / frequency, 1 / (frequency * 200))
    differential = amplitude * np.sin(2 * np.pi * frequency * time)
    common = 1.8 + 0.05 * np.cos(4 * np.pi * frequency * time) + drift * time * frequency
    tail = 1.1 + 0.1 * np.cos(4 * np.pi * frequency * time)
    lines = ["time v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail)"]
    lines += [f"{t:.9e} {c + d / 2:.9e} {c - d / 2:.9e} {v:.9e}" for t, d, c, v in zip(time, differential, common, tail)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_samples_of_a_known_cycle(tmp_path):
    phases, tp, tn, tail = modelruns.sample_cycle(write_weighting(tmp_path / "weight.dat"), 2.5e9)
    assert np.allclose(phases, PHASES)
    assert np.allclose(tp - tn, 0.8 * np.cos(PHASES), atol=2e-4)
    assert np.allclose(tail, 1.1 - 0.1 * np.cos(2 * PHASES), atol=2e-4)


def test_unsettled_weighting_run_fails(tmp_path):
    with pytest.raises(BenchError, match="from one period to the next"):
        modelruns.sample_cycle(write_weighting(tmp_path / "weight.dat", drift=0.02), 2.5e9)


def test_short_weighting_run_fails(tmp_path):
    with pytest.raises(BenchError, match="fewer than three periods"):
        modelruns.sample_cycle(write_weighting(tmp_path / "weight.dat", periods=2), 2.5e9)


def test_missing_weighting_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        modelruns.sample_cycle(tmp_path / "weight.dat", 2.5e9)


def test_garbled_weighting_run_fails(tmp_path):
    path = write_weighting(tmp_path / "weight.dat")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        modelruns.sample_cycle(path, 2.5e9)


# THE HELD RUNS

CORE = {"xpa": "pair", "xpb": "pair"}


def held_point(pair, mirror, steering):
    """A held run's noise and steering: pair and mirror densities (A^2/Hz) at f0 and 2 f0."""
    noise = {"frequency": np.array([2.5e9, 5e9])}
    names = {"onoise.m.xdut.xcore.xpa.msky130_fd_pr__nfet_01v8": pair,
             "onoise.m.xdut.xcore.xmirror.msky130_fd_pr__nfet_01v8": mirror}
    for name, density in names.items():
        noise[name] = np.sqrt(np.array(density))
    noise["onoise_spectrum"] = np.sqrt(sum(np.array(density) for density in names.values()))
    return noise, {"v(current)": np.array([steering])}


def test_cycle_noise_of_known_held_runs():
    steering = 0.4 * np.sign(np.cos(PHASES)) * np.exp(0.3j)
    tail = (30e-12) ** 2
    held = [held_point([DENSITY, DENSITY], [0.0, tail * abs(value) ** 2], value) for value in steering]
    parts = modelbench.cycle_noise(PHASES, held, CORE)
    assert parts["pair_phase"] == pytest.approx(DENSITY, rel=1e-9, abs=0)
    assert parts["pair_amplitude"] == pytest.approx(DENSITY, rel=1e-9, abs=0)
    assert parts["tail_density"] == pytest.approx(tail, rel=1e-9, abs=0)
    expected = model.tail_parts(PHASES, 0.4 * np.sign(np.cos(PHASES)), tail)
    assert parts["tail_phase"] == pytest.approx(expected[0], rel=1e-9, abs=0)
    assert parts["tail_amplitude"] == pytest.approx(expected[1], rel=1e-9, abs=0)


def test_cycle_noise_without_steering_fails():
    held = [held_point([DENSITY, DENSITY], [0.0, 0.0], 0.0) for _ in PHASES]
    with pytest.raises(BenchError, match="steers no current"):
        modelbench.cycle_noise(PHASES, held, CORE)
