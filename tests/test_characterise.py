# The characteriser: cell files, measurements on synthetic waveforms, tables, Liberty and one figure against a second simulation

import math
import re
import subprocess
from pathlib import Path

import pytest

from waveforms import piecewise

from rerow.characterise import cellfile, jobs, simulate, writer
from rerow.characterise.__main__ import main
from rerow.characterise.cellfile import CellFileError
from rerow.characterise.jobs import CORNERS, CharacteriseError, jobs_of, run_job, slowest, tables
from rerow.spice.netlist import model_library
from rerow.spice.run import SPICEINIT, SimulationError
from rerow.spice.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
CELLS = ROOT / "cells" / "re12"
VDD = 1.8
PS = 1e-12
NS = 1e-9


# synthetic waveforms
def waveforms(cell, point, delays, slew=40 * PS, reach=1.0):
    """Inputs as the deck drives them and outputs that cross 50% a given delay after their input.

    Every copy of the cell in the deck gets its own waveforms. delays(edge, output) gives the
    delay of an output that switches on that edge. The outputs move as straight ramps with the
    given 20 to 80% slew and stop at reach of the swing.
    """
    times = [index * PS for index in range(int(point.stop / PS) + 1)]
    if times[-1] < point.stop:
        times.append(point.stop)
    data = {"time": times}
    full = slew / 0.6
    for copy in range(simulate.copies([point])):
        for pin in cell.inputs:
            levels = [float(value) for value in simulate.pwl(cell, pin, point, VDD, copy).split()]
            data[f"v({simulate.node(pin, copy)})"] = piecewise(list(zip(levels[0::2], levels[1::2])), times)
            data[f"i(v{simulate.node(pin, copy)})"] = [0.0] * len(times)
        for name, _ in simulate.SUPPLIES:
            data[f"i(v{simulate.node(name, copy)})"] = [0.0] * len(times)

        mine = [edge for edge in point.edges if edge.copy == copy]
        for output, function in cell.outputs.items():
            level = cell.logic(function, dict(zip(cell.inputs, mine[0].before))) * VDD
            points = [(0.0, level)]
            for edge in mine:
                new = cell.logic(function, dict(zip(cell.inputs, edge.after))) * VDD
                if new != level:
                    middle = edge.start + point.ramp / 2 + delays(edge, output)
                    target = level + (new - level) * reach
                    points += [(middle - full / 2, level), (middle - full / 2 + full * reach, target)]
                    level = target
            points.append((point.stop, level))
            data[f"v({simulate.node(output, copy)})"] = piecewise(points, times)
    return data


def first_point(cell, walk, transition=0.0531329, load=0.0005):
    return simulate.plan(cell, 0, 0, transition, load, walk, VDD)


# the slowest side state
def test_slowest_in_both_orders():
    early, late = ("B=0 CI=1", 100 * PS, 30 * PS), ("B=1 CI=0", 120 * PS, 20 * PS)
    assert slowest([early, late]) == late
    assert slowest([late, early]) == late


def test_slowest_tie_keeps_the_first():
    first, second = ("B=0 CI=1", 120 * PS, 30 * PS), ("B=1 CI=0", 120 * PS, 20 * PS)
    assert slowest([first, second]) == first
    assert slowest([second, first]) == second


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        slowest([])


# events of one transient
def test_inverter_rise_and_fall_kept_apart(inverter):
    walk = simulate.transients(simulate.needed_edges(inverter))[0]
    point = first_point(inverter, walk)
    delays = {True: 50 * PS, False: 30 * PS}
    data = waveforms(inverter, point, lambda edge, output: delays[edge.rising])
    found = simulate.events(inverter, point, data, VDD)
    assert [event["rising"] for event in found] == [False, True]
    assert found[0]["outputs"]["Y"]["rising"] is True
    assert found[0]["outputs"]["Y"]["delay"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert found[1]["outputs"]["Y"]["delay"] == pytest.approx(50 * PS, abs=0.01 * PS)
    assert found[0]["outputs"]["Y"]["slew"] == pytest.approx(40 * PS, abs=0.01 * PS)


def test_output_that_stops_short_fails(inverter):
    walk = simulate.transients(simulate.needed_edges(inverter))[0]
    point = first_point(inverter, walk)
    data = waveforms(inverter, point, lambda edge, output: 30 * PS, reach=0.45)
    with pytest.raises(MeasureError):
        simulate.events(inverter, point, data, VDD)


def test_output_that_has_not_settled_fails(inverter):
    walk = simulate.transients(simulate.needed_edges(inverter))[0]
    point = first_point(inverter, walk)
    data = waveforms(inverter, point, lambda edge, output: 30 * PS, reach=0.9)
    with pytest.raises(MeasureError, match="not within 2%"):
        simulate.events(inverter, point, data, VDD)


def test_every_side_state_is_simulated(adder):
    edges = simulate.needed_edges(adder)
    assert len(edges) == 24
    groups = simulate.transients(edges)
    assert len(groups) == 12
    for fall, rise in groups:
        assert not fall.rising and rise.rising and fall.pin == rise.pin and fall.after == rise.before


def synthetic_tables(cell, delays):
    """Tables from synthetic transients, the same at every grid point, with delays(edge, output)."""
    found = []
    for walk in simulate.transients(simulate.needed_edges(cell)):
        point = first_point(cell, walk)
        found += simulate.events(cell, point, waveforms(cell, point, delays), VDD)
    events = {table: found for table in range(len(cell.transitions) * len(cell.loads))}
    leakage = {number: 1e-9 for number in range(len(cell.legal_states()))}
    return tables(cell, CORNERS["tt"], leakage, events)


def test_inverter_tables_keep_rise_and_fall(inverter):
    delays = {True: 50 * PS, False: 30 * PS}
    result = synthetic_tables(inverter, lambda edge, output: delays[edge.rising])
    timing = result["timing"][("A", "Y")]
    assert timing["cell_rise"][0][0] == pytest.approx(0.030, abs=1e-5)
    assert timing["cell_fall"][0][0] == pytest.approx(0.050, abs=1e-5)


@pytest.mark.parametrize("slow_side", [(0, 1), (1, 0)])
def test_adder_keeps_the_slowest_side_state(adder, slow_side):
    def delays(edge, output):
        side = tuple(level for pin, level in zip(adder.inputs, edge.before) if pin != edge.pin)
        if edge.pin == "CI" and output == "COUT" and edge.rising:
            return 140 * PS if side == slow_side else 110 * PS
        return 80 * PS

    timing = synthetic_tables(adder, delays)["timing"]
    assert timing[("CI", "COUT")]["cell_rise"][0][0] == pytest.approx(0.140, abs=1e-5)
    assert timing[("CI", "COUT")]["cell_fall"][0][0] == pytest.approx(0.080, abs=1e-5)


def test_sum_takes_both_input_edges(adder):
    def delays(edge, output):
        if output == "SUM" and edge.pin == "A" and not edge.rising and edge.before[1:] == (0, 1):
            return 170 * PS
        return 80 * PS

    timing = synthetic_tables(adder, delays)["timing"][("A", "SUM")]
    assert timing["cell_rise"][0][0] == pytest.approx(0.170, abs=1e-5)
    assert timing["cell_fall"][0][0] == pytest.approx(0.080, abs=1e-5)


def test_a_missing_side_state_fails(adder):
    found = []
    for walk in simulate.transients(simulate.needed_edges(adder))[1:]:
        point = first_point(adder, walk)
        found += simulate.events(adder, point, waveforms(adder, point, lambda edge, output: 80 * PS), VDD)
    events = dict.fromkeys(range(len(adder.transitions) * len(adder.loads)), found)
    with pytest.raises(CharacteriseError, match="expected"):
        tables(adder, CORNERS["tt"], dict.fromkeys(range(8), 1e-9), events)


# ngspice output
def test_log_leakage_is_read():
    assert simulate.read_log(CASES / "leakage.out") == {0: 3.7593e-12, 1: 5.569523e-10}


@pytest.mark.parametrize("name, says", [("error.out", "ngspice says"), ("leakage_garbled.out", "not a number"),
                                        ("missing.log", "No such file")])
def test_bad_log_fails(name, says):
    with pytest.raises(SimulationError, match=says):
        simulate.read_log(CASES / name)


def test_short_run_fails(inverter, tmp_path):
    walk = simulate.transients(simulate.needed_edges(inverter))[0]
    point = first_point(inverter, walk)
    lines = [" time v(a) v(y)", " 0 1.8 0", f" {point.stop / 2:.9e} 1.8 0"]
    (tmp_path / "point0.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="stopped at"):
        simulate.read_point(tmp_path, inverter, point, ["v(a)", "v(y)"], VDD)


def test_missing_waveforms_fail(inverter, tmp_path):
    walk = simulate.transients(simulate.needed_edges(inverter))[0]
    point = first_point(inverter, walk)
    with pytest.raises(SimulationError, match="No such file"):
        simulate.read_point(tmp_path, inverter, point, ["v(a)", "v(y)"], VDD)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate.run(tmp_path / "run", "* empty\n.end\n")


def test_a_leakage_state_ngspice_did_not_print_fails(inverter, tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda folder, text: {0: 1e-12})
    job = {"cell": inverter, "corner": CORNERS["tt"], "folder": tmp_path, "deck": "", "vectors": [],
           "points": [], "states": [(0,), (1,)]}
    with pytest.raises(SimulationError, match="1 of 2 states"):
        run_job(job)


# cell areas
def test_command_turns_an_error_into_its_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["--work", str(tmp_path / "work"), "-o", str(tmp_path / "lib")]) == 1
    assert "no device models" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


# characterisation files
def test_central_cells_read():
    names = ["re12_inv_1", "re12_clkbuf_8", "re12_fa_1", "re12_tap"]
    cells = [cellfile.read(CELLS / f"{name}.toml") for name in names]
    assert [cell.name for cell in cells] == names
    assert cells[0].loads[0] == 0.0005 and cells[0].loads[-1] == cells[0].max_capacitance
    assert all(later / earlier == pytest.approx(cells[2].loads[1] / cells[2].loads[0], rel=1e-4)
               for earlier, later in zip(cells[2].loads, cells[2].loads[1:]))
    assert not cells[3].inputs and not cells[3].outputs


@pytest.mark.parametrize(
    "name, says",
    [
        ("missing.toml", "No such file"),
        ("garbled.toml", "garbled.toml"),
        ("wrong_sense.toml", "negative_unate"),
        ("missing_side.toml", "misses side state"),
        ("dead_side.toml", "does not follow"),
        ("off_grid.toml", "neither a kit point nor one of the midpoints"),
        ("kit_point_missing.toml", "hold all of the kit's points"),
        ("transitions_unordered.toml", "must rise"),
        ("loads_missing.toml", "loads must be a whole number"),
        ("loads_one.toml", "from 2 to 13"),
        ("loads_fourteen.toml", "from 2 to 13"),
        ("loads_fraction.toml", "loads must be a whole number"),
        ("loads_text.toml", "loads must be a whole number"),
        ("unknown_key.toml", "unknown key max_cap"),
        ("bad_function.toml", "no input"),
        ("no_arc.toml", "no arc says so"),
    ],
)
def test_bad_cell_file_fails(name, says):
    with pytest.raises(CellFileError, match=says):
        cellfile.read(CASES / name)


@pytest.mark.parametrize("name, count", [("loads_two.toml", 2), ("loads_thirteen.toml", 13)])
def test_load_counts_at_the_limits_are_read(name, count):
    cell = cellfile.read(CASES / name)
    assert len(cell.loads) == count
    assert cell.loads[0] == cellfile.LEAST_LOAD and cell.loads[-1] == cell.max_capacitance


def test_midpoints_of_kit_points_are_read():
    cell = cellfile.read(CASES / "midpoints.toml")
    assert len(cell.transitions) == 9 and len(cell.loads) == 9
    assert cell.transitions[5] == pytest.approx(math.sqrt(0.282311 * 0.650743), rel=1e-6)


def test_function_precedence():
    assert cellfile.evaluate("!A&B", {"A": 1, "B": 1}) == 0
    assert cellfile.evaluate("!A&B", {"A": 0, "B": 1}) == 1
    assert cellfile.evaluate("A^B^CI", {"A": 1, "B": 1, "CI": 1}) == 1


# Liberty
def test_number_format_has_no_negative_zero():
    assert writer.number(-1e-9) == "0.0000000"
    assert writer.number(0.12345678) == "0.1234568"


@pytest.mark.parametrize("rows, columns", [(4, 5), (5, 4), (6, 5), (5, 6)])
def test_a_table_that_does_not_fill_its_index_fails(rows, columns):
    with pytest.raises(writer.LibertyError, match="not 5 by 5"):
        writer.table([], 1, "cell_rise", "del_5x5", [1] * 5, [1] * 5, [[0.0] * columns] * rows)


def test_a_table_that_fills_its_index_is_written():
    lines = []
    writer.table(lines, 1, "cell_rise", "del_9x7", list(range(1, 10)), list(range(1, 8)), [[0.0] * 7] * 9)
    assert lines[1].count(",") == 8 and lines[2].count(",") == 6
    assert sum(line.count('"') for line in lines[3:]) == 2 * 9


def test_each_table_size_gets_its_own_templates(inverter, adder):
    lines = []
    writer.templates(lines, [inverter, adder, inverter])
    names = [line.split('"')[1] for line in lines if "_template" in line]
    sizes = sorted({f"{len(cell.transitions)}x{len(cell.loads)}" for cell in (inverter, adder)})
    assert names == [f"{prefix}_{size}" for size in sizes for prefix in ("del", "pwr")]


# one figure against a second simulation
def second_simulation(folder, netlist, transition, load):
    """Internal energy of an output rise of re12_inv_1 at tt, by ngspice's own integral.

    The input falls from the operating point with A high; the supply charge is integrated by
    .meas and the load's CV^2 is taken off by hand.
    """
    ramp = transition * NS / 0.6
    start, stop = 0.2 * NS, 0.2 * NS + ramp + 4 * NS
    models = model_library()
    deck = "\n".join([
        "* re12_inv_1 output rise energy, second simulation",
        f".lib {models} tt",
        ".temp 25",
        f".include {netlist}",
        "xinv a 0 0 vdd vdd y re12_inv_1",
        "vdd vdd 0 1.8",
        f"va a 0 pwl(0 1.8 {start:.6e} 1.8 {start + ramp:.6e} 0)",
        f"cload y 0 {load * 1e-12:.6e}",
        f".tran 1p {stop:.6e}",
        f".meas tran charge integ i(vdd) from={start:.6e} to={stop:.6e}",
        ".end",
    ])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "second.sp").write_text(deck + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    match = re.search(r"^charge\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout[-2000:] + result.stderr[-2000:]
    return -1.8 * float(match[1]) - load * 1e-12 * 1.8**2


def test_inverter_rise_energy_against_a_second_simulation(inverter, tmp_path):
    netlist = ROOT / "cells" / "re12" / "re12_inv_1.spice"
    models = model_library()
    jobs, _, _ = jobs_of(inverter, CORNERS["tt"], netlist, models, tmp_path / "ours")
    leakage, events = {}, {}
    for job in jobs:
        outcome = run_job(job)
        leakage.update(outcome["leakage"])
        for table, found in outcome["events"].items():
            events.setdefault(table, []).extend(found)
    power = tables(inverter, CORNERS["tt"], leakage, events)["power"][("A", "Y")]

    row, column = 2, 3
    ours = power["rise_power"][row][column] * 1e3
    theirs = second_simulation(tmp_path / "second", netlist, inverter.transitions[row], inverter.loads[column]) * 1e15
    assert ours == pytest.approx(theirs, rel=0.05, abs=0)
    assert power["fall_power"][row][column] * 1e3 != pytest.approx(theirs, rel=0.5, abs=0)


def test_netlist_ports_must_match_the_cell_file(inverter):
    with pytest.raises(SimulationError, match="ports A VGND VNB VPB VPWR Z"):
        simulate.deck(inverter, CORNERS["tt"], CASES / "wrong_ports.spice", "models", [(0,)], [], VDD)


def test_netlist_without_the_cell_fails(inverter):
    with pytest.raises(SimulationError, match="no .subckt re12_inv_1"):
        simulate.deck(inverter, CORNERS["tt"], CASES / "leakage.out", "models", [(0,)], [], VDD)


def test_central_cells_stay_within_their_share_of_transients(tmp_path):
    counts = {}
    for name in ["re12_inv_1", "re12_tap", "re12_clkbuf_8", "re12_fa_1"]:
        cell = cellfile.read(CELLS / f"{name}.toml")
        netlist = ROOT / "cells" / "re12" / f"{name}.spice"
        _, counts[name], _ = jobs_of(cell, CORNERS["ss"], netlist, "models", tmp_path)
    assert counts == {"re12_inv_1": 81, "re12_tap": 0, "re12_clkbuf_8": 49, "re12_fa_1": 480}
    # the central four of the eleven core cells take at most a third of the corner's budget
    assert sum(counts.values()) <= jobs.TRANSIENTS_PER_CORNER / 3


def test_budget_at_the_limit_passes():
    counts = {("tt", "a"): (1999, 2, 1), ("tt", "b"): (1, 2, 1), ("ss", "a"): (2000, 2, 1)}
    assert jobs.check_budget(counts) == {"tt": 2000, "ss": 2000}


@pytest.mark.parametrize("first, second", [(1999, 2), (2, 1999)])
def test_budget_one_past_the_limit_fails_in_either_order(first, second):
    counts = {("tt", "a"): (10, 2, 1), ("ss", "a"): (first, 2, 1), ("ss", "b"): (second, 2, 1)}
    with pytest.raises(CharacteriseError, match="2001 at ss transients planned, 2000 a corner at most"):
        jobs.check_budget(counts)


def test_legal_rule_drops_states():
    cell = cellfile.read(CASES / "legal.toml")
    assert cell.legal_states() == [{"S": 0, "S_N": 1}, {"S": 1, "S_N": 0}]


# every edge from the operating point
def carry_edges(adder):
    """CI's fall and rise with A=1 and B=0, the wider of COUT's two side states."""
    edges = [edge for edge in simulate.needed_edges(adder) if edge.pin == "CI" and edge.before[:2] == (1, 0)]
    fall, rise = sorted(edges, key=lambda edge: edge.rising)
    return fall, rise


def test_each_edge_of_a_transient_has_its_own_copy(adder):
    fall, rise = carry_edges(adder)
    point = simulate.plan(adder, 0, 0, 1.5, 0.0005, [fall, rise], 1.6)
    assert [edge.copy for edge in point.edges] == [0, 1]
    assert [edge.start for edge in point.edges] == [simulate.FIRST_EDGE] * 2
    assert point.stop == pytest.approx(simulate.FIRST_EDGE + point.window)
    # each copy's CI starts where its own edge starts: high before the fall, low before the rise
    assert simulate.pwl(adder, "CI", point, 1.6, 0).split()[1] == f"{1.6:.9e}"
    assert simulate.pwl(adder, "CI", point, 1.6, 1).split()[1] == f"{0.0:.9e}"
    assert simulate.pwl(adder, "A", point, 1.6, 1).split()[1] == f"{1.6:.9e}"


def test_a_copy_without_an_edge_holds_the_first_edges_state(adder):
    fall, _ = carry_edges(adder)
    point = simulate.plan(adder, 0, 0, 1.5, 0.0005, [fall], 1.6)
    held = [simulate.pwl(adder, pin, point, 1.6, 1).split() for pin in adder.inputs]
    assert [values[1::2] for values in held] == [[f"{1.6:.9e}"] * 2, [f"{0.0:.9e}"] * 2, [f"{1.6:.9e}"] * 2]


def test_deck_has_a_cell_sources_and_loads_for_each_copy_and_leakage_from_the_first(adder):
    fall, rise = carry_edges(adder)
    point = simulate.plan(adder, 0, 0, 1.5, 0.0005, [fall, rise], 1.6)
    text, vectors = simulate.deck(adder, CORNERS["ss"], CELLS / "re12_fa_1.spice", "models", [(0, 0, 0)], [point], 1.6)
    assert re.search(r"^xcell a b ci cout sum ", text, re.M) and re.search(r"^xcell_1 a_1 b_1 ci_1 cout_1 sum_1 ", text, re.M)
    for name in ("vvpwr_1 vpwr_1 0 1.6", "vci_1 ci_1 0", "cload_cout_1 cout_1 0", "alter cload_sum_1 = 5.000000e-16"):
        assert name in text
    leakage = re.search(r"^let leakage0 = (.*)$", text, re.M)[1]
    assert "i(vvpwr)" in leakage and "_1" not in leakage
    assert vectors == simulate.vectors_of(adder, 0) + simulate.vectors_of(adder, 1)
    assert "v(cout_1)" in vectors and "i(vvpwr_1)" in vectors


def test_events_read_each_edge_on_its_own_copy(adder):
    fall, rise = carry_edges(adder)
    point = simulate.plan(adder, 0, 0, 0.0531329, 0.0005, [fall, rise], VDD)
    delays = {True: 70 * PS, False: 40 * PS}
    found = simulate.events(adder, point, waveforms(adder, point, lambda edge, output: delays[edge.rising]), VDD)
    assert [event["rising"] for event in found] == [False, True]
    assert found[0]["outputs"]["COUT"]["delay"] == pytest.approx(40 * PS, abs=0.01 * PS)
    assert found[1]["outputs"]["COUT"]["delay"] == pytest.approx(70 * PS, abs=0.01 * PS)


def test_copies_measure_as_each_edge_alone_and_a_rise_after_a_fall_does_not(tmp_path, adder):
    """ngspice at ss, 1.5 ns and 0.5 fF: CI's fall and rise on two copies, the rise alone, and the rise after the fall on one copy."""
    netlist = ROOT / "build" / "extracted" / "re12_fa_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} does not exist; `make library` writes it")
    fall, rise = carry_edges(adder)
    vdd = CORNERS["ss"]["vdd"]
    copies = simulate.plan(adder, 0, 0, 1.5, 0.0005, [fall, rise], vdd)
    alone = simulate.plan(adder, 1, 0, 1.5, 0.0005, [rise], vdd)
    after = simulate.plan(adder, 2, 0, 1.5, 0.0005, [fall, rise], vdd)
    # the arrangement the characteriser no longer uses: the rise on the first copy, one window after the fall
    after.edges[1].copy = 0
    after.edges[1].start, after.edges[1].end = after.edges[0].end, after.edges[0].end + after.window
    after.stop = after.edges[1].end
    after.step = after.window / simulate.SAMPLES_PER_WINDOW
    text, vectors = simulate.deck(adder, CORNERS["ss"], netlist.resolve(), model_library(), [], [copies, alone, after], vdd)
    simulate.run(tmp_path, text)
    width = {point.index: [event["outputs"]["COUT"]["slew"] for event in
                           simulate.read_point(tmp_path, adder, point, vectors, vdd) if event["rising"]][0]
             for point in (copies, alone, after)}
    print(f"COUT rise transition: {width[0] * 1e12:.2f} ps on two copies, {width[1] * 1e12:.2f} ps alone, "
          f"{width[2] * 1e12:.2f} ps after the fall")
    assert width[0] == pytest.approx(width[1], rel=0.005)
    assert width[2] < 0.98 * width[1]
