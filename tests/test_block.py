"""The routed add4 keeps the planned netlist, master by master."""

from pathlib import Path

import pytest

from blocks.add4.test import exhaustive

ROOT = Path(__file__).resolve().parents[1]
PLANNED = ROOT / "blocks/add4/add4.v"

# taps and fillers are placed by the flow, not planned
PHYSICAL = {"re12_tap"}


class NetlistError(RuntimeError):
    pass


def master_counts(path):
    """Count each master instantiated in module add4 of a structural netlist."""
    try:
        return exhaustive.master_counts(path, "add4")
    except exhaustive.ExhaustiveError as error:
        raise NetlistError(str(error)) from None


def differences(planned, routed):
    """Masters whose counts differ, taps and fillers aside, as (master, planned, routed)."""
    masters = (set(planned) | set(routed)) - PHYSICAL
    return [(master, planned.get(master, 0), routed.get(master, 0))
            for master in sorted(masters) if planned.get(master, 0) != routed.get(master, 0)]


# Routed block

def test_routed_add4_keeps_every_planned_master(routed_add4):
    found = differences(master_counts(PLANNED), master_counts(routed_add4))
    assert not found, "masters differ from the plan (master, planned, routed): " + str(found)


def test_planned_add4_uses_every_row_cell():
    library = {lef.stem for lef in (ROOT / "lef").glob("re12_*.lef")} - PHYSICAL
    assert library, "no cell LEF in lef/"
    assert library <= set(master_counts(PLANNED))


# The comparison

PLAN = """module add4 (a, y);
  input a;
  output y;
  wire n;
  re12_clkbuf_8 buffer (.A(a), .X(n));
  re12_inv_1 first (.A(n), .Y(y));
endmodule
"""


def write(tmp_path, text, name="netlist.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_equal_netlists_agree(tmp_path):
    counts = master_counts(write(tmp_path, PLAN))
    assert counts == {"re12_clkbuf_8": 1, "re12_inv_1": 1}
    assert differences(counts, counts) == []


def test_taps_and_fillers_are_aside(tmp_path):
    planned = master_counts(write(tmp_path, PLAN))
    routed = master_counts(write(tmp_path, PLAN.replace("endmodule", "re12_tap TAP_1 ();\nendmodule")))
    assert routed["re12_tap"] == 1
    assert differences(planned, routed) == []


def test_one_added_buffer_is_found(tmp_path):
    planned = master_counts(write(tmp_path, PLAN))
    added = PLAN.replace("endmodule", "re12_clkbuf_8 input1 (.A(a), .X(a_buffered));\nendmodule")
    routed = master_counts(write(tmp_path, added, "routed.v"))
    assert differences(planned, routed) == [("re12_clkbuf_8", 1, 2)]
    assert differences(routed, planned) == [("re12_clkbuf_8", 2, 1)]


def test_removed_buffer_is_found(tmp_path):
    planned = master_counts(write(tmp_path, PLAN))
    removed = PLAN.replace("  re12_clkbuf_8 buffer (.A(a), .X(n));\n", "")
    routed = master_counts(write(tmp_path, removed, "routed.v"))
    assert differences(planned, routed) == [("re12_clkbuf_8", 1, 0)]


def test_a_master_only_in_the_routed_netlist_is_found(tmp_path):
    planned = master_counts(write(tmp_path, PLAN))
    swapped = PLAN.replace("re12_inv_1 first", "nokit_inv_1 first")
    routed = master_counts(write(tmp_path, swapped, "routed.v"))
    assert differences(planned, routed) == [("nokit_inv_1", 0, 1), ("re12_inv_1", 1, 0)]


def test_escaped_instance_names_are_read(tmp_path):
    escaped = PLAN.replace("re12_inv_1 first", "re12_inv_1 \\first[0] ")
    assert master_counts(write(tmp_path, escaped)) == {"re12_clkbuf_8": 1, "re12_inv_1": 1}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        master_counts(tmp_path / "absent.v")


def test_truncated_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no complete module"):
        master_counts(write(tmp_path, PLAN.replace("endmodule\n", "")))


def test_garbled_statement_fails(tmp_path):
    with pytest.raises(NetlistError, match="unparsed statement"):
        master_counts(write(tmp_path, PLAN.replace("re12_inv_1 first (", "re12_inv_1 first [")))


def test_empty_module_fails(tmp_path):
    with pytest.raises(NetlistError, match="no cell"):
        master_counts(write(tmp_path, "module add4 (a);\n  input a;\nendmodule\n"))
