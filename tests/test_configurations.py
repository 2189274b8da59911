"""The configuration of the long records runs at the specification's corners.

records/indigo_redox_records.toml cannot include the locked limits of the channel,
which would run every locked row a second time, so it carries its own copy of the
corners. This holds that copy equal to the project's copy of the locked file.
"""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(path):
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text())["corner"]}


def test_records_run_at_the_locked_corners():
    assert corners("records/indigo_redox_records.toml") == corners("signoff/indigo_redox.limits.toml")


def test_every_channel_configuration_includes_the_shared_part():
    part = "signoff/parts/indigo_redox_channel.toml"
    for name in ("signoff/indigo_redox.toml", "records/indigo_redox_records.toml", "signoff/indigo_redox_crossings.toml"):
        included = tomllib.loads((ROOT / name).read_text())["include"]
        assert part in ([included] if isinstance(included, str) else included), name
