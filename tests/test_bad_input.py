# Bad input to the drawer, the retargeter and the make targets

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from rerow.lef import LefError, macro
from rerow.retarget import RetargetError, retarget, write
from rerow.retarget.__main__ import main as retarget_main
from rerow.stick import load_stick
from rerow.template import ROOT


def taller_boundary(layout, top, layer):
    top.shapes(layer("boundary")).clear()
    top.shapes(layer("boundary")).insert(db.Box(0, 0, 1380, 2730))


def test_wrong_height_names_both_heights(library, source, target, edit_layout):
    tall = edit_layout(library["re8_inv_1"], taller_boundary)
    with pytest.raises(RetargetError) as error:
        retarget(tall, source, target)
    assert "2.73" in str(error.value) and "2.72" in str(error.value)


def test_re12_layout_as_source_is_refused(library, source, target):
    with pytest.raises(RetargetError) as error:
        retarget(library["re12_inv_1"], source, target)
    assert "4.08" in str(error.value) and "2.72" in str(error.value)


def test_wrong_height_writes_nothing(library, edit_layout, tmp_path, capsys):
    tall = edit_layout(library["re8_inv_1"], taller_boundary, name="re8_tall.gds")
    output = tmp_path / "out" / "re12_tall.gds"
    assert retarget_main([str(tall), "-o", str(output)]) == 1
    assert "2.73" in capsys.readouterr().err
    assert not output.parent.exists() or not any(output.parent.iterdir())


def test_two_top_cells_are_refused(library, source, target, edit_layout):
    def second_top(layout, top, layer):
        layout.create_cell("stray").shapes(layer("li1")).insert(db.Box(0, 0, 170, 170))
    doubled = edit_layout(library["re8_inv_1"], second_top)
    with pytest.raises(RetargetError, match="one top cell, found 2"):
        retarget(doubled, source, target)


def test_layer_outside_the_template_is_refused(library, source, target, edit_layout):
    def met2(layout, top, layer):
        top.shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 460, 140))
    extra = edit_layout(library["re8_inv_1"], met2)
    with pytest.raises(RetargetError, match="69/20"):
        retarget(extra, source, target)


def test_missing_and_garbled_source_are_refused(source, target, tmp_path):
    with pytest.raises(RetargetError, match="not found"):
        retarget(tmp_path / "re8_nokit.gds", source, target)
    garbled = tmp_path / "re8_garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RetargetError, match="cannot be read"):
        retarget(garbled, source, target)


def test_other_database_unit_is_refused(library, source, target, edit_layout):
    def half_nanometre(layout, top, layer):
        layout.dbu = 0.0005
    with pytest.raises(RetargetError, match="database unit"):
        retarget(edit_layout(library["re8_inv_1"], half_nanometre), source, target)


# command lines, run from the repository with every output under tmp_path

def quiet_environment(path=None):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    if path is not None:
        environment["PATH"] = path
    return environment


def test_draw_of_unknown_cell_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "re8_nocell.gds"
    result = subprocess.run([sys.executable, "-m", "rerow.draw", "nocell", "-o", str(output)],
                            cwd=ROOT, env=quiet_environment(), capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no stick description" in result.stderr and "nocell" in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists() and not any(tmp_path.iterdir())


def test_extract_without_signoff_fails(tmp_path):
    # drop every PATH entry that holds signoff, but keep make, sh and the rest
    make = shutil.which("make")
    assert make, "make is not on PATH"
    entries = os.environ.get("PATH", "").split(os.pathsep) + ["/usr/bin", "/bin"]
    path = os.pathsep.join(e for e in entries if e and not os.path.exists(os.path.join(e, "signoff")))
    assert shutil.which("signoff", path=path) is None

    build = tmp_path / "build"
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "extract",
                             f"BUILD={build}", f"PYTHON={sys.executable}"],
                            env=quiet_environment(path), capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "signoff" in result.stderr, result.stderr
    assert not (build / "extracted").exists()


def label_moved(name, x, y):
    """A layout edit that moves the li1 label of one net to (x, y) nm."""
    def move(layout, top, layer):
        labels = top.shapes(layer("li1_label"))
        moved = [db.Text(text.string, db.Trans(x, y)) if text.string == name else text
                 for text in (shape.text for shape in labels.each())]
        labels.clear()
        for text in moved:
            labels.insert(text)
    return move


def test_pin_label_off_li1_fails_after_the_write(library, source, target, edit_layout, tmp_path, capsys):
    stray = edit_layout(library["re8_inv_1"], label_moved("A", 60, 600), name="re8_inv_1.gds")

    _, _, _, problem = retarget(stray, source, target)
    assert isinstance(problem, RetargetError) and "pin A" in str(problem)

    # the damaged layout is still written so that DRC and LVS can see it
    output = tmp_path / "re12_inv_1.gds"
    assert retarget_main([str(stray), "-o", str(output)]) == 1
    assert "pin A" in capsys.readouterr().err
    assert output.is_file()


@pytest.mark.parametrize("command", [
    pytest.param(["rerow.draw", "inv_1", "--template", "nokit", "-o", "{out}/re8_inv_1.gds"],
                 id="draw"),
    pytest.param(["rerow.lef", "{re12}", "--template", "nokit", "-o", "{out}/re12_inv_1.lef"],
                 id="lef"),
    pytest.param(["rerow.retarget", "{re8}", "--target-template", "nokit", "-o", "{out}/re12_inv_1.gds"],
                 id="retarget"),
    pytest.param(["rerow.checks.topology", "{re8}", "{re12}", "--target-template", "nokit"],
                 id="topology"),
])
def test_unknown_template_fails_with_a_message(library, tmp_path, command):
    out = tmp_path / "out"
    arguments = [word.format(out=out, re8=library["re8_inv_1"], re12=library["re12_inv_1"]) for word in command]
    result = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=quiet_environment(),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    assert not out.exists()


def test_pin_label_on_a_rail_stub_is_refused_by_the_lef_writer(library, source, target, edit_layout, tmp_path):
    # A's label on VGND's stub of li1 names the wrong net; the retargeter keeps it, because the
    # label is on li1, and the LEF writer finds that A reaches no gate
    stray = edit_layout(library["re8_inv_1"], label_moved("A", 230, 600), name="re8_inv_1.gds")
    geometry, taps, _, problem = retarget(stray, source, target)
    assert problem is None
    output = tmp_path / "re12_inv_1.gds"
    write(geometry, taps, target, output, "re12_inv_1")
    with pytest.raises(LefError, match="input A reaches no gate"):
        macro(output, load_stick("inv_1"), target)
