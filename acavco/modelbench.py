"""Command benches of the model: `python3 -m acavco.modelbench model` and `... agree`.

Both run at one corner and sample from $SIGNOFF_DIR, with the cells of $SIGNOFF_NETLIST and
the models of $SIGNOFF_HEADER. Each first selects the band as the decks do and runs every later
deck at the chosen code. model prints the model's figures; agree also runs the whole circuit's
transient at the same vtune points and prints the model's frequency error. The decks and their
readers are in acavco.modelruns.
"""

import sys
from pathlib import Path

import numpy as np

from . import band, extracted, measure, post
from .model import BOLTZMANN, ZERO_CELSIUS, ModelError, Tank, cycle_parts, dbc, second_harmonic, substrate_sides, tail_parts
from .modelruns import (DRIVE_AMPLITUDES, PHASES, BenchError, band_run, block_runs, core_groups, drive_runs, environment,
                        held_runs, least_vds, mirror_device, point_runs, split, transient,
                        weighting_run)

POINTS = (0.2, 0.55, 0.9, 1.25, 1.6)
CENTRE = 2.50e9  # Hz, the carrier of the link
BAND_BOTTOM = 2.40e9
BAND_POINTS = {"low": 2.40e9, "centre": CENTRE, "high": 2.60e9}  # Hz, points named in the datasheet
OFFSET = 1e6  # Hz
SUPPLY_DENSITY = 10e-9  # V/rtHz on vdd, for the printed supply term
SUPPLY_MARGIN = 4.0  # 6 dB under the tank term
PUSH_BIAS = 1.05  # bias current of the second drive run, over nominal
STEERING_FLOOR = 0.5  # of the largest steering, below which a phase gives no tail density
ON_TANK = ("pair", "varactor", "bank", "buffer")  # blocks whose noise reaches the tank directly
THROUGH_TAIL = ("mirror", "enable")  # blocks whose noise reaches it only through the tail node
ALL_ON = 15  # band code with every bank unit on


def tag(volt):
    return "v" + f"{volt:.2f}".rstrip("0").rstrip(".").replace(".", "p")


# SELECTION

def select_band(env, folder):
    """The band selection of the decks, run on the whole circuit; its figures printed, (code, counts) returned."""
    code, counts = band_run(env, folder)
    if band.report(folder, post.say) != code:
        raise BenchError(f"{folder / 'select.dat'} gives two codes")
    return code, counts


def all_on_frequency(counts):
    """Frequency of code 15 at the lowest vtune: its own count, or else the probes' prediction."""
    level = band.LEVELS[0]
    if (ALL_ON, level) in counts:
        return counts[(ALL_ON, level)]
    try:
        return band.predicted(counts, ALL_ON)[0]
    except KeyError as error:
        raise BenchError(f"the band selection has no probe count {error.args[0]}") from None


# MODEL AT EACH POINT

def tank(env, blocks, drives, runs, vtune):
    """The model's tank at one point, with the small-signal figures that it is held against."""
    omega = 2 * np.pi * runs["frequency"]
    series = 1 / (blocks["series_resistance"] + 1j * omega * blocks["inductance"])
    rest = 1 / runs["impedance"] - series
    at = int(np.argmin(np.abs(runs["frequency"] - CENTRE)))
    varactor = blocks["varactor"]
    small = np.interp(vtune - runs["v0"], varactor.volts, varactor.capacitance)

    # the inductor's own resistors carry no tail noise, so they leave the probe's density
    side = 0.5 * blocks["series_resistance"]
    probe = sum(value for name, value in runs["tail_split"].items() if name != "inductor")
    carrier = runs["carrier"]
    gain = carrier["onoise_spectrum"] / carrier["inoise_spectrum"]
    model = Tank(vtune=vtune, v0=runs["v0"], temperature=env["temperature"], varactor=varactor,
                 drive=drives[0], raised=drives[1], inductance=blocks["inductance"],
                 series_resistance=blocks["series_resistance"], inductor_capacitance=blocks["inductor_c"],
                 noise_current=float(np.interp(CENTRE, runs["frequency"], carrier["inoise_spectrum"] ** 2)),
                 tail_noise=probe / side ** 2, tune_noise=runs["tune"]["onoise_spectrum"] ** 2,
                 offsets=runs["tune"]["frequency"], substrate=tuple(substrate_sides().values()))
    extras = {"cfix_small": rest[at].imag / omega[at] - 0.5 * small - blocks["inductor_c"], "tail_v": runs["tail_v"],
              "mirror_vds": runs["mirror_vds"], "mirror_vdsat": runs["mirror_vdsat"],
              "split": {name: float(np.interp(CENTRE, runs["frequency"], value / gain ** 2))
                        for name, value in runs["carrier_split"].items()}}
    return model, extras


def cycle_noise(phases, held, core):
    """The cycle's parts from the held runs, with the densities they come from.

    Devices on the tank nodes (pair, varactor, buffer) are taken at the carrier as white. Devices
    that reach the tank only through the tail node (mirror, enable) are referred to the tail by its
    steering at 2 f0, and only their noise near 2 f0 is counted here, since near DC it is pushing.
    """
    direct, through, steering = [], [], []
    for noise, steer in held:
        blocks = split(noise, core)
        direct.append(sum(blocks.get(name, np.zeros(2))[0] for name in ON_TANK))
        through.append(sum(blocks.get(name, np.zeros(2))[1] for name in THROUGH_TAIL))
        steering.append(steer["v(current)"][0])
    direct, through, steering = np.array(direct), np.array(through), np.array(steering)
    size = np.abs(steering)
    if not np.all(np.isfinite(size)) or size.max() <= 0:
        raise BenchError("the tail steers no current into the tank at any phase")
    strong = size >= STEERING_FLOOR * size.max()
    tail_density = float(np.median(through[strong] / size[strong] ** 2))
    reference = steering[int(np.argmax(size))]
    transfer = (steering * np.conj(reference) / abs(reference)).real
    pair_phase, pair_amplitude = cycle_parts(phases, direct)
    tail_phase, tail_amplitude = tail_parts(phases, transfer, tail_density)
    return {"pair_phase": pair_phase, "pair_amplitude": pair_amplitude, "tail_phase": tail_phase,
            "tail_amplitude": tail_amplitude, "tail_density": tail_density, "pair_crossing": float(direct[PHASES // 4]),
            "pair_peak": float(direct[0]), "steering_peak": float(size.max())}


def weigh(env, folder, model, state, core, tail_v, mirror):
    """The cycle's parts at the model's steady state, with the balanced point held as a check."""
    phases, *nodes = weighting_run(env, folder, model.vtune, state["f"], state["amplitude"], mirror)
    balanced = ([model.v0], [model.v0], [tail_v])
    held = held_runs(env, folder, model.vtune, state["f"], [np.append(node, point) for node, point in zip(nodes, balanced)])
    parts = cycle_noise(phases, held[:-1], core)
    parts["pair_balanced"] = sum(split(held[-1][0], core).get(name, np.zeros(2))[0] for name in ON_TANK)
    common = 0.5 * (nodes[0] + nodes[1])
    parts["cm_2f0"] = second_harmonic(phases, common)
    parts["tail_2f0"] = second_harmonic(phases, nodes[2])
    parts["mirror_vds_least"] = least_vds(folder / "mirror.dat", state["f"], mirror)
    return parts


# FIGURES

def solve_points(env, blocks, points, drives=None):
    """The model at each vtune point, with its own runs and the drive runs that every point shares."""
    runs = {vtune: point_runs(env, env["folder"] / tag(vtune), blocks, vtune) for vtune in points}
    if drives is None:
        drives = (drive_runs(env, env["folder"] / "drive"), drive_runs(env, env["folder"] / "drive_raised", PUSH_BIAS))
    results = {}
    for vtune in points:
        model, extras = tank(env, blocks, drives, runs[vtune], vtune)
        results[vtune] = (model, model.phase_noise(), extras)
    return results, drives


def vtune_for(results, target):
    """vtune at which the model's own curve rises through target, from its five points."""
    volts = np.array(sorted(results))
    hertz = np.array([results[volt][1]["state"]["f"] for volt in volts])
    found = post.vtune_at(volts, hertz, target)
    if found is None:
        raise ModelError(f"the model's curve never rises through {target / 1e9:.3f} GHz")
    return round(found, 3)


def report(name, model, result, balanced, extras, parts, kelvin):
    """Figures of one point; result is weighted over the cycle, balanced is the operating point's."""
    state, gains, terms = result["state"], result["gains"], result["terms"]
    at = int(np.argmin(np.abs(result["offsets"] - OFFSET)))
    if abs(result["offsets"][at] / OFFSET - 1) > 1e-6:
        raise BenchError("the .noise sweep has no point at the offset")
    post.say(f"f_{name}_ghz", state["f"] / 1e9)
    post.say(f"amp_{name}_v", state["amplitude"])
    card_model = card(model)
    card_state = card_model.state()
    post.say(f"amp_card_{name}_v", card_state["amplitude"])
    post.say(f"amp_simple_{name}_v", 2 / np.pi * model.drive.tail_current / state["loss"])
    post.say(f"rp_{name}_ohm", 1 / state["loss"])
    post.say(f"g_sub_{name}_ms", state["substrate"] * 1e3)
    post.say(f"loop_gain_{name}", model.loop_gain(state))
    post.say(f"q_var_{name}", model.varactor_q(state))
    post.say(f"cfix_{name}_ff", model.drive.fixed_capacitance(state["amplitude"], model.varactor) * 1e15)
    post.say(f"cfix_small_{name}_ff", extras["cfix_small"] * 1e15)
    post.say(f"f_card_{name}_ghz", card_state["f"] / 1e9)
    post.say(f"kvco_{name}_mhz_v", gains["tuning"] / 1e6)
    post.say(f"kpush_{name}_mhz_ma", gains["pushing"] / 1e9)
    post.say(f"kam_{name}_mhz", gains["am"] / 1e6)
    post.say(f"fam_{name}_mhz", result["relaxation"] / 1e6)

    # NOISE AT THE BALANCED POINT
    post.say(f"in_tank_{name}_pa", np.sqrt(balanced["tank_noise"]) * 1e12)
    for block in ("pair", "inductor", "bank", "buffer", "mirror"):
        post.say(f"tank_share_{block}_{name}_pct", 100 * extras["split"].get(block, 0.0) / balanced["tank_noise"])
    post.say(f"tank_share_varactor_{name}_pct", 100 * balanced["varactor_noise"] / balanced["tank_noise"])
    on_tank = sum(extras["split"].get(block, 0.0) for block in ON_TANK)
    post.say(f"in_pair_balanced_{name}_pa", np.sqrt(on_tank) * 1e12)
    post.say(f"in_pair_held_balanced_{name}_pa", np.sqrt(parts["pair_balanced"]) * 1e12)

    # NOISE OVER THE CYCLE
    post.say(f"in_pair_phase_{name}_pa", np.sqrt(parts["pair_phase"]) * 1e12)
    post.say(f"in_pair_amp_{name}_pa", np.sqrt(parts["pair_amplitude"]) * 1e12)
    post.say(f"in_pair_crossing_{name}_pa", np.sqrt(parts["pair_crossing"]) * 1e12)
    post.say(f"in_pair_peak_{name}_pa", np.sqrt(parts["pair_peak"]) * 1e12)
    post.say(f"in_tail_2f0_{name}_pa", np.sqrt(parts["tail_density"]) * 1e12)
    post.say(f"steering_{name}", parts["steering_peak"])
    post.say(f"in_tail_phase_{name}_pa", np.sqrt(parts["tail_phase"]) * 1e12)
    post.say(f"in_tail_amp_{name}_pa", np.sqrt(parts["tail_amplitude"]) * 1e12)
    post.say(f"tail_2f0_{name}_mv", parts["tail_2f0"] * 1e3)
    post.say(f"mirror_margin_balanced_{name}_mv", (extras["mirror_vds"] - extras["mirror_vdsat"]) * 1e3)
    post.say(f"mirror_margin_cycle_{name}_mv", (parts["mirror_vds_least"] - extras["mirror_vdsat"]) * 1e3)
    post.say(f"cm_2f0_{name}_mv", parts["cm_2f0"] * 1e3)
    post.say(f"in_tail_{name}_pa", np.sqrt(np.interp(OFFSET, model.offsets, model.tail_noise)) * 1e12)
    post.say(f"vn_tune_{name}_nv", np.sqrt(np.interp(OFFSET, model.offsets, model.tune_noise)) * 1e9)

    # TERMS AT THE OFFSET
    for term in ("pair", "tail", "inductor", "varactor", "substrate", "tank", "tune", "push", "ampm"):
        post.say(f"pn_{term}_{name}_dbc", dbc(terms[term][at]))
    post.say(f"pn_ampm_pair_{name}_dbc", dbc(terms["ampm"][at] * parts["pair_amplitude"] / result["amplitude_noise"]))
    post.say(f"pn_{name}_dbc", dbc(terms["total"][at]))
    post.say(f"pn_balanced_{name}_dbc", dbc(balanced["terms"]["total"][at]))

    # THE KIT'S CARD, for the transient check
    card_balanced = card_model.phase_noise(balanced=True)["terms"]
    post.say(f"pn_card_tank_ampm_{name}_dbc", dbc(card_balanced["tank"][at] + card_balanced["ampm"][at]))
    for label, cycle in (("notail", {**parts, "tail_phase": 0.0, "tail_amplitude": 0.0}), ("cycle", parts)):
        weighted = Tank(**{**card_model.__dict__, "cycle": cycle}).phase_noise()["terms"]
        post.say(f"pn_card_{label}_tank_{name}_dbc", dbc(weighted["tank"][at]))
        post.say(f"pn_card_{label}_tank_ampm_{name}_dbc", dbc(weighted["tank"][at] + weighted["ampm"][at]))

    supply = gains["supply"] ** 2 * SUPPLY_DENSITY ** 2 / (2 * OFFSET ** 2)
    post.say(f"ksupply_{name}_mhz_v", gains["supply"] / 1e6)
    post.say(f"pn_supply_{name}_dbc", dbc(supply))
    post.say(f"supply_max_{name}_nv", np.sqrt(terms["tank"][at] / SUPPLY_MARGIN * 2 * OFFSET ** 2 / gains["supply"] ** 2) * 1e9)
    post.say(f"rtune_max_{name}_ohm", terms["tank"][at] * 2 * OFFSET ** 2 / (4 * BOLTZMANN * kelvin * gains["tuning"] ** 2))
    return dbc(terms["total"][at]), dbc(balanced["terms"]["total"][at])


def worst(figures):
    """(key, value) of the highest value; a NaN or an empty set fails."""
    if not figures:
        raise BenchError("no figures to pick the worst from")
    values = np.array(list(figures.values()), float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a figure is not finite")
    key = list(figures)[int(np.argmax(values))]
    return key, figures[key]


def card(model):
    """The model of the circuit as the kit's card and the extraction have it, with no varactor or substrate resistance."""
    return Tank(**{**model.__dict__, "varactor_loss": False, "substrate": (), "cycle": None})


def write_curve(path, result):
    names = ("pair", "tail", "inductor", "varactor", "substrate", "tank", "tune", "push", "ampm", "total")
    lines = ["offset_hz " + " ".join(f"{name}_dbc" for name in names)]
    for index, offset in enumerate(result["offsets"]):
        lines.append(f"{offset:.6e} " + " ".join(f"{dbc(result['terms'][name][index]):.4f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def model_bench(env):
    print("model: every phase-noise figure is an estimate from .noise, weighted over the cycle (Leeson form)")
    env["band"], counts = select_band(env, env["folder"] / "band")
    blocks = block_runs(env, env["folder"] / "blocks")
    kelvin = env["temperature"] + ZERO_CELSIUS
    post.say("inductor_nh", blocks["inductance"] * 1e9)
    post.say("inductor_r_ohm", blocks["series_resistance"])
    post.say("inductor_c_ff", blocks["inductor_c"] * 1e15)
    results, drives = solve_points(env, blocks, POINTS)
    named = {name: vtune_for(results, target) for name, target in BAND_POINTS.items()}
    results.update(solve_points(env, blocks, sorted(set(named.values()) - set(results)), drives)[0])
    post.say("tail_ma", drives[0].tail_current * 1e3)
    post.say("pair_start_ms", -drives[0].admittance.real[0] * 1e3)
    for name, vtune in named.items():
        post.say(f"vtune_{name}_v", vtune)

    # START-UP WITH EVERY UNIT ON
    # One drive run at the smallest amplitude with code 15, at the frequency that the selection
    # counted (or predicted from its probes) for code 15 at the lowest vtune, since the switches'
    # loss grows with frequency and 2.5 GHz would overstate it. The model at the lowest point then
    # adds the varactor and takes the tank loss at its own small-signal resonance, which sits a
    # few percent under the count because the devices hold more capacitance at the balanced point.
    bottom = results[POINTS[0]][0]
    all_on = drive_runs({**env, "band": ALL_ON}, env["folder"] / "drive_all_on", amplitudes=DRIVE_AMPLITUDES[:1],
                        frequency=all_on_frequency(counts))
    start = bottom.start_up(all_on)
    post.say("f_all_on_ghz", start["f"] / 1e9)
    post.say("pair_start_all_on_ms", -all_on.admittance.real[0] * 1e3)
    post.say("loop_gain_all_on", start["loop_gain"])

    core = core_groups(blocks["netlist"])
    mirror = mirror_device(blocks["netlist"])
    weighted = {}
    for vtune, (model, balanced, extras) in sorted(results.items()):
        parts = weigh(env, env["folder"] / f"{tag(vtune)}_cycle", model, balanced["state"], core, extras["tail_v"], mirror)
        model.cycle = parts
        weighted[vtune] = (model, model.phase_noise(), balanced, extras, parts)

    totals, old = {}, {}
    labels = [(tag(vtune), vtune) for vtune in POINTS] + [(name, vtune) for name, vtune in named.items()]
    for name, vtune in labels:
        model, result, balanced, extras, parts = weighted[vtune]
        totals[vtune], old[vtune] = report(name, model, result, balanced, extras, parts, kelvin)
    # FIGURE OF MERIT at 2.50 GHz, with the core's power: the tail current from vdd through the coil
    power = env["vdd"] * drives[0].tail_current
    post.say("p_core_mw", power * 1e3)
    post.say("fom_centre_db", -totals[named["centre"]] + 20 * np.log10(CENTRE / OFFSET) - 10 * np.log10(power / 1e-3))

    # SATURATION MARGIN of the mirror, at the balanced point and at the least vds of the running
    # cycle, both against the operating point's vdsat, since the gate and source hold still
    margins = [(extras["mirror_vds"] - extras["mirror_vdsat"], parts["mirror_vds_least"] - extras["mirror_vdsat"])
               for _, _, _, extras, parts in weighted.values()]
    post.say("mirror_margin_balanced_mv", min(margin[0] for margin in margins) * 1e3)
    post.say("mirror_margin_cycle_mv", min(margin[1] for margin in margins) * 1e3)
    post.say("mirror_margin_mv", min(min(margin) for margin in margins) * 1e3)

    where, highest = worst(totals)
    post.say("pn_worst_vtune_v", where)
    post.say("pn_dbc", highest)
    post.say("pn_balanced_dbc", worst(old)[1])
    write_curve(env["folder"] / "pn_offsets.dat", weighted[where][1])
    return weighted


def agree_bench(env):
    print("agree: the model as the kit's card has it (no varactor resistance) against the whole circuit's transient")
    env["band"], _ = select_band(env, env["folder"] / "band")
    blocks = block_runs(env, env["folder"] / "blocks")
    results, drives = solve_points(env, blocks, POINTS)
    cards = {vtune: card(model).state() for vtune, (model, _, _) in results.items()}
    volts = np.array(sorted(cards))
    bottom = post.vtune_at(volts, np.array([cards[volt]["f"] for volt in volts]), BAND_BOTTOM)
    if bottom is None:
        raise ModelError(f"the model's curve never rises through {BAND_BOTTOM / 1e9:.2f} GHz")
    bottom = round(bottom, 3)
    cards[bottom] = card(solve_points(env, blocks, [bottom], drives)[0][bottom][0]).state()
    post.say("vtune_bottom_v", bottom)

    points = sorted(cards)
    measured = transient(env, env["folder"] / "transient", points)
    errors = {}
    for volt in points:
        name = "bottom" if volt == bottom and volt not in POINTS else tag(volt)
        frequency, amplitude = measured[volt]
        error = 100 * (cards[volt]["f"] / frequency - 1)
        errors[volt] = abs(error)
        post.say(f"f_model_{name}_ghz", cards[volt]["f"] / 1e9)
        post.say(f"f_tran_{name}_ghz", frequency / 1e9)
        post.say(f"err_{name}_pct", error)
        post.say(f"amp_model_{name}_v", cards[volt]["amplitude"])
        post.say(f"amp_tran_{name}_v", amplitude)
    where, highest = worst(errors)
    post.say("f_err_worst_vtune_v", where)
    post.say("f_err_pct", highest)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agree"):
        sys.exit("usage: python3 -m acavco.modelbench {model|agree}")
    try:
        env = environment()
        if argv[1] == "model":
            model_bench(env)
        else:
            agree_bench(env)
    except (BenchError, ModelError, measure.WaveformError, extracted.NetlistError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
