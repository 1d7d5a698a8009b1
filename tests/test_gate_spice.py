import os
import re
from pathlib import Path

import pytest

from flow import gate_spice

CASES = Path(__file__).resolve().parent / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")).resolve()
CELL_SPICE = PDK / gate_spice.CELL_SPICE


@pytest.fixture(scope="module")
def cells():
    return gate_spice.read_cells(CELL_SPICE, PDK / gate_spice.CELL_VERILOG)


def convert(name, cells):
    text = (CASES / f"gate_spice_{name}.v").read_text()
    return gate_spice.convert(text, "tiny", cells, "vddc", "vss", CELL_SPICE)


# KNOWN ANSWER

def test_tiny_netlist_in_kit_pin_order(cells):
    text, count = convert("tiny", cells)

    assert count == 5
    assert text.splitlines()[1] == f".include {CELL_SPICE}"
    body = text.split(".subckt ", 1)[1].splitlines()
    assert body == [
        "tiny a clk y q vddc vss",
        "X_1_ mid_0_ a vddc vss sg13g2_inv_1",
        "X_2_ y mid_0_ one vddc vss sg13g2_nand2_1",
        "X_3_ one vddc vss sg13g2_tiehi",
        "X_4_ q _4__Q_N_open clk y one vddc vss sg13g2_dfrbp_1",
        "X_5_ vddc vss sg13g2_fill_2",
        ".ends tiny",
    ]


def test_supplies_follow_the_options(cells):
    text = (CASES / "gate_spice_tiny.v").read_text()
    converted, _ = gate_spice.convert(text, "tiny", cells, "vdd_core", "gnd", CELL_SPICE)
    assert "X_3_ one vdd_core gnd sg13g2_tiehi" in converted
    assert ".subckt tiny a clk y q vdd_core gnd" in converted


def test_command_line_writes_the_subckt(tmp_path):
    output = tmp_path / "tiny.spice"
    assert gate_spice.main([str(CASES / "gate_spice_tiny.v"), "--top", "tiny",
                            "-o", str(output)]) == 0
    assert ".subckt tiny a clk y q vddc vss" in output.read_text()


# MUST FAIL

@pytest.mark.parametrize("name, message", [
    ("unknown_cell", "nokit_inv_1, which is not a cell"),
    ("garbled", "')' expected"),
    ("floating_input", "input B of _1_"),
    ("undriven_net", "net loose into _1_.B has no driver"),
    ("assign", "assign has no SPICE equivalent"),
    ("constant", "constant 1'b1"),
    ("two_drivers", "net y is driven by _1_.Y and by _2_.X"),
])
def test_bad_netlist_fails(cells, name, message):
    with pytest.raises(gate_spice.NetlistError, match=re.escape(message)):
        convert(name, cells)


@pytest.mark.parametrize("arguments, message", [
    (["tests/cases/gate_spice_missing.v", "--top", "tiny"], "cannot read"),
    (["tests/cases/gate_spice_tiny.v", "--top", "other"], "module other not found"),
    (["tests/cases/gate_spice_garbled.v", "--top", "tiny"], "expected"),
    (["tests/cases/gate_spice_tiny.v", "--top", "tiny", "--pdk-root", "/nonexistent/nokit"],
     "cannot read"),
])
def test_command_line_fails_without_output(tmp_path, capsys, arguments, message):
    output = tmp_path / "out.spice"
    assert gate_spice.main(arguments + ["-o", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
