"""add32: the generated views, and the routed block holds every row cell as planned."""

import os
import re
from collections import Counter
from pathlib import Path

import pytest

from blocks.add32 import generate
from blocks.add4.test import exhaustive

ROOT = Path(__file__).resolve().parents[1]
PLANNED = ROOT / "blocks/add32/add32.v"
RESULTS = Path("build/blocks/add32/results/re12/add32/base")

# taps and fillers are placed by the flow, and ORFS leaves them out of the routed Verilog
PHYSICAL = {"re12_tap"}


class RoutedError(RuntimeError):
    pass


def master_counts(path):
    """Count each master instantiated in module add32 of a structural netlist."""
    try:
        return exhaustive.master_counts(path, "add32")
    except exhaustive.ExhaustiveError as error:
        raise RoutedError(str(error)) from None


def component_counts(path):
    """Count each master in the COMPONENTS section of a DEF; the section's own count must agree."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RoutedError(f"cannot read {path}: {error}") from error
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, flags=re.M | re.S)
    if not section:
        raise RoutedError(f"{path} has no COMPONENTS section")
    counts = Counter()
    for statement in section.group(2).split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise RoutedError(f"{path}: unparsed component: {' '.join(words)}")
        counts[words[2]] += 1
    if sum(counts.values()) != int(section.group(1)):
        raise RoutedError(f"{path}: COMPONENTS says {section.group(1)}, the section holds {sum(counts.values())}")
    return counts


def row_cells():
    cells = {lef.stem for lef in (ROOT / "lef").glob("re12_*.lef")}
    assert cells, "no cell LEF in lef/"
    return cells


@pytest.fixture
def routed_add32():
    """ADD32_RESULTS or the folder that `make block-add32` writes; a missing file fails, never skips."""
    results = ROOT / os.environ.get("ADD32_RESULTS", RESULTS)
    missing = [name for name in ("6_final.v", "6_final.def") if not (results / name).is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in {results}; run `make block-add32` first", pytrace=False)
    return results


# Routed block

def test_routed_add32_keeps_every_planned_master(routed_add32):
    planned, routed = master_counts(PLANNED), master_counts(routed_add32 / "6_final.v")
    assert routed == planned


def test_routed_add32_holds_every_row_cell(routed_add32):
    routed = master_counts(routed_add32 / "6_final.v") + component_counts(routed_add32 / "6_final.def")
    assert row_cells() <= set(routed)


def test_planned_add32_uses_every_logic_cell():
    assert row_cells() - PHYSICAL <= set(master_counts(PLANNED))


# Generated views

def test_committed_views_are_the_generators():
    assert generate.main(["--check"]) == 0


def test_planned_netlist_is_the_adder():
    counts = master_counts(PLANNED)
    buffered = len(generate.BUFFERED_SUMS) + 1
    assert counts == {"re12_fa_1": generate.BITS, "re12_clkbuf_8": 1, "re12_inv_1": 2 * buffered}


def placed_pins(text):
    pins = re.findall(r"place_pin -pin_name \{(\S+)\} -layer (met\d) -location \{(\S+) (\S+)\}", text)
    return {name: (layer, float(x), float(y)) for name, layer, x, y in pins}


def side(x, y, width, height):
    return {0.0: "left", width: "right"}.get(x) or {0.0: "bottom", height: "top"}[y]


def test_every_port_is_placed_once_on_a_track():
    width, height = generate.die_size()
    text = (ROOT / "blocks/add32/pins.tcl").read_text()
    pins = placed_pins(text)
    assert len(pins) == text.count("place_pin") == len(generate.ports())
    assert set(pins) == set(generate.ports())
    for name, (layer, x, y) in pins.items():
        if layer == "met2":
            assert y in (0.0, height) and round((x - 0.23) / 0.46, 6).is_integer(), name
        else:
            assert layer == "met3" and x in (0.0, width) and round((y - 0.34) / 0.68, 6).is_integer(), name


def test_ports_come_from_every_side():
    width, height = generate.die_size()
    pins = placed_pins((ROOT / "blocks/add32/pins.tcl").read_text())
    sides = {name: side(x, y, width, height) for name, (_, x, y) in pins.items()}
    assert Counter(sides.values()).keys() == {"left", "right", "top", "bottom"}
    assert min(Counter(sides.values()).values()) >= len(pins) // 4
    # most bits reach their adder from at least two sides
    spread = [bit for bit in range(generate.BITS) if len({sides[f"{port}[{bit}]"] for port in "abs"}) >= 2]
    assert len(spread) >= 3 * generate.BITS // 4


# Die size and tracks

def test_die_size_is_read(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DIE_AREA = 0 0 55.2 48.96\n")
    assert generate.die_size(config) == (55.2, 48.96)


@pytest.mark.parametrize("text, message", [
    ("", "0 DIE_AREA lines"),
    ("export DIE_AREA = 0 0 1 1\nexport DIE_AREA = 0 0 2 2\n", "2 DIE_AREA lines"),
    ("export DIE_AREA = 0 0 55.2\n", "not four numbers"),
    ("export DIE_AREA = 0 0 wide 48.96\n", "not four numbers"),
    ("export DIE_AREA = 1 0 55.2 48.96\n", "from 0 0"),
])
def test_bad_die_area_fails(tmp_path, text, message):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(generate.GenerateError, match=message):
        generate.die_size(config)


def test_missing_config_fails(tmp_path):
    with pytest.raises(generate.GenerateError, match="cannot read"):
        generate.die_size(tmp_path / "absent.mk")


def test_pins_fill_an_edge_exactly():
    # a 10 um edge keeps 4 um clear at each end, which leaves the met3 tracks at 4.42, 5.1 and 5.78
    assert generate.track_positions(10.0, 0.34, 0.68, 3) == [4.42, 5.1, 5.78]
    assert generate.track_positions(10.0, 0.34, 0.68, 2) == [4.42, 5.78]
    with pytest.raises(generate.GenerateError, match="4 pins need more than the 3 tracks"):
        generate.track_positions(10.0, 0.34, 0.68, 4)


# The routed checks on planted files

COMPONENTS = """VERSION 5.8 ;
DESIGN add32 ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - TAP_0 re12_tap + SOURCE DIST + FIXED ( 4600 4080 ) N ;
    - bit0 re12_fa_1 + PLACED ( 5060 4080 ) N ;
    - FILLER_0_1 re12_tap + SOURCE DIST + PLACED ( 13800 4080 ) N ;
END COMPONENTS
END DESIGN
"""


def test_component_counts_are_read(tmp_path):
    (tmp_path / "block.def").write_text(COMPONENTS)
    assert component_counts(tmp_path / "block.def") == {"re12_fa_1": 1, "re12_tap": 2}


def test_component_count_that_disagrees_fails(tmp_path):
    (tmp_path / "short.def").write_text(COMPONENTS.replace("COMPONENTS 3 ;", "COMPONENTS 4 ;"))
    with pytest.raises(RoutedError, match="COMPONENTS says 4"):
        component_counts(tmp_path / "short.def")


def test_def_without_components_fails(tmp_path):
    (tmp_path / "empty.def").write_text("VERSION 5.8 ;\nDESIGN add32 ;\nEND DESIGN\n")
    with pytest.raises(RoutedError, match="no COMPONENTS"):
        component_counts(tmp_path / "empty.def")


def test_garbled_component_fails(tmp_path):
    (tmp_path / "garbled.def").write_text(COMPONENTS.replace("- bit0 re12_fa_1", "bit0 re12_fa_1"))
    with pytest.raises(RoutedError, match="unparsed component"):
        component_counts(tmp_path / "garbled.def")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RoutedError, match="cannot read"):
        master_counts(tmp_path / "absent.v")


def test_netlist_of_another_module_fails(tmp_path):
    (tmp_path / "other.v").write_text("module add4 (a);\n  input a;\nendmodule\n")
    with pytest.raises(RoutedError, match="no complete module add32"):
        master_counts(tmp_path / "other.v")


def test_pin_tracks_are_the_platforms():
    assert generate.track_grid("met2", "x") == (0.23, 0.46)
    assert generate.track_grid("met3", "y") == (0.34, 0.68)


@pytest.mark.parametrize("text, says", [
    ("make_tracks met2 -x_offset 0.23 -x_pitch 0.46\n", "0 make_tracks lines for met3"),
    ("make_tracks met3 -x_offset 0.34 -x_pitch 0.68\n", "no y offset and pitch"),
    ("make_tracks met3 -y_offset 0.34 -y_pitch wide\n", "no y offset and pitch"),
    ("make_tracks met3 -y_offset 0.34 -y_pitch 0.68\nmake_tracks met3 -y_offset 0.34 -y_pitch 0.68\n",
     "2 make_tracks lines for met3"),
])
def test_bad_track_file_fails(tmp_path, text, says):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text(text)
    with pytest.raises(generate.GenerateError, match=says):
        generate.track_grid("met3", "y", tracks)


def test_missing_track_file_fails(tmp_path):
    with pytest.raises(generate.GenerateError, match="cannot read"):
        generate.track_grid("met3", "y", tmp_path / "none.tcl")
