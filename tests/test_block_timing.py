# Block timing: OpenSTA against ngspice on a carry path

import json
from pathlib import Path

import klayout.db as db
import pytest

from blocks.add4.timing import timing
from blocks.add4.timing.bench import run_ngspice, slower
from blocks.add4.timing.common import TimingError
from blocks.add4.timing.compare import FACTOR, check, compare, table, write_report
from blocks.add4.timing.extraction import extract, flat_body
from blocks.add4.timing.sta import read_sta, run_sta

CASES = Path(__file__).resolve().parent / "cases" / "timing"

# a hand-written SPEF of the two-cell path; the test writes it, because no SPEF is committed
PATH2_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "path2"
*DATE "none"
*VENDOR "rerow tests"
*PROGRAM "written by hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 ci
*2 co
*3 ci_buffered
*4 carry_buffer
*5 carry_out

*PORTS
ci I
co O

*D_NET *1 0.0005
*CONN
*P ci I
*I *4:A I *D re12_clkbuf_8
*CAP
1 ci 0.00025
2 *4:A 0.00025
*RES
1 ci *4:A 20
*END

*D_NET *3 0.001
*CONN
*I *4:X O *D re12_clkbuf_8
*I *5:A I *D re12_inv_1
*CAP
1 *4:X 0.0005
2 *5:A 0.0005
*RES
1 *4:X *5:A 40
*END

*D_NET *2 0.0005
*CONN
*I *5:Y O *D re12_inv_1
*P co O
*CAP
1 *5:Y 0.00025
2 co 0.00025
*RES
1 *5:Y co 20
*END
"""


def path2_spef(folder):
    path = folder / "path2.spef"
    path.write_text(PATH2_SPEF)
    return path


ROOT = Path(__file__).resolve().parent.parent
PATH2 = ("re12_clkbuf_8", "re12_inv_1")


def report(tool, rise, fall, rise_out="rise", fall_out="fall"):
    return {
        "tool": tool, "from": "ci", "to": "co", "slew": 1e-10, "loads": {"co": 1e-14},
        "delays": {"rise": {"out": rise_out, "delay": rise}, "fall": {"out": fall_out, "delay": fall}},
    }


def write_pair(folder, sta, spice, corners=("tt", "ss")):
    for corner in corners:
        write_report(sta, folder / f"sta_{corner}.json", corner)
        write_report(spice, folder / f"ngspice_{corner}.json", corner)


# comparison
def test_known_delays_pass():
    lines, passed = compare(report("sta", 760e-12, 1140e-12), report("ngspice", 800e-12, 1100e-12))
    assert passed, lines


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_fails(scale):
    _, passed = compare(report("sta", 760e-12, 1140e-12), report("ngspice", 760e-12 * scale, 1140e-12 * scale))
    assert not passed


@pytest.mark.parametrize("scale, expected", [
    (FACTOR * 0.999, True), (FACTOR * 1.001, False), (1 / FACTOR * 1.001, True), (1 / FACTOR * 0.999, False),
])
def test_band_edges(scale, expected):
    _, passed = compare(report("sta", 500e-12, 1000e-12), report("ngspice", 500e-12 * scale, 1000e-12))
    assert passed is expected
    _, passed = compare(report("sta", 500e-12, 1000e-12), report("ngspice", 500e-12, 1000e-12 * scale))
    assert passed is expected


def test_swapped_delays_fail():
    _, passed = compare(report("sta", 760e-12, 1140e-12), report("ngspice", 1140e-12, 760e-12))
    assert not passed


def test_swapped_output_edges_fail():
    _, passed = compare(report("sta", 760e-12, 1140e-12), report("ngspice", 760e-12, 1140e-12, "fall", "rise"))
    assert not passed


def test_edges_too_alike_for_a_swap_fail():
    lines, passed = compare(report("sta", 1000e-12, 1100e-12), report("ngspice", 1000e-12, 1100e-12))
    assert not passed
    assert "too alike" in lines[-1]


def test_other_input_transition_is_refused():
    spice = report("ngspice", 760e-12, 1140e-12)
    spice["slew"] = 2e-10
    with pytest.raises(TimingError, match="input transition"):
        compare(report("sta", 760e-12, 1140e-12), spice)


# reports
def test_reports_in_a_folder_pass(tmp_path):
    write_pair(tmp_path, report("sta", 760e-12, 1140e-12), report("ngspice", 800e-12, 1100e-12))
    lines, passed = check(tmp_path)
    assert passed, lines
    assert "760.0" in table(tmp_path)


@pytest.mark.parametrize("name", ["sta_tt.json", "ngspice_ss.json"])
def test_missing_report_fails(tmp_path, name):
    write_pair(tmp_path, report("sta", 760e-12, 1140e-12), report("ngspice", 800e-12, 1100e-12))
    (tmp_path / name).unlink()
    with pytest.raises(TimingError, match=name):
        check(tmp_path)
    assert timing.main(["--only", "compare", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"tool": "sta"', '"tool": "ngspice"'),
    lambda text: text.replace('"corner": "tt"', '"corner": "ss"'),
    lambda text: text.replace("7.6e-10", "-7.6e-10"),
    lambda text: text.replace("7.6e-10", '"fast"'),
    lambda text: text.replace('"out": "rise"', '"out": "up"'),
])
def test_garbled_report_fails(tmp_path, garble):
    write_pair(tmp_path, report("sta", 760e-12, 1140e-12), report("ngspice", 800e-12, 1100e-12))
    path = tmp_path / "sta_tt.json"
    path.write_text(garble(path.read_text()))
    with pytest.raises(TimingError):
        check(tmp_path)


def test_results_folder_without_the_routed_files_fails(tmp_path):
    (tmp_path / "6_final.v").write_text("module add4; endmodule\n")
    assert timing.main(["--results", str(tmp_path), "--folder", str(tmp_path / "out")]) == 1


# side states
@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_slower_state_is_kept(order):
    delays = {"one": {"rise": {"out": "rise", "delay": 5e-10}, "fall": {"out": "fall", "delay": 9e-10}},
              "two": {"rise": {"out": "rise", "delay": 6e-10}, "fall": {"out": "fall", "delay": 8e-10}}}
    picked = slower({name: delays[name] for name in order})
    assert (picked["rise"]["state"], picked["rise"]["delay"]) == ("two", 6e-10)
    assert (picked["fall"]["state"], picked["fall"]["delay"]) == ("one", 9e-10)


def test_states_with_other_output_edges_fail():
    with pytest.raises(TimingError, match="side state"):
        slower({"one": {"rise": {"out": "rise", "delay": 5e-10}, "fall": {"out": "fall", "delay": 9e-10}},
                "two": {"rise": {"out": "fall", "delay": 6e-10}, "fall": {"out": "fall", "delay": 8e-10}}})


# OpenSTA
def sta(tmp_path, **changes):
    files = {"liberty": ROOT / "lib" / "re12__tt_025C_1v80.lib", "netlist": CASES / "path2.v",
             "spef": path2_spef(tmp_path), "sdc": CASES / "path2.sdc", "design": "path2", "start": "ci", "end": "co"}
    files.update(changes)
    return run_sta(files["liberty"], files["netlist"], files["spef"], files["sdc"], files["design"],
                   files["start"], files["end"], tmp_path / "sta.log")


def test_sta_reports_the_two_cell_path(tmp_path):
    found = read_sta(sta(tmp_path), "ci", "co", PATH2)
    assert found["slew"] == pytest.approx(1e-10)
    assert found["loads"]["co"] == pytest.approx(1e-14)
    assert found["delays"]["rise"]["out"] == "fall" and found["delays"]["fall"]["out"] == "rise"
    assert found["delays"]["rise"]["instances"] == ["carry_buffer", "carry_out"]
    # the hand SPEF adds about 1 ps of wire delay to 120 to 170 ps of cells
    assert 100e-12 < found["delays"]["rise"]["delay"] < found["delays"]["fall"]["delay"] < 200e-12


def test_sta_fails_on_a_missing_spef(tmp_path):
    with pytest.raises(TimingError, match="TIMING_SPEF"):
        sta(tmp_path, spef=tmp_path / "none.spef")


def test_sta_fails_on_a_spef_that_annotates_nothing(tmp_path):
    # the net names of another design: read_spef only warns
    foreign = tmp_path / "foreign.spef"
    foreign.write_text(PATH2_SPEF.replace("*3 ci_buffered", "*3 carry"))
    with pytest.raises(TimingError, match="not annotated"):
        sta(tmp_path, spef=foreign)


def test_sta_fails_on_a_spef_cut_short(tmp_path):
    cut = tmp_path / "cut.spef"
    cut.write_text(PATH2_SPEF[:400])
    with pytest.raises(TimingError):
        sta(tmp_path, spef=cut)


@pytest.mark.parametrize("start, end", [("co", "ci"), ("ci", "nowhere")])
def test_sta_fails_on_a_path_that_is_not_there(tmp_path, start, end):
    with pytest.raises(TimingError):
        sta(tmp_path, start=start, end=end)


def test_sta_path_through_other_cells_fails(tmp_path):
    with pytest.raises(TimingError, match="passes re12_clkbuf_8, re12_inv_1"):
        read_sta(sta(tmp_path), "ci", "co", timing.ADD4_PATH)


@pytest.mark.parametrize("change", [
    lambda text: text + "garbage line\n",
    lambda text: text.replace("annotation unannotated 0", "annotation unannotated 2"),
    lambda text: text.replace("paths 2", "paths 1"),
    lambda text: text.replace(" ns\n", " ps\n", 1),
])
def test_sta_printout_that_does_not_parse_fails(tmp_path, change):
    with pytest.raises(TimingError):
        read_sta(change(sta(tmp_path)), "ci", "co", PATH2)


# ngspice on a layout
def path2_layout(library, folder, tap=True, supply_labels=True, gap=0):
    """The two-cell path as a layout: clock buffer, inverter and tap abutted, X joined to A on met1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("path2")
    cells = [("re12_clkbuf_8", 0), ("re12_inv_1", 5060 + gap)] + ([("re12_tap", 6440 + gap)] if tap else [])
    for name, x in cells:
        source = db.Layout()
        source.read(str(library[name]))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    for x in (3910, 5290 + gap):
        top.shapes(layout.layer(67, 44)).insert(db.Box(x - 85, 1785, x + 85, 1955))
    top.shapes(layout.layer(68, 20)).insert(db.Box(3750, 1700, 5450 + gap, 2040))
    labels = [("ci", 67, 230, 1870), ("co", 67, 6210 + gap, 1870)]
    if supply_labels:
        labels += [("VPWR", 68, 3000, 4080), ("VGND", 68, 3000, 0)]
    for text, layer, x, y in labels:
        top.shapes(layout.layer(layer, 16)).insert(db.Box(x - 50, y - 50, x + 50, y + 50))
        top.shapes(layout.layer(layer, 16)).insert(db.Text(text, db.Trans(x, y)))
    path = folder / "path2.gds"
    layout.write(str(path))
    return path


def test_two_cell_layout_agrees_with_sta(tmp_path, library):
    found = read_sta(sta(tmp_path), "ci", "co", PATH2)
    netlist = extract(path2_layout(library, tmp_path), "path2", tmp_path / "extracted")
    simulated = run_ngspice(netlist, "tt", found, {"no side input": {}}, tmp_path / "ngspice")
    assert simulated["delays"]["rise"]["out"] == "fall"
    lines, passed = compare(found, simulated)
    assert passed, lines


def test_supplies_named_by_the_cells_rails(tmp_path, library):
    netlist = extract(path2_layout(library, tmp_path, supply_labels=False), "path2", tmp_path / "extracted")
    _, _, supplies = flat_body(netlist)
    assert supplies["VPWR"].endswith(".VPWR") and supplies["VGND"].endswith(".VGND")


def test_extraction_without_resistors_fails(tmp_path, library):
    netlist = extract(path2_layout(library, tmp_path), "path2", tmp_path / "extracted")
    flat_body(netlist)
    lines = netlist.read_text().splitlines()
    bare = [line for line in lines if not line.upper().startswith("R")]
    assert len(bare) < len(lines)
    capacitance_only = tmp_path / "capacitance_only.spice"
    capacitance_only.write_text("\n".join(bare) + "\n")
    with pytest.raises(TimingError, match="no resistors"):
        flat_body(capacitance_only)


def test_split_supply_fails(tmp_path, library):
    # the inverter and tap sit 2 sites off the buffer, so their rails are their own
    netlist = extract(path2_layout(library, tmp_path, supply_labels=False, gap=920), "path2", tmp_path / "extracted")
    with pytest.raises(TimingError, match="2 nodes named VPWR or VDD"):
        flat_body(netlist)


def test_layout_without_taps_fails(tmp_path, library):
    netlist = extract(path2_layout(library, tmp_path, tap=False), "path2", tmp_path / "extracted")
    with pytest.raises(TimingError, match="bodies"):
        flat_body(netlist)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TimingError, match="does not exist"):
        extract(tmp_path / "none.gds", "path2", tmp_path / "extracted")


def test_gds_without_the_top_cell_fails(tmp_path, library):
    with pytest.raises(TimingError, match="no cell add4"):
        extract(path2_layout(library, tmp_path), "add4", tmp_path / "extracted")
