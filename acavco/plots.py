"""Datasheet plots from a sign-off or sim run folder: `python3 -m acavco.plots RUN_FOLDER OUT_FOLDER`."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def printed(path):
    """{name: value} of the lines `name = number` in a post log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def model_points(log):
    """(vtune, GHz) of the model in an agree bench's log, sorted by vtune."""
    values, points = printed(log), []
    for name, value in values.items():
        match = re.fullmatch(r"f_model_(\w+)_ghz", name)
        if match:
            where = values["vtune_bottom_v"] if match[1] == "bottom" else float(match[1][1:].replace("p", "."))
            points.append((where, value))
    if not points:
        raise SystemExit(f"no model frequency in {log}")
    return sorted(points)


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner in CORNERS:
        log = run / "spec" / "tune" / corner / "post.log"
        if not log.is_file():
            raise SystemExit(f"no tune run at {corner}: {log}")
        values = printed(log)
        points = sorted((float(name[3:-4].replace("p", ".")), value)
                        for name, value in values.items() if re.fullmatch(r"f_v\d+p\d_ghz", name))
        volts, gigahertz = zip(*points)
        line, = axes.plot(volts, gigahertz, marker=".", label=corner)
        agree = run / "spec" / "agree" / corner / "command.log"
        if agree.is_file():
            axes.plot(*zip(*model_points(agree)), linestyle="none", marker="o", markersize=4,
                      markerfacecolor="none", color=line.get_color())
    axes.axhspan(2.40, 2.60, color="0.9", zorder=0, label="band")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("transistors (lines) and the model (circles)", fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def family(codes, out, corners=("tt", "ff_hot")):
    """Every code's tuning curve from a `make codes` folder, one panel a corner."""
    figure, panels = plt.subplots(1, len(corners), figsize=(7, 3.4), dpi=110, sharey=True)
    for axes, corner in zip(panels, corners):
        for code in range(16):
            logs = sorted((codes / f"{corner}_{code}" / "spec" / "codes").glob("*/post.log"))
            log = logs[0] if len(logs) == 1 else codes / f"{corner}_{code}" / "missing"
            if not log.is_file():
                raise SystemExit(f"no codes run for code {code} at {corner}: {log}")
            values = printed(log)
            points = sorted((float(name[3:-4].replace("p", ".")), value)
                            for name, value in values.items() if re.fullmatch(r"f_v\d+p\d_ghz", name))
            axes.plot(*zip(*points), linewidth=0.8, color=plt.cm.viridis(code / 15))
            axes.annotate(str(code), points[-1], fontsize=5, xytext=(2, 0), textcoords="offset points", va="center")
        axes.axhspan(2.40, 2.60, color="0.9", zorder=0)
        axes.set_title(corner, fontsize=8)
        axes.set_xlabel("vtune (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("frequency (GHz), code at the right end")
    figure.tight_layout()
    figure.savefig(out / "tuning_family.png")


def wake(run, out, corner="tt"):
    folder = run / "spec" / "wake" / corner
    names = ["v(en)", "v(xdut.tp)", "v(xdut.tn)"]
    woken = measure.read_wrdata(folder / "wake.dat", names)
    time = woken["time"]
    tank = woken["v(xdut.tp)"] - woken["v(xdut.tn)"]
    rise = measure.crossings(time, woken["v(en)"], 0.5 * woken["v(en)"].max())[-1]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    axes.plot((time - rise) * 1e9, tank, linewidth=0.3)
    axes.axvline(250, color="k", linewidth=0.6, linestyle="--")
    axes.set_xlim(-5, (time[-1] - rise) * 1e9)
    axes.set_xlabel("time after en rises (ns)")
    axes.set_ylabel("tank, differential (V)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def phase_noise(run, out):
    """Each term of the model against offset at the corner and vtune point with the worst total."""
    worst = None
    for corner in CORNERS:
        log = run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no model run at {corner}: {log}")
        values = printed(log)
        if worst is None or values["pn_dbc"] > worst[1]["pn_dbc"]:
            worst = (corner, values)
    corner, values = worst
    terms = (("pair_dbc", "pair, phase part"), ("tail_dbc", "tail near 2 f0"), ("inductor_dbc", "inductor"),
             ("varactor_dbc", "varactor resistance"), ("substrate_dbc", "substrate"), ("tune_dbc", "tuning line, 200 ohm"),
             ("push_dbc", "tail pushing"), ("ampm_dbc", "AM to PM"), ("total_dbc", "sum"))
    curve = measure.read_wrdata(run / "spec" / "model" / corner / "pn_offsets.dat", [name for name, _ in terms])
    offsets = curve["time"]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    for name, label in terms:
        axes.semilogx(offsets, curve[name], label=label, linewidth=1.6 if name == "total_dbc" else 0.9)
    axes.plot([1e6], [-108], marker="v", color="k", linestyle="none", label="limit at 1 MHz")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"model estimate, weighted over the cycle, {corner}, vtune {values['pn_worst_vtune_v']:.2f} V", fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


LAYOUT_LAYERS = [  # (layer, datatype), colour, filled; drawn from the bottom up
    ((64, 20), "#c8e6c9", True),  # nwell
    ((65, 20), "#66bb6a", True),  # diff
    ((65, 44), "#9ccc65", True),  # tap
    ((66, 20), "#e53935", True),  # poly
    ((68, 20), "#1e88e5", True),  # met1
    ((69, 20), "#8e24aa", True),  # met2
    ((70, 20), "#fb8c00", False),  # met3, outlined so that the MIM does not hide the mirror
    ((89, 44), "#6d4c41", False),  # capm
]


HALF_COLOURS = {"A": "#e53935", "B": "#1e88e5", "dummy": "#757575"}


def pair_units(source, pair):
    """Poly shapes of the pair by half, and (x, text) of a label over each unit and dummy.

    A gate polygon that crosses the diffusion once is a dummy. Of the two large ones, half A's
    runs down to the tn bar and half B's up to the tp bar. Channels are taken two by two from
    the west, one two-finger unit each.
    """
    import klayout.db as db

    diff = db.Region(pair.begin_shapes_rec(source.layer(65, 20))).merged()
    poly = db.Region(pair.begin_shapes_rec(source.layer(66, 20))).merged()
    shapes, channels = {"A": [], "B": [], "dummy": []}, []
    for polygon in poly.each():
        gates = db.Region(polygon) & diff
        if gates.is_empty():
            continue
        if gates.count() == 1:
            half = "dummy"
        else:
            box = polygon.bbox()
            half = "A" if -box.bottom > box.top else "B"
        shapes[half].append(polygon)
        channels += [(gate.bbox().center().x * source.dbu, half) for gate in gates.each()]
    channels.sort()
    dummies = [(x, "D") for x, half in channels if half == "dummy"]
    fingers = [(x, half) for x, half in channels if half != "dummy"]
    if len(fingers) % 2 or any(fingers[k][1] != fingers[k + 1][1] for k in range(0, len(fingers), 2)):
        raise SystemExit("the pair's fingers do not pair up into two-finger units of one half")
    units = [((fingers[k][0] + fingers[k + 1][0]) / 2, fingers[k][1]) for k in range(0, len(fingers), 2)]
    return shapes, units + dummies


def layout(gds, out):
    import klayout.db as db
    from matplotlib.collections import PolyCollection

    source = db.Layout()
    source.read(str(gds))
    top, pair = source.cell("acavco_core"), source.cell("acavco_pair")
    if top is None or pair is None:
        raise SystemExit(f"{gds} holds no cell acavco_core with an acavco_pair")

    def points(polygon):
        return [(point.x * source.dbu, point.y * source.dbu) for point in polygon.each_point_hull()]

    figure, (axes, zoom) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=130, gridspec_kw={"height_ratios": [3.6, 1.6]})

    # WHOLE CORE
    for (number, datatype), colour, filled in LAYOUT_LAYERS:
        region = db.Region(top.begin_shapes_rec(source.layer(number, datatype))).merged()
        shapes = [[(point.x * source.dbu, point.y * source.dbu) for point in trapezoid.each_point()]
                  for polygon in region.each() for trapezoid in polygon.decompose_trapezoids()]
        if filled:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
        else:
            outlines = [points(polygon) for polygon in region.each()]
            axes.add_collection(PolyCollection(outlines, facecolors="none", edgecolors=colour, linewidths=0.8))
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("acavco_core: bank, pair and varactors, tail filter strips, mirror under the 20 pF MIM, filter MIM", fontsize=7)

    # PAIR UNITS
    diff = db.Region(pair.begin_shapes_rec(source.layer(65, 20))).merged()
    zoom.add_collection(PolyCollection([points(polygon) for polygon in diff.each()],
                                       facecolors=LAYOUT_LAYERS[1][1], edgecolors="none", alpha=0.55))
    shapes, labels = pair_units(source, pair)
    for half, polygons in shapes.items():
        zoom.add_collection(PolyCollection([points(polygon) for polygon in polygons],
                                           facecolors=HALF_COLOURS[half], edgecolors="none", alpha=0.8))
    box = diff.bbox()
    for x, text in labels:
        colour = HALF_COLOURS.get(text, HALF_COLOURS["dummy"])
        zoom.text(x, box.top * source.dbu + 1.0, text, ha="center", va="bottom", fontsize=5, color=colour)
    zoom.set_xlim(box.left * source.dbu - 0.8, box.right * source.dbu + 0.8)
    zoom.set_ylim(box.bottom * source.dbu - 1.2, box.top * source.dbu + 2.2)
    zoom.set_aspect("equal")
    zoom.set_xlabel("x (um)")
    zoom.set_yticks([])
    zoom.set_title("acavco_pair units: A (gate tn, drain tp), B (gate tp, drain tn), D dummy on vss", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "layout.png")


def main(argv):
    if len(argv) not in (3, 4, 5):
        raise SystemExit("usage: python3 -m acavco.plots RUN_FOLDER OUT_FOLDER [GDS [CODES_FOLDER]]")
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    wake(run, out)
    phase_noise(run, out)
    if len(argv) >= 4:
        layout(Path(argv[3]), out)
    if len(argv) == 5:
        family(Path(argv[4]), out)


if __name__ == "__main__":
    main(sys.argv)
