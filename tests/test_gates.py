from pathlib import Path

import pytest

from indigo_redox import gates

CASES = Path(__file__).parent / "cases"


def convert(text, top="pair"):
    return gates.convert(gates.Parser(text).modules()[top], gates.kit_cells(), "pair_gates")


def test_small_netlist_maps_to_kit_cells(tmp_path):
    output = tmp_path / "pair.sp"
    assert gates.main([str(CASES / "gates_small.v"), str(output), "--top", "pair", "--name", "pair_gates"]) == 0
    assert output.read_text().splitlines() == [
        ".subckt pair_gates clk pd d q qn high vdd vss",
        "xreset_inverter reset_b pd vdd vss sg13g2_inv_1",
        "xstage_0___DFF_PN0_ stage_0_ xstage_0___DFF_PN0__q_n_open clk d reset_b vdd vss sg13g2_dfrbp_1",
        "xsecond q clk stage_0_ vdd vdd vss sg13g2_dfrbpq_1",
        "xgate qn q vdd vdd vss sg13g2_nand2_1",
        "xtie high vdd vss sg13g2_tiehi",
        ".ends pair_gates",
    ]


def test_garbled_netlist_fails(tmp_path, capsys):
    assert gates.main([str(CASES / "gates_garbled.v"), str(tmp_path / "pair.sp"), "--top", "pair"]) == 1
    assert "line 5: expected ',', found '.'" in capsys.readouterr().err
    assert not (tmp_path / "pair.sp").exists()


@pytest.mark.parametrize("body, complaint", [
    ("sg13g2_xyz_1 odd (.A(d), .Y(q));", "sg13g2_xyz_1 is not in the kit"),
    ("sg13g2_inv_1 odd (.A(d), .Z(q));", "has no signal pin Z"),
    ("sg13g2_inv_1 odd (.A(), .Y(q));", "the input A of sg13g2_inv_1 is not connected"),
    ("sg13g2_inv_1 odd (.A(n), .Y(q));", "its input net n has no driver"),
    ("sg13g2_inv_1 odd (.A(d), .Y(n));\n  assign q = d;", "both ports or rails"),
    ("sg13g2_inv_1 odd (.A(d), .Y(n));\n  assign q = {n, d};", "concatenations are not mapped"),
    ("sg13g2_inv_1 odd (.A(d), .Y(n));\n  assign q = 1'bx;", "not a single 0 or 1"),
])
def test_unmappable_netlist_fails(body, complaint):
    with pytest.raises(gates.GateError, match=complaint):
        convert(f"module pair(d, q);\n  input d;\n  output q;\n  wire n;\n  {body}\nendmodule\n")
