"""The long records' table, and the digests that tell when a record is stale."""

import json
import shutil
import tomllib
from pathlib import Path

import pytest

from indigo_redox import records

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/indigo_redox_records.toml"
# what the records configuration runs on
SOURCES = ["records", "signoff/parts", "benches", "spice", "rtl", "layout/indigo_integrator_core.py", "indigo_redox"]
RECORDS = ["channel", "wakeup_ramp", "step", "memory"]


def signoff_table(root):
    """A table as signoff writes it, a row for each [[spec]] of the records configuration."""
    specs = tomllib.loads((root / CONFIG).read_text())["spec"]
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        lines.append(f"| {spec['about']} | at most {spec['max']} | 0.1 | {spec.get('unit', '')} | tt | 0.1 | 0.1 | met on the schematic |")
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for source in SOURCES:
        if (ROOT / source).is_dir():
            shutil.copytree(ROOT / source, root / source, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (root / source).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / source, root / source)
    (root / "doc").mkdir()
    table = tmp_path / "table.md"
    table.write_text(signoff_table(root))
    return root, table


def write(root, table):
    return records.main([str(table), "make records", str(root / "doc" / "records.md"), "--root", str(root)])


def stale(root, capsys):
    code = records.main(["--stale", "--root", str(root)])
    printed = capsys.readouterr()
    named = [line.split(":")[0] for line in printed.out.splitlines() if ": stale, " in line]
    return code, named, printed


def test_an_edited_netlist_makes_every_record_stale(project, capsys):
    root, table = project
    assert write(root, table) == 0
    digests = json.loads((root / "doc" / "records.digests.json").read_text())
    assert "python -m indigo_redox.records" in digests["generated_by"] and "do not edit" in digests["generated_by"]
    assert sorted(digests["records"]) == sorted(RECORDS)
    capsys.readouterr()

    code, named, printed = stale(root, capsys)
    assert (code, named) == (0, [])
    assert "records: 0 of 4 stale" in printed.out

    netlist = root / "spice" / "indigo_readout.sp"
    netlist.write_text(netlist.read_text() + "* an edit\n")
    code, named, printed = stale(root, capsys)
    assert code == 0
    assert sorted(named) == sorted(RECORDS)
    assert "channel: stale, changed spice/indigo_readout.sp" in printed.out.splitlines()
    assert "records: 4 of 4 stale; make records runs them again" in printed.out


def test_an_edited_deck_makes_its_record_alone_stale(project, capsys):
    root, table = project
    assert write(root, table) == 0
    capsys.readouterr()
    deck = root / "benches" / "memory.sp"
    deck.write_text(deck.read_text().replace(".param step=5m", ".param step=6m"))
    code, named, printed = stale(root, capsys)
    assert (code, named) == (0, ["memory"])
    # a file that a deck includes counts as the deck does
    included = root / "benches" / "randles.sp"
    included.write_text(included.read_text() + "* an edit\n")
    code, named, _ = stale(root, capsys)
    assert (code, sorted(named)) == (0, sorted(RECORDS))


def test_the_measurement_code_is_a_source(project, capsys):
    root, table = project
    assert write(root, table) == 0
    capsys.readouterr()
    code = root / "indigo_redox" / "rawfile.py"
    code.write_text(code.read_text() + "# an edit\n")
    _, named, printed = stale(root, capsys)
    assert sorted(named) == sorted(RECORDS)
    assert "step: stale, changed indigo_redox/rawfile.py" in printed.out.splitlines()


def test_a_record_with_no_digest_is_stale(project, capsys):
    root, table = project
    assert write(root, table) == 0
    capsys.readouterr()
    path = root / "doc" / "records.digests.json"
    digests = json.loads(path.read_text())
    del digests["records"]["step"]
    path.write_text(json.dumps(digests))
    code, named, printed = stale(root, capsys)
    assert (code, named) == (0, ["step"])
    assert "step: stale, no digest" in printed.out.splitlines()


@pytest.mark.parametrize(
    "spoil, message",
    [
        (lambda root: (root / "doc" / "records.digests.json").unlink(), "no digest file"),
        (lambda root: (root / "doc" / "records.digests.json").write_text('{"records": {"step": '), "unparsable digest file"),
        (lambda root: (root / "benches" / "sequencer_bridges.sp").unlink(), "benches/sequencer_bridges.sp: no such file"),
        (lambda root: (root / "layout" / "indigo_integrator_core.py").unlink(), "no such layout script"),
        (lambda root: (root / CONFIG).write_text((root / CONFIG).read_text() + "[[bench]\n"), "unparsable TOML"),
    ],
    ids=["missing digest file", "garbled digest file", "missing source", "missing layout script", "garbled configuration"],
)
def test_a_comparison_that_cannot_be_made_fails(project, capsys, spoil, message):
    root, table = project
    assert write(root, table) == 0
    capsys.readouterr()
    spoil(root)
    code, named, printed = stale(root, capsys)
    assert code == 1
    assert named == []
    assert printed.err.startswith("records: ") and message in printed.err


def test_the_table_says_which_view_each_record_ran_on(project, capsys):
    root, table = project
    assert write(root, table) == 0
    text = (root / "doc" / "records.md").read_text()
    assert "on the schematic |" not in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and "at most" in line]
    assert len(rows) == len(tomllib.loads((root / CONFIG).read_text())["spec"])
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert cells[0] in RECORDS
        assert cells[-2] == "met"
        assert cells[-1] == "the integrator core as its extracted layout, every other block as its schematic"


def test_a_row_of_no_record_fails(project, tmp_path):
    root, table = project
    table.write_text(signoff_table(root) + "| A row of no spec | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    assert write(root, table) == 1
    assert not (root / "doc" / "records.md").exists()


def test_the_committed_digests_can_be_compared(capsys):
    text = json.loads((ROOT / "doc" / "records.digests.json").read_text())
    assert "python -m indigo_redox.records" in text["generated_by"]
    code, _, printed = stale(ROOT, capsys)
    assert code == 0
    assert printed.out.splitlines()[-1].startswith("records: ")
