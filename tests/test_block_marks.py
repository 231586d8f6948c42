from pathlib import Path

import pytest

from exlatt import block_marks

ROOT = Path(__file__).resolve().parents[1]
WRITTEN = ROOT / "flow/blocks/rowcells/rowcells.v"

FINAL = """module rowcells (a, y);
 input a;
 output y;
 wire n;
 xl_inv_1 first (.A(a),
    .Y(n));
 xl_buf_4 \\second  (.A(n),
    .X(y));
 xl_tap TAP_0 ();
 xl_fill FILLER_0_1 ();
endmodule
"""


def netlist(tmp_path, text, name="final.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_the_block_netlist():
    found = block_marks.instances(WRITTEN)
    assert found["gbuf"] == "xl_clkbuf_2"
    assert found["tie0"] == "xl_tiehi"
    assert "xl_inv_1" not in found and "module" not in found.values()


def test_reads_the_flow_format(tmp_path):
    assert block_marks.instances(netlist(tmp_path, FINAL)) == {
        "first": "xl_inv_1", "second": "xl_buf_4", "TAP_0": "xl_tap", "FILLER_0_1": "xl_fill"}


def test_kept_instances_pass(tmp_path):
    written = netlist(tmp_path, "module m (); xl_inv_1 first (.A(a), .Y(n));\n xl_buf_4 second (.A(n), .X(y));\nendmodule\n",
                      "written.v")
    assert block_marks.main([str(written), str(netlist(tmp_path, FINAL))]) == 0


def test_a_lost_instance_fails(tmp_path, capsys):
    written = netlist(tmp_path, "module m ();\n xl_inv_1 first (.A(a), .Y(n));\n xl_inv_1 third (.A(n), .Y(m));\n"
                                "endmodule\n", "written.v")
    assert block_marks.main([str(written), str(netlist(tmp_path, FINAL))]) == 1
    assert "lost: third (xl_inv_1)" in capsys.readouterr().out


@pytest.mark.parametrize("before, after", [("xl_buf_4", "xl_clkbuf_2"), ("xl_clkbuf_2", "xl_buf_4")])
def test_a_swapped_cell_fails_either_way(tmp_path, capsys, before, after):
    written = netlist(tmp_path, f"module m ();\n {before} second (.A(n), .X(y));\nendmodule\n", "written.v")
    final = netlist(tmp_path, FINAL.replace("xl_buf_4", after))
    assert block_marks.main([str(written), str(final)]) == 1
    assert f"changed: second from {before} to {after}" in capsys.readouterr().out


def test_added_cells_are_counted(tmp_path):
    written = {"first": "xl_inv_1"}
    final = {"first": "xl_inv_1", "rebuffer1": "xl_buf_4", "rebuffer2": "xl_buf_4"}
    assert block_marks.compare(written, final) == ([], [], {"xl_buf_4": 2})


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    ("module m ();\nendmodule\n", "no instance"),
    ("module m ();\n xl_inv_1 a (.A(x));\n xl_inv_1 a (.A(y));\nendmodule\n", "appears twice"),
    ("xl_inv_1 a (.A(x));\n", "no module"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(block_marks.MarksError, match=message):
        block_marks.instances(netlist(tmp_path, text))


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert block_marks.main([str(WRITTEN), str(tmp_path / "absent.v")]) == 1
    assert "no such netlist" in capsys.readouterr().err
