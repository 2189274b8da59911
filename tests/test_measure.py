import numpy as np
import pytest

from indigo_redox import measure, rawfile

from synthetic import FRAME, PERIOD, command, levels, record, write

START = 8 * PERIOD


def stimulus(time, corners):
    """A piecewise-linear command whose slope changes at the given times."""
    points = [0.0] + list(corners) + [time[-1]]
    values = [1.25 + 0.001 * index for index in range(len(points))]
    return np.interp(time, points, values)


def ramp(time):
    # from -600 nA to +600 nA over twelve conversions, 100 nA a frame, so that the judged
    # windows, frames 1 to 11, span the 1000 nA of full scale
    return -600e-9 + 1200e-9 * (time - START) / (12 * FRAME)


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
        vectors["v(vout)"] - vectors["v(vout_ref)"],
        vectors["i(v.xreplica.vreplica)"],
    )
    full = measure.extract(
        time,
        vectors["v(xdut.xreadout.az)"],
        record(ramp)["v(xdut.xreadout.sh)"],
        vectors["v(vout)"] - vectors["v(vout_ref)"],
        vectors["i(v.xreplica.vreplica)"],
    )
    assert len(conversions) == len(full) - 1


def test_a_window_ended_early_by_over_range_gives_no_conversion(tmp_path):
    vectors = record(ramp)
    time = vectors["time"]
    cut = (time >= START + 5 * FRAME + 29 * PERIOD) & (time < START + 6 * FRAME)
    sh = np.where(cut, 0.0, vectors["v(xdut.xreadout.sh)"])
    arguments = (vectors["v(vout)"] - vectors["v(vout_ref)"], vectors["i(v.xreplica.vreplica)"])
    conversions = measure.extract(time, vectors["v(xdut.xreadout.az)"], sh, *arguments)
    full = measure.extract(time, vectors["v(xdut.xreadout.az)"], vectors["v(xdut.xreadout.sh)"], *arguments)
    assert len(conversions) == len(full) - 1
    assert all(abs((c.s2 - c.s1) - measure.WINDOW) < 0.05 * measure.WINDOW for c in conversions)


# the levels of benches/channel.sp: +250, -250, +500, -500 and 0 nA, four conversions each
CHANNEL_LEVELS = [250e-9, -250e-9, 500e-9, -500e-9]


def staircase(currents=CHANNEL_LEVELS, held=(), cut=()):
    """A record of the channel's staircase, SH held low through the frames in held and cut at tick 29 in cut."""
    current_of_time, corners = levels(currents)
    vectors = record(current_of_time, frames=4 * len(currents) + 4, start=START)
    time = vectors["time"]
    sh = vectors["v(xdut.xreadout.sh)"]
    for frame in held:
        sh = np.where((time > START + frame * FRAME) & (time < START + (frame + 1) * FRAME), 0.0, sh)
    for frame in cut:
        sh = np.where((time >= START + frame * FRAME + 29 * PERIOD) & (time < START + (frame + 1) * FRAME), 0.0, sh)
    vectors["v(xdut.xreadout.sh)"] = sh
    vectors["v(vsrc_source)"] = command(time, current_of_time, corners)
    return vectors


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def figure(text, name):
    (value,) = [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]
    return value


def test_staircase_judges_every_level(tmp_path, capsys):
    path = write(tmp_path / "staircase.raw", staircase())
    assert measure.main(["channel", str(path)]) == 0
    printed = capsys.readouterr().out
    # 21 windows from the first corner on: the first of each of the five levels settles,
    # and the record ends before the held sample of the last
    assert "windows: 15 judged, 6 dropped (5 settling, 1 record end)" in printed.splitlines()
    assert printed.count(" dropped: settling after the command's corner at ") == 5
    assert printed.count(" dropped: the record ends before the held sample") == 1
    for level in ("+250.0 nA", "-250.0 nA", "+500.0 nA", "-500.0 nA"):
        assert [line for line in printed.splitlines() if line.startswith("level ") and line.endswith(f", {level}: 3 judged, 1 dropped")]
    assert [line for line in printed.splitlines() if line.startswith("level 4 ") and line.endswith(", +0.0 nA: 3 judged, 2 dropped")]
    assert "judged currents from -500.0 nA to +500.0 nA, a span of 1000.0 nA against 950.0 nA needed" in printed
    assert figure(printed, "error_pct_fs") < 1e-9


def test_a_level_with_no_judged_window_fails(tmp_path, capsys):
    # every window of the +500 nA level, frames 8 to 11, is held through over-range
    path = write(tmp_path / "missing.raw", staircase(held=[8, 9, 10, 11]))
    with pytest.raises(measure.MeasurementError, match="no judged window at 1 level"):
        measure.channel(path)
    capsys.readouterr()
    assert measure.main(["channel", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("measure: no judged window at 1 level(s) of the stimulus: level 2 from ")
    assert printed.err.rstrip().endswith(", +500.0 nA (over-range)")
    assert figure_lines(printed.out) == []
    assert "windows: 12 judged, 9 dropped (4 settling, 4 over-range, 1 record end)" in printed.out.splitlines()


def test_dropped_windows_are_counted_with_their_reasons(tmp_path, capsys):
    # one window of the +500 nA level held through over-range, and the next one ended early
    path = write(tmp_path / "dropped.raw", staircase(held=[9], cut=[10]))
    assert measure.main(["channel", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "windows: 13 judged, 8 dropped (5 settling, 2 over-range, 1 record end)" in printed.splitlines()
    s1 = START + 16 * PERIOD
    assert f"window at S1 {(s1 + 9 * FRAME) * 1e6:.3f} us dropped: over-range: SH held through the frame, no S2" in printed
    assert f"window at S1 {(s1 + 10 * FRAME) * 1e6:.3f} us dropped: over-range: the window ended early, S2 4.062 us after S1" in printed
    assert printed.count(" dropped: settling after the command's corner at ") == 5
    assert [line for line in printed.splitlines() if line.startswith("level 2 ") and line.endswith(", +500.0 nA: 1 judged, 3 dropped")]
    assert figure(printed, "error_pct_fs") < 1e-9


@pytest.mark.parametrize("extreme, passes", [(480e-9, True), (470e-9, False)], ids=["960 nA judged", "940 nA judged"])
def test_judged_span_must_cover_95_percent_of_full_scale(tmp_path, capsys, extreme, passes):
    path = write(tmp_path / "span.raw", staircase([extreme, -extreme]))
    assert measure.main(["channel", str(path)]) == (0 if passes else 1)
    printed = capsys.readouterr()
    if passes:
        assert "error_pct_fs = " in printed.out
    else:
        assert "the judged conversions span 940.0 nA, under the 950.0 nA needed" in printed.err
        assert figure_lines(printed.out) == []


def test_a_short_stretch_after_the_last_corner_is_no_level(tmp_path, capsys):
    # the command stops moving a window before the record ends, as in the linearity bench
    current_of_time, corners = levels([500e-9, -500e-9], frames_each=6)
    vectors = record(current_of_time, frames=12, start=START)
    vectors["v(vsrc_source)"] = command(vectors["time"], current_of_time, corners)
    path = write(tmp_path / "short.raw", vectors)
    assert measure.main(["linearity", str(path)]) == 0
    printed = capsys.readouterr().out
    assert [line for line in printed.splitlines() if line.startswith("level 2 ") and "too short to hold a settled window" in line]
