import json

import numpy as np
import pytest

from indigo_redox import plots

from synthetic import write

CELLS = "* The cells of bench {bench}\n* indigo_integrator_core, extracted by Magic\n* indigo_cds_ota\n"


def linearity_log(corner):
    lines = []
    for index, current in enumerate(np.linspace(-500.0, 500.0, 9)):
        vout = 0.14 - 0.76e-3 * current
        kind = "settling" if index % 3 == 0 else "judged"
        lines.append(f"conversion {index}: S1 {57.192 + 10 * index:.3f} us, {current:+.2f} nA, VOUT-VOUT_REF {vout:.5f} V, "
                     f"error {0.001 * (index - 4):+.3f} %FS, {kind}")
    lines += [
        "window at S1 57.192 us dropped: settling after the command's corner at 54.700 us",
        "windows: 6 judged, 3 dropped (3 settling)",
        "level 0 from 54.700 us to 84.700 us, -500.0 nA: 2 judged, 1 dropped",
        "judged currents from -375.0 nA to +500.0 nA, a span of 875.0 nA against 950.0 nA needed",
    ]
    lines += ["conversions = 9", "gain_mv_per_na = -0.76", "inl_pct_fs = 0.004"]
    return "\n".join(lines) + "\n"


def ripple_log(phase):
    shifts = [np.cos(2 * np.pi * (phase + gate / 16)) for gate in range(4)]
    lines = [f"shift_{gate}_na = {shift:.6g}" for gate, shift in enumerate(shifts)]
    lines += ["current_na = 101.8", f"shift_na = {max(abs(shift) for shift in shifts):.6g}"]
    return "\n".join(lines) + "\n"


def wakeup_vectors():
    time = np.linspace(0.0, 20e-6, 2001)
    tick = np.floor(time / 312.5e-9) % 32
    return {
        "time": time,
        "v(pd)": np.where((time < 1e-6) | (time > 16e-6), 1.2, 0.0),
        "v(valid)": np.where((time > 10e-6) & (time < 16e-6), 1.2, 0.0),
        "v(vout)": np.where(time > 8e-6, 1.65, 0.9) + 1.9,
        "v(vout_ref)": np.full_like(time, 1.9),
        "v(xdut.xreadout.az)": np.where(tick < 16, 3.3, 0.0),
        "v(xdut.xreadout.sh)": np.where(tick >= 26, 3.3, 0.0),
    }


def parameters(corners=("tt",)):
    frequency = np.geomspace(1.0, 1e9, 91)
    values = dict(
        temperature=300.0, cint=8e-12, cin=2.5e-12, cf=2e-12, summing_node=4.5e-12, we_node=9e-12,
        integrator_a0=[1e5] * 5, cds_a0=[1e4] * 5, follower_gain=1.0, follower_delay=50e-9,
        downstream_transfer=1.25, we_ohm_integrating=800.0, we_ohm_reset=600.0, offset_before_v=-0.25e-3,
        rst_step_v=-0.2e-3, park_step_v=0.1e-3, az_step_v=0.5e-3, sh_step_v=-0.5e-3, vout_reset_v=2.0,
        vout_held_v=2.0, ce_ripple_v=10e-6, re_ripple_v=10e-6, we_ripple_v=20e-6, trip_high_v=0.6,
        trip_low_v=0.7, noise_frequency=list(frequency),
        noise_density={"re_side": list(1e-40 / frequency), "we_side": list(1e-42 + 0 * frequency)},
    )
    return {"corners": {corner: dict(values, corner=corner) for corner in corners}}


@pytest.fixture
def run(tmp_path):
    build = tmp_path / "build"
    for corner in plots.CORNERS:
        folder = build / "spec" / "linearity" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(linearity_log(corner))
        (folder / "cells.spice").write_text(CELLS.format(bench="linearity"))
        for phase in plots.RIPPLE_PHASES:
            folder = build / "spec" / "ripple" / f"{corner}_ripple_phase_{phase:g}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(ripple_log(phase))
            (folder / "cells.spice").write_text(CELLS.format(bench="ripple"))
    folder = build / "spec" / "wakeup" / "tt"
    folder.mkdir(parents=True)
    write(folder / "wakeup.raw", wakeup_vectors())
    (folder / "cells.spice").write_text(CELLS.format(bench="wakeup"))
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    return build, path, tmp_path / "plots"


def test_plots_are_written_with_their_captions(run, capsys):
    build, path, output = run
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("transfer.png", "noise.png", "wakeup.png", "ripple.png"):
        data = (output / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 150e3
        assert f"{name}: " in printed
    assert "integrator core from extracted layout" in printed


def test_missing_run_folder_fails(run, capsys):
    build, path, output = run
    (build / "spec" / "ripple" / "ff_ripple_phase_0.5" / "post.log").unlink()
    (build / "spec" / "ripple" / "ff_ripple_phase_0.5" / "cells.spice").unlink()
    (build / "spec" / "ripple" / "ff_ripple_phase_0.5").rmdir()
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 1
    assert "ff_ripple_phase_0.5: no such run folder" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_post_log_line_fails(run, capsys):
    build, path, output = run
    log = build / "spec" / "linearity" / "ss" / "post.log"
    log.write_text(log.read_text().replace("VOUT-VOUT_REF 0.", "VOUT-VOUT_REF two", 1))
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 1
    assert "unparsed line" in capsys.readouterr().err


def test_missing_vector_fails(run, capsys):
    build, path, output = run
    vectors = wakeup_vectors()
    del vectors["v(valid)"]
    write(build / "spec" / "wakeup" / "tt" / "wakeup.raw", vectors)
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 1
    assert "v(valid)" in capsys.readouterr().err


def test_parameters_need_tt_only(run, capsys):
    build, path, output = run
    path.write_text(json.dumps(parameters(("tt", "ff"))))
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 0
    assert "at tt, ff" in capsys.readouterr().out
    path.write_text(json.dumps(parameters(("ss", "ff"))))
    assert plots.main([str(build), str(output), "--parameters", str(path)]) == 1
    assert "unknown corner 'tt'" in capsys.readouterr().err
