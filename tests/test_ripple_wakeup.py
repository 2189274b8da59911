import numpy as np
import pytest

from indigo_redox import measure

from synthetic import FRAME, PERIOD, record, write

START = 8 * PERIOD


def ripple_record(shifts):
    """Two quiet frames, then 100 nA: three clean frames, then three with each ripple phase."""
    corner = START + 2 * FRAME + 10e-9

    def current(time):
        return np.where(time > corner, 100e-9, 0.0)

    output_shifts = {}
    for index, shift in enumerate(shifts):
        output_shifts.update({frame: shift for frame in (6 + 3 * index, 7 + 3 * index)})
    frames = 5 + 3 * len(shifts)
    vectors = record(current, frames=frames, output_shift=output_shifts)
    time = vectors["time"]
    vectors["v(vsrc_source)"] = np.interp(time, [0, corner, time[-1]], [1.25, 1.25, 1.25 + 0.1e3 * (time[-1] - corner)])
    for index in range(len(shifts)):
        start = corner + 3 * (index + 1) * FRAME
        stop = start + 3 * FRAME if index + 1 < len(shifts) else time[-1] + 1
        vectors[f"v(gate_{index})"] = np.where((time > start) & (time < stop), 1.0, 0.0)
    return vectors


@pytest.mark.parametrize(
    "shifts",
    [(1.5e-9, -2.0e-9, 0.5e-9, 1.0e-9), (-0.5e-9, 1.0e-9, -2.6e-9, 2.0e-9), (0.2e-9, 0.1e-9, -0.1e-9, 0.3e-9)],
)
def test_ripple_shift_is_the_largest_magnitude(tmp_path, shifts):
    path = write(tmp_path / "ripple.raw", ripple_record(shifts))
    measured = measure.ripple(path)
    assert measured == pytest.approx(list(shifts), abs=1e-12)


def test_ripple_prints_the_largest_magnitude(tmp_path, capsys):
    path = write(tmp_path / "ripple.raw", ripple_record((1.0e-9, -2.6e-9, 2.0e-9, 0.0)))
    measure.ripple(path)
    assert "shift_na = 2.6\n" in capsys.readouterr().out


def test_ripple_without_gates_fails(tmp_path):
    vectors = ripple_record((1e-9, 1e-9, 1e-9, 1e-9))
    vectors["v(gate_3)"] = np.zeros_like(vectors["time"])
    path = write(tmp_path / "ungated.raw", vectors)
    with pytest.raises(measure.MeasurementError):
        measure.ripple(path)


def wakeup_record(first_errors):
    """Two wake-ups at +500 and -500 nA; the first held output of each is off by the given current."""
    release = [START - 4 * PERIOD, START + 7 * FRAME - 4 * PERIOD]
    stop = START + 6 * FRAME + 16 * PERIOD

    def current(time):
        return np.where(time < stop, 500e-9, -500e-9)

    # the first VALID shows the conversion of the frame before it
    vectors = record(current, frames=13, output_shift={0: first_errors[0], 7: first_errors[1]})
    time = vectors["time"]
    tick = np.floor(np.round((time - START) / PERIOD, 6)) % 32
    frame = np.floor(np.round((time - START) / FRAME, 6))
    awake = (time > release[0]) & (time < stop) | (time > release[1])
    warmed = ((frame >= 1) & (frame <= 5)) | (frame >= 8)
    vectors["v(pd)"] = np.where(awake, 0.0, 1.2)
    vectors["v(valid)"] = np.where(awake & warmed & (tick < 26), 1.2, 0.0)
    return vectors, release


@pytest.mark.parametrize("errors", [(5e-9, -2e-9), (-2e-9, 5e-9)])
def test_wakeup_reads_the_first_held_error_and_valid_delay(tmp_path, errors):
    vectors, release = wakeup_record(errors)
    path = write(tmp_path / "wakeup.raw", vectors)
    times, measured = measure.wakeup(path)
    assert times[0] == pytest.approx(FRAME + 4 * PERIOD, abs=PERIOD / 4)
    assert times[1] == pytest.approx(FRAME + 4 * PERIOD, abs=PERIOD / 4)
    assert measured[0] == pytest.approx(errors[0], rel=0.02)
    assert measured[1] == pytest.approx(errors[1], rel=0.02)


def test_wakeup_with_one_release_fails(tmp_path):
    vectors, _ = wakeup_record((0.0, 0.0))
    vectors["v(pd)"] = np.where(vectors["time"] < START - 4 * PERIOD, 1.2, 0.0)
    path = write(tmp_path / "once.raw", vectors)
    with pytest.raises(measure.MeasurementError):
        measure.wakeup(path)
