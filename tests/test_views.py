import os
import re
import subprocess
from pathlib import Path

import pytest

from rerow.views import datasheet, kit_ratio, liberty, verilog
from rerow.views.liberty import LibertyError
from rerow.views.verilog import ViewError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/views"
TT = CASES / "re12__tt_025C_1v80.lib"
SS = CASES / "re12__ss_100C_1v60.lib"
NAMES = ("re12_inv_1", "re12_clkbuf_8", "re12_fa_1", "re12_tap")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TT)


@pytest.fixture(scope="module")
def slow():
    return liberty.read(SS)


def body(name):
    return (ROOT / "cells/re12" / f"{name}.v").read_text()


def edited(tmp_path, text, old, new, name="edited.lib"):
    assert old in text, f"{old!r} is not in the case"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# Verilog models
@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    for name in NAMES:
        assert verilog.main([str(ROOT / "cells/re12" / f"{name}.v"), str(TT), "-o", str(folder / f"{name}.v")]) == 0
    return {name: folder / f"{name}.v" for name in NAMES}


STATED = re.compile(r"index_1 = (\S+) ns and index_2 = (\S+) pF")
PATH = re.compile(r"^\s*(?:if \((?P<when>.+)\) )?\((?P<input>\w+) (?P<sense>[+-]?)=> (?P<output>\w+)\) = "
                  r"\((?P<rise>[^,]+), (?P<fall>[^)]+)\);$")
SENSE = {"+": "positive_unate", "-": "negative_unate", "": "non_unate"}


def specify_errors(text, library, name):
    """Every specify delay against the Liberty entry that the first line names; a list of differences."""
    first = text.splitlines()[0]
    stated = STATED.search(first)
    assert stated, f"first line names no table entry: {first}"
    slew, load = map(float, stated.groups())
    templates = liberty.templates(library)
    groups = [(pin.name, timing) for pin in liberty.cell(library, name).all("pin") for timing in liberty.arcs(pin)]
    paths = [match.groupdict() for match in map(PATH.match, text.splitlines()) if match]
    errors = []
    if len(paths) != len(groups):
        errors.append(f"{len(paths)} specify paths for {len(groups)} timing groups")
    inputs = {pin.name for pin in liberty.cell(library, name).all("pin") if pin.get("direction") == "input"}
    for path in paths:
        found = [timing for output, timing in groups
                 if output == path["output"] and timing.get("related_pin") == path["input"]
                 and timing.get("timing_sense") == SENSE[path["sense"]]
                 and (verilog.condition(timing.get("when"), inputs) if timing.get("when") else None) == path["when"]]
        if len(found) != 1:
            errors.append(f"{path['input']} to {path['output']}: {len(found)} matching timing groups")
            continue
        for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
            table = liberty.table(found[0].one(kind), templates)
            row = [k for k, point in enumerate(table.index_1) if abs(point - slew) <= 1e-6 * slew]
            column = [k for k, point in enumerate(table.index_2) if abs(point - load) <= 1e-3 * load]
            if len(row) != 1 or len(column) != 1:
                errors.append(f"{path['input']} to {path['output']} {kind}: no entry at {slew} ns, {load} pF")
                continue
            expected = table.values[row[0]][column[0]]
            if abs(float(path[edge]) - expected) > 1e-9 * expected:
                errors.append(f"{path['input']} to {path['output']} {edge}: {path[edge]} against {kind} {expected}")
    return errors


def iverilog(*files, flags=()):
    return subprocess.run(["iverilog", "-g2012", *flags, "-o", os.devnull, *map(str, files)],
                          capture_output=True, text=True, timeout=60)


def test_every_model_compiles_in_icarus(models):
    for name, path in models.items():
        result = iverilog(path)
        assert result.returncode == 0 and not result.stderr, f"{name}: {result.stderr}"
    result = iverilog(*models.values(), flags=("-gspecify",))
    assert result.returncode == 0 and not result.stderr, result.stderr


def test_every_specify_delay_is_the_entry_it_names(models, typical):
    for name in ("re12_inv_1", "re12_clkbuf_8", "re12_fa_1"):
        text = models[name].read_text()
        assert specify_errors(text, typical, name) == [], name
        assert "entry nearest 0.0531329 ns and 10 fF" in text.splitlines()[0]


def test_inverter_delays_by_hand(models):
    # cell_rise and cell_fall of re12_inv_1 in the tt case, row 3 (0.0531329 ns), column 3 (0.0094868 pF)
    text = models["re12_inv_1"].read_text()
    assert "index_1 = 0.0531329 ns and index_2 = 0.0094868 pF" in text.splitlines()[0]
    assert "    (A -=> Y) = (0.0750559, 0.049575);" in text.splitlines()


@pytest.mark.parametrize("change", ["swap", "double", "other corner"])
def test_a_wrong_delay_is_caught(models, typical, slow, change):
    text = models["re12_inv_1"].read_text()
    line = "(A -=> Y) = (0.0750559, 0.049575);"
    assert line in text
    if change == "swap":
        text = text.replace(line, "(A -=> Y) = (0.049575, 0.0750559);")
    elif change == "double":
        text = text.replace(line, "(A -=> Y) = (0.1501118, 0.049575);")
    else:
        text = models["re12_inv_1"].read_text()
        assert specify_errors(text, slow, "re12_inv_1") != []
        return
    assert specify_errors(text, typical, "re12_inv_1") != []


def test_adder_paths_carry_their_when_and_sense(models):
    lines = models["re12_fa_1"].read_text().splitlines()
    assert "    (A => SUM) = (0.0719183, 0.0470488);" in lines
    assert any(line.startswith("    if ((!A & !CI) | (A & CI)) (B +=> SUM) = (") for line in lines)
    assert any(line.startswith("    if ((A & !CI) | (!A & CI)) (B -=> SUM) = (") for line in lines)


def test_a_path_under_another_condition_is_caught(models, typical):
    text = models["re12_fa_1"].read_text()
    old = "if ((!A & !CI) | (A & CI)) (B +=> SUM)"
    assert old in text
    assert specify_errors(text.replace(old, "if ((A & !CI) | (!A & CI)) (B +=> SUM)"), typical, "re12_fa_1") != []


def test_tap_has_no_specify_block(models):
    text = models["re12_tap"].read_text()
    assert "specify" not in text.split("\n", 1)[1]
    assert "no specify block" in text.splitlines()[0]


def test_inverter_switches_after_its_specify_delays(models, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns / 1ps\nmodule bench;\n  reg a;\n  wire y;\n"
        "  re12_inv_1 dut (.A(a), .Y(y), .VGND(), .VNB(), .VPB(), .VPWR());\n"
        "  initial begin\n    a = 1;\n    #5 a = 0;\n    #5 a = 1;\n    #5 $finish;\n  end\n"
        "  always @(y) $display(\"%0.3f %b\", $realtime, y);\nendmodule\n"
    )
    compiled = tmp_path / "bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(bench), str(models["re12_inv_1"])],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    events = [line.split() for line in run.stdout.splitlines() if re.match(r"^\d", line)]
    # rise 0.0750559 ns and fall 0.049575 ns, at the 1 ps precision
    assert events == [["0.050", "0"], ["5.075", "1"], ["10.050", "0"]], run.stdout


@pytest.mark.parametrize("text, expected", [
    ("A", "A"),
    ("!A&B", "!A & B"),
    ("A B + !CI", "(A & B) | !CI"),
    ("(A+B)'", "!(A | B)"),
    ("A^B^CI", "(A ^ B ^ CI)"),
    ("A*(B|CI)", "A & (B | CI)"),
])
def test_liberty_conditions_in_verilog(text, expected):
    assert verilog.condition(text, {"A", "B", "CI"}) == expected


@pytest.mark.parametrize("text, message", [
    ("A&D", "D is not an input"),
    ("(A&B", "unbalanced"),
    ("A&", "unexpected end"),
    ("A%B", "cannot read"),
    ("A B)", "unexpected \\)"),
])
def test_garbled_conditions_fail(text, message):
    with pytest.raises(ViewError, match=message):
        verilog.condition(text, {"A", "B", "CI"})


@pytest.mark.parametrize("old, new, message", [
    ('timing_sense : "negative_unate";', 'timing_sense : "unate";', "timing_sense 'unate'"),
    ('related_pin : "A";\n        timing_sense : "negative_unate"', 'related_pin : "B";\n        timing_sense : "negative_unate"',
     "related_pin B is not an input"),
    ('timing_type : "combinational";\n        cell_rise', 'timing_type : "rising_edge";\n        cell_rise', "rising_edge"),
    ('cell_fall("del_5x5") {\n            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");\n            index_2("0.0005000, 0.0021779',
     'cell_fell("del_5x5") {\n            index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.6507430");\n            index_2("0.0005000, 0.0021779',
     r"no cell_fall"),
    ('index_2("0.0005000, 0.0021779, 0.0094868, 0.0413235, 0.1800000");\n            values("0.0250500',
     'index_2("0.0005000, 0.0021779, 0.0050000, 0.0413235, 0.1800000");\n            values("0.0250500',
     "do not share one entry"),
])
def test_garbled_inverter_liberty_fails(tmp_path, old, new, message):
    path = edited(tmp_path, TT.read_text(), old, new)
    with pytest.raises((ViewError, LibertyError), match=message):
        verilog.model(body("re12_inv_1"), liberty.read(path), "re12_inv_1", str(path))


def test_output_without_timing_fails(tmp_path):
    text = TT.read_text()
    start = text.index("      timing() {", text.index('cell("re12_inv_1")'))
    end = text.index("      internal_power() {", start)
    path = tmp_path / "no_timing.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ViewError, match="has outputs but no timing"):
        verilog.model(body("re12_inv_1"), liberty.read(path), "re12_inv_1", str(path))


def test_body_and_cell_must_agree(typical):
    with pytest.raises(ViewError, match="not re12_clkbuf_8"):
        verilog.model(body("re12_inv_1"), typical, "re12_clkbuf_8", "tt")
    with pytest.raises(ViewError, match="exactly one module"):
        verilog.model(body("re12_inv_1") + body("re12_tap"), typical, "re12_inv_1", "tt")
    with pytest.raises(ViewError, match="no endmodule"):
        verilog.model(body("re12_inv_1").replace("endmodule", ""), typical, "re12_inv_1", "tt")
    with pytest.raises(LibertyError, match=r"no cell\(nokit_inv_1\)"):
        verilog.model(body("re12_inv_1").replace("re12_inv_1", "nokit_inv_1"), typical, "nokit_inv_1", "tt")


def test_missing_liberty_fails(tmp_path, capsys):
    assert verilog.main([str(ROOT / "cells/re12/re12_inv_1.v"), str(tmp_path / "none.lib"), "-o", str(tmp_path / "x.v")]) == 1
    assert "No such file" in capsys.readouterr().err
    assert not (tmp_path / "x.v").exists()


# the committed models against the committed Liberty; both come from the characteriser's run
def test_committed_models_compile_and_name_their_liberty_entries():
    library = liberty.read(ROOT / "lib/re12__tt_025C_1v80.lib")
    for name in NAMES:
        path = ROOT / "verilog" / f"{name}.v"
        assert path.is_file(), f"{path} does not exist; make views writes it"
        result = iverilog(path)
        assert result.returncode == 0 and not result.stderr, f"{name}: {result.stderr}"
        text = path.read_text()
        if name == "re12_tap":
            assert "specify" not in text.split("\n", 1)[1]
        else:
            assert specify_errors(text, library, name) == [], name


# datasheets
@pytest.fixture(scope="module")
def sheets(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheets")
    for name in NAMES:
        output = folder / f"{name}.md"
        assert datasheet.main([name, "--liberty", str(TT), str(SS), "--gds", str(library[name]), "-o", str(output)]) == 0
    return folder


def tables(text):
    """Markdown tables of a page as lists of dicts, keyed by the section heading before each."""
    found, heading, rows = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:]
        if line.startswith("|"):
            cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            if rows is None:
                rows = [cells]
            elif not set(line) <= set("|-"):
                rows.append(cells)
        elif rows is not None:
            found[heading] = [dict(zip(rows[0], row)) for row in rows[1:]]
            rows = None
    if rows is not None:
        found[heading] = [dict(zip(rows[0], row)) for row in rows[1:]]
    return found


def close(shown, value, digits):
    """True when the page's figure is the value to its printed rounding."""
    return abs(float(shown) - value) <= 0.5 * 10 ** -digits + 1e-9


def datasheet_errors(text, libraries, name):
    """Every figure of a page against the Liberty value it names; a list of differences."""
    errors = []
    sections = tables(text)
    cells = dict(zip(("tt", "ss"), (liberty.cell(library, name) for library in libraries)))
    templates = dict(zip(("tt", "ss"), (liberty.templates(library) for library in libraries)))

    area = re.search(r"^(\S+) um2 in Liberty", text, re.M)
    if not area or not close(area.group(1), cells["tt"].number("area"), 4):
        errors.append(f"area {area and area.group(1)}")

    for row in sections.get("Pins", []):
        for corner, cell in cells.items():
            pin = cell.one("pin", row["pin"])
            shown = row[f"capacitance {corner} (fF)"]
            if pin.get("direction") == "input" and not close(shown, pin.number("capacitance") * 1000, 2):
                errors.append(f"{row['pin']} capacitance {corner}: {shown}")
        if row["direction"] == "output" and not close(row["max load (fF)"], cells["tt"].one("pin", row["pin"]).number("max_capacitance") * 1000, 2):
            errors.append(f"{row['pin']} max load")

    points = dict(re.findall(r"At (\w+) the figures are the table entries at an input transition of (\S+ ns and a load of \S+) fF", text))
    for row in sections.get("Delay and transition", []):
        arc = re.match(r"(\w+) to (\w+)(?: when `(.+)`)?$", row["arc"])
        related, output, when = arc.group(1), arc.group(2), arc.group(3) and arc.group(3).replace("\\|", "|")
        for corner, cell in cells.items():
            slew, load = (float(part) for part in points[corner].split(" ns and a load of "))
            timing = [group for group in liberty.arcs(cell.one("pin", output))
                      if group.get("related_pin") == related and group.get("when") == when]
            if len(timing) != 1:
                errors.append(f"{row['arc']} {corner}: {len(timing)} timing groups")
                continue
            for column, kind in (("delay rise", "cell_rise"), ("delay fall", "cell_fall"),
                                 ("transition rise", "rise_transition"), ("transition fall", "fall_transition")):
                table = liberty.table(timing[0].one(kind), templates[corner])
                i = [k for k, point in enumerate(table.index_1) if abs(point - slew) <= 1e-6 * slew]
                j = [k for k, point in enumerate(table.index_2) if abs(point * 1000 - load) <= 0.005 * load]
                if len(i) != 1 or len(j) != 1:
                    errors.append(f"{row['arc']} {corner} {kind}: no entry at {slew} ns, {load} fF")
                    continue
                shown = row[f"{column} {corner}"]
                if not close(shown, table.values[i[0]][j[0]] * 1000, 1):
                    errors.append(f"{row['arc']} {corner} {column}: {shown} against {table.values[i[0]][j[0]]}")

    for row in sections.get("Leakage", []):
        for corner, cell in cells.items():
            if row["input state"] == "cell (mean)":
                value = cell.number("cell_leakage_power")
            else:
                when = row["input state"].strip("`").replace("\\|", "|")
                value = [group.number("value") for group in cell.all("leakage_power") if group.get("when") == when][0]
            if abs(float(row[f"{corner} (nW)"]) - value) > 5e-4 * abs(value) + 1e-12:
                errors.append(f"leakage {row['input state']} {corner}: {row[corner + ' (nW)']} against {value}")

    for row in sections.get("Energy per edge", []):
        for corner, cell in cells.items():
            pin = cell.one("pin", row["pin"])
            group = [group for group in pin.all("internal_power")
                     if group.get("related_pin", "own edge") == row["related pin"]][0]
            slew, load = (float(part) for part in points.get(corner, "0.0531329 ns and a load of 10").split(" ns and a load of "))
            for edge in ("rise", "fall"):
                table = liberty.table(group.one(f"{edge}_power"), templates[corner])
                i = [k for k, point in enumerate(table.index_1) if abs(point - slew) <= 1e-6 * slew] if table.index_1 else [0]
                j = [k for k, point in enumerate(table.index_2) if abs(point * 1000 - load) <= 0.005 * load] if table.index_2 else [0]
                value = table.values[i[0]][j[0]] * 1000
                shown = float(row[f"{edge} {corner} (fJ)"])
                if abs(shown - value) > 5e-4 * abs(value) + 1e-12:
                    errors.append(f"energy {row['pin']} {row['related pin']} {edge} {corner}: {shown} against {value}")
    return errors


def test_every_datasheet_figure_is_its_liberty_value(sheets, typical, slow):
    for name in NAMES:
        text = (sheets / f"{name}.md").read_text()
        assert datasheet_errors(text, (typical, slow), name) == [], name


def test_committed_datasheets_match_the_committed_liberty():
    libraries = [liberty.read(ROOT / "lib" / f"re12__{corner}.lib") for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    for name in NAMES:
        path = ROOT / "doc/datasheets" / f"{name}.md"
        assert path.is_file(), f"{path} does not exist; make views writes it"
        assert datasheet_errors(path.read_text(), libraries, name) == [], name


def test_datasheet_sections(sheets):
    for name in NAMES:
        text = (sheets / f"{name}.md").read_text()
        assert text.splitlines()[0].startswith(f"<!-- {name} datasheet, written by python3 -m rerow.views.datasheet")
        for heading in ("## Pins", "## Area", "## Leakage", "## Layout"):
            assert heading in text, f"{name}: {heading}"
        if name != "re12_tap":
            assert "## Delay and transition" in text and "## Energy per edge" in text
    sections = tables((sheets / "re12_fa_1.md").read_text())
    assert len(sections["Delay and transition"]) == 8
    assert len(sections["Leakage"]) == 9


def test_inverter_datasheet_by_hand(sheets):
    # re12_inv_1 tt case at 0.0531329 ns and 0.0094868 pF: cell_rise 0.0750559 ns, cell_fall 0.049575 ns
    row = tables((sheets / "re12_inv_1.md").read_text())["Delay and transition"][0]
    assert (row["delay rise tt"], row["delay fall tt"]) == ("75.1", "49.6")
    assert "a load of 9.49 fF" in (sheets / "re12_inv_1.md").read_text()


@pytest.mark.parametrize("old, new", [("| 75.1 | 49.6 |", "| 49.6 | 75.1 |"), ("| 75.1 | 49.6 |", "| 150.2 | 49.6 |"),
                                      ("| 3.10 |", "| 6.20 |"), ("| 0.02 | 0.029 |", "| 0.029 | 0.02 |"),
                                      ("| A | 5.621 |", "| A | 11.24 |")])
def test_a_wrong_datasheet_figure_is_caught(sheets, typical, slow, old, new):
    text = (sheets / "re12_inv_1.md").read_text()
    assert old in text
    assert datasheet_errors(text.replace(old, new, 1), (typical, slow), "re12_inv_1") != []


def test_picture_is_linked_when_two_renders_agree(sheets):
    for name in NAMES:
        assert f"![{name} layout]({name}.png)" in (sheets / f"{name}.md").read_text()
        assert (sheets / f"{name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not (sheets / "unstable").exists()


def test_picture_that_changes_between_renders_stays_in_build(library, tmp_path, monkeypatch):
    renders = iter((b"first", b"second"))

    def render(gds, output):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        data = next(renders)
        Path(output).write_bytes(data)
        return data

    monkeypatch.setattr(datasheet, "render", render)
    output = tmp_path / "re12_inv_1.md"
    assert datasheet.main(["re12_inv_1", "--liberty", str(TT), str(SS), "--gds", str(library["re12_inv_1"]), "-o", str(output)]) == 0
    assert "not committed, because two renders" in output.read_text()
    assert "](re12_inv_1.png)" not in output.read_text()
    assert not (tmp_path / "re12_inv_1.png").exists()
    assert (tmp_path / "unstable/re12_inv_1.png").exists()


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ('capacitive_load_unit(1.0, "pf");', 'capacitive_load_unit(1.0, "ff");', "capacitive_load_unit"),
    ('capacitive_load_unit(1.0, "pf");', 'capacitive_load_unit(one, "pf");', "capacitive_load_unit"),
    ('related_pin : "A";\n        timing_sense : "negative_unate"', 'related_pin : "A";\n        when : "A";\n        timing_sense : "negative_unate"',
     "not in the tt"),
])
def test_garbled_slow_liberty_fails(library, tmp_path, capsys, old, new, message):
    path = edited(tmp_path, SS.read_text(), old, new)
    output = tmp_path / "re12_inv_1.md"
    assert datasheet.main(["re12_inv_1", "--liberty", str(TT), str(path), "--gds", str(library["re12_inv_1"]), "-o", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_datasheet_without_its_inputs_fails(library, tmp_path, capsys):
    output = tmp_path / "page.md"
    assert datasheet.main(["re12_inv_1", "--liberty", str(TT), str(SS), "--gds", str(tmp_path / "none.gds"), "-o", str(output)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert datasheet.main(["nokit_inv_1", "--liberty", str(TT), str(SS), "--gds", str(library["re12_inv_1"]), "-o", str(output)]) == 1
    assert "no cell(nokit_inv_1)" in capsys.readouterr().err
    assert not output.exists()


# kit tables side by side
@pytest.fixture(scope="module")
def kit_tt():
    return liberty.read(KIT / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def numbers(values):
    return ", ".join(f"{value:.10g}" for value in values)


def ours_from_kit(kit, path, rows=(0, 1, 2, 3, 5), columns=(0, 2, 3, 4, 6), swap=False, drop=(), senses=None):
    """A Liberty of our two cells whose tables are the kit's at some of its own points."""
    lines = [f'library("re12__{kit.name.split("__")[1]}") {{', '  time_unit : "1ns";']
    templates = liberty.templates(kit)
    for pair, (ours, theirs, related, output) in kit_ratio.PAIRS.items():
        if ours in drop:
            continue
        timing = kit_ratio.arc(kit, theirs, related, output)
        sense = (senses or {}).get(ours, timing.get("timing_sense"))
        lines += [f'  cell("{ours}") {{', f'    pin("{output}") {{', '      timing() {',
                  f'        related_pin : "{related}";', f'        timing_sense : "{sense}";']
        for kind in ("cell_rise", "cell_fall"):
            source = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}[kind] if swap else kind
            table = liberty.table(timing.one(source), templates)
            lines += [f'        {kind}("del_5x5") {{',
                      f'          index_1("{numbers(table.index_1[i] for i in rows)}");',
                      f'          index_2("{numbers(table.index_2[j] for j in columns)}");',
                      "          values(" + ", ".join(f'"{numbers(table.values[i][j] for j in columns)}"' for i in rows) + ");",
                      "        }"]
        lines += ["      }", "    }", "  }"]
    path.write_text("\n".join(lines + ["}"]) + "\n")
    return path


def test_tables_equal_to_the_kit_give_one(kit_tt, tmp_path):
    ours = liberty.read(ours_from_kit(kit_tt, tmp_path / "ours.lib"))
    for pair in kit_ratio.PAIRS:
        for row in kit_ratio.compare(ours, kit_tt, pair):
            assert row["points"] == 25 and row["interpolated"] == 0
            for key in ("median", "least", "greatest"):
                assert row[key] == pytest.approx(1, abs=1e-9), (pair, row)


def test_swapped_rise_and_fall_are_caught(kit_tt, tmp_path):
    ours = liberty.read(ours_from_kit(kit_tt, tmp_path / "ours.lib", swap=True))
    rise, fall = kit_ratio.compare(ours, kit_tt, "inv_1")
    assert rise["edge"] == "rise" and rise["median"] < 0.8
    assert fall["edge"] == "fall" and fall["median"] > 1.25
    # at 0.01 ns and 0.5 fF the kit's inverter falls in 0.0143656 ns and rises in 0.0203433 ns
    assert rise["least"] <= 0.0143656 / 0.0203433 + 1e-9


def test_interpolation_between_kit_loads_by_hand(kit_tt):
    timing = kit_ratio.arc(kit_tt, "sky130_fd_sc_hd__inv_1", "A", "Y")
    table = liberty.table(timing.one("cell_rise"), liberty.templates(kit_tt))
    midway = (0.00356533 + 0.00952062) / 2
    value, interpolated = kit_ratio.value_at(table, 0.0531329, midway)
    assert interpolated and value == pytest.approx((0.0566328 + 0.0903158) / 2, rel=1e-6)
    assert kit_ratio.value_at(table, 0.0531329, 0.2) == (None, False)
    assert kit_ratio.value_at(table, 2.0, 0.001) == (None, False)


def test_leave_one_out_by_hand():
    table = liberty.Table("cell_rise", "t", [0.01], [1.0, 2.0, 4.0], [[1.0, 1.5, 3.0]], 1)
    # from 1.0 at load 1 and 3.0 at load 4, load 2 reads 1.0 + 2.0 / 3 against 1.5
    assert kit_ratio.leave_one_out(table) == [pytest.approx((1.0 + 2.0 / 3) / 1.5 - 1)]
    column = liberty.Table("cell_rise", "t", [1.0, 2.0, 4.0], [0.001], [[1.0], [1.5], [3.0]], 1)
    assert kit_ratio.leave_one_out(column) == [pytest.approx((1.0 + 2.0 / 3) / 1.5 - 1)]
    with pytest.raises(kit_ratio.RatioError, match="fewer than three"):
        kit_ratio.leave_one_out(liberty.Table("cell_rise", "t", [0.01], [1.0, 2.0], [[1.0, 1.5]], 1))
    with pytest.raises(kit_ratio.RatioError, match="value of 0"):
        kit_ratio.leave_one_out(liberty.Table("cell_rise", "t", [0.01], [1.0, 2.0, 4.0], [[1.0, 0.0, 3.0]], 1))


def test_points_outside_the_kit_table_are_left_out(kit_tt, tmp_path):
    path = ours_from_kit(kit_tt, tmp_path / "ours.lib")
    text = path.read_text().replace("0.181284", "0.3", 2)
    path.write_text(text)
    rows = kit_ratio.compare(liberty.read(path), kit_tt, "inv_1")
    assert [row["points"] for row in rows] == [20, 20]


def test_missing_cell_fails(kit_tt, tmp_path, capsys):
    path = ours_from_kit(kit_tt, tmp_path / "ours.lib", drop=("re12_clkbuf_8",))
    kit = KIT / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit_ratio.main([str(path), "--kit", str(kit)]) == 1
    assert "no cell(re12_clkbuf_8)" in capsys.readouterr().err


def test_other_sense_fails(kit_tt, tmp_path):
    path = ours_from_kit(kit_tt, tmp_path / "ours.lib", senses={"re12_inv_1": "positive_unate"})
    with pytest.raises(kit_ratio.RatioError, match="sense"):
        kit_ratio.compare(liberty.read(path), kit_tt, "inv_1")


def test_kit_file_of_another_corner_fails(kit_tt, tmp_path, capsys):
    path = ours_from_kit(kit_tt, tmp_path / "ours.lib")
    assert kit_ratio.main([str(path), "--kit", str(KIT / "sky130_fd_sc_hd__ss_100C_1v60.lib")]) == 1
    assert "the kit's file is ss_100C_1v60" in capsys.readouterr().err


def test_kit_ratio_without_our_liberty_fails(tmp_path, capsys):
    assert kit_ratio.main([str(tmp_path / "none.lib")]) == 1
    assert "No such file" in capsys.readouterr().err


def test_kit_ratio_counts_a_delay_that_is_not_positive_instead_of_dividing_by_it():
    kit = liberty.Table("cell_fall", "t", [0.01, 1.5], [0.0005, 0.01], [[0.02, 0.05], [0.03, 0.06]], 1)
    ours = liberty.Table("cell_fall", "t", [0.01, 1.5], [0.0005, 0.01], [[0.01, 0.04], [-0.016, 0.03]], 1)
    found, not_positive = kit_ratio.ratios(ours, kit)
    assert [round(ratio, 6) for _, _, ratio, _ in found] == [0.5, 0.8, 0.5]
    assert not_positive == [(1.5, 0.0005, -0.016, 0.03)]
    zero_kit = liberty.Table("cell_fall", "t", [0.01], [0.0005], [[0.0]], 1)
    assert kit_ratio.ratios(liberty.Table("cell_fall", "t", [0.01], [0.0005], [[0.01]], 1), zero_kit) == \
        ([], [(0.01, 0.0005, 0.01, 0.0)])
