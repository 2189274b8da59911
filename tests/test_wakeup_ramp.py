import numpy as np
import pytest

from indigo_redox import measure

from synthetic import FRAME, PERIOD, write
from test_ripple_wakeup import wakeup_record


def ramp_record(level_time, first_errors=(0.0, 0.0), bias_ok_time=0.0, avdd_ok_time=0.0):
    """The wake-up record, with AVDD stepping to its final level and BIAS_OK and AVDD_OK rising at the given times."""
    vectors, release = wakeup_record(first_errors)
    time = vectors["time"]
    vectors["v(avdd)"] = np.where(time < level_time, 2.5, 3.3)
    vectors["v(xdut.xcontrol.bias_ok)"] = np.where(time < bias_ok_time, 0.0, 1.2)
    vectors["v(xdut.xcontrol.avdd_ok)"] = np.where(time < avdd_ok_time, 0.0, 1.2)
    return vectors, release


def first_valid(vectors, release):
    time = vectors["time"]
    rises = measure.crossings(time, vectors["v(valid)"], 0.6, rising=True)
    return rises[rises > release[0]][0]


def test_wait_runs_from_avdd_at_its_level_to_valid(tmp_path):
    vectors, release = ramp_record(0.0)
    level_time = release[0] + 2e-6
    vectors["v(avdd)"] = np.where(vectors["time"] < level_time, 2.5, 3.3)
    path = write(tmp_path / "ramp.raw", vectors)
    wakes = measure.wakeup_ramp(path)
    assert wakes[0]["start"] == pytest.approx(level_time, abs=PERIOD / 4)
    assert wakes[0]["delay"] == pytest.approx(first_valid(vectors, release) - level_time, abs=PERIOD / 4)


def test_valid_already_high_at_the_level_waits_nothing_and_judges_the_first_rise(tmp_path):
    errors = (4e-9, -1e-9)
    vectors, release = ramp_record(0.0, first_errors=errors)
    # AVDD reaches its level in the middle of the third VALID interval
    level_time = first_valid(vectors, release) + 2 * FRAME + 10 * PERIOD
    vectors["v(avdd)"] = np.where(vectors["time"] < level_time, 2.5, 3.3)
    path = write(tmp_path / "early.raw", vectors)
    wakes = measure.wakeup_ramp(path)
    assert wakes[0]["delay"] == 0.0
    assert wakes[0]["error"] == pytest.approx(errors[0], rel=0.02)


def test_level_between_valid_intervals_waits_for_the_next_one(tmp_path):
    vectors, release = ramp_record(0.0)
    rise = first_valid(vectors, release)
    level_time = rise + FRAME - 3 * PERIOD
    vectors["v(avdd)"] = np.where(vectors["time"] < level_time, 2.5, 3.3)
    path = write(tmp_path / "between.raw", vectors)
    wakes = measure.wakeup_ramp(path)
    assert wakes[0]["delay"] == pytest.approx(3 * PERIOD, abs=PERIOD / 4)


@pytest.mark.parametrize("flag", ["v(xdut.xcontrol.bias_ok)", "v(xdut.xcontrol.avdd_ok)"])
def test_valid_rising_before_a_supply_flag_is_counted(tmp_path, capsys, flag):
    vectors, release = ramp_record(0.0)
    late = first_valid(vectors, release) + FRAME / 2
    vectors[flag] = np.where(vectors["time"] < late, 0.0, 1.2)
    vectors["v(avdd)"] = np.where(vectors["time"] < release[0] + 1e-6, 2.5, 3.3)
    path = write(tmp_path / "unready.raw", vectors)
    measure.wakeup_ramp(path)
    assert "valid_without_supplies = 1\n" in capsys.readouterr().out


def test_both_flags_first_count_nothing(tmp_path, capsys):
    vectors, release = ramp_record(0.0)
    vectors["v(avdd)"] = np.where(vectors["time"] < release[0] + 1e-6, 2.5, 3.3)
    path = write(tmp_path / "ordered.raw", vectors)
    measure.wakeup_ramp(path)
    assert "valid_without_supplies = 0\n" in capsys.readouterr().out


def test_avdd_short_of_its_level_fails(tmp_path):
    vectors, _ = ramp_record(0.0)
    vectors["v(avdd)"] = np.interp(vectors["time"], [0, vectors["time"][-1]], [0.0, 3.3])
    path = write(tmp_path / "short.raw", vectors)
    with pytest.raises(measure.MeasurementError, match="AVDD never reaches"):
        measure.wakeup_ramp(path)
