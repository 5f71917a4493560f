"""Tests of the package's stage order"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "knit_slice"
ORDER = ["layout", "views", "spice", "characterise", "size", "tile", "cli"]


def stage_of(path, root=ROOT):
    parts = path.relative_to(root / "knit_slice").with_suffix("").parts
    return parts[0] if len(parts) > 1 else parts[0] if parts[0] in ORDER else None


def imported_stages(path, root=ROOT):
    """The knit_slice stages that a module imports, absolute or relative."""
    tree = ast.parse(path.read_text(), str(path))
    package = path.relative_to(root).with_suffix("").parts[:-1]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name.split(".") for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = list(package[:len(package) - node.level + 1]) if node.level else []
            module = base + (node.module.split(".") if node.module else [])
            names = [module + [alias.name] for alias in node.names] if not node.module else [module]
        else:
            continue
        for name in names:
            if name[0] == "knit_slice" and len(name) > 1 and name[1] in ORDER:
                found.add(name[1])
    return found


def modules():
    return sorted(path for path in PACKAGE.rglob("*.py") if stage_of(path))


@pytest.mark.parametrize("path", modules(), ids=lambda path: path.relative_to(PACKAGE).as_posix())
def test_module_imports_only_earlier_stages(path):
    print(f"reading the imports of {path.relative_to(ROOT)}")
    stage = stage_of(path)
    later = set(ORDER[ORDER.index(stage) + 1:])
    assert not imported_stages(path) & later


def test_import_reader_sees_relative_and_absolute_imports(tmp_path):
    print("reading the imports of a module written for the test, in both forms")
    folder = tmp_path / "knit_slice" / "layout"
    folder.mkdir(parents=True)
    module = folder / "case.py"
    module.write_text("from ..views import build\nimport knit_slice.spice.run\nfrom .. import tile\nfrom . import kit\n")
    assert imported_stages(module, tmp_path) == {"layout", "views", "spice", "tile"}
    assert stage_of(module, tmp_path) == "layout"
