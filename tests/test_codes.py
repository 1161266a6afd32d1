import functools

import numpy as np
import pytest

from acavco import codes, measure

STEP = 5e-12
STAIR_STEP = 10e-12
VDD = 1.8

# A turned-over curve: 800 MHz/V through 2.50 GHz at 0.525 V, its peak of 2.84 GHz at 1.1 V.
CURVE = [2.30, 2.36, 2.42, 2.48, 2.56, 2.64, 2.72, 2.78, 2.82, 2.84, 2.83, 2.80, 2.75, 2.68, 2.60]


def text(columns):
    rows = zip(*columns.values())
    return " ".join(columns) + "\n" + "".join(" ".join(f"{x:.10e}" for x in row) + "\n" for row in rows)


def sine(time, hertz):
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))))
    return np.sin(phase)


def stairs_print(values):
    lines = [" " * 92 + "Constant values", " " * 92 + "constants  Thu Jan  1 00:00:01 UTC 1970", "-" * 200,
             "Index   stair_hz        ", "-" * 200]
    lines += [f"{index}\t{value:.10e}\t" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


@functools.cache
def staircase_text(curve, code):
    corners = [(0.0, 0.2, curve[0]), (60.01e-9, 0.2, curve[0])]
    for index in range(1, 15):
        rise = 60.01e-9 + 25e-9 * (index - 1)
        level = round(0.2 + 0.1 * index, 6)
        corners += [(rise + 1e-9, level, curve[index]), (rise + 25e-9, level, curve[index])]
    corners = np.array(corners)
    time = np.arange(0, 410e-9, STAIR_STEP)
    vtune = np.interp(time, corners[:, 0], corners[:, 1])
    tank = 1.1 * sine(time, 1e9 * np.interp(time, corners[:, 0], corners[:, 2]))
    pins = {f"v(band{bit})": np.full_like(time, VDD * (code >> bit & 1)) for bit in range(4)}
    return text({"time": time, "v(tune_source)": vtune, "v(vtune)": vtune,
                 "v(xdut.tp)": 1.8 + tank / 2, "v(xdut.tn)": 1.8 - tank / 2,
                 "v(outp)": 1.5 + tank / 2, "v(outn)": 1.5 - tank / 2, **pins})


def staircase(folder, curve=CURVE, code=12, counted=None):
    (folder / "codes.dat").write_text(staircase_text(tuple(curve), code))
    (folder / "stairs.dat").write_text(stairs_print(1e9 * np.array(curve) if counted is None else counted))


def push(folder, name, hertz, vtune=0.525, vdd=VDD, ibias=100e-6, drift=0.0, swing=1.1):
    time = np.arange(0, 60e-9, STEP)
    tank = swing * sine(time, hertz + drift * time / 60e-9)
    columns = {"time": time, "v(vtune)": np.full_like(time, vtune), "v(vdd)": np.full_like(time, vdd),
               "@ibias[current]": np.full_like(time, ibias), "v(xdut.tp)": vdd + tank / 2, "v(xdut.tn)": vdd - tank / 2,
               "v(outp)": 1.5 + tank / 2, "v(outn)": 1.5 - tank / 2}
    (folder / f"push_{name}.dat").write_text(text(columns))


def pushing(folder, **changes):
    runs = {"nominal": dict(hertz=2.5e9), "bias": dict(hertz=2.4975e9, ibias=105e-6),
            "supply_high": dict(hertz=2.498e9, vdd=VDD + 0.03), "supply_low": dict(hertz=2.502e9, vdd=VDD - 0.03)}
    for name, change in changes.items():
        runs[name] = {**runs[name], **change}
    for name, run in runs.items():
        push(folder, name, **run)


def figures(folder):
    return dict(codes.figures(folder))


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


# ONE RUN

def test_known_answers(tmp_path):
    staircase(tmp_path)
    pushing(tmp_path)
    found = figures(tmp_path)
    assert found["band_code"] == 12
    assert found["f_v0p2_ghz"] == pytest.approx(2.30, rel=1e-5)
    assert found["f_v1p6_ghz"] == pytest.approx(2.60, rel=1e-5)
    assert found["f_peak_ghz"] == pytest.approx(2.84, rel=1e-5)
    assert found["vtune_peak_v"] == pytest.approx(1.1)
    assert found["crosses_centre"] == 1
    assert found["vtune_centre_v"] == pytest.approx(0.525, abs=1e-4)
    assert found["kvco_centre_mhz_v"] == pytest.approx(800, rel=1e-3)
    assert found["f_push_ghz"] == pytest.approx(2.5, rel=1e-6)
    assert found["bias_push_mhz"] == pytest.approx(-2.5, abs=0.01)
    assert found["supply_push_mhz_v"] == pytest.approx(-4e6 / 0.06 / 1e6, rel=1e-3)


def test_pushing_signs_follow_the_runs(tmp_path):
    staircase(tmp_path)
    pushing(tmp_path, bias=dict(hertz=2.5031e9), supply_high=dict(hertz=2.5015e9), supply_low=dict(hertz=2.4985e9))
    found = figures(tmp_path)
    assert found["bias_push_mhz"] == pytest.approx(3.1, abs=0.01)
    assert found["supply_push_mhz_v"] == pytest.approx(50, rel=1e-3)


def test_the_falling_side_gives_no_crossing(tmp_path):
    # above 2.50 GHz up to the peak at 0.6 V, through it only after the peak
    curve = [2.55, 2.60, 2.65, 2.68, 2.70, 2.66, 2.58, 2.50, 2.46, 2.45, 2.48, 2.52, 2.55, 2.57, 2.58]
    staircase(tmp_path, curve)
    found = figures(tmp_path)
    assert found["crosses_centre"] == 0
    assert found["vtune_peak_v"] == pytest.approx(0.6)
    assert "kvco_centre_mhz_v" not in found


def test_a_crossing_on_the_rising_side_only(tmp_path):
    curve = CURVE[:10] + [2.70, 2.58, 2.47, 2.40, 2.35]
    staircase(tmp_path, curve)
    pushing(tmp_path)
    found = figures(tmp_path)
    assert found["vtune_centre_v"] == pytest.approx(0.525, abs=1e-4)
    assert found["kvco_centre_mhz_v"] == pytest.approx(800, rel=1e-3)


def test_pushing_runs_without_a_crossing_fail(tmp_path):
    staircase(tmp_path, [2.55 + 0.01 * index for index in range(15)])
    pushing(tmp_path)
    with pytest.raises(measure.WaveformError, match="no rising crossing"):
        codes.figures(tmp_path)


def test_a_crossing_without_pushing_runs_fails(tmp_path):
    staircase(tmp_path)
    with pytest.raises(measure.WaveformError, match="no pushing runs"):
        codes.figures(tmp_path)


@pytest.mark.parametrize("missing", codes.PUSH_RUNS)
def test_a_missing_pushing_run_fails(tmp_path, missing):
    staircase(tmp_path)
    pushing(tmp_path)
    (tmp_path / f"push_{missing}.dat").unlink()
    with pytest.raises(measure.WaveformError, match="no such"):
        codes.figures(tmp_path)


@pytest.mark.parametrize("changes, message", [
    (dict(supply_high=dict(vdd=VDD - 0.03), supply_low=dict(vdd=VDD + 0.03)), "vdd"),
    (dict(bias=dict(ibias=100e-6)), "ibias"),
    (dict(supply_low=dict(ibias=105e-6)), "ibias"),
    (dict(nominal=dict(vtune=0.60)), "held vtune"),
    (dict(bias=dict(drift=3e6)), "drifts"),
    (dict(supply_high=dict(swing=0.5)), "swings"),
    (dict(nominal=dict(hertz=2.52e9)), "nominal pushing run"),
])
def test_a_pushing_run_not_as_planned_fails(tmp_path, changes, message):
    staircase(tmp_path)
    pushing(tmp_path, **changes)
    with pytest.raises(measure.WaveformError, match=message):
        codes.figures(tmp_path)


def test_a_failed_count_of_the_deck_fails(tmp_path):
    counted = 1e9 * np.array(CURVE)
    counted[4] = 0
    staircase(tmp_path, counted=counted)
    pushing(tmp_path)
    with pytest.raises(measure.WaveformError, match="count failed"):
        codes.figures(tmp_path)


def test_a_count_that_disagrees_with_the_waveform_fails(tmp_path):
    counted = 1e9 * np.array(CURVE)
    counted[4] *= 1.002
    staircase(tmp_path, counted=counted)
    pushing(tmp_path)
    with pytest.raises(measure.WaveformError, match="counted"):
        codes.figures(tmp_path)


@pytest.mark.parametrize("cut", [0.3, 0.95])
def test_a_truncated_stair_table_fails(tmp_path, cut):
    staircase(tmp_path)
    pushing(tmp_path)
    whole = (tmp_path / "stairs.dat").read_text()
    (tmp_path / "stairs.dat").write_text(whole[:int(len(whole) * cut)])
    with pytest.raises(measure.WaveformError):
        codes.figures(tmp_path)


@pytest.mark.parametrize("garbled, message", [("2.48000O0000e+09", "unparsed"), ("nan", "not finite")])
def test_a_garbled_stair_table_fails(tmp_path, garbled, message):
    staircase(tmp_path)
    pushing(tmp_path)
    whole = (tmp_path / "stairs.dat").read_text()
    (tmp_path / "stairs.dat").write_text(whole.replace("2.4800000000e+09", garbled))
    with pytest.raises(measure.WaveformError, match=message):
        codes.figures(tmp_path)


def test_a_cut_staircase_fails(tmp_path):
    staircase(tmp_path)
    lines = (tmp_path / "codes.dat").read_text().splitlines()
    (tmp_path / "codes.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.WaveformError, match="sweep reached"):
        codes.figures(tmp_path)


@pytest.mark.parametrize("code", [3, 12])
def test_band_pins_read_in_their_order(tmp_path, code):
    staircase(tmp_path, code=code)
    pushing(tmp_path)
    assert figures(tmp_path)["band_code"] == code


def test_a_band_pin_between_the_rails_fails(tmp_path):
    staircase(tmp_path)
    data = (tmp_path / "codes.dat").read_text().splitlines()
    last = data[-1].split()
    last[-1] = f"{VDD / 2:.10e}"
    (tmp_path / "codes.dat").write_text("\n".join(data[:-1] + [" ".join(last)]) + "\n")
    with pytest.raises(measure.WaveformError, match="band3"):
        codes.figures(tmp_path)


def test_no_supply_in_the_environment_fails(tmp_path, monkeypatch):
    staircase(tmp_path)
    pushing(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(measure.WaveformError, match="SIGNOFF_VDD"):
        codes.figures(tmp_path)


# TABLE

CROSSING = {"band_code": 12, "f_v0p2_ghz": 2.3, "f_v1p6_ghz": 2.6, "f_peak_ghz": 2.84, "vtune_peak_v": 1.1,
            "crosses_centre": 1, "vtune_centre_v": 0.525, "kvco_centre_mhz_v": 800, "f_push_ghz": 2.5,
            "bias_push_mhz": -2.5, "supply_push_mhz_v": -66.67}


def run_folder(root, corner, code, found, seconds=90, status=0):
    folder = root / f"{corner}_{code}" / "spec" / "codes" / f"{corner}_band_{code}.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    (root / f"{corner}_{code}" / "netlists").mkdir()
    (root / f"{corner}_{code}" / "netlists" / "acavco_core.schematic.spice").write_text("")
    with open(root / "times.txt", "a") as times:
        times.write(f"{corner} {code} {seconds} {status}\n")


def test_table_of_two_codes(tmp_path, capsys):
    run_folder(tmp_path, "tt", 12, CROSSING)
    above = {**{name: CROSSING[name] for name in codes.BASE}, "band_code": 3, "f_v0p2_ghz": 2.55, "crosses_centre": 0}
    run_folder(tmp_path, "tt", 3, above, seconds=60)
    assert codes.table(tmp_path, ["tt"], [3, 12], "make codes") == 0
    out = capsys.readouterr().out
    assert "| 12 | 2.3000 | 2.6000 | 2.8400 at 1.1 V | 0.525 | 800 | 2.5000 | -2.50 | -66.7 |" in out
    assert "| 3 | 2.5500 | 2.6000 | 2.8400 at 1.1 V | none, above |" in out
    assert "2 runs on one core each took 2.5 core-minutes" in out
    assert "schematic netlist" in out


@pytest.mark.parametrize("change, message", [
    (dict(band_code=11), "code 11"),
    (dict(crosses_centre=2), "crosses_centre"),
    (dict(kvco_centre_mhz_v=None), "kvco_centre_mhz_v"),
    (dict(f_v1p6_ghz=None), "f_v1p6_ghz"),
    (dict(f_peak_ghz=float("nan")), "not finite"),
])
def test_table_refuses_a_run_it_cannot_trust(tmp_path, capsys, change, message):
    found = {name: value for name, value in {**CROSSING, **change}.items() if value is not None}
    run_folder(tmp_path, "tt", 12, found)
    assert codes.table(tmp_path, ["tt"], [12], "make codes") == 1
    out = capsys.readouterr().out
    assert "| 12 | failed |" in out
    assert message in out.split("## Misses")[1]


def test_table_lists_a_missing_and_a_failed_run(tmp_path, capsys):
    run_folder(tmp_path, "tt", 12, CROSSING, status=1)
    assert codes.table(tmp_path, ["tt", "ss_cold"], [12], "make codes") == 1
    misses = capsys.readouterr().out.split("## Misses")[1]
    assert "tt, code 12: signoff sim exited 1" in misses
    assert "ss_cold, code 12: 0 post logs" in misses
    assert "times.txt holds 1 of 2 runs" in misses


def test_a_figure_printed_twice_is_refused(tmp_path, capsys):
    run_folder(tmp_path, "tt", 12, CROSSING)
    log = next(tmp_path.glob("tt_12/spec/codes/*/post.log"))
    log.write_text(log.read_text() + "f_peak_ghz = 2.9\n")
    assert codes.table(tmp_path, ["tt"], [12], "make codes") == 1
    assert "printed twice" in capsys.readouterr().out


def test_table_quotes_the_posts_error(tmp_path, capsys):
    run_folder(tmp_path, "tt", 12, {})
    log = next(tmp_path.glob("tt_12/spec/codes/*/post.log"))
    log.write_text("error: codes: the bias run still drifts by +0.6 MHz over its last 12 ns\n")
    assert codes.table(tmp_path, ["tt"], [12], "make codes") == 1
    assert "tt, code 12: error: codes: the bias run still drifts" in capsys.readouterr().out
