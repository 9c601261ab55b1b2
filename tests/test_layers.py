# Imports between the package's layers go downward only

import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layers"
PACKAGES = ("rerow", "benches", "blocks")

# Lowest first. A module may import from its own group and from any lower layer, never from a
# higher layer or from another group of its own layer.
LAYERS = (
    (("rerow", "rerow.rules", "rerow.template", "rerow.layout", "rerow.stick"),),
    (("rerow.pcells",),),
    (("rerow.row",),),
    (("rerow.draw",), ("rerow.retarget",), ("rerow.lef",)),
    (("rerow.checks",),),
    (("rerow.spice",),),
    (("rerow.characterise",),),
    (("rerow.views",),),
    (("benches",),),
    (("blocks",),),
)


class LayerError(RuntimeError):
    pass


def place(module):
    """The layer index and group of a dotted module name, by its longest listed prefix.

    The bare package name rerow stands for its __init__ only, so a new module of rerow must be
    given a layer before it can pass.
    """
    best = None
    for index, groups in enumerate(LAYERS):
        for group in groups:
            for prefix in group:
                if module == prefix or (prefix != "rerow" and module.startswith(prefix + ".")):
                    if best is None or len(prefix) > len(best[2]):
                        best = (index, group, prefix)
    if best is None:
        raise LayerError(f"{module} lies in no layer")
    return best[0], best[1]


def module_name(root, path):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def is_module(root, dotted):
    path = root.joinpath(*dotted.split("."))
    return path.with_suffix(".py").is_file() or (path / "__init__.py").is_file()


def imported(root, path):
    """Every module of ours that a file imports, at any depth of the file, with its line."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise LayerError(f"{path}: cannot be read: {error}") from None
    here = module_name(root, path)
    package = here if path.name == "__init__.py" else here.rpartition(".")[0]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                if node.level - 1 >= len(parts):
                    raise LayerError(f"{path}:{node.lineno}: relative import above the top package")
                anchor = ".".join(parts[:len(parts) - node.level + 1])
                base = f"{anchor}.{base}" if base else anchor
            for alias in node.names:
                child = f"{base}.{alias.name}"
                found.append((child if is_module(root, child) else base, node.lineno))
    return [(name, line) for name, line in found if name.split(".")[0] in PACKAGES]


def upward_imports(root):
    """Each import that climbs a layer or crosses to another group of the same layer."""
    root = Path(root)
    files = sorted(path for package in PACKAGES for path in (root / package).rglob("*.py"))
    if not files:
        raise LayerError(f"no Python files under {root}")
    faults = []
    for path in files:
        source = module_name(root, path)
        layer, group = place(source)
        for target, line in imported(root, path):
            target_layer, target_group = place(target)
            if target_layer > layer or (target_layer == layer and target_group != group):
                faults.append(f"{path.relative_to(root)}:{line}: {source} imports {target}")
    return faults


def planted_copy(tmp_path, patch):
    for package in PACKAGES:
        shutil.copytree(ROOT / package, tmp_path / package, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def test_package_imports_only_downward():
    assert upward_imports(ROOT) == []


PLANTED = [
    ("draw_imports_retarget", "rerow.draw imports rerow.retarget.pins"),
    ("lef_imports_draw", "rerow.lef imports rerow.draw"),
    ("rules_imports_row", "rerow.rules imports rerow.row"),
    ("spice_imports_characterise", "rerow.spice.waves imports rerow.characterise.jobs"),
]


@pytest.mark.parametrize("name, fault", PLANTED, ids=[name for name, _ in PLANTED])
def test_planted_import_is_caught(tmp_path, name, fault):
    path = CASES / f"{name}.patch"
    assert "deliberate test bug" in path.read_text().splitlines()[0]
    faults = upward_imports(planted_copy(tmp_path, path))
    assert len(faults) == 1 and faults[0].endswith(fault), faults


def test_import_inside_a_function_is_caught(tmp_path):
    root = planted_copy(tmp_path, CASES / "rules_imports_row.patch")
    text = (root / "rerow" / "rules.py").read_text()
    moved = text.replace("from rerow.row import", "def _late():\n    from rerow.row import", 1)
    (root / "rerow" / "rules.py").write_text(moved)
    assert any(fault.endswith("rerow.rules imports rerow.row") for fault in upward_imports(root))


def test_relative_import_is_resolved(tmp_path):
    for package in PACKAGES:
        (tmp_path / package).mkdir()
        (tmp_path / package / "__init__.py").write_text("")
    (tmp_path / "rerow" / "row.py").write_text("")
    (tmp_path / "rerow" / "rules.py").write_text("from . import row\nfrom .row import draw_template\n")
    assert len(upward_imports(tmp_path)) == 2


def test_module_in_no_layer_fails(tmp_path):
    root = planted_copy(tmp_path, CASES / "rules_imports_row.patch")
    (root / "rerow" / "stray.py").write_text("import math\n")
    with pytest.raises(LayerError, match="rerow.stray lies in no layer"):
        upward_imports(root)


def test_file_that_does_not_parse_fails(tmp_path):
    root = planted_copy(tmp_path, CASES / "rules_imports_row.patch")
    (root / "rerow" / "layout.py").write_text("def broken(:\n")
    with pytest.raises(LayerError, match="cannot be read"):
        upward_imports(root)


def test_empty_tree_fails(tmp_path):
    with pytest.raises(LayerError, match="no Python files"):
        upward_imports(tmp_path)
