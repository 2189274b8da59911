import numpy as np
import pytest

from indigo_redox import measure, rawfile

from synthetic import FRAME, PERIOD, record, write

START = 8 * PERIOD


def stimulus(time, corners):
    """A piecewise-linear command whose slope changes at the given times."""
    points = [0.0] + list(corners) + [time[-1]]
    values = [1.25 + 0.001 * index for index in range(len(points))]
    return np.interp(time, points, values)


def ramp(time):
    # from -500 nA to +500 nA over twelve conversions
    return -500e-9 + 1000e-9 * (time - START) / (12 * FRAME)


def test_known_ramp_reads_exact_gain_and_no_error(tmp_path):
    vectors = record(ramp)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    path = write(tmp_path / "ramp.raw", vectors)
    conversions, settling, residuals = measure.channel(path)
    assert len(conversions) == 12
    gated = [c for c, flag in zip(conversions, settling) if not flag]
    gain, _, _ = measure.fit([c.current for c in gated], [c.vout for c in gated])
    assert gain == pytest.approx(-0.76e6, rel=1e-4)
    assert np.max(np.abs(residuals)) < 1e-12


def test_window_charge_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    current = 1e-7 * time / 10e-6
    assert measure.integral(time, current, 2e-6, 7e-6) == pytest.approx(1e-7 * (49 - 4) / 2 * 1e-6 / 10, rel=1e-9)


def test_one_percent_extra_cdl_charge_reads_one_percent(tmp_path):
    # the extra charge reaches the WE pin and the held output but not the replica
    extra = {6: 0.01 * measure.FULL_SCALE * measure.WINDOW}
    vectors = record(ramp, extra_pin_charge=extra)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    path = write(tmp_path / "extra.raw", vectors)
    conversions, settling, residuals = measure.channel(path)
    worst = abs(measure.percent_fs(measure.worst(residuals)))
    assert worst == pytest.approx(1.0 * 10 / 11, rel=0.03)
    gated = [c for c, flag in zip(conversions, settling) if not flag]
    _, _, pin_residuals = measure.fit([c.pin_current for c in gated], [c.vout for c in gated])
    assert np.max(np.abs(pin_residuals)) < 1e-3 * measure.FULL_SCALE


def test_swapped_phase_edges_fail(tmp_path):
    vectors = record(ramp)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    vectors["v(xdut.xreadout.az)"], vectors["v(xdut.xreadout.sh)"] = (
        vectors["v(xdut.xreadout.sh)"],
        vectors["v(xdut.xreadout.az)"],
    )
    path = write(tmp_path / "swapped.raw", vectors)
    with pytest.raises(measure.MeasurementError):
        measure.channel(path)


@pytest.mark.parametrize(
    "tick, settling",
    [(4, [0, 5]), (24, [0, 5, 6])],
    ids=["corner before S1, the next window", "corner inside a window, it and the next"],
)
def test_settling_conversions_after_a_corner(tmp_path, tick, settling):
    vectors = record(ramp)
    corner = START + 5 * FRAME + tick * PERIOD
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START, corner])
    path = write(tmp_path / "corner.raw", vectors)
    conversions, flags, _ = measure.channel(path)
    assert list(np.flatnonzero(flags)) == settling
    first_after = [c for c in conversions if c.s1 > corner][0]
    assert conversions.index(first_after) == settling[-1]


@pytest.mark.parametrize("values", [[-3e-9, 2e-9], [2e-9, -3e-9]])
def test_worst_keeps_the_larger_magnitude_in_either_order(values):
    assert measure.worst(values) == -3e-9


@pytest.mark.parametrize("values", [[1.0, 4.0, -2.0], [-2.0, 4.0, 1.0]])
def test_worst_in_both_orders_of_three(values):
    assert measure.worst(values) == 4.0


def test_empty_worst_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_truncated_rawfile_fails(tmp_path):
    vectors = record(ramp, frames=3)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    path = write(tmp_path / "whole.raw", vectors)
    lines = path.read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[: len(lines) - 5]) + "\n")
    with pytest.raises(rawfile.RawfileError):
        rawfile.read(cut)


def test_garbled_case_fails():
    with pytest.raises(rawfile.RawfileError):
        rawfile.read("tests/cases/garbled_record.txt")


def test_missing_rawfile_and_vector_fail(tmp_path):
    with pytest.raises(rawfile.RawfileError):
        rawfile.read(tmp_path / "absent.raw")
    vectors = record(ramp, frames=3)
    path = write(tmp_path / "short.raw", vectors)
    with pytest.raises(rawfile.RawfileError):
        measure.channel(path)


def test_command_line_fails_on_garbled_input():
    assert measure.main(["channel", "tests/cases/garbled_record.txt"]) == 1


def test_linearity_prints_its_own_figure(tmp_path, capsys):
    vectors = record(ramp)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    path = write(tmp_path / "linearity.raw", vectors)
    assert measure.main(["linearity", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "inl_pct_fs = " in printed
    assert "error_pct_fs = " not in printed.replace("pin_error_pct_fs", "").replace("settling_error_pct_fs", "")


def test_replica_on_the_pins_prints_its_own_figure(tmp_path, capsys):
    vectors = record(ramp)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    vectors["i(v.xreplica_pins.vreplica)"] = vectors["i(v.xreplica.vreplica)"] * (1 + 0.02 * np.sin(vectors["time"] / 7e-6))
    path = write(tmp_path / "channel.raw", vectors)
    assert measure.main(["channel", str(path), "--pins-replica", "i(v.xreplica_pins.vreplica)"]) == 0
    printed = capsys.readouterr().out
    lines = [line for line in printed.splitlines() if line.startswith("pins_replica_error_pct_fs = ")]
    assert len(lines) == 1
    assert float(lines[0].split("=")[1]) > 0.01


def test_replica_on_the_pins_missing_fails(tmp_path):
    vectors = record(ramp)
    vectors["v(vsrc_source)"] = stimulus(vectors["time"], [START])
    path = write(tmp_path / "channel.raw", vectors)
    assert measure.main(["channel", str(path), "--pins-replica", "i(v.xreplica_pins.vreplica)"]) == 1


def test_a_frame_held_through_over_range_gives_no_conversion(tmp_path):
    vectors = record(ramp)
    time = vectors["time"]
    held = (time > START + 5 * FRAME) & (time < START + 6 * FRAME)
    vectors["v(xdut.xreadout.sh)"] = np.where(held, 0.0, vectors["v(xdut.xreadout.sh)"])
    vectors["v(vsrc_source)"] = stimulus(time, [START])
    conversions = measure.extract(
        time,
        vectors["v(xdut.xreadout.az)"],
        vectors["v(xdut.xreadout.sh)"],
        vectors["v(vout)"],
        vectors["i(v.xreplica.vreplica)"],
    )
    full = measure.extract(
        time,
        vectors["v(xdut.xreadout.az)"],
        record(ramp)["v(xdut.xreadout.sh)"],
        vectors["v(vout)"],
        vectors["i(v.xreplica.vreplica)"],
    )
    assert len(conversions) == len(full) - 1


def test_a_window_ended_early_by_over_range_gives_no_conversion(tmp_path):
    vectors = record(ramp)
    time = vectors["time"]
    cut = (time >= START + 5 * FRAME + 29 * PERIOD) & (time < START + 6 * FRAME)
    sh = np.where(cut, 0.0, vectors["v(xdut.xreadout.sh)"])
    arguments = (vectors["v(vout)"], vectors["i(v.xreplica.vreplica)"])
    conversions = measure.extract(time, vectors["v(xdut.xreadout.az)"], sh, *arguments)
    full = measure.extract(time, vectors["v(xdut.xreadout.az)"], vectors["v(xdut.xreadout.sh)"], *arguments)
    assert len(conversions) == len(full) - 1
    assert all(abs((c.s2 - c.s1) - measure.WINDOW) < 0.05 * measure.WINDOW for c in conversions)
