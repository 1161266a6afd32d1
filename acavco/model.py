"""Frequency and phase noise of the acavco tank, from the block runs that acavco.modelruns makes.

Voltages and currents of the tank are differential unless a name says "side". A is the peak
differential amplitude, and one side swings by A/2 about the tank's DC level v0.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
THETA = np.linspace(0.0, np.pi, 721)

# VARACTOR GATE AS DRAWN (layout/acavco_core.py)
FINGER_WIDTH = 4.0  # um, poly over the channel, contacted at both ends
FINGER_LENGTH = 0.18  # um
POLY_SHEET = 48.2  # ohm per square, sky130 poly
VTUNE_JOIN = 0.9  # ohm, met3 straps and met2 rails between the two arrays

# SUBSTRATE UNDER THE CORE AS DRAWN, with the kit's sheet figures (sky130A Magic tech file)
WELL_WIDTH = 27.18  # um, one side's varactor n-well, contacted by an n-tap ring inside its edge
WELL_HEIGHT = 15.78  # um
TAP_GAP = 0.3 + 0.41  # um, n-well edge to the p-tap ring, and the ring itself
WELL_AREA_CAP = 120e-18  # F/um^2, n-well to substrate
WELL_SHEET = 950.0  # ohm per square, n-well
SUBSTRATE_SHEET = 4400.0  # ohm per square, p-well and substrate surface
PAIR_LENGTH = 32.0  # um, the pair's diffusion across its fingers
PAIR_WIDTH = 4.4  # um
PAIR_GAP = 1.2  # um, diffusion edge to the p-tap ring along both long sides
PAIR_DRAIN_CAP = 31e-15  # F, one half's drain junctions at the kit's cj, cjsw and cjswg, 1.8 V reverse


class ModelError(ValueError):
    """Inputs that the model cannot use: a curve out of range, no amplitude, no resonance."""


# AVERAGES OVER ONE CYCLE

def first_harmonic(volts, values, centre, swing):
    """(2/pi) times the integral over half a cycle of F(centre + swing cos t) sin^2 t.

    With F = C(v) this is the large-signal capacitance that the fundamental sees, and with
    F = w^2 C^2 R it is the parallel loss conductance of a series R behind C.
    """
    points = centre + swing * np.cos(THETA)
    if points.min() < volts[0] or points.max() > volts[-1]:
        raise ModelError(f"a swing of {swing:.3g} V about {centre:.3g} V leaves the curve, {volts[0]:.3g} to {volts[-1]:.3g} V")
    return 2.0 / np.pi * np.trapezoid(np.interp(points, volts, values) * np.sin(THETA) ** 2, THETA)


# CYCLE WEIGHTING
# Noise is sampled with the tank held at A cos(phi) at phases evenly spaced over one cycle. The
# tank's impulse sensitivity is sin(phi) for phase and cos(phi) for amplitude.

def cycle_grid(phases):
    phases = np.asarray(phases, float)
    count = len(phases)
    if count < 8 or not np.allclose(phases, 2 * np.pi * np.arange(count) / count, atol=1e-9):
        raise ModelError("the phases are not an even grid over one whole cycle")
    return phases


def cycle_parts(phases, density):
    """Phase and amplitude parts of a white noise whose density follows the cycle.

    It acts on phase as a stationary density of 2 <S sin^2> and on amplitude as 2 <S cos^2>, so a
    stationary S gives S to each.
    """
    phases = cycle_grid(phases)
    density = np.asarray(density, float)
    if density.shape != phases.shape or np.any(density < 0):
        raise ModelError("a density over the cycle is negative or of another length than its phases")
    return 2 * np.mean(density * np.sin(phases) ** 2), 2 * np.mean(density * np.cos(phases) ** 2)


def second_harmonic(phases, values):
    """Peak amplitude of the 2 phi component of a periodic function sampled over one cycle."""
    phases = cycle_grid(phases)
    return 2 * abs(np.mean(np.asarray(values) * np.exp(-2j * phases)))


def tail_parts(phases, transfer, density):
    """Phase and amplitude parts of the tail's noise near 2 f0.

    The pair steers a tail current i into the tank as alpha(phi) i. Noise near 2 f0 reaches the
    carrier's sidebands through the 2 phi component c2 of alpha sin (phase) and alpha cos
    (amplitude), as a stationary density c2^2 S. Noise near DC is the pushing term.
    """
    phases = cycle_grid(phases)
    transfer = np.asarray(transfer, float)
    if transfer.shape != phases.shape or not density >= 0:
        raise ModelError("the tail's transfer is of another length than its phases, or its density is negative")
    return (second_harmonic(phases, transfer * np.sin(phases)) ** 2 * density,
            second_harmonic(phases, transfer * np.cos(phases)) ** 2 * density)


# SUBSTRATE

def sheet_resistance(sheet, width, length):
    """Series resistance of a sheet whose capacitance is spread over it, contacted along both long edges."""
    return sheet * min(width, length) / max(width, length) / 12


def substrate_sides():
    """(capacitance, series resistance) of each path from one tank side to the substrate taps.

    The varactor's well is tp's own, so its bottom junction sits behind the well's sheet on one
    side and the substrate's on the other, then the gap to the p-tap ring. The pair's drains sit
    on the substrate inside their own ring.
    """
    area = WELL_WIDTH * WELL_HEIGHT
    perimeter = 2 * (WELL_WIDTH + WELL_HEIGHT)
    well = (WELL_AREA_CAP * area,
            sheet_resistance(WELL_SHEET, WELL_WIDTH, WELL_HEIGHT) + sheet_resistance(SUBSTRATE_SHEET, WELL_WIDTH, WELL_HEIGHT)
            + SUBSTRATE_SHEET * TAP_GAP / perimeter)
    pair = (PAIR_DRAIN_CAP,
            sheet_resistance(SUBSTRATE_SHEET, PAIR_LENGTH, PAIR_WIDTH) + SUBSTRATE_SHEET * PAIR_GAP / (2 * PAIR_LENGTH))
    return {"well": well, "pair": pair}


def substrate_conductance(omega, paths):
    """Differential parallel conductance of series-RC paths from each side to ground."""
    return 0.5 * sum(omega ** 2 * capacitance ** 2 * resistance / (1 + (omega * capacitance * resistance) ** 2)
                     for capacitance, resistance in paths)


# RESONANCE

def resonance(inductance, series_resistance, capacitance):
    """Frequency at which an inductor with series loss resonates with a capacitance.

    w^2 = 1/(L C) - (R/L)^2, which is w0 (1 - 1/(2 Q^2)) for a high Q.
    """
    square = 1.0 / (inductance * capacitance) - (series_resistance / inductance) ** 2
    if square <= 0:
        raise ModelError("the tank has no resonance")
    return np.sqrt(square) / (2 * np.pi)


# PHASE NOISE TERMS, single sideband, 1/Hz

def leeson(noise_current, capacitance, amplitude, offset):
    """Tank noise current density S_i (A^2/Hz) across a tank of capacitance C at amplitude A.

    L = S_i |Z|^2 / A^2 with |Z| = 1 / (2 C dw), which is Leeson's 2kTF/P (f0 / 2 Q df)^2.
    """
    return noise_current / (4 * (2 * np.pi * offset) ** 2 * capacitance ** 2 * amplitude ** 2)


def modulation(gain, density, offset):
    """A slow input of one-sided density S (unit^2/Hz) moving frequency by K Hz a unit: K^2 S / (2 df^2)."""
    return gain ** 2 * density / (2 * offset ** 2)


def am_to_pm(tank_term, gain, relaxation, offset):
    """Phase noise that the tank's amplitude noise makes through df/d(ln A).

    The tank noise puts as much power into amplitude as into phase, but the amplitude relaxes
    at the rate sigma (relaxation = sigma / 2 pi, Hz), so L_AM-PM = L_tank K^2 / (df^2 + f_sigma^2).
    """
    return tank_term * gain ** 2 / (offset ** 2 + relaxation ** 2)


def dbc(value):
    if not np.all(np.asarray(value) > 0):
        raise ModelError("a phase-noise term is not positive")
    return 10 * np.log10(value)


# TANK

@dataclass
class Varactor:
    """One side's varactor against its gate-to-tank voltage (vtune - v_tank), from the C-V run."""
    volts: np.ndarray
    capacitance: np.ndarray  # F, all of one side's gate
    channel_capacitance: np.ndarray  # F, the part that reaches the tank through the channel
    channel_conductance: np.ndarray  # S, drain-to-source at zero Vds, all fingers in parallel
    fingers: int

    def gate_resistance(self):
        """Series gate resistance of one side: W Rs / (12 L) a finger, fingers in parallel, half the join."""
        finger = POLY_SHEET * FINGER_WIDTH / FINGER_LENGTH / 12
        return finger / self.fingers + VTUNE_JOIN / 2

    def loss_curve(self, omega):
        """Parallel loss conductance of one side against voltage.

        The channel's share of the capacitance sits behind R/12 of its channel (both ends on the
        tank), and all of it behind the gate. Near threshold the channel cannot follow the carrier
        (w R C > 1), and the exact form of a series RC, w^2 C^2 R / (1 + (w R C)^2), then falls to 1/R.
        """
        resistance = 1.0 / (12 * np.maximum(self.channel_conductance, 1e-30))
        channel = omega ** 2 * self.channel_capacitance ** 2 * resistance / (1 + (omega * self.channel_capacitance * resistance) ** 2)
        return channel + omega ** 2 * self.capacitance ** 2 * self.gate_resistance()


@dataclass
class Drive:
    """Fundamental admittance of everything on the tank but the inductor, driven at a sine of amplitude A.

    It comes from a transient of the whole circuit with only its differential tank voltage forced
    (acavco.modelruns), so the pair's switching, its tail node, the common mode and the buffer are
    taken at their swing.
    """
    amplitude: np.ndarray  # V
    admittance: np.ndarray  # S, complex, differential
    omega: float  # rad/s of the drive
    vtune: float
    v0: float
    tail_current: float  # A, mean over the cycle

    def conductance(self, amplitude):
        return np.interp(amplitude, self.amplitude, self.admittance.real)

    def fundamental(self, amplitude):
        """Fundamental current that the pair pushes into the tank at this amplitude."""
        return -self.conductance(amplitude) * amplitude

    def fixed_capacitance(self, amplitude, varactor):
        """Its capacitance at this amplitude less the varactor's, which the model adds back at each vtune."""
        own = first_harmonic(varactor.volts, varactor.capacitance, self.vtune - self.v0, 0.5 * amplitude)
        return np.interp(amplitude, self.amplitude, self.admittance.imag) / self.omega - 0.5 * own


@dataclass
class Tank:
    """Everything that the model knows of one corner at one vtune point."""
    vtune: float
    v0: float  # V, tank DC level
    temperature: float  # C
    varactor: Varactor
    drive: Drive
    raised: Drive  # the same at a raised bias, for pushing
    inductance: float  # H, differential
    series_resistance: float  # ohm, differential
    inductor_capacitance: float  # F, differential
    noise_current: float  # A^2/Hz, differential, at the carrier, from .noise
    tail_noise: np.ndarray  # A^2/Hz against offset, from .noise
    tune_noise: np.ndarray  # V^2/Hz at the vtune pin against offset, from .noise
    offsets: np.ndarray  # Hz
    varactor_loss: bool = True  # False models the kit's card, which has no channel or gate resistance
    substrate: tuple = ()  # (C, R) of each side's paths to the substrate taps; none on the kit's card
    cycle: dict = None  # A^2/Hz: pair_phase, pair_amplitude, tail_phase, tail_amplitude

    def inductor_conductance(self, omega):
        """Parallel conductance of the inductor's series loss at this frequency."""
        return self.series_resistance / (self.series_resistance ** 2 + (omega * self.inductance) ** 2)

    def state(self, vtune=None, v0=None, drive=None, amplitude=None):
        """Frequency, amplitude and tank at a steady state, solved to a fixed point.

        amplitude, when given, is held instead of solved, for the AM-to-PM gain.
        """
        vtune = self.vtune if vtune is None else vtune
        v0 = self.v0 if v0 is None else v0
        drive = self.drive if drive is None else drive
        frequency, held = 2.5e9, amplitude
        amplitude = 1.0 if held is None else held
        for _ in range(60):
            omega = 2 * np.pi * frequency
            loss = self.inductor_conductance(omega) + substrate_conductance(omega, self.substrate)
            if held is None:
                amplitude = self.steady_amplitude(drive, vtune, v0, omega, loss)
            varactor = first_harmonic(self.varactor.volts, self.varactor.capacitance, vtune - v0, 0.5 * amplitude)
            varactor_loss = self.varactor_conductance(vtune, v0, omega, amplitude)
            capacitance = drive.fixed_capacitance(amplitude, self.varactor) + self.inductor_capacitance + 0.5 * varactor
            updated = resonance(self.inductance, self.series_resistance, capacitance)
            if abs(updated - frequency) < 1e-3:
                break
            frequency = updated
        else:
            raise ModelError(f"no fixed point of frequency and amplitude at vtune {vtune:.3g} V")
        return {"f": updated, "amplitude": amplitude, "capacitance": capacitance, "loss": loss + 0.5 * varactor_loss,
                "varactor": varactor, "varactor_loss": varactor_loss, "omega": 2 * np.pi * updated,
                "substrate": substrate_conductance(2 * np.pi * updated, self.substrate)}

    def varactor_conductance(self, vtune, v0, omega, amplitude):
        """One side's swing-weighted varactor loss, zero for the kit's card."""
        if not self.varactor_loss:
            return 0.0
        return first_harmonic(self.varactor.volts, self.varactor.loss_curve(omega), vtune - v0, 0.5 * amplitude)

    def steady_amplitude(self, drive, vtune, v0, omega, loss):
        """The amplitude at which the pair's fundamental current exactly feeds the tank loss."""
        def excess(amplitude):
            return drive.fundamental(amplitude) - (loss + 0.5 * self.varactor_conductance(vtune, v0, omega, amplitude)) * amplitude

        low, high = drive.amplitude[0], drive.amplitude[-1]
        if excess(low) <= 0:
            raise ModelError(f"no start-up at vtune {vtune:.3g} V: the pair gives less than the tank loss")
        if excess(high) >= 0:
            raise ModelError(f"the amplitude passes {high:.3g} V, the end of the drive runs")
        return brentq(excess, low, high, xtol=1e-6)

    def gains(self, step=0.01, share=0.02):
        """Tuning, supply, pushing and AM-to-PM gains by differences of the steady state."""
        base = self.state()
        tuning = (self.state(vtune=self.vtune + step)["f"] - self.state(vtune=self.vtune - step)["f"]) / (2 * step)
        supply = (self.state(v0=self.v0 + step)["f"] - self.state(v0=self.v0 - step)["f"]) / (2 * step)
        pushing = (self.state(drive=self.raised)["f"] - base["f"]) / (self.raised.tail_current - self.drive.tail_current)
        amplitude = base["amplitude"]
        am = (self.state(amplitude=amplitude * (1 + share))["f"] - self.state(amplitude=amplitude * (1 - share))["f"]) / (2 * share)
        return {"tuning": tuning, "supply": supply, "pushing": pushing, "am": am}

    def relaxation(self, base, step=0.01):
        """Rate at which the amplitude returns after a disturbance, as a frequency (Hz)."""
        amplitude = base["amplitude"]
        slope = (self.drive.fundamental(amplitude * (1 + step)) - self.drive.fundamental(amplitude * (1 - step))) / (2 * step * amplitude)
        sigma = (base["loss"] - slope) / (2 * base["capacitance"])
        if sigma <= 0:
            raise ModelError("the amplitude does not settle")
        return sigma / (2 * np.pi)

    def loop_gain(self, base):
        """Small-signal start-up loop gain: the pair's negative conductance over the tank loss."""
        return -self.drive.admittance.real[0] / base["loss"]

    def start_up(self, drive):
        """Frequency, tank loss and loop gain at the smallest amplitude of a drive run, at this vtune.

        The drive may be another band code's than the model's own: it brings everything on the
        tank but the inductor and the varactor, so the bank's units come with it.
        """
        if len(drive.amplitude) == 0 or len(drive.admittance) != len(drive.amplitude):
            raise ModelError("the drive run holds no amplitude, or not one admittance an amplitude")
        if not np.all(np.isfinite(drive.admittance)) or not drive.amplitude[0] > 0:
            raise ModelError("the drive run's smallest amplitude or its admittance is not a number")
        amplitude = drive.amplitude[0]
        varactor = first_harmonic(self.varactor.volts, self.varactor.capacitance, self.vtune - self.v0, 0.5 * amplitude)
        capacitance = drive.fixed_capacitance(amplitude, self.varactor) + self.inductor_capacitance + 0.5 * varactor
        omega = 2 * np.pi * resonance(self.inductance, self.series_resistance, capacitance)
        loss = (self.inductor_conductance(omega) + substrate_conductance(omega, self.substrate)
                + 0.5 * self.varactor_conductance(self.vtune, self.v0, omega, amplitude))
        return {"f": omega / (2 * np.pi), "capacitance": capacitance, "loss": loss,
                "loop_gain": -drive.conductance(amplitude) / loss}

    def varactor_q(self, base):
        if not base["varactor_loss"]:
            raise ModelError("the kit's card has no varactor loss, so its Q is not defined")
        return base["omega"] * base["varactor"] / base["varactor_loss"]

    def phase_noise(self, offsets=None, balanced=False):
        """Each term and their sum against offset, with the steady state and the gains.

        With the cycle's parts the pair and the tail are weighted over the cycle and the phase
        parts feed the tank terms, the amplitude parts AM-to-PM. balanced, or no cycle, takes the
        whole circuit's .noise at the balanced operating point for both, as a stationary noise.
        """
        offsets = self.offsets if offsets is None else np.asarray(offsets, float)
        base, gains = self.state(), self.gains()
        kelvin = self.temperature + ZERO_CELSIUS
        stationary = {"varactor": 4 * BOLTZMANN * kelvin * 0.5 * base["varactor_loss"],
                      "substrate": 4 * BOLTZMANN * kelvin * base["substrate"]}
        if balanced or self.cycle is None:
            phase = {"balanced": self.noise_current, **stationary}
            amplitude = dict(phase)
        else:
            cycle = self.cycle
            inductor = 4 * BOLTZMANN * kelvin * self.inductor_conductance(base["omega"])
            phase = {"pair": cycle["pair_phase"], "tail": cycle["tail_phase"], "inductor": inductor, **stationary}
            amplitude = {"pair": cycle["pair_amplitude"], "tail": cycle["tail_amplitude"], "inductor": inductor, **stationary}
        relax = self.relaxation(base)
        terms = {name: leeson(value, base["capacitance"], base["amplitude"], offsets) for name, value in phase.items()}
        terms["tank"] = sum(terms[name] for name in phase)
        terms["tune"] = modulation(gains["tuning"], np.interp(offsets, self.offsets, self.tune_noise), offsets)
        terms["push"] = modulation(gains["pushing"], np.interp(offsets, self.offsets, self.tail_noise), offsets)
        amplitude_term = leeson(sum(amplitude.values()), base["capacitance"], base["amplitude"], offsets)
        terms["ampm"] = am_to_pm(amplitude_term, gains["am"], relax, offsets)
        terms["total"] = sum(terms[name] for name in ("tank", "tune", "push", "ampm"))
        return {"offsets": offsets, "terms": terms, "state": base, "gains": gains, "relaxation": relax,
                "tank_noise": sum(phase.values()), "amplitude_noise": sum(amplitude.values()),
                "varactor_noise": stationary["varactor"], "substrate_noise": stationary["substrate"], "phase": phase}
