# ==============================================================================
# test_slice_datasheet.py    floor plan and block page of the slice
# ==============================================================================

import json
import re
import shutil
from pathlib import Path

import pytest

from jetcml import char, datasheet
from jetcml.datasheet import DatasheetError

from test_datasheet import png_size, refuse_transfer, section, table_rows, titles

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "tests" / "fixtures" / "signoff_report.json"
SLICE = "jetcml_slice"
CELLS = ["cml_tap", "cml_bias", "cml_buf", "cml_latch_r", "cml_latch_p"]
RUN = "abc1234"

# instance, cell, x and width in um, left to right
ROW = [
    ("XTAPL", "cml_tap",     0.0,    7.68),
    ("XBIAS", "cml_bias",    7.68,   263.04),
    ("XRM",   "cml_latch_r", 270.72, 38.4),
    ("XRS",   "cml_latch_r", 309.12, 38.4),
    ("XCLKR", "cml_buf",     347.52, 24.48),
    ("XCLKP", "cml_buf",     372.0,  24.48),
    ("XPM",   "cml_latch_p", 396.48, 32.64),
    ("XPS",   "cml_latch_p", 429.12, 32.64),
    ("XTAPR", "cml_tap",     461.76, 7.68),
]
RAILS = [("VSS", 0.0, 0.44), ("VBN", 0.84, 0.30), ("VDD", 3.78, 0.44), ("VBP", 6.72, 0.30),
         ("VSS", 7.56, 0.44)]

# figures and items of the slice that the fixture report predates
FIGURES = {"jetcml_slice.area_um2": 2407.68, "spec.slice_swing_r": 15.332,
           "spec.slice_swing_p": 34.4137, "spec.slice_tail_margin": 51.744,
           "spec.slice_divides_cold_tt": 208.7, "spec.slice_divides_cold_ss": 0.0,
           "spec.slice_divides_cold_tt_low": 0.0,
           "spec.slice_balance_margin": 98.08, "spec.slice_divides_powerup": 0.0}
ITEMS = {
    "drc":      [("jetcml_slice", "pass", "no violation")],
    "lvs":      [("jetcml_slice", "pass", "91 devices and 32 ports match")],
    "lef":      [("jetcml_slice/size", "pass", "300.48 by 7.56 um")],
    "logic":    [("jetcml_slice/bench", "fail", "bench slice: slice_swing_r missed")],
    "original": [("jetcml_slice", "pass", "it differs from all 168 kit cells")],
}


@pytest.fixture
def tree(tmp_path):
    """A repository tree with the committed slice inputs and those of its cells."""
    for cell in CELLS + [SLICE]:
        (tmp_path / "cells" / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.cdl", tmp_path / "cells" / cell)
        (tmp_path / "lef").mkdir(exist_ok=True)
        shutil.copy(ROOT / "lef" / f"{cell}.lef", tmp_path / "lef")
    shutil.copy(ROOT / "cells" / SLICE / f"{SLICE}.toml", tmp_path / "cells" / SLICE)
    (tmp_path / "template").mkdir()
    shutil.copy(ROOT / "template" / "jetcml.rb", tmp_path / "template")
    (tmp_path / "tables").mkdir()
    shutil.copy(ROOT / "tables" / f"{SLICE}.csv", tmp_path / "tables")
    (tmp_path / "signoff").mkdir()
    for name in ("jetcml.toml", "jetcml.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff")

    data = json.loads(REPORT.read_text())
    data["figures"].update(FIGURES)
    for check, items in ITEMS.items():
        data["checks"][check]["items"] += [{"name": name, "status": status, "text": text}
                                           for name, status, text in items]
    report = tmp_path / "build" / "signoff" / "jetcml" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps(data))
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def render(tree, **options):
    return datasheet.render(SLICE, refuse_transfer, root=tree, run=RUN, **options)


# ------------------------------------------------------------------ floor plan
def test_floorplan_follows_the_schematic_order(tree):
    plan = datasheet.floorplan(SLICE, tree)
    found = [(place.instance, place.cell, place.x, place.width) for place in plan.placements]
    assert found == ROW
    assert (plan.width, plan.height) == (469.44, 7.56)
    assert plan.rails == tuple(RAILS)


def test_floorplan_takes_a_new_order_from_the_schematic(tree):
    cdl = tree / "cells" / SLICE / f"{SLICE}.cdl"
    text = cdl.read_text()
    clock = next(line for line in text.splitlines() if line.startswith("XCLK"))
    edit(cdl, clock + "\n", "")
    edit(cdl, "XTAPR", clock + "\nXTAPR")
    plan = datasheet.floorplan(SLICE, tree)
    assert [place.instance for place in plan.placements] == [
        "XTAPL", "XBIAS", "XRM", "XRS", "XCLKP", "XPM", "XPS", "XCLKR", "XTAPR"]
    assert [place.x for place in plan.placements][2:8] == [270.72, 309.12, 347.52, 372.0, 404.64,
                                                           437.28]


def test_rails_follow_the_row_template(tree):
    edit(tree / "template" / "jetcml.rb", "VDD_Y         = 3.78", "VDD_Y         = 3.9")
    rails = datasheet.floorplan(SLICE, tree).rails
    assert ("VDD", 3.9, 0.44) in rails


def test_row_template_without_a_rail_fails(tree):
    edit(tree / "template" / "jetcml.rb", "VBP_Y", "VBP_LEVEL")
    with pytest.raises(DatasheetError, match="gives no VBP_Y"):
        datasheet.floorplan(SLICE, tree)


def test_missing_cell_abstract_fails(tree):
    (tree / "lef" / "cml_buf.lef").unlink()
    with pytest.raises(DatasheetError, match=r"abstract \S*cml_buf.lef is missing"):
        datasheet.floorplan(SLICE, tree)


def test_cell_abstract_without_size_fails(tree):
    edit(tree / "lef" / "cml_latch_p.lef", "  SIZE 32.64 BY 7.56 ;\n", "")
    with pytest.raises(DatasheetError, match="no SIZE for cml_latch_p"):
        datasheet.floorplan(SLICE, tree)


@pytest.mark.parametrize("cell, old, new, total", [
    (SLICE, "SIZE 469.44 BY", "SIZE 469.92 BY", "469.44"),
    ("cml_tap", "SIZE 7.68 BY", "SIZE 8.16 BY", "470.4"),
])
def test_widths_that_miss_the_slice_width_fail(tree, cell, old, new, total):
    edit(tree / "lef" / f"{cell}.lef", old, new)
    with pytest.raises(DatasheetError, match=f"add up to {total} um"):
        datasheet.floorplan(SLICE, tree)


def test_cell_of_another_height_fails(tree):
    edit(tree / "lef" / "cml_buf.lef", "BY 7.56", "BY 8.4")
    with pytest.raises(DatasheetError, match="cml_buf is 8.4 um high"):
        datasheet.floorplan(SLICE, tree)


def test_floorplan_picture_is_small_and_repeatable(tree, tmp_path):
    plan = datasheet.floorplan(SLICE, tree)
    datasheet.plot_floorplan(plan, tmp_path / "one.png")
    datasheet.plot_floorplan(plan, tmp_path / "two.png")
    assert png_size(tmp_path / "one.png") == (1200, 312)
    assert (tmp_path / "one.png").read_bytes() == (tmp_path / "two.png").read_bytes()
    assert (tmp_path / "one.png").stat().st_size < 60_000


# ------------------------------------------------------------------ block page
def test_block_page_has_its_own_sections(tree):
    page = render(tree)
    assert page.splitlines()[0].startswith(".. Generated by jetcml/datasheet.py")
    assert titles(page) == [("1", "Function"), ("2", "Floor plan"), ("3", "Pins"), ("4", "Bias"),
                            ("5", "Characterisation"), ("6", "Specification"), ("7", "Sign-off")]
    assert "Devices" not in page


def test_block_page_shows_the_floorplan(tree):
    text = section(render(tree), "2 Floor plan")
    assert ".. figure:: jetcml_slice_floorplan.png" in text
    assert "stretched 11 times" in text
    rows = table_rows(text)
    assert rows[0] == ["Instance", "Cell", "x (um)", "Width (um)", "Sites"]
    assert [row[:2] for row in rows[1:]] == [[f"``{name}``", cell] for name, cell, _, _ in ROW]
    assert rows[3][2:] == ["270.72", "38.4", "80"]
    assert rows[5][2:] == ["347.52", "24.48", "51"]
    assert "holds 978 sites of 0.48 um" in text


def test_block_page_groups_the_pins(tree):
    text = section(render(tree), "3 Pins")
    groups = table_rows(text)
    assert groups[0] == ["Instance", "Cell", "Inputs", "Outputs", "Cell pins"]
    latch = lambda prefix: [" ".join(f"``{prefix}_{pin}``" for pin in ["D", "D_N", "CK", "CK_N"]),
                            f"``{prefix}_Q`` ``{prefix}_Q_N``", "D, D_N, CK, CK_N, Q, Q_N"]
    clock = lambda side: ["", f"``CK{side}`` ``CK{side}_N``", "Y, Y_N"]
    assert [row[0] for row in groups[1:]] == ["``XRM``", "``XRS``", "``XCLKR``", "``XCLKP``",
                                              "``XPM``", "``XPS``"]
    assert [row[2:] for row in groups[1:]] == [latch("RM"), latch("RS"), clock("R"), clock("P"),
                                               latch("PM"), latch("PS")]
    assert groups[3][1] == "cml_buf"
    assert len(groups) == 7
    # both clock buffers take the one clock input
    shared = table_rows(text[text.index("reach more than one cell"):])
    assert [row[0] for row in shared[1:]] == ["``CLK``", "``CLK_N``", "``VBN``", "``VBP``",
                                              "``VDD``", "``VSS``"]


def test_block_page_gives_spec_and_signoff(tree):
    page = render(tree)
    spec = section(page, "6 Specification")
    assert "``slice_swing_r``" in spec and "``slice_tail_margin``" in spec
    assert "The rows of benches slice and slice_powerup in" in spec
    assert "   * - ``slice_divides_powerup`` (project)\n     - ``slice_powerup.divide_mv``" in spec
    signoff = section(page, "7 Sign-off")
    assert "   * - logic\n     - ``jetcml_slice/bench``\n     - fail" in signoff


def test_block_page_parses_without_warnings(tree, tmp_path):
    from docutils.core import publish_doctree

    messages = tmp_path / "docutils.txt"
    with open(messages, "w") as stream:
        publish_doctree(render(tree), settings_overrides={"report_level": 1, "halt_level": 5,
                                                          "warning_stream": stream})
    assert messages.read_text() == ""


def test_block_page_draws_into_the_folder_given(tree, tmp_path):
    render(tree, image_dir=tmp_path / "pages")
    assert png_size(tmp_path / "pages" / "jetcml_slice_floorplan.png") == (1200, 312)


def test_block_page_with_a_missing_cell_abstract_fails(tree):
    (tree / "lef" / "cml_bias.lef").unlink()
    with pytest.raises(DatasheetError, match="cml_bias.lef is missing"):
        render(tree)


def test_command_writes_the_page_and_its_floorplan(tree, monkeypatch):
    monkeypatch.chdir(tree)
    monkeypatch.setattr(char, "current_run", lambda: RUN)
    out = Path("build/datasheets/jetcml_slice.rst")
    assert datasheet.main([SLICE, "--table", "tables/jetcml_slice.csv", "--out", str(out)]) == 0
    assert re.search(r"^\.\. figure:: jetcml_slice_floorplan\.png$", out.read_text(), re.MULTILINE)
    assert (out.parent / "jetcml_slice_floorplan.png").is_file()
