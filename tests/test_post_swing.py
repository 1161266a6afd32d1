import numpy as np
import pytest

from acavco import measure, post
from selection import write_record

F0 = 2.47e9
STEP = 4e-12


def write(path, columns):
    rows = zip(*columns.values())
    path.write_text(" ".join(columns) + "\n" + "".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))


def record(length=40e-9):
    time = np.arange(0, length, STEP)
    return time, 2 * np.pi * F0 * time


# SECOND HARMONIC OF THE TAIL AND THE COMMON MODE

def tank(phase, swing=0.6, common=0.03, tail=0.08):
    """Tank ends with a known common mode at 2 f0, and a tail node with its own 2 f0 swing."""
    differential = swing * np.sin(phase) + 0.05 * swing * np.sin(3 * phase)
    middle = 1.8 + common * np.cos(2 * phase + 0.4)
    return middle + differential / 2, middle - differential / 2, 0.4 + tail * np.cos(2 * phase - 1.1)


@pytest.mark.parametrize("start, stop", [(1e-9, 13e-9), (20.37e-9, 32.11e-9)])
def test_second_harmonic_of_tail_and_common_mode(start, stop):
    time, phase = record()
    tp, tn, tail = tank(phase)
    reference = tp - tn
    assert post.second_harmonic(time, tail, reference, start, stop) == pytest.approx(0.08, rel=3e-3)
    assert post.second_harmonic(time, (tp + tn) / 2, reference, start, stop) == pytest.approx(0.03, rel=3e-3)


def test_second_harmonic_of_a_balanced_tank_is_nil():
    time, phase = record()
    tp, tn, _ = tank(phase, common=0.0)
    assert post.second_harmonic(time, (tp + tn) / 2, tp - tn, 2e-9, 14e-9) < 1e-5


def test_second_harmonic_needs_whole_periods():
    time, phase = record()
    tp, tn, tail = tank(phase)
    with pytest.raises(measure.WaveformError):
        post.second_harmonic(time, tail, tp - tn, 2e-9, 2.5e-9)


# WHOLE TUNE POST

def staircase(step=5e-12):
    """The tune deck's vtune staircase with a tuning curve and 2 f0 swings that grow with vtune."""
    corners = [0.0, 0.2, 60.01e-9, 0.2]
    for index in range(1, 15):
        level = round(0.2 + 0.1 * index, 6)
        rise = 60.01e-9 + 25e-9 * (index - 1)
        corners += [rise + 1e-9, level, rise + 25e-9, level]
    pairs = np.array(corners).reshape(-1, 2)
    time = np.arange(0, 410e-9, step)
    vtune = np.interp(time, pairs[:, 0], pairs[:, 1])
    hertz = 2.3e9 + 0.3e9 * (vtune - 0.2)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))))
    return time, vtune, phase


def test_tune_post_reads_the_stair_nearest_the_centre(tmp_path, capsys):
    time, vtune, phase = staircase()
    differential = 0.6 * np.sin(phase)
    common = 1.8 + 0.03 * vtune * np.cos(2 * phase)
    tail = 0.4 + 0.1 * vtune * np.sin(2 * phase + 0.3)
    write(tmp_path / "tune.dat", {"time": time, "v(tune_source)": vtune, "v(vtune)": vtune,
                                  "v(xdut.tp)": common + differential / 2, "v(xdut.tn)": common - differential / 2,
                                  "v(outp)": 1.5 + differential, "v(outn)": 1.5 - differential,
                                  "v(xdut.xcore.tail)": tail})
    write_record(tmp_path, offsets={8: -0.015})
    post.tune(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["band_code"]) == 7
    assert float(printed["vtune_2f0_v"]) == pytest.approx(0.9)
    assert float(printed["tail_2f0_mv"]) == pytest.approx(90, rel=1e-2)
    assert float(printed["cm_2f0_mv"]) == pytest.approx(27, rel=1e-2)
