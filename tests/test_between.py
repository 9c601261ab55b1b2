# The between-point bench: its points, the Liberty read as OpenSTA reads it, the allowance and the worst item

import copy
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from benches import between
from benches.between import Item, between_points, compare, figures, liberty_tables, worst
from benches.liberty_crosscheck import liberty_delays
from benches.spice import BenchError
from test_benches import covers, pending_keys
from rerow.characterise import cellfile, simulate, writer
from rerow.characterise.jobs import CORNERS, TIMING
from rerow.spice.netlist import model_library, model_section
from rerow.views import liberty
from rerow.views.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells" / "re12"
CASES = ROOT / "tests" / "cases" / "between"
TT = CORNERS["tt"]
SS = CORNERS["ss"]


def plane(transition, load):
    """A delay in ns that is linear in both indices, so bilinear interpolation is exact."""
    return 0.02 + 0.3 * transition + 4.0 * load


def synthetic_liberty(folder, cells, corner=TT, value=plane):
    """A Liberty file from the writer whose every timing table follows value(transition, load)."""
    results = {}
    for cell in cells:
        grid = [[value(transition, load) for load in cell.loads] for transition in cell.transitions]
        zero = [[0.0] * len(cell.loads) for _ in cell.transitions]
        results[cell.name] = {
            "leakage": [(state, 1.0) for state in cell.legal_states()],
            "inputs": {pin: {"rise_capacitance": 0.001, "fall_capacitance": 0.001} for pin in cell.inputs},
            "timing": {(arc.related, arc.pin): {kind: grid for kind in TIMING} for arc in cell.arcs},
            "power": {(arc.related, arc.pin): {"rise_power": zero, "fall_power": zero} for arc in cell.arcs},
        }
    path = Path(folder) / f"re12__{corner['library']}.lib"
    path.write_text(writer.write(f"re12__{corner['library']}", corner, cells, results, {cell.name: 1.0 for cell in cells}))
    return path


def synthetic_events(cell, points, delay, slew=None):
    """Measured edges at each point, every side state with delay(transition, load, side) and slew, by default the delay."""
    slew = slew or delay
    events = {}
    for number, (_, transition, load) in enumerate(points):
        found = []
        for arc in cell.arcs:
            for side in arc.sides:
                for rising in (True, False):
                    before = tuple(side.get(pin, 0 if rising else 1) for pin in cell.inputs)
                    after = tuple(side.get(pin, 1 if rising else 0) for pin in cell.inputs)
                    output = cell.logic(cell.outputs[arc.pin], dict(zip(cell.inputs, after)))
                    value = delay(transition, load, side) * 1e-9
                    width = slew(transition, load, side) * 1e-9
                    found.append({"pin": arc.related, "rising": rising, "before": before, "after": after,
                                  "outputs": {arc.pin: {"rising": bool(output), "delay": value, "slew": width}},
                                  "energy": 0.0, "capacitance": 0.0})
        events[number] = found
    return events


# points
def test_points_lie_between_the_index_points():
    points = between_points([0.01, 0.04, 0.16], [0.001, 0.004])
    assert [where for where, _, _ in points] == ["transition"] * 4 + ["load"] * 3 + ["both"] * 2
    assert points[0][1:] == pytest.approx((0.02, 0.001))
    assert points[4][1:] == pytest.approx((0.01, 0.002))
    assert points[-1][1:] == pytest.approx((0.08, 0.002))


@pytest.mark.parametrize("rows, columns, count", [(5, 5, 56), (7, 7, 120), (9, 9, 208), (2, 2, 5)])
def test_point_counts(rows, columns, count):
    index_1 = [0.01 * 2**row for row in range(rows)]
    index_2 = [0.001 * 2**column for column in range(columns)]
    assert len(between_points(index_1, index_2)) == count


@pytest.mark.parametrize("index_1, index_2", [([0.1], [0.001, 0.002]), ([0.1, 0.2], [0.001]), ([], [])])
def test_an_index_of_one_point_has_nothing_between(index_1, index_2):
    with pytest.raises(BenchError, match="nothing between"):
        between_points(index_1, index_2)


# interpolation
TABLE = liberty.Table("cell_rise", "del_2x3", [0.1, 0.3], [0.001, 0.002, 0.004], [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0]], 1)


def test_interpolation_meets_the_table_at_its_points():
    for row, transition in enumerate(TABLE.index_1):
        for column, load in enumerate(TABLE.index_2):
            assert liberty.interpolate(TABLE, transition, load) == pytest.approx(TABLE.values[row][column])


def test_interpolation_is_bilinear():
    # a quarter of the way along index_1 and half of the way between the last two loads
    expected = 0.75 * 0.5 * (2.0 + 4.0) + 0.25 * 0.5 * (5.0 + 11.0)
    assert liberty.interpolate(TABLE, 0.15, 0.003) == pytest.approx(expected)


@pytest.mark.parametrize("transition, load", [(0.0999, 0.002), (0.3001, 0.002), (0.2, 0.0009), (0.2, 0.0041)])
def test_interpolation_outside_the_index_fails(transition, load):
    with pytest.raises(LibertyError, match="runs from"):
        liberty.interpolate(TABLE, transition, load)


def test_interpolation_agrees_with_opensta(tmp_path):
    """Our reading of the committed tt Liberty against OpenSTA's, between index points in both indices."""
    path = ROOT / "lib" / "re12__tt_025C_1v80.lib"
    library = liberty.read(path)
    pin = liberty.cell(library, "re12_inv_1").one("pin", "Y")
    timing = liberty.arcs(pin)[0]
    rise = liberty.table(timing.one("cell_rise"))
    fall = liberty.table(timing.one("cell_fall"))
    transition = math.sqrt(rise.index_1[3] * rise.index_1[4])
    load = math.sqrt(rise.index_2[2] * rise.index_2[3])
    theirs = liberty_delays(tmp_path, path, "re12_inv_1", transition * 1e-9, load * 1e-12)
    assert theirs["rise"] * 1e9 == pytest.approx(liberty.interpolate(rise, transition, load), abs=5e-5)
    assert theirs["fall"] * 1e9 == pytest.approx(liberty.interpolate(fall, transition, load), abs=5e-5)


# allowance
@pytest.mark.parametrize(
    "listed, simulated, over",
    [
        (0.10501, 0.1, True),       # 5.01% of 100 ps
        (0.10499, 0.1, False),
        (0.09499, 0.1, True),       # optimistic by 5.01%
        (0.09501, 0.1, False),
        (0.01201, 0.010, True),     # 2.01 ps, where 5% would be 0.5 ps
        (0.01199, 0.010, False),
        (0.00799, 0.010, True),
    ],
)
def test_allowance_is_five_percent_or_two_ps(listed, simulated, over):
    item = Item("A", "Y", "cell_rise", "both", 0.1, 0.001, listed, simulated)
    assert (item.over > 1) is over


def items(*overs):
    return [Item("A", "Y", "cell_fall", "both", 0.1, 0.001, 0.1 * (1 + 0.05 * over), 0.1) for over in overs]


@pytest.mark.parametrize("order", [(1.2, 3.4), (3.4, 1.2)])
def test_worst_in_both_orders(order):
    assert worst(items(*order), between.DELAYS).over == pytest.approx(3.4)


def test_worst_tie_keeps_the_first():
    first, second = items(2.0, 2.0)
    second.transition = 0.2
    assert worst([first, second], between.DELAYS) is first


def test_worst_of_no_item_of_a_kind_fails():
    with pytest.raises(BenchError, match="no rise_transition or fall_transition item"):
        worst(items(1.0), between.SLEWS)


def test_figures_count_misses_and_keep_the_sign():
    found = items(0.5, -2.0) + [Item("A", "Y", "rise_transition", "load", 0.1, 0.001, 0.1, 0.1)]
    printed = figures(found)
    assert printed["delay_over_allowance"] == pytest.approx(2.0)
    assert printed["worst_delay_error_pct"] == pytest.approx(-10.0)
    assert printed["slew_over_allowance"] == 0
    assert printed["misses"] == 1 and printed["items_measured"] == 3


# Liberty against synthetic measurements
# ngspice at scale times the Liberty, so the Liberty is off by 1 / scale - 1 of ngspice
@pytest.mark.parametrize("scale, over", [(1 / 1.0499, False), (1 / 1.0501, True), (1 / 0.9501, False), (1 / 0.9499, True)])
def test_a_table_off_by_just_under_or_over_five_percent(tmp_path, inverter, scale, over):
    path = synthetic_liberty(tmp_path, [inverter])
    tables, index_1, index_2 = liberty_tables(path, inverter, TT)
    points = between_points(index_1, index_2)
    events = synthetic_events(inverter, points, lambda transition, load, side: plane(transition, load) * scale)
    found = compare(inverter, tables, points, events)
    assert len(found) == len(points) * 4
    assert (figures(found)["delay_over_allowance"] > 1) is over
    assert (figures(found)["slew_over_allowance"] > 1) is over


@pytest.mark.parametrize("slow", [{"A": 0, "B": 1}, {"A": 1, "B": 0}])
def test_delay_is_the_slowest_side_state(tmp_path, adder, slow):
    path = synthetic_liberty(tmp_path, [adder])
    tables, index_1, index_2 = liberty_tables(path, adder, TT)
    points = between_points(index_1, index_2)

    def delay(transition, load, side):
        return plane(transition, load) * (1.0 if side == slow else 0.8)

    found = compare(adder, tables, points, synthetic_events(adder, points, delay))
    carry = [item for item in found if item.related == "CI" and item.pin == "COUT" and item.kind in between.DELAYS]
    assert max(item.over for item in carry) < 1e-3


@pytest.mark.parametrize("slow, wide", [({"A": 0, "B": 1}, {"A": 1, "B": 0}), ({"A": 1, "B": 0}, {"A": 0, "B": 1})])
def test_slew_is_the_widest_edge_whatever_side_is_slowest(tmp_path, adder, slow, wide):
    path = synthetic_liberty(tmp_path, [adder])
    tables, index_1, index_2 = liberty_tables(path, adder, TT)
    points = between_points(index_1, index_2)

    def delay(transition, load, side):
        return plane(transition, load) * (1.0 if side == slow else 0.7)

    def slew(transition, load, side):
        return plane(transition, load) * (1.0 if side == wide else 0.7)

    found = compare(adder, tables, points, synthetic_events(adder, points, delay, slew))
    carry = [item for item in found if item.related == "CI" and item.pin == "COUT"]
    assert max(item.over for item in carry) < 1e-3


def test_a_missing_measurement_fails(tmp_path, inverter):
    path = synthetic_liberty(tmp_path, [inverter])
    tables, index_1, index_2 = liberty_tables(path, inverter, TT)
    points = between_points(index_1, index_2)
    events = synthetic_events(inverter, points, lambda transition, load, side: plane(transition, load))
    events[3] = events[3][:1]
    with pytest.raises(between.CharacteriseError, match="0 edges measured, 1 expected"):
        compare(inverter, tables, points, events)


# Liberty files that cannot be judged
def test_missing_liberty_fails(tmp_path, inverter):
    with pytest.raises(LibertyError, match="No such file"):
        liberty_tables(tmp_path / "re12__tt_025C_1v80.lib", inverter, TT)


def test_garbled_liberty_fails(inverter):
    with pytest.raises(LibertyError, match="garbled.lib"):
        liberty_tables(CASES / "garbled.lib", inverter, TT)


def test_liberty_of_another_corner_fails(tmp_path, inverter):
    path = synthetic_liberty(tmp_path, [inverter], CORNERS["ss"])
    with pytest.raises(BenchError, match="nom_voltage is 1.6, the corner's is 1.8"):
        liberty_tables(path, inverter, TT)


def test_an_arc_only_in_the_cell_file_fails(tmp_path, adder):
    fewer = copy.copy(adder)
    fewer.arcs = adder.arcs[1:]
    path = synthetic_liberty(tmp_path, [fewer])
    with pytest.raises(BenchError, match="arc A to COUT is only in"):
        liberty_tables(path, adder, TT)


def test_an_arc_only_in_the_liberty_fails(tmp_path, adder):
    path = synthetic_liberty(tmp_path, [adder])
    fewer = copy.copy(adder)
    fewer.arcs = adder.arcs[:-1]
    with pytest.raises(BenchError, match="arc CI to SUM is only in the Liberty"):
        liberty_tables(path, fewer, TT)


def test_tables_on_different_indices_fail(tmp_path, inverter):
    path = synthetic_liberty(tmp_path, [inverter])
    text = path.read_text()
    first = text.index('cell_fall ("')
    index = text.index("index_2", first)
    text = text[:index] + text[index:].replace("0.0005000", "0.0006000", 1)
    path.write_text(text)
    with pytest.raises(BenchError, match="do not share one index"):
        liberty_tables(path, inverter, TT)


# the command
def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert between.main(["re12_inv_1"]) == 1
    assert "is not set" in capsys.readouterr().err


@pytest.mark.parametrize("corner, vdd, says", [("ff", "1.95", "corner ff is not characterised"),
                                               ("tt", "1.62", "SIGNOFF_VDD is 1.62")])
def test_command_at_a_corner_without_liberty_fails(tmp_path, monkeypatch, capsys, corner, vdd, says):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert between.main(["re12_inv_1"]) == 1
    assert says in capsys.readouterr().err


def extracted_and_header(folder, name, corner):
    """The netlist signoff extracts for a cell, and a signoff-style header with the corner's models and temperature."""
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist; `make library` writes it")
    header = Path(folder) / "header.spice"
    header.write_text(f"* {corner['name']}\n{model_section(model_library(), corner['process'])}.temp {corner['temp']:g}\n")
    return netlist, header


def test_bench_at_grid_points_gives_back_the_committed_liberty(tmp_path, monkeypatch, inverter):
    """The bench's decks, fed through a signoff-style header, reproduce the Liberty where it was measured."""
    netlist, header = extracted_and_header(tmp_path, "re12_inv_1", TT)
    tables, index_1, index_2 = liberty_tables(ROOT / "lib" / "re12__tt_025C_1v80.lib", inverter, TT)
    points = [("grid", index_1[row], index_2[column]) for row, column in ((1, 1), (len(index_1) - 2, 2), (3, len(index_2) - 1))]
    events = between.simulate(inverter, TT, header, netlist, tmp_path / "work", points, 2)
    found = compare(inverter, tables, points, events)
    assert len(found) == 12
    assert max(item.over for item in found) < 0.05
    shutil.rmtree(tmp_path / "work")


def test_item_rows_match_the_cell_files():
    """Each cell's items row asks for every item of its grid, so a coarser table cannot pass it."""
    config = tomllib.loads((ROOT / "signoff" / "re12.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"]}
    benches = [bench for bench in config["bench"] if bench["name"].startswith("between_")]
    assert sorted(bench["cell"] for bench in benches) == ["re12_clkbuf_8", "re12_fa_1", "re12_inv_1"]
    for bench in benches:
        cell = cellfile.read(CELLS / f"{bench['cell']}.toml")
        rows_count, columns = len(cell.transitions), len(cell.loads)
        points = (rows_count - 1) * columns + rows_count * (columns - 1) + (rows_count - 1) * (columns - 1)
        assert bench["command"].split()[-1] == bench["cell"]
        items = rows[f"{bench['name']}.items_measured"]
        assert items["min"] == points * 4 * len(cell.arcs)
        assert not items.get("stretch", False)
        assert not any(covers(key, items["name"]) for key in pending_keys())
        assert rows[f"{bench['name']}.delay_over_allowance"]["max"] == 1
        assert rows[f"{bench['name']}.slew_over_allowance"]["max"] == 1


def test_bench_finds_the_five_by_five_tables_optimistic(tmp_path, inverter):
    """The tt tables as they were before the grids were mended, at their worst point and beside the committed ones."""
    netlist, header = extracted_and_header(tmp_path, "re12_inv_1", TT)
    points = [("both", math.sqrt(0.282311 * 1.5), math.sqrt(0.0021779 * 0.0094868))]
    events = between.simulate(inverter, TT, header, netlist, tmp_path / "work", points, 1)

    coarse, _, _ = liberty_tables(CASES / "five_by_five" / "re12__tt_025C_1v80.lib", inverter, TT)
    worst_coarse = worst(compare(inverter, coarse, points, events), between.DELAYS)
    assert worst_coarse.kind == "cell_fall" and worst_coarse.over > 3
    assert worst_coarse.error < 0

    mended, _, _ = liberty_tables(ROOT / "lib" / "re12__tt_025C_1v80.lib", inverter, TT)
    assert worst(compare(inverter, mended, points, events), between.DELAYS).over < 1


def test_bench_runs_every_edge_in_a_transient_of_its_own(tmp_path, monkeypatch, adder):
    """Each edge starts from the operating point, as signoff's arcs check starts, whatever the characteriser does."""
    seen = []

    def planned(*arguments, groups=None, **keywords):
        seen.append(groups)
        return [], 0, 0

    monkeypatch.setattr(between, "batches", planned)
    between.simulate(adder, SS, tmp_path / "header", tmp_path / "netlist", tmp_path, [("both", 0.1, 0.001)], 1)
    assert seen == [[[edge] for edge in simulate.needed_edges(adder)]]


def test_bench_finds_the_rise_after_a_fall_optimistic(tmp_path, adder):
    """The ss tables as the characteriser made them with each rise right after a fall on one copy, at their worst point, and the committed ones."""
    netlist, header = extracted_and_header(tmp_path, "re12_fa_1", SS)
    old, index_1, index_2 = liberty_tables(CASES / "after_a_fall" / "re12__ss_100C_1v60.lib", adder, SS)
    points = [("both", math.sqrt(index_1[-2] * index_1[-1]), math.sqrt(index_2[0] * index_2[1]))]
    events = between.simulate(adder, SS, header, netlist, tmp_path / "work", points, 1)

    found = worst(compare(adder, old, points, events), between.SLEWS)
    assert (found.related, found.pin, found.kind) == ("CI", "COUT", "rise_transition")
    assert found.over > 1 and found.error < 0

    mended, _, _ = liberty_tables(ROOT / "lib" / "re12__ss_100C_1v60.lib", adder, SS)
    assert worst(compare(adder, mended, points, events), between.SLEWS).over < 1
    shutil.rmtree(tmp_path / "work")
