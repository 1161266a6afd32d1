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
        axes.plot(volts, gigahertz, marker=".", label=corner)
    axes.axhspan(2.40, 2.60, color="0.9", zorder=0, label="band")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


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


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m acavco.plots RUN_FOLDER OUT_FOLDER")
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    wake(run, out)


if __name__ == "__main__":
    main(sys.argv)
