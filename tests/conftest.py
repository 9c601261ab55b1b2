# Shared fixtures: the templates, the characterisation files of the inverter and the adder, a library built once into pytest's temporary folder, layout edits and the routed add4 netlist

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from blocks.add4.test import exhaustive
from rerow.characterise import cellfile
from rerow.draw import draw
from rerow.retarget import retarget, write
from rerow.rules import LAYERS
from rerow.stick import load_stick
from rerow.template import named

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("inv_1", "tap", "clkbuf_8", "fa_1")


@pytest.fixture(scope="session")
def inverter():
    return cellfile.read(ROOT / "cells" / "re12" / "re12_inv_1.toml")


@pytest.fixture(scope="session")
def adder():
    return cellfile.read(ROOT / "cells" / "re12" / "re12_fa_1.toml")


@pytest.fixture(scope="session")
def source():
    return named("re8")


@pytest.fixture(scope="session")
def target():
    return named("re12")


def retargeted(path, source, target):
    """Retarget a source GDS and fail on a pin that could not be widened."""
    geometry, taps, pins, problem = retarget(path, source, target)
    assert problem is None, f"{path}: {problem}"
    return geometry, taps, pins


@pytest.fixture(scope="session")
def library(tmp_path_factory, source, target):
    """re8 and re12 GDS of every source cell, keyed by cell name."""
    folder = tmp_path_factory.mktemp("library")
    paths = {}
    for cell in CELLS:
        layout, _ = draw(load_stick(cell), source)
        re8 = folder / f"re8_{cell}.gds"
        layout.write(str(re8))
        geometry, taps, _ = retargeted(re8, source, target)
        re12 = folder / f"re12_{cell}.gds"
        write(geometry, taps, target, re12, f"re12_{cell}")
        paths[f"re8_{cell}"], paths[f"re12_{cell}"] = re8, re12
    return paths


@pytest.fixture
def routed_add4():
    """ADD4_NETLIST or the netlist that `make block` writes; a missing file fails the test, never skips it."""
    try:
        return exhaustive.routed_netlist(os.environ.get("ADD4_NETLIST"))
    except exhaustive.ExhaustiveError as error:
        missing = str(error)
    pytest.fail(missing, pytrace=False)


@pytest.fixture
def edit_layout(tmp_path):
    """Copy a GDS into tmp_path with one change; change(layout, top, layer) edits it in place."""
    def edit(path, change, name=None):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        change(layout, top, lambda layer: layout.layer(*LAYERS[layer]))
        copy = tmp_path / (name or Path(path).name)
        layout.write(str(copy))
        return copy
    return edit


@pytest.fixture
def template_variant(tmp_path):
    """Copy a real template into tmp_path with one value set, added or removed.

    The key must already be in its section unless it is being added, so a renamed key in the
    real file fails the test instead of quietly testing the unchanged template.
    """
    def variant(name, section, key, value, add=False):
        lines = (ROOT / "templates" / f"{name}.toml").read_text().splitlines()
        result, current, hits = [], None, 0
        for line in lines:
            header = re.match(r"\s*\[([\w.]+)\]", line)
            if header:
                current = header.group(1)
                result.append(line)
                if add and current == section:
                    result.append(f"{key} = {value}")
                    hits += 1
                continue
            entry = re.match(rf"\s*{re.escape(key)}\s*=", line)
            if entry and current == section and not add:
                hits += 1
                if value is None:
                    continue
                line = f"{key} = {value}"
            result.append(line)
        assert hits == 1, f"{section}.{key} found {hits} times in templates/{name}.toml"
        path = tmp_path / f"{name}_{section}_{key}.toml"
        path.write_text("\n".join(result) + "\n")
        return path
    return variant
