"""Tests of the README's generated cell tables"""

from pathlib import Path

import pytest

from knit_slice.views import build, tables
from knit_slice.views.tables import TableError

ROOT = Path(__file__).resolve().parent.parent


def test_readme_tables_are_the_generated_ones():
    print("comparing the README's cell tables with knit-slice cells table")
    block = tables.render(build.known_cells(), build.CELLS)
    assert tables.find_block((ROOT / "README.md").read_text(), "README.md").group(0) == block


def test_pin_rows_join_each_pair():
    print("pin rows of ks_xor2_1")
    block = tables.render(["ks_xor2_1"], build.CELLS)
    assert "| A, A_N | input | pass input |" in block.splitlines()
    assert "| Y, Y_N | output | pass output |" in block.splitlines()
    assert "| ks_xor2_1 | dual-rail XOR2 and XNOR2 | 8 | 6 |" in block.splitlines()


def test_update_readme_replaces_only_the_block(tmp_path):
    print("writing the tables into a README with an old block")
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{tables.START}\nold\n{tables.END}\n\nafter\n")
    tables.update_readme(f"{tables.START}\nnew\n{tables.END}", readme)
    assert readme.read_text() == f"# title\n\n{tables.START}\nnew\n{tables.END}\n\nafter\n"


@pytest.mark.parametrize("text, count", [("# no tables\n", 0), (f"{tables.START}\n{tables.END}\n" * 2, 2)])
def test_readme_without_one_block_fails(tmp_path, text, count):
    print(f"writing the tables into a README with {count} blocks")
    readme = tmp_path / "README.md"
    readme.write_text(text)
    with pytest.raises(TableError) as caught:
        tables.update_readme("block", readme)
    assert str(caught.value) == f"{readme}: {count} blocks of generated cell tables; the README holds one"
    assert readme.read_text() == text


def test_missing_cell_description_fails(tmp_path):
    print("rendering a cell folder without cell.toml")
    folder = tmp_path / "ks_case_1"
    folder.mkdir()
    with pytest.raises(TableError) as caught:
        tables.render(["ks_case_1"], tmp_path)
    assert str(caught.value) == f"{folder / 'cell.toml'}: the cell description is missing"
