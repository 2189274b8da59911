import numpy as np
import pytest

from indigo_redox import measure

from synthetic import FRAME, PERIOD, record, write

START = 8 * PERIOD


def memory_record(carried, pattern=(0, 0, 5, 5, 5, -5, 5, -5, 5, -5, 5, -5, -5, -5, 0)):
    """Currents in units of 100 nA, one a frame, changing 3.5 us after each S2."""
    levels = np.array(pattern, dtype=float) * 100e-9
    edges = START + np.arange(1, len(levels)) * FRAME + 11 * PERIOD

    def current(time):
        return levels[np.searchsorted(edges, time)]

    # the window of frame k holds levels[k], and its output carries a part of levels[k - 1]
    shifts = {frame: carried * levels[frame - 1] for frame in range(1, len(levels))}
    vectors = record(current, frames=len(levels), output_shift=shifts)
    time = vectors["time"]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * current(time[:-1]))))
    vectors["v(vsrc_source)"] = 1.25 + charge / 1e-9
    return vectors


@pytest.mark.parametrize("carried", [0.0, 0.004, -0.0025])
def test_memory_reads_the_carried_fraction(tmp_path, carried):
    path = write(tmp_path / "memory.raw", memory_record(carried))
    assert measure.memory(path) == pytest.approx(carried, abs=1e-6)


def test_memory_without_alternation_fails(tmp_path):
    path = write(tmp_path / "steady.raw", memory_record(0.0, pattern=(0, 0, 5, 5, 5, 5, 5, 5, -5, -5, -5, -5, 0)))
    with pytest.raises(measure.MeasurementError):
        measure.memory(path)


def test_memory_with_a_corner_inside_a_window_fails(tmp_path):
    vectors = memory_record(0.0)
    time = vectors["time"]
    kink = START + 6 * FRAME + 20 * PERIOD
    vectors["v(vsrc_source)"] = vectors["v(vsrc_source)"] + np.where(time > kink, (time - kink) * 1e3, 0.0)
    path = write(tmp_path / "kinked.raw", vectors)
    with pytest.raises(measure.MeasurementError):
        measure.memory(path)


def step_record(output_error, cell_error):
    """E at -0.5, +0.5 and -0.5 V, then PD and a wake-up at +0.5 V; outputs settle 60 us after each change."""
    time = np.linspace(0, 400e-6, 40001)
    gain = -0.76e6
    moments = [50e-6, 70e-6, 150e-6, 170e-6, 250e-6, 260e-6]
    command = np.interp(time, [0, 50e-6, 70e-6, 150e-6, 170e-6, 251e-6, 252e-6, 400e-6], [-0.5, -0.5, 0.5, 0.5, -0.5, -0.5, 0.5, 0.5])
    pd = np.where((time < 1e-6) | ((time > moments[4]) & (time < moments[5])), 1.2, 0.0)
    current = command / 1e6
    settles = [70e-6, 170e-6, 260e-6]
    vout = np.full_like(time, 2.1)
    for settle, stop in zip(settles, [150e-6, 250e-6, 400e-6]):
        level = 2.1 + gain * np.interp(settle + 1e-9, time, current)
        span = (time >= settle) & (time < stop)
        vout[span] = np.where(time[span] < settle + 60e-6, level + gain * output_error * 500e-9, level)
    we = np.full_like(time, 1.25)
    re = we - command - np.where(time > 320e-6, cell_error, 0.0) - np.where(np.abs(time - 230e-6) < 0.2e-6, 0.03, 0.0)
    valid = np.where(np.mod(time, 10e-6) < 8e-6, 1.2, 0.0) * (pd < 0.6)
    sh = np.where(np.mod(time, 10e-6) >= 8e-6, 3.3, 0.0)
    return {
        "time": time,
        "v(pd)": pd,
        "v(valid)": valid,
        "v(vout)": vout + 0.4,
        "v(vout_ref)": np.full_like(time, 0.4),
        "v(xdut.xreadout.sh)": sh,
        "v(we)": we,
        "v(re)": re,
        "v(vsrc_source)": 1.25 + command,
        "v(vref_source)": np.full_like(time, 1.25),
        "i(v.xreplica.vreplica)": current,
    }


def test_step_reads_the_held_output_and_cell_errors(tmp_path, capsys):
    path = write(tmp_path / "step.raw", step_record(output_error=0.02, cell_error=0.012))
    cell_errors, errors = measure.step(path)
    assert max(cell_errors) == pytest.approx(0.012, abs=1e-6)
    assert [abs(error) for error in errors] == pytest.approx([10e-9] * 3, rel=1e-3)
    output = capsys.readouterr().out
    assert "cell_error_mv = 12\n" in output
    assert "cell_spike_mv = 30\n" in output
    assert "output_error_pct_fs = 2\n" in output


def test_step_reads_a_reset_spike_apart_from_the_cell_potential(tmp_path):
    cell_errors, _ = measure.step(write(tmp_path / "spike.raw", step_record(output_error=0.0, cell_error=0.0)))
    assert max(cell_errors) < 1e-3


def test_step_with_one_settled_command_fails(tmp_path):
    vectors = step_record(0.0, 0.0)
    vectors["v(vsrc_source)"] = np.full_like(vectors["time"], 0.75)
    path = write(tmp_path / "flat.raw", vectors)
    with pytest.raises(measure.MeasurementError):
        measure.step(path)
