# ==============================================================================
# test_readme.py    cell sizes of the README against the committed LEF
# ==============================================================================

import re
from pathlib import Path

import pytest

from jetcml import abstract

ROOT = Path(__file__).resolve().parent.parent
SITE = 0.48
ROW = re.compile(r"^\|\s*(\w+)\s*\|.*\|\s*(?:(\d+) sites, )?([0-9.]+) x ([0-9.]+) um\s*\|\s*$")


def readme_sizes(text):
    """Cell, sites (or None) and size of every row of the README's cell table."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            cell, sites, width, height = match.groups()
            rows[cell] = (int(sites) if sites else None, float(width), float(height))
    return rows


def test_table_is_read():
    rows = readme_sizes((ROOT / "README.md").read_text())
    assert "cml_buf" in rows and "jetcml_slice" in rows


@pytest.mark.parametrize("cell", sorted(readme_sizes((ROOT / "README.md").read_text())))
def test_size_is_that_of_the_lef(cell):
    sites, width, height = readme_sizes((ROOT / "README.md").read_text())[cell]
    lef_width, lef_height = abstract.lef_size(ROOT / "lef" / f"{cell}.lef", cell)
    assert (width, height) == pytest.approx((lef_width, lef_height), abs=1e-6)
    if sites is not None:
        assert sites * SITE == pytest.approx(lef_width, abs=1e-6)


def test_every_committed_cell_is_listed():
    rows = readme_sizes((ROOT / "README.md").read_text())
    cells = {path.stem for path in (ROOT / "lef").glob("*.lef")} - {"jetcml_site"}
    assert cells == set(rows)


def test_a_wrong_width_is_caught():
    rows = readme_sizes("| cml_buf | buffer | 50 sites, 24.48 x 7.56 um |")
    assert rows["cml_buf"][0] * SITE != pytest.approx(24.48, abs=1e-6)
