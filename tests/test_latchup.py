"""Latch-up rule LU.b on the drawn integrator core, for every part of its N+ active."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
GENERATOR = "layout/indigo_integrator_core.py"
CHECK = ROOT / "layout" / "latchup.py"


def draw(root, gds):
    subprocess.run([PYTHON_EXE, GENERATOR, str(gds)], cwd=root, check=True, capture_output=True, text=True)


def check(gds):
    return subprocess.run([PYTHON_EXE, str(CHECK), str(gds)], capture_output=True, text=True)


def test_every_part_of_the_cores_n_active_is_near_a_substrate_tie(tmp_path):
    gds = tmp_path / "core.gds"
    draw(ROOT, gds)
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "indigo_integrator_core: 0 parts of N+ active" in result.stdout
    farthest = result.stdout.split("the farthest part of the N+ active lies ")[1].split(" um")[0]
    assert float(farthest) <= 20.0


def test_planted_core_without_its_tie_columns_is_caught(tmp_path):
    root = tmp_path / "project"
    (root / "layout").mkdir(parents=True)
    shutil.copy(ROOT / GENERATOR, root / GENERATOR)
    patch = ROOT / "tests" / "faults" / "tie_columns_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, check=True)
    gds = tmp_path / "core.gds"
    draw(root, gds)
    result = check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    far = [line for line in result.stdout.splitlines() if line.startswith("LU.b: N+ active at")]
    assert far, result.stdout
    assert f"indigo_integrator_core: {len(far)} parts of N+ active" in result.stdout


def test_a_layout_that_cannot_be_read_fails(tmp_path):
    missing = check(tmp_path / "missing.gds")
    assert missing.returncode == 2 and "latchup:" in missing.stderr
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert check(empty).returncode == 2
