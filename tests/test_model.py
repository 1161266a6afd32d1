import re
from pathlib import Path

import numpy as np
import pytest

from acavco import band, model, modelbench, modelruns
from acavco.model import Drive, ModelError, Tank, Varactor
from acavco.modelruns import BenchError

CASES = Path(__file__).parent / "cases"
KELVIN = 300.0
VOLTS = np.linspace(-3.2, 1.6, 4801)  # gate-to-tank voltage of the C-V table

# SYNTHETIC TANK
INDUCTANCE = 5e-9  # H, differential
SERIES_RESISTANCE = 7.85  # ohm, differential
INDUCTOR_CAPACITANCE = 50e-15
DRIVE_CAPACITANCE = 0.75e-12  # what the drive run sees besides the inductor
DRIVE_OMEGA = 2 * np.pi * 2.5e9
PAIR_CONDUCTANCE = 5e-3  # S, G0 of the pair at small amplitude
KNEE = 1.0  # V, A0 at which the pair's conductance has halved
SIDE_CAPACITANCE = 0.6e-12  # one side's varactor
CHANNEL_CAPACITANCE = 0.4e-12
CHANNEL_CONDUCTANCE = 0.05
FINGERS = 40


def flat(value):
    return np.full_like(VOLTS, value)


def varactor(capacitance=None, conductance=CHANNEL_CONDUCTANCE):
    capacitance = flat(SIDE_CAPACITANCE) if capacitance is None else capacitance
    return Varactor(volts=VOLTS, capacitance=capacitance, channel_capacitance=flat(CHANNEL_CAPACITANCE),
                    channel_conductance=flat(conductance), fingers=FINGERS)


def drive(pair=PAIR_CONDUCTANCE, capacitance=DRIVE_CAPACITANCE, slope=0.0, tail=2.0e-3):
    """Re Y(A) = -G0 / (1 + (A/A0)^2) and Im Y(A) = w (C + slope A), tabulated densely."""
    amplitude = np.linspace(0.01, 2.4, 2391)
    conductance = -pair / (1 + (amplitude / KNEE) ** 2)
    susceptance = DRIVE_OMEGA * (capacitance + slope * amplitude)
    return Drive(amplitude=amplitude, admittance=conductance + 1j * susceptance, omega=DRIVE_OMEGA,
                 vtune=0.2, v0=1.8, tail_current=tail)


def tank(varactor_loss=True, side=None, **changes):
    offsets = np.logspace(3, 8, 51)
    fields = dict(vtune=0.2, v0=1.8, temperature=KELVIN - model.ZERO_CELSIUS, varactor=varactor(side), drive=drive(),
                  raised=drive(capacitance=DRIVE_CAPACITANCE + 2e-15, tail=2.1e-3), inductance=INDUCTANCE,
                  series_resistance=SERIES_RESISTANCE, inductor_capacitance=INDUCTOR_CAPACITANCE,
                  noise_current=(20e-12) ** 2, tail_noise=np.full_like(offsets, (5e-12) ** 2),
                  tune_noise=np.full_like(offsets, (10e-9) ** 2), offsets=offsets, varactor_loss=varactor_loss)
    fields.update(changes)
    return Tank(**fields)


def resonant(capacitance):
    """Frequency of the series-loss tank, written out here rather than taken from the model."""
    return np.sqrt(1 / (INDUCTANCE * capacitance) - (SERIES_RESISTANCE / INDUCTANCE) ** 2) / (2 * np.pi)


def side_loss(omega):
    resistance = 1 / (12 * CHANNEL_CONDUCTANCE)
    channel = omega ** 2 * CHANNEL_CAPACITANCE ** 2 * resistance / (1 + (omega * CHANNEL_CAPACITANCE * resistance) ** 2)
    gate = 48.2 * 4.0 / 0.18 / 12 / FINGERS + 0.9 / 2
    return channel + omega ** 2 * SIDE_CAPACITANCE ** 2 * gate


def tank_loss(omega, varactor_loss=True):
    inductor = SERIES_RESISTANCE / (SERIES_RESISTANCE ** 2 + (omega * INDUCTANCE) ** 2)
    return inductor + (0.5 * side_loss(omega) if varactor_loss else 0.0)


# FIRST HARMONIC

@pytest.mark.parametrize("centre, swing", [(-1.0, 0.8), (0.4, 0.3), (-2.0, 1.1)])
def test_first_harmonic_of_a_line_is_its_centre_value(centre, swing):
    values = 2e-12 + 0.3e-12 * VOLTS
    assert model.first_harmonic(VOLTS, values, centre, swing) == pytest.approx(2e-12 + 0.3e-12 * centre, rel=1e-6, abs=0)


@pytest.mark.parametrize("centre, swing", [(-1.0, 0.8), (0.4, 0.6), (-1.5, 1.6)])
def test_first_harmonic_of_a_square(centre, swing):
    result = model.first_harmonic(VOLTS, VOLTS ** 2, centre, swing)
    assert result == pytest.approx(centre ** 2 + swing ** 2 / 4, rel=1e-5, abs=0)


def test_first_harmonic_of_a_constant_is_the_constant():
    assert model.first_harmonic(VOLTS, flat(7.0), 0.0, 1.0) == pytest.approx(7.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("centre, swing", [(1.0, 0.7), (-2.5, 0.8)])
def test_swing_that_leaves_the_table_fails(centre, swing):
    assert model.first_harmonic(VOLTS, VOLTS ** 2, centre, swing - 0.11) > 0
    with pytest.raises(ModelError, match="leaves the curve"):
        model.first_harmonic(VOLTS, VOLTS ** 2, centre, swing)


# RESONANCE

def test_resonance_of_a_lossy_tank():
    inductance, resistance, capacitance = 5e-9, 7.85, 0.8e-12
    lossless = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    found = model.resonance(inductance, resistance, capacitance)
    assert found == pytest.approx(lossless * np.sqrt(1 - resistance ** 2 * capacitance / inductance), rel=1e-12, abs=0)

    quality = 2 * np.pi * lossless * inductance / resistance
    assert 1 - found / lossless == pytest.approx(1 / (2 * quality ** 2), rel=0.01, abs=0)
    assert found < lossless


def test_tank_without_resonance_fails():
    inductance, capacitance = 5e-9, 0.8e-12
    overdamped = np.sqrt(inductance / capacitance) * 1.01
    with pytest.raises(ModelError, match="no resonance"):
        model.resonance(inductance, overdamped, capacitance)


# PHASE NOISE TERMS

@pytest.mark.parametrize("offset", [1e5, 1e6, 1e7])
def test_leeson_form(offset):
    resistance, capacitance, factor, amplitude, f0 = 785.0, 0.8e-12, 2.5, 1.2, 2.5e9
    density = 4 * model.BOLTZMANN * KELVIN * factor / resistance
    power = amplitude ** 2 / (2 * resistance)
    quality = 2 * np.pi * f0 * resistance * capacitance
    known = 2 * model.BOLTZMANN * KELVIN * factor / power * (f0 / (2 * quality * offset)) ** 2
    assert model.leeson(density, capacitance, amplitude, offset) == pytest.approx(known, rel=1e-12, abs=0)


def test_modulation_of_a_known_density():
    assert model.modulation(100e6, (10e-9) ** 2, 1e6) == pytest.approx(5e-13, rel=1e-12, abs=0)
    assert model.modulation(100e6, (10e-9) ** 2, 2e6) == pytest.approx(1.25e-13, rel=1e-12, abs=0)


def test_modulation_matches_the_sidebands_of_a_tone():
    # a tone of peak a at df gives FM sidebands (beta/2)^2 with beta = K a / df, its density a^2/2 in one bin
    gain, tone, offset = 80e6, 1e-4, 1e6
    beta = gain * tone / offset
    assert model.modulation(gain, tone ** 2 / 2, offset) == pytest.approx((beta / 2) ** 2, rel=1e-12, abs=0)


def test_am_to_pm_of_known_values():
    assert model.am_to_pm(1e-12, 20e6, 50e6, 1e6) == pytest.approx(1e-12 * 4e14 / (1e12 + 2.5e15), rel=1e-12, abs=0)


def test_am_to_pm_falls_with_offset_past_the_relaxation():
    tank_term, gain, relaxation = 1e-12, 20e6, 5e6
    low = model.am_to_pm(tank_term, gain, relaxation, 1e3)
    assert model.am_to_pm(tank_term, gain, relaxation, relaxation) == pytest.approx(low / 2, rel=1e-6, abs=0)
    offsets = np.array([1e6, 1e7, 1e8])
    found = model.am_to_pm(tank_term, gain, relaxation, offsets)
    assert found[1] / found[0] == pytest.approx((1e12 + 25e12) / (1e14 + 25e12), rel=1e-12, abs=0)
    assert found[2] / found[1] == pytest.approx((1e14 + 25e12) / (1e16 + 25e12), rel=1e-12, abs=0)


def test_dbc_of_known_values():
    assert model.dbc(1e-12) == pytest.approx(-120.0, abs=1e-12)
    assert np.allclose(model.dbc(np.array([1e-10, 1e-13])), [-100.0, -130.0])


@pytest.mark.parametrize("value", [0.0, -1e-12, np.array([1e-12, 0.0]), np.nan])
def test_dbc_of_a_value_that_is_not_positive_fails(value):
    with pytest.raises(ModelError, match="not positive"):
        model.dbc(value)


# VARACTOR LOSS

def test_gate_resistance_of_the_drawn_finger():
    assert varactor().gate_resistance() == pytest.approx(48.2 * 4.0 / 0.18 / 12 / 40 + 0.45, rel=1e-12, abs=0)


def test_varactor_loss_of_a_constant_channel():
    omega = 2 * np.pi * 2.5e9
    loss = varactor().loss_curve(omega)
    assert loss.shape == VOLTS.shape
    assert np.allclose(loss, side_loss(omega), rtol=1e-12, atol=0)


def test_varactor_loss_peaks_at_w_r_c_of_one():
    omega = 2 * np.pi * 2.5e9
    conductance = omega * CHANNEL_CAPACITANCE / 12  # 1/(12 g) C w = 1
    gate = 48.2 * 4.0 / 0.18 / 12 / FINGERS + 0.45
    loss = varactor(conductance=conductance).loss_curve(omega)
    assert loss == pytest.approx(omega * CHANNEL_CAPACITANCE / 2 + omega ** 2 * SIDE_CAPACITANCE ** 2 * gate, rel=1e-12, abs=0)


def test_varactor_loss_falls_with_a_closing_channel():
    omega = 2 * np.pi * 2.5e9
    gate = omega ** 2 * SIDE_CAPACITANCE ** 2 * (48.2 * 4.0 / 0.18 / 12 / FINGERS + 0.45)
    channel = [varactor(conductance=value).loss_curve(omega)[0] - gate for value in (1e-6, 1e-9, 1e-12)]
    assert channel[0] == pytest.approx(12e-6, rel=1e-4, abs=0)
    assert channel[1] == pytest.approx(12e-9, rel=1e-4, abs=0)
    assert channel[2] == pytest.approx(12e-12, rel=1e-4, abs=0)
    closed = varactor(conductance=0.0).loss_curve(omega)
    assert np.all(np.isfinite(closed))
    assert closed == pytest.approx(gate, rel=1e-9, abs=0)


# STEADY STATE

@pytest.mark.parametrize("varactor_loss", [True, False])
def test_steady_state_of_a_known_drive(varactor_loss):
    frequency = resonant(DRIVE_CAPACITANCE + INDUCTOR_CAPACITANCE)
    loss = tank_loss(2 * np.pi * frequency, varactor_loss)
    amplitude = KNEE * np.sqrt(PAIR_CONDUCTANCE / loss - 1)

    state = tank(varactor_loss).state()
    assert state["f"] == pytest.approx(frequency, rel=1e-9, abs=0)
    assert state["amplitude"] == pytest.approx(amplitude, rel=1e-5, abs=0)
    assert state["loss"] == pytest.approx(loss, rel=1e-9, abs=0)
    assert state["capacitance"] == pytest.approx(DRIVE_CAPACITANCE + INDUCTOR_CAPACITANCE, rel=1e-9, abs=0)
    assert state["varactor"] == pytest.approx(SIDE_CAPACITANCE, rel=1e-9, abs=0)


def test_varactor_loss_lowers_the_amplitude():
    assert tank(True).state()["amplitude"] < tank(False).state()["amplitude"] - 0.01


def test_steady_amplitude_of_a_held_loss():
    loss = 1.25e-3
    omega = 2 * np.pi * 2.5e9
    found = tank(False).steady_amplitude(drive(), 0.2, 1.8, omega, loss)
    assert found == pytest.approx(KNEE * np.sqrt(PAIR_CONDUCTANCE / loss - 1), rel=1e-5, abs=0)


def test_no_start_up_fails():
    weak = drive(pair=tank_loss(DRIVE_OMEGA) * 0.95)
    with pytest.raises(ModelError, match="no start-up"):
        tank(drive=weak).state()


def test_amplitude_past_the_drive_runs_fails():
    strong = drive(pair=tank_loss(DRIVE_OMEGA) * 10)
    with pytest.raises(ModelError, match="end of the drive runs"):
        tank(drive=strong).state()


def test_held_amplitude_is_kept():
    assert tank().state(amplitude=0.8)["amplitude"] == 0.8


@pytest.mark.parametrize("vtune", [0.2, 0.9, 1.4])
def test_varactor_is_added_back_at_its_own_vtune(vtune):
    slope = 0.2e-12  # F/V of one side against gate-to-tank voltage
    model_tank = tank(False, side=SIDE_CAPACITANCE + slope * VOLTS, vtune=vtune)
    capacitance = DRIVE_CAPACITANCE + INDUCTOR_CAPACITANCE + 0.5 * slope * (vtune - 0.2)
    state = model_tank.state()
    assert state["capacitance"] == pytest.approx(capacitance, rel=1e-9, abs=0)
    assert state["f"] == pytest.approx(resonant(capacitance), rel=1e-9, abs=0)


# GAINS

def frequency_slope(capacitance):
    """df/dC of the series-loss tank."""
    square = 1 / (INDUCTANCE * capacitance) - (SERIES_RESISTANCE / INDUCTANCE) ** 2
    return -1 / (INDUCTANCE * capacitance ** 2) / (4 * np.pi * np.sqrt(square))


def test_tuning_supply_and_pushing_gains():
    slope = 0.2e-12
    model_tank = tank(False, side=SIDE_CAPACITANCE + slope * VOLTS, vtune=0.9)
    capacitance = DRIVE_CAPACITANCE + INDUCTOR_CAPACITANCE + 0.5 * slope * 0.7
    gains = model_tank.gains()
    assert gains["tuning"] == pytest.approx(0.5 * slope * frequency_slope(capacitance), rel=1e-4, abs=0)
    assert gains["supply"] == pytest.approx(-gains["tuning"], rel=1e-6, abs=0)
    pushed = (resonant(capacitance + 2e-15) - resonant(capacitance)) / 0.1e-3
    assert gains["pushing"] == pytest.approx(pushed, rel=1e-6, abs=0)
    assert gains["am"] == pytest.approx(0.0, abs=1.0)


def test_am_to_pm_gain_of_an_amplitude_dependent_capacitance():
    slope = 10e-15  # F/V of the drive's capacitance against amplitude
    model_tank = tank(False, drive=drive(slope=slope))
    state = model_tank.state()
    amplitude = state["amplitude"]
    capacitance = DRIVE_CAPACITANCE + slope * amplitude + INDUCTOR_CAPACITANCE
    assert state["f"] == pytest.approx(resonant(capacitance), rel=1e-9, abs=0)
    assert PAIR_CONDUCTANCE / (1 + (amplitude / KNEE) ** 2) == pytest.approx(tank_loss(state["omega"], False), rel=1e-5, abs=0)

    high = resonant(capacitance + slope * 0.02 * amplitude)
    low = resonant(capacitance - slope * 0.02 * amplitude)
    assert model_tank.gains()["am"] == pytest.approx((high - low) / 0.04, rel=1e-4, abs=0)


def test_relaxation_and_loop_gain_of_a_known_drive():
    model_tank = tank()
    state = model_tank.state()
    ratio = (state["amplitude"] / KNEE) ** 2
    sigma = state["loss"] * ratio / ((1 + ratio) * state["capacitance"])
    assert model_tank.relaxation(state) == pytest.approx(sigma / (2 * np.pi), rel=1e-3, abs=0)
    assert model_tank.loop_gain(state) == pytest.approx(PAIR_CONDUCTANCE / (1 + 0.01 ** 2) / state["loss"], rel=1e-9, abs=0)


def one_point(capacitance, conductance=-4e-3, amplitude=0.05):
    """A drive run of one amplitude, as the start-up run with every unit on makes it."""
    return Drive(amplitude=np.array([amplitude]), admittance=np.array([conductance + 1j * DRIVE_OMEGA * capacitance]),
                 omega=DRIVE_OMEGA, vtune=0.2, v0=1.8, tail_current=2.0e-3)


def test_start_up_of_a_known_drive():
    start = tank().start_up(drive())
    frequency = resonant(DRIVE_CAPACITANCE + INDUCTOR_CAPACITANCE)
    assert start["f"] == pytest.approx(frequency, rel=1e-9, abs=0)
    assert start["loss"] == pytest.approx(tank_loss(2 * np.pi * frequency), rel=1e-9, abs=0)
    assert start["loop_gain"] == pytest.approx(PAIR_CONDUCTANCE / (1 + 0.01 ** 2) / start["loss"], rel=1e-9, abs=0)


def test_start_up_of_another_codes_drive_run():
    bank = 0.3e-12  # F, every unit on
    start = tank(False).start_up(one_point(DRIVE_CAPACITANCE + bank))
    frequency = resonant(DRIVE_CAPACITANCE + bank + INDUCTOR_CAPACITANCE)
    assert start["f"] == pytest.approx(frequency, rel=1e-9, abs=0)
    assert start["capacitance"] == pytest.approx(DRIVE_CAPACITANCE + bank + INDUCTOR_CAPACITANCE, rel=1e-9, abs=0)
    assert start["loop_gain"] == pytest.approx(4e-3 / tank_loss(2 * np.pi * frequency, False), rel=1e-9, abs=0)
    assert start["f"] < tank(False).start_up(one_point(DRIVE_CAPACITANCE))["f"]


@pytest.mark.parametrize("run", [
    Drive(amplitude=np.array([]), admittance=np.array([], complex), omega=DRIVE_OMEGA, vtune=0.2, v0=1.8, tail_current=2e-3),
    one_point(DRIVE_CAPACITANCE, conductance=float("nan")),
    one_point(DRIVE_CAPACITANCE, amplitude=0.0),
])
def test_start_up_of_an_empty_or_garbled_drive_run_fails(run):
    with pytest.raises(ModelError, match="drive run"):
        tank().start_up(run)


def test_varactor_q_needs_a_varactor_loss():
    state = tank().state()
    assert tank().varactor_q(state) == pytest.approx(state["omega"] * SIDE_CAPACITANCE / side_loss(state["omega"]), rel=1e-6, abs=0)
    with pytest.raises(ModelError):
        tank(False).varactor_q(tank(False).state())


def test_phase_noise_terms_add_up():
    model_tank = tank()
    result = model_tank.phase_noise([1e5, 1e6])
    state, terms = result["state"], result["terms"]
    varactor_noise = 4 * model.BOLTZMANN * KELVIN * 0.5 * side_loss(state["omega"])
    assert result["varactor_noise"] == pytest.approx(varactor_noise, rel=1e-6, abs=0)
    assert np.allclose(terms["tank"], model.leeson((20e-12) ** 2 + varactor_noise, state["capacitance"], state["amplitude"],
                                                   np.array([1e5, 1e6])), rtol=1e-6, atol=0)
    assert np.allclose(terms["tune"], result["gains"]["tuning"] ** 2 * 1e-16 / (2 * np.array([1e5, 1e6]) ** 2), rtol=1e-9, atol=0)
    assert np.allclose(terms["total"], terms["tank"] + terms["tune"] + terms["push"] + terms["ampm"], rtol=1e-12, atol=0)


# RAW FILES

REAL_RAW = """Title: acavco model, blocks
Date: Wed Dec 23 09:25:00  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\t@m.xfinger.msky130_fd_pr__pfet_01v8[cgg]\tcapacitance
\t2\t@m.xfinger.msky130_fd_pr__pfet_01v8[gds]\tadmittance
Values:
 0\t-1.400000000000000e+00
\t5.844675297430258e-15
\t1.527085644458957e-03

 1\t-1.390000000000000e+00
\t5.844179990337678e-15
\t1.528327223707413e-03

 2\t-1.380000000000000e+00
\t5.843682198101270e-15
\t1.529541915652912e-03

"""

COMPLEX_RAW = """Title: acavco model, blocks
Date: Wed Dec 23 09:25:00  2026
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(ltp)\tvoltage
\t2\tv(ltn)\tvoltage
Values:
 0\t1.000000000000000e+07,0.000000000000000e+00
\t3.927004650095820e+00,1.570215885544313e-01
\t-3.927004650095820e+00,-1.570215885544308e-01

 1\t2.500000000000000e+09,0.000000000000000e+00
\t4.234594688645640e+00,4.076291228724993e+01
\t-4.234594688645646e+00,-4.076291228724993e+01

"""


def write_raw(folder, text, name="run.raw"):
    path = folder / name
    path.write_text(text)
    return path


def test_read_real_raw(tmp_path):
    vectors = modelruns.read_raw(write_raw(tmp_path, REAL_RAW))
    assert list(vectors) == ["v(v-sweep)", "@m.xfinger.msky130_fd_pr__pfet_01v8[cgg]", "@m.xfinger.msky130_fd_pr__pfet_01v8[gds]"]
    assert np.allclose(vectors["v(v-sweep)"], [-1.40, -1.39, -1.38], rtol=0, atol=1e-15)
    assert vectors["@m.xfinger.msky130_fd_pr__pfet_01v8[cgg]"][2] == pytest.approx(5.843682198101270e-15, rel=1e-15, abs=0)
    assert vectors["@m.xfinger.msky130_fd_pr__pfet_01v8[gds]"][0] == pytest.approx(1.527085644458957e-03, rel=1e-15, abs=0)
    assert vectors["v(v-sweep)"].dtype == float


def test_read_complex_raw(tmp_path):
    vectors = modelruns.read_raw(write_raw(tmp_path, COMPLEX_RAW))
    assert np.iscomplexobj(vectors["v(ltp)"])
    assert vectors["frequency"].real.tolist() == [1e7, 2.5e9]
    assert vectors["v(ltp)"][0] == pytest.approx(3.927004650095820 + 0.1570215885544313j, rel=1e-15, abs=0)
    assert vectors["v(ltn)"][1] == pytest.approx(-4.234594688645646 - 40.76291228724993j, rel=1e-15, abs=0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        modelruns.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("text", [REAL_RAW, COMPLEX_RAW])
def test_truncated_raw_fails(tmp_path, text):
    cut = text[: text.rindex("\n\t")]
    with pytest.raises(BenchError, match="values where"):
        modelruns.read_raw(write_raw(tmp_path, cut))
    with pytest.raises(BenchError, match="not an ngspice raw file"):
        modelruns.read_raw(write_raw(tmp_path, text[: text.index("Variables:\n")]))


@pytest.mark.parametrize("points", [2, 4])
def test_raw_with_another_number_of_points_than_its_header_fails(tmp_path, points):
    text = REAL_RAW.replace("No. Points: 3", f"No. Points: {points}")
    with pytest.raises(BenchError, match="values where"):
        modelruns.read_raw(write_raw(tmp_path, text))


@pytest.mark.parametrize("old, new", [("1.528327223707413e-03", "1.528327223707413x-03"),
                                      ("5.844675297430258e-15", "5.844675297430258e-15,0.0")])
def test_garbled_real_raw_fails(tmp_path, old, new):
    with pytest.raises(BenchError, match="not a number"):
        modelruns.read_raw(write_raw(tmp_path, REAL_RAW.replace(old, new)))


@pytest.mark.parametrize("old, new", [("4.076291228724993e+01\n\t-4", "4.0762912287x4993e+01\n\t-4"),
                                      ("-4.076291228724993e+01\n\n", "-4.076291228724993e+01,\n\n")])
def test_garbled_complex_raw_fails(tmp_path, old, new):
    with pytest.raises(BenchError, match="not a number|two parts"):
        modelruns.read_raw(write_raw(tmp_path, COMPLEX_RAW.replace(old, new)))


def test_complex_value_without_its_imaginary_part_fails(tmp_path):
    text = COMPLEX_RAW.replace("-4.234594688645646e+00,-4.076291228724993e+01", "-4.234594688645646e+00")
    with pytest.raises(BenchError):
        modelruns.read_raw(write_raw(tmp_path, text))


def test_complex_value_of_three_parts_fails(tmp_path):
    text = COMPLEX_RAW.replace("-4.234594688645646e+00,-4.076291228724993e+01", "-4.234594688645646e+00,-4.07e+01,1.0")
    with pytest.raises(BenchError):
        modelruns.read_raw(write_raw(tmp_path, text))


def test_raw_with_a_vector_missing_from_its_header_fails(tmp_path):
    text = COMPLEX_RAW.replace("\t2\tv(ltn)\tvoltage\n", "")
    with pytest.raises(BenchError):
        modelruns.read_raw(write_raw(tmp_path, text))


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_raw_value_that_is_not_finite_fails(tmp_path, word):
    with pytest.raises(BenchError, match="not finite"):
        modelruns.read_raw(write_raw(tmp_path, REAL_RAW.replace("1.528327223707413e-03", word)))


# NOISE BLOCKS

CORE = {"x10": "pair", "x11": "pair", "x0": "varactor"}


@pytest.mark.parametrize("name, block", [
    ("onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8", "pair"),
    ("onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8", "varactor"),
    ("onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8", "mirror"),
    ("onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt", "buffer"),
    ("onoise.m.xdut.xenable.xmn1.msky130_fd_pr__nfet_01v8", "enable"),
    ("onoise.m.xdut.xcore.xbank.xs3.msky130_fd_pr__nfet_01v8", "bank"),
    ("onoise_r.xdut.xcore.xbank.xr0a1.x0.rbody", "bank"),
    ("onoise.m.xdut.xbankdrive.xmg2n.msky130_fd_pr__nfet_01v8", "bank"),
    ("onoise.m.xdut.xcore.xbank.xs3.msky130_fd_pr__nfet_01v8.id", None),
    ("onoise_r.xdut.xinductor.rp", "inductor"),
    ("onoise_r.xdut.xbuffer.xrg.rbody", "buffer"),
    ("onoise_r.xdut.xcore.x13.x0.rbody", "mirror"),
    ("onoise.m.xload.xm1.msky130_fd_pr__nfet_01v8", "bench"),
    ("onoise_r.xload.rl", "bench"),
    ("onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8.id", None),
    ("onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8.1overf", None),
    ("onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt.id", None),
    ("onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt.rg", None),
    ("onoise_r.xdut.xinductor.rp_thermal", None),
    ("onoise_r.xdut.xinductor.rp_1overf", None),
    ("onoise_r.xdut.xbuffer.xrg.rbody_thermal", None),
    ("onoise_rtune_thermal", None),
    ("onoise_spectrum", None),
    ("inoise_spectrum", None),
    ("frequency", None),
    ("onoise_rtune", "bench"),
])
def test_group_of_each_noise_vector(name, block):
    assert modelruns.group(name, CORE) == block


def noise_raw(bench=0.0):
    """Device totals with their sub-generators, in V/rtHz at three frequencies."""
    frequency = np.array([2.4e9, 2.5e9, 2.6e9])
    totals = {"onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8": 3.0,
              "onoise.m.xdut.xcore.x11.msky130_fd_pr__nfet_01v8": 4.0,
              "onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8": 1.0,
              "onoise.m.xdut.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt": 2.0,
              "onoise_r.xdut.xinductor.rp": 1.5,
              "onoise_r.xdut.xinductor.rn": 1.5,
              "onoise_r.xdut.xbuffer.xrg.rbody": 0.5}
    if bench:
        totals["onoise_rtune"] = bench
    raw = {"frequency": frequency}
    scale = np.array([1.0, 1.2, 0.9]) * 1e-9
    for name, total in totals.items():
        raw[name] = total * scale
        if ".m." in name:
            raw[name + ".id"] = 0.8 * total * scale
            raw[name + ".1overf"] = 0.6 * total * scale
        else:
            raw[name + "_thermal"] = total * scale
            raw[name + "_1overf"] = 0.0 * scale
    raw["onoise_spectrum"] = np.sqrt(sum(total ** 2 for total in totals.values())) * scale
    raw["inoise_spectrum"] = raw["onoise_spectrum"] / 50.0
    return raw, scale


def test_split_of_a_known_noise_block():
    raw, scale = noise_raw()
    blocks = modelruns.split(raw, CORE)
    assert set(blocks) == {"pair", "mirror", "buffer", "inductor"}
    assert np.allclose(blocks["pair"], 25.0 * scale ** 2, rtol=1e-12, atol=0)
    assert np.allclose(blocks["mirror"], 1.0 * scale ** 2, rtol=1e-12, atol=0)
    assert np.allclose(blocks["buffer"], 4.25 * scale ** 2, rtol=1e-12, atol=0)
    assert np.allclose(blocks["inductor"], 4.5 * scale ** 2, rtol=1e-12, atol=0)


@pytest.mark.parametrize("name", ["onoise_r.xdut.xinductor.rp", "onoise.m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8"])
def test_split_that_does_not_add_up_fails(name):
    raw, _ = noise_raw()
    del raw[name]
    with pytest.raises(BenchError, match="does not add up"):
        modelruns.split(raw, CORE)


def test_split_with_a_sub_generator_counted_twice_fails():
    raw, scale = noise_raw()
    raw["onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8"] = 2.0 * scale
    with pytest.raises(BenchError, match="does not add up"):
        modelruns.split(raw, CORE)


def test_split_keeps_a_bench_element():
    raw, scale = noise_raw(bench=2.0)
    blocks = modelruns.split(raw, CORE)
    assert np.allclose(blocks["bench"], 4.0 * scale ** 2, rtol=1e-12, atol=0)


# CORE DEVICES

CORE_NETLIST = """* acavco_core
.subckt acavco_core tp tn vtune ibias nbias on vdd vss
X0 tp vtune tp tp sky130_fd_pr__pfet_01v8 l=0.18 w=4 ad=0.57931 as=1.15862 pd=4.42759 ps=8.85517 m=120
X1 tp vtune tp tp sky130_fd_pr__pfet_01v8 l=0.18 w=4 ad=0.57931 as=1.15862 pd=4.42759 ps=8.85517 m=112
X4 tn vtune tn tn sky130_fd_pr__pfet_01v8 l=0.18 w=4 ad=0.57931 as=1.15862 pd=4.42759 ps=8.85517 m=232
X10 tail tp tn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=16 ad=4.2 as=4.8 pd=40 ps=44
X11 tn tn tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=16
X12 tail tp tn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=16 ; tail side written the other way
X7 tail nbias src vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=8
X8 src src src vss sky130_fd_pr__nfet_01v8 l=1 w=4
X9 out tp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
X13 a b vss sky130_fd_pr__res_high_po_0p35 l=25
C0 tp vss 1.5f
.ends acavco_core
.subckt acavco_other tp tn vtune vss
X20 tp tn tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends acavco_other
"""


def test_core_groups_of_an_extracted_core():
    blocks = modelruns.core_groups(CORE_NETLIST)
    assert blocks == {"x0": "varactor", "x1": "varactor", "x4": "varactor", "x10": "pair", "x11": "pair", "x12": "pair"}
    assert modelruns.group("onoise.m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8", blocks) == "mirror"
    assert modelruns.group("onoise.m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8", blocks) == "pair"


def test_core_groups_without_a_core_fails():
    with pytest.raises(BenchError, match="no acavco_core"):
        modelruns.core_groups(CORE_NETLIST.replace("acavco_core", "nokit_core"))


def test_device_of_a_transistor_line():
    found = modelruns.device("X0 tp vtune tp tp sky130_fd_pr__pfet_01v8 L=0.18 w=4 ad=0.5p m=232 $ varactor")
    assert found == ("X0", "tp", "vtune", "tp", "tp", "sky130_fd_pr__pfet_01v8", {"l": 0.18, "w": 4.0, "ad": 0.5e-12, "m": 232.0})
    assert modelruns.device("X13 a b vss sky130_fd_pr__res_high_po_0p35 l=25") is None
    assert modelruns.device("C0 tp vss 1.5f") is None
    assert modelruns.device("* X0 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=4") is None


def test_parameter_without_a_value_fails():
    line = "X7 tail nbias src vss sky130_fd_pr__nfet_01v8 l=1 w"
    with pytest.raises(BenchError, match="unparsed parameter"):
        modelruns.device(line)
    with pytest.raises(BenchError, match="unparsed parameter"):
        modelruns.core_groups(CORE_NETLIST.replace("X7 tail nbias src vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=8", line))


def bank_core():
    """An extracted core with the bank: a switch, two MIMs and two strings of two hold resistors a bit."""
    lines = [".subckt acavco_core tp tn vtune ibias nbias on byp bypb win sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vdd vss",
             "X0 tp vtune tp tp sky130_fd_pr__pfet_01v8 l=0.18 w=4 m=145",
             "X10 tail tn tp vss sky130_fd_pr__nfet_01v8 l=0.15 w=100.8 nf=36",
             "X13 net_54_15_235 net_81_16_065 vss sky130_fd_pr__res_high_po_0p35 l=25",
             "X141 xmirror_filt vss sky130_fd_pr__cap_mim_m3_1 l=50 w=50"]
    for bit in range(4):
        lines += [f"X{200 + bit} bank_b{bit} sw{bit} bank_a{bit} vss sky130_fd_pr__nfet_01v8 l=0.15 w={16 << bit} nf={4 << bit}",
                  f"X{210 + bit} tp bank_a{bit} sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5",
                  f"X{220 + bit} tn bank_b{bit} sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5 $ unit {bit}",
                  f"X{230 + bit} bank_a{bit} net_{bit}_a vss sky130_fd_pr__res_high_po_0p35 l=25",
                  f"X{240 + bit} net_{bit}_a hold{bit} vss sky130_fd_pr__res_high_po_0p35 l=25",
                  f"X{250 + bit} hold{bit} net_{bit}_b vss sky130_fd_pr__res_high_po_0p35 l=25",
                  f"X{260 + bit} net_{bit}_b bank_b{bit} vss sky130_fd_pr__res_high_po_0p35 l=25"]
    return "\n".join(lines + ["C0 tp vss 1.5f", ".ends acavco_core", ""])


def test_core_groups_of_an_extracted_bank():
    blocks = modelruns.core_groups(bank_core())
    bank = {f"x{number}" for start in range(200, 270, 10) for number in range(start, start + 4)}
    assert blocks == {"x0": "varactor", "x10": "pair", **{name: "bank" for name in bank}}
    assert modelruns.group("onoise_r.xdut.xcore.x240.x0.rbody", blocks) == "bank"
    assert modelruns.group("onoise.m.xdut.xcore.x203.msky130_fd_pr__nfet_01v8", blocks) == "bank"
    assert modelruns.group("onoise_r.xdut.xcore.x13.x0.rbody", blocks) == "mirror"


def test_core_groups_of_the_schematic_core():
    text = (Path(modelruns.ROOT) / "cells" / "acavco_core.spice").read_text()
    assert modelruns.core_groups(text) == {}


@pytest.mark.parametrize("label", ["sw3", "hold1", "bank_b2"])
def test_core_groups_of_a_bank_without_a_label_fails(label):
    lines = bank_core().splitlines()
    lost = [re.sub(rf"\b{label}\b", "net_lost", line) if line.startswith("X") else line for line in lines]
    assert lost != lines
    with pytest.raises(BenchError, match=f"not whole.*{label}"):
        modelruns.core_groups("\n".join(lost))


# BAND CODE

@pytest.mark.parametrize("code", [0, 6, 15])
def test_band_param_follows_the_code(code):
    assert modelruns.band_param({"band": code}) == f".param band={code} band_counting=0"


@pytest.mark.parametrize("env", [{}, {"band": 16}, {"band": -1}, {"band": "7"}, {"band": 7.0}, {"band": None}])
def test_band_param_without_a_code_fails(env):
    with pytest.raises(BenchError, match="band code"):
        modelruns.band_param(env)


def test_fixture_ends_at_the_code():
    text = modelruns.fixture({"band": 9}, 1.05)
    assert re.search(r"(?m)^\.param band=15 ", text)
    assert text.rstrip().splitlines()[-1] == ".param band=9 band_counting=0"
    assert re.search(r"(?m)^ibias vbias ibias 0\.000105$", text)
    assert re.search(r"(?m)^xdut .* band3 acavco$", text)
    assert re.search(r"(?m)^xdut .* tp tn acavco_driven$", modelruns.fixture({"band": 9}, driven=True))
    with pytest.raises(BenchError):
        modelruns.fixture({}, 1.0)


# DRIVE RUNS

def test_sensed_top_keeps_the_coil_behind_its_sources():
    lines = modelruns.sensed_top().splitlines()
    assert "vcoil_tp tp coil_tp 0" in lines and "vcoil_tn tn coil_tn 0" in lines
    assert [line for line in lines if line.startswith("xinductor")] == ["xinductor coil_tp coil_tn vdd vss acavco_inductor"]
    assert lines[[line.startswith(".subckt") for line in lines].index(True)].split()[:2] == [".subckt", "acavco"]


def drive_record(admittance=-1.5e-3 + 13.9e-3j, amplitude=1.0, tail=2.0e-3, growth=0.0, drift=0.0, frequency=2.5e9):
    """A drive run's vectors: the coil's own currents and a common mode at 2 f0 ride on the rest's current."""
    time = np.cumsum(np.random.default_rng(3).uniform(1e-12, 4e-12, 3600))
    time = time[time <= 20 / frequency]
    time = np.append(time, 20 / frequency)
    phasor = np.exp(2j * np.pi * frequency * time)
    voltage = -1j * amplitude * phasor
    rest = ((admittance * (1 + growth * time * frequency)) * voltage).real
    coil = (voltage / (2j * np.pi * frequency * 5e-9)).real
    ring = 0.03 * np.cos(4 * np.pi * frequency * time)
    common = 1.79 + ring
    tail = tail * (1 + drift * time * frequency)
    return {"time": time, "v(xdut.tp)": common + voltage.real / 2, "v(xdut.tn)": common - voltage.real / 2,
            "i(vdrive)": -(rest + coil), "i(v.xdut.vcoil_tp)": coil - tail / 2 + 1e-3 * ring,
            "i(v.xdut.vcoil_tn)": -coil - tail / 2 + 1e-3 * ring}


def test_drive_spans_take_the_coil_off():
    kept, before = modelruns.drive_spans(drive_record(), 2.5e9)
    for found in (kept, before):
        assert found["admittance"] == pytest.approx(-1.5e-3 + 13.9e-3j, abs=1e-6)
        assert found["amplitude"] == pytest.approx(1.0, rel=1e-3)
        assert found["tail"] == pytest.approx(2.0e-3, rel=1e-6)
        assert found["common"] == pytest.approx(1.79, abs=1e-6)
    modelruns.settled("drive_1.dat", (kept, before), 2.5e9)


def test_unsettled_drive_run_fails():
    # a pair whose conductance still grows by 1e-4 of it a period moves 5e-4 from one five to the next
    modelruns.settled("drive_1.dat", modelruns.drive_spans(drive_record(growth=1e-4), 2.5e9), 2.5e9)
    for record in (drive_record(growth=4e-4), drive_record(drift=4e-4)):
        with pytest.raises(BenchError, match="drive_1.dat: the drive run has not settled"):
            modelruns.settled("drive_1.dat", modelruns.drive_spans(record, 2.5e9), 2.5e9)


def test_short_drive_run_fails():
    data = {name: values[-1000:] for name, values in drive_record().items()}
    with pytest.raises(BenchError, match="fewer than 10 periods"):
        modelruns.drive_spans(data, 2.5e9)


def record_counts():
    return band.check(band.read(CASES / "select.dat"))[1]


def test_all_on_frequency_of_a_counted_code():
    counts = record_counts()
    assert modelbench.all_on_frequency(counts) == 2.34905e9


def test_all_on_frequency_predicted_from_the_probes():
    counts = {key: value for key, value in record_counts().items() if key[0] != 15}
    low, high = counts[(3, 0.2)] ** -2, counts[(12, 0.2)] ** -2
    assert modelbench.all_on_frequency(counts) == pytest.approx((low + 12 * (high - low) / 9) ** -0.5, rel=1e-12, abs=0)
    assert modelbench.all_on_frequency(counts) == pytest.approx(2.34905e9, rel=3e-3, abs=0)


def test_all_on_frequency_without_a_probe_fails():
    counts = {key: value for key, value in record_counts().items() if key not in ((15, 0.2), (12, 0.2))}
    with pytest.raises(BenchError, match="probe count"):
        modelbench.all_on_frequency(counts)


def pins(code, vdd=1.62, middle=None):
    levels = {f"v(band{bit})": np.array([vdd * (code >> bit & 1)]) for bit in range(4)}
    if middle is not None:
        levels[f"v(band{middle})"] = np.array([0.5 * vdd])
    return levels


@pytest.mark.parametrize("code", [0, 5, 10, 15])
def test_code_of_the_band_pins(code):
    assert modelruns.code_of(pins(code), 1.62) == code


def test_code_of_a_pin_between_the_rails_fails():
    with pytest.raises(BenchError, match="band2"):
        modelruns.code_of(pins(15, middle=2), 1.62)
    with pytest.raises(KeyError):
        modelruns.code_of({"v(band0)": np.array([0.0])}, 1.8)


# VARACTOR FINGER

def test_varactor_finger_and_count():
    shape, fingers = modelruns.varactor_finger(CORE_NETLIST)
    assert fingers == 232
    assert shape == "ad=0.57931 as=1.15862 l=0.18 pd=4.42759 ps=8.85517 w=4"


def test_varactor_finger_counts_lines_without_m():
    netlist = "\n".join(["X0 tp vtune tp tp sky130_fd_pr__pfet_01v8 l=0.18 w=4"] * 3)
    assert modelruns.varactor_finger(netlist) == ("l=0.18 w=4", 3)


def test_varactor_fingers_of_two_shapes_fail():
    netlist = CORE_NETLIST.replace("l=0.18 w=4 ad=0.57931 as=1.15862 pd=4.42759 ps=8.85517 m=112",
                                   "l=0.18 w=2 ad=0.57931 as=1.15862 pd=4.42759 ps=8.85517 m=112")
    with pytest.raises(BenchError, match="2 shapes"):
        modelruns.varactor_finger(netlist)


def test_varactor_line_with_nf_fails():
    netlist = CORE_NETLIST.replace("ps=8.85517 m=120", "ps=8.85517 nf=2 m=60")
    with pytest.raises(BenchError, match="nf"):
        modelruns.varactor_finger(netlist)


def test_netlist_without_varactor_fails():
    netlist = "\n".join(line for line in CORE_NETLIST.splitlines() if "vtune tp tp" not in line)
    with pytest.raises(BenchError, match="found 0 varactor fingers"):
        modelruns.varactor_finger(netlist)


# WORST PICK

@pytest.mark.parametrize("figures, key", [({0.2: -101.5, 0.9: -98.0}, 0.9), ({0.2: -98.0, 0.9: -101.5}, 0.2),
                                          ({0.2: 0.4, 0.55: 1.7, 0.9: 0.9}, 0.55)])
def test_worst_takes_the_highest_in_either_order(figures, key):
    assert modelbench.worst(figures) == (key, figures[key])


@pytest.mark.parametrize("figures", [{}, {0.2: -98.0, 0.9: float("nan")}, {0.2: float("inf")}])
def test_worst_of_no_figures_or_a_nan_fails(figures):
    with pytest.raises(BenchError):
        modelbench.worst(figures)


# VTUNE STAIRCASE

def pwl(text):
    words = text.split()
    return [word[:-1] for word in words[::2]], [float(word) for word in words[1::2]]


@pytest.mark.parametrize("points", [(0.2, 0.55, 0.9, 1.25, 1.6), (1.6, 0.2, 0.9), (0.94,)])
def test_staircase_spans_and_edges(points):
    text, spans, stop = modelruns.staircase(list(points))
    times, volts = pwl(text)
    seconds = np.array([float(time) for time in times]) * 1e-9

    assert times[0] == "0.00"
    assert all(re.fullmatch(r"\d+\.01", time) for time in times[1:])
    assert all(round(moment * 1e12) % 20 == 10 for moment in seconds[1:])
    assert np.all(np.diff(seconds) > 0)

    assert len(spans) == len(points)
    assert stop == spans[-1][1]
    for index, (start, end) in enumerate(spans):
        assert end == pytest.approx(60e-9 + 25e-9 * index, abs=1e-15)
        assert end - start == pytest.approx(12e-9, abs=1e-15)
        inside = np.linspace(start, end, 50)
        assert np.allclose(np.interp(inside, seconds, volts), points[index], rtol=0, atol=1e-9)
        if index + 1 < len(points):
            step = seconds[np.searchsorted(seconds, end)]
            assert step == pytest.approx(end + 10e-12, abs=1e-15)
            assert np.interp(step + 1e-9, seconds, volts) == pytest.approx(points[index + 1], abs=1e-9)

    stairs = [volt for index, volt in enumerate(volts) if index == 0 or volt != volts[index - 1]]
    assert stairs == pytest.approx(list(points), abs=1e-9)
