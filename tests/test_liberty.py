import os
from pathlib import Path

import pytest

from rerow.views import liberty
from rerow.views.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CASES = ROOT / "tests/cases/views"


@pytest.fixture(scope="session")
def kit_tt():
    return liberty.read(KIT / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def small(body):
    return f'library("small") {{\n  time_unit : "1ns";\n{body}\n}}\n'


TABLE = '''  cell("c") {{
    pin("Y") {{
      timing() {{
        related_pin : "A";
        cell_rise("t") {{
          index_1("0.01, 0.05");
          index_2("0.001, 0.01, 0.1");
          values({values});
        }}
      }}
    }}
  }}'''


def rise_table(values):
    library = liberty.parse(small(TABLE.format(values=values)))
    timing = liberty.cell(library, "c").one("pin", "Y").one("timing")
    return liberty.table(timing.one("cell_rise"), liberty.templates(library))


# the kit's own files
def test_kit_inverter_table(kit_tt):
    inverter = liberty.cell(kit_tt, "sky130_fd_sc_hd__inv_1")
    assert inverter.number("area") == pytest.approx(3.7536)
    assert inverter.one("pin", "A").number("rise_capacitance") == pytest.approx(0.00239)
    timing = inverter.one("pin", "Y").one("timing")
    assert timing.get("timing_sense") == "negative_unate"
    rise = liberty.table(timing.one("cell_rise"), liberty.templates(kit_tt))
    fall = liberty.table(timing.one("cell_fall"), liberty.templates(kit_tt))
    assert rise.index_1[2] == pytest.approx(0.0531329)
    assert rise.index_2[6] == pytest.approx(0.181284)
    assert rise.values[0][0] == pytest.approx(0.0203433)
    assert rise.values[6][6] == pytest.approx(1.6968695)
    assert fall.values[2][3] == pytest.approx(0.0615784)
    states = {group.get("when"): group.number("value") for group in inverter.all("leakage_power")}
    assert states == {"A": pytest.approx(0.0104575), "!A": pytest.approx(0.0001958)}


def test_kit_library_header(kit_tt):
    assert kit_tt.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert kit_tt.get("time_unit") == "1ns"
    assert kit_tt.complex_values("capacitive_load_unit") == ["1.0000000000", "pf"]
    assert kit_tt.one("operating_conditions").number("voltage") == 1.8
    assert len(kit_tt.all("cell")) > 400


def test_kit_slow_corner_reads():
    library = liberty.read(KIT / "sky130_fd_sc_hd__ss_100C_1v60.lib")
    timing = liberty.cell(library, "sky130_fd_sc_hd__clkbuf_8").one("pin", "X").one("timing")
    assert timing.get("timing_sense") == "positive_unate"
    assert len(liberty.table(timing.one("cell_rise"), liberty.templates(library)).values) == 7


def test_our_test_cases_read():
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        library = liberty.read(CASES / f"re12__{corner}.lib")
        assert [cell.name for cell in library.all("cell")] == ["re12_inv_1", "re12_clkbuf_8", "re12_fa_1", "re12_tap"]


# tables
def test_table_reads_rows_and_columns():
    table = rise_table('"1, 2, 3", \\\n "4, 5, 6"')
    assert table.values == [[1, 2, 3], [4, 5, 6]]
    assert table.index_2 == [0.001, 0.01, 0.1]


def test_table_takes_template_indices():
    text = small('  lu_table_template("t") {\n    index_1("0.01, 0.05");\n    index_2("0.001, 0.002");\n  }\n'
                 '  cell("c") {\n    pin("Y") {\n      timing() {\n        related_pin : "A";\n'
                 '        cell_rise("t") {\n          values("1, 2", "3, 4");\n        }\n      }\n    }\n  }')
    library = liberty.parse(text)
    group = liberty.cell(library, "c").one("pin", "Y").one("timing").one("cell_rise")
    assert liberty.table(group, liberty.templates(library)).index_2 == [0.001, 0.002]


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3"', "1 rows of values for 2 index_1 points"),
    ('"1, 2, 3", "4, 5, 6", "7, 8, 9"', "3 rows of values for 2 index_1 points"),
    ('"1, 2, 3", "4, 5"', "row 2 has 2 values for 3 index_2 points"),
    ('"1, 2, 3", "4, 5, 6, 7"', "row 2 has 4 values for 3 index_2 points"),
    ('"1, 2, 3", "4, x, 6"', "not a list of numbers"),
])
def test_table_that_does_not_fill_its_indices_fails(values, message):
    with pytest.raises(LibertyError, match=message):
        rise_table(values)


def test_index_that_does_not_rise_fails():
    text = small(TABLE.format(values='"1, 2, 3", "4, 5, 6"').replace('"0.01, 0.05"', '"0.05, 0.01"'))
    timing = liberty.cell(liberty.parse(text), "c").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="index_1 does not rise"):
        liberty.table(timing.one("cell_rise"))


def test_table_without_values_fails():
    text = small(TABLE.format(values='"1"').replace('          values("1");\n', ""))
    timing = liberty.cell(liberty.parse(text), "c").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="no values"):
        liberty.table(timing.one("cell_rise"))


# garbled files
@pytest.mark.parametrize("text, message", [
    (small('  cell("c") {\n    area : 1.0;\n'), "never closed"),
    ('library("small") {\n  cell("c") {\n    area : 1.0;\n  }\n', "never closed"),
    (small('  cell("c") {\n    area : 1.0;\n  }\n  }'), "'}' with no group open"),
    (small("") + "}\n", "'}' with no group open"),
    (small('  cell("c") {\n    area : 1.0\n  }'), "missing ';'"),
    (small('  cell("c") {\n    area : "1.0;\n  }'), "cannot read"),
    (small('  /* a comment that never ends\n  cell("c") { }'), "cannot read"),
    (small('  cell("c" {\n  }'), "expected ',' or '\\)'"),
    (small('  cell("c") {\n    area : 1.0;\n    area : 2.0;\n  }'), "area given twice"),
    (small('  cell("c") {\n    area : ;\n  }'), "area has no value"),
    (small("  index_1(\"1, 2\")"), "expected ';', found '}'"),
    ('library("small") {\n  cell("c") {\n    area', "file ends"),
    ("", "exactly one library group"),
    (small("") + small(""), "exactly one library group"),
    ('cell("c") {\n}\n', "exactly one library group"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="No such file"):
        liberty.read(tmp_path / "none.lib")


def test_missing_cell_and_pin_fail():
    library = liberty.parse(small('  cell("c") {\n    pin("A") {\n      direction : input;\n    }\n  }'))
    with pytest.raises(LibertyError, match=r"no cell\(nokit_inv_1\)"):
        liberty.cell(library, "nokit_inv_1")
    with pytest.raises(LibertyError, match=r"no pin\(Y\)"):
        liberty.cell(library, "c").one("pin", "Y")
    with pytest.raises(LibertyError, match="has no area"):
        liberty.cell(library, "c").number("area")


def test_timing_without_related_pin_fails():
    library = liberty.parse(small('  cell("c") {\n    pin("Y") {\n      timing() {\n        timing_sense : "negative_unate";\n      }\n    }\n  }'))
    with pytest.raises(LibertyError, match="no related_pin"):
        liberty.arcs(liberty.cell(library, "c").one("pin", "Y"))


# nearest index point
def test_nearest_takes_the_closer_point_in_both_orders():
    assert liberty.nearest([0.001, 0.0095, 0.1], 0.01) == 1
    assert liberty.nearest([0.001, 0.0105, 0.1], 0.01) == 1
    assert liberty.nearest([0.005, 0.021], 0.01) == 0
    assert liberty.nearest([0.0047, 0.02], 0.01) == 1


def test_nearest_of_nothing_fails():
    with pytest.raises(LibertyError):
        liberty.nearest([], 0.01)
