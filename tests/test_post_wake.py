import numpy as np
import pytest

from acavco import measure, post


# RECORDS
# Time points as ngspice steps them at 4 ps: a noise breakpoint every 100 ps, the step cut to a
# tenth after each one and doubled back, and the last steps before the next one forced onto it.

def stepped(stop, frozen_at=np.inf, offset=0.0):
    times, now, step = [offset], offset, 0.2e-12
    index = int(np.floor(offset / post.NOISE_STEP)) + 1
    while now < stop:
        due = index * post.NOISE_STEP if index * post.NOISE_STEP < frozen_at else np.inf
        step = min(2 * step, post.RUN_STEP)
        if now + step >= due:
            now, step, index = due, 0.2e-12, index + 1
        elif now + 1.9 * step > due:
            now += (due - now) / 2
        else:
            now += step
        times.append(now)
    return np.array(times)


def test_a_stepping_source_passes():
    time = stepped(20e-9)
    post.check_stepping(time, 0.0)
    post.check_stepping(time, 7.31e-9)


def test_a_record_from_off_the_grid_passes():
    post.check_stepping(stepped(40e-9, offset=20.21e-9), 21e-9)


def test_a_source_that_stops_stepping_fails():
    time = stepped(20e-9, frozen_at=12.3e-9)
    with pytest.raises(measure.WaveformError, match="stops stepping at 1.23e-08"):
        post.check_stepping(time, 0.0)


def test_steps_that_pass_through_the_grid_unforced_fail():
    # 4 ps steps from a grid point land on every later one, with no cut step after it
    time = np.arange(0, 2001) * post.RUN_STEP
    with pytest.raises(measure.WaveformError, match="stops stepping"):
        post.check_stepping(time, 0.0)


def test_a_wide_step_after_the_start_fails():
    time = stepped(20e-9)
    time = np.concatenate([time[time < 10e-9], time[time > 10.01e-9]])
    with pytest.raises(measure.WaveformError, match="more than"):
        post.check_stepping(time, 5e-9)


def test_a_wide_step_before_the_start_passes():
    # the rewake record holds the idle, stepped freely, before its fine run
    idle = np.linspace(0, 80e-9, 9)
    fine = 80e-9 + stepped(20e-9)[1:]
    post.check_stepping(np.concatenate([idle, fine]), 80e-9)


def test_a_record_that_ends_before_the_start_fails():
    with pytest.raises(measure.WaveformError, match="ends before"):
        post.check_stepping(stepped(5e-9), 6e-9)
