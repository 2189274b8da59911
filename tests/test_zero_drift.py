import numpy as np
import pytest

from indigo_redox import rawfile, zero_drift

from synthetic import FRAME, PERIOD, command, record, write

START = 8 * PERIOD
GAIN = -0.76e6


def drift_record(zero, valid_frame=2):
    """Zero current for four frames, then 400 nA, with the result offset by zero volts."""
    corner = START + 4 * FRAME + 4 * PERIOD

    def current_of_time(time):
        return np.where(np.asarray(time) < corner, 0.0, 400e-9)

    vectors = record(current_of_time, frames=8, start=START, gain=GAIN, offset=zero)
    time = vectors["time"]
    renamed = {
        "time": time,
        "v(xreadout.az)": vectors["v(xdut.xreadout.az)"],
        "v(xreadout.sh)": vectors["v(xdut.xreadout.sh)"],
        "v(vout)": vectors["v(vout)"],
        "v(vout_ref)": vectors["v(vout_ref)"],
        "i(v.xreplica.vreplica)": vectors["i(v.xreplica.vreplica)"],
        "v(vsrc_source)": command(time, current_of_time, [corner]),
        "v(valid)": np.where(time > START + valid_frame * FRAME, 1.2, 0.0),
    }
    return renamed


def test_zero_and_gain_are_read_through_the_replica(tmp_path):
    path = write(tmp_path / "zero.raw", drift_record(0.0123))
    zero, gain = zero_drift.zero_and_gain(path)
    assert zero == pytest.approx(0.0123, abs=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-3)


def test_a_zero_move_of_one_millivolt_is_about_1_3_na(tmp_path):
    cold = zero_drift.zero_and_gain(write(tmp_path / "cold.raw", drift_record(0.010)))
    hot = zero_drift.zero_and_gain(write(tmp_path / "hot.raw", drift_record(0.011)))
    assert abs(hot[0] - cold[0]) / abs(GAIN) == pytest.approx(1e-3 / 0.76e6, rel=1e-3)


def test_no_judged_zero_conversion_fails(tmp_path):
    # VALID rises four ticks before the level changes, so no zero window follows it
    path = write(tmp_path / "late.raw", drift_record(0.0, valid_frame=4))
    with pytest.raises(zero_drift.DriftError, match="judged conversions at zero"):
        zero_drift.zero_and_gain(path)


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path / "garbled.raw", drift_record(0.0))
    path.write_text(path.read_text().replace("Values:", "Valuse:"))
    with pytest.raises(rawfile.RawfileError):
        zero_drift.zero_and_gain(path)
