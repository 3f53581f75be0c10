# netlist_spice.py

import pytest

from harness import CASES, run_tool

VERILOG = f"{CASES}/netlist/counter.v"
CELLS = f"{CASES}/netlist/cells.spice"


def convert(tmp_path, verilog_text=None, top="counter"):
    source = VERILOG
    if verilog_text is not None:
        source = tmp_path / "netlist.v"
        source.write_text(verilog_text)
    out = tmp_path / "out.spice"
    result = run_tool("netlist_spice.py", "--verilog", source, "--cells", CELLS, "--top", top, "--out", out)
    return result, out


def lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("*")]


def test_ports_pins_and_aliases(tmp_path):
    result, out = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    text = lines(out)

    # expect bus bits most significant first, then the supplies
    assert text[0] == ".subckt counter clk rst_n sel_1 sel_0 out vdd vss"

    # expect pins in the library's order, the assign merged into the port, the open Q_N on a node of its own
    assert text[1].split()[1:] == ["_0_", "sel_1", "sel_0", "vdd", "vss", "sg13g2_nand2_1"]
    assert text[2].split()[1:] == ["out", "open_1_q_n", "clk", "_0_", "rst_n", "vdd", "vss", "sg13g2_dfrbp_1"]
    assert text[-1] == ".ends counter"


def test_swapped_pins_follow_the_library(tmp_path):
    # name the nand inputs the other way round, which must swap them in the SPICE line
    text = open(VERILOG).read().replace(".A(sel[1]),\n    .B(sel[0])", ".A(sel[0]),\n    .B(sel[1])")
    result, out = convert(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert lines(out)[1].split()[1:4] == ["_0_", "sel_0", "sel_1"]


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_nand2_1 _1_", "sg13g2_nand9_1 _1_", "not in the cell library"),
    (".RESET_B(rst_n),", "", "leaves pin RESET_B unconnected"),
    (".A(sel[1]),", ".A(sel[1]), .C(clk),", "has no pin C"),
    ("assign out = \\state[0] ;", "assign out = 1'b0;", "tied to a constant"),
    ("endmodule", "", "endmodule"),
    ("wire _0_;", "wire _0_ # ;", "unparsed text"),
])
def test_broken_netlists_fail(tmp_path, old, new, message):
    text = open(VERILOG).read()
    assert old in text
    result, out = convert(tmp_path, text.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_missing_module_fails(tmp_path):
    result, out = convert(tmp_path, top="other")
    assert result.returncode != 0
    assert "module other not found" in result.stderr


def test_missing_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    missing = tmp_path / "none.v"
    result = run_tool("netlist_spice.py", "--verilog", missing, "--cells", CELLS, "--top", "counter", "--out", out)
    assert result.returncode != 0
    assert "netlist_spice: error" in result.stderr
