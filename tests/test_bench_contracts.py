# Names that one bench takes from another

import ast
import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = sorted((ROOT / "benches").glob("*.py"))


def borrowed(path):
    """(module, attribute, line) of every use of a bench module imported with 'from benches import'."""
    tree = ast.parse(path.read_text())
    modules = {alias.asname or alias.name for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
               and node.module == "benches" for alias in node.names}
    return [(node.value.id, node.attr, node.lineno) for node in ast.walk(tree)
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in modules]


# Check every borrowed name exists, since a merge once dropped one that another bench still read
@pytest.mark.parametrize("path", BENCHES, ids=[path.stem for path in BENCHES])
def test_borrowed_names_exist(path):
    missing = [f"{path.name}:{line} {module}.{name}" for module, name, line in borrowed(path)
               if not hasattr(importlib.import_module(f"benches.{module}"), name)]
    assert not missing, "names that no longer exist: " + ", ".join(missing)


# Check the scan finds a dropped name
def test_scan_finds_missing_name(tmp_path):
    source = tmp_path / "bench.py"
    source.write_text("from benches import vco\n\nvco.NO_SUCH_NAME\nvco.sweep\n")
    found = borrowed(source)
    assert ("vco", "NO_SUCH_NAME", 3) in found and ("vco", "sweep", 4) in found
    assert not hasattr(importlib.import_module("benches.vco"), "NO_SUCH_NAME")
