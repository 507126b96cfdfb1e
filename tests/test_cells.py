# ==============================================================================
# test_cells.py    cell description files and the kit comparison area
# ==============================================================================

import os
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from jetcml import abstract, cells
from jetcml.char import CharError, supply
from jetcml.char.__main__ import kit_area

ROOT = Path(__file__).resolve().parents[1]
CELL_FILE = ROOT / "cells" / "cml_buf" / "cml_buf.toml"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SWITCHING = ["swing_mv", "tail_ua", "gain_vv", "delay_ps", "toggle_ghz", "tail_vds_mv", "tail_margin_mv"]


def cell_tree(tmp_path, old=None, new=None):
    """A tree holding the committed cml_buf description, its first match of old edited."""
    folder = tmp_path / "cells" / "cml_buf"
    folder.mkdir(parents=True)
    text = CELL_FILE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (folder / "cml_buf.toml").write_text(text)
    return tmp_path


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent") / KIT_LEF
    if not path.is_file():
        pytest.fail(f"the kit LEF {KIT_LEF} is not under PDK_ROOT ({root})")
    return path


# ------------------------------------------------------------------ committed file
def test_committed_cell_file_loads():
    cell = cells.load("cml_buf", ROOT)
    assert cell.signoff_bench == "buf"
    assert [bench.deck for bench in cell.benches] == [
        "benches/buf.sp", "benches/buf_cin.sp", "benches/buf_supply.sp"]
    assert [bench.supply for bench in cell.benches] == [None, None, "supply.txt"]
    assert [figure.name for figure in cell.figures] == SWITCHING + ["cin_ff"] + supply.FIGURES
    assert list(cell.pins) == ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]
    assert cell.transfer_bench == "benches/buf_transfer.sp"
    assert cell.kit.name == "kit_buf_1_pair"
    assert cell.kit.cells == ("sg13g2_buf_1", "sg13g2_buf_1")
    assert cell.kit.corners == ("tt",)
    assert [bench.names for bench in cell.kit.benches] == [["delay_ps"], supply.FIGURES]


def test_every_bench_deck_is_there():
    cell = cells.load("cml_buf", ROOT)
    decks = [bench.deck for bench in cell.benches + cell.kit.benches] + [cell.transfer_bench]
    assert [deck for deck in decks if not (ROOT / deck).is_file()] == []


# ------------------------------------------------------------------ faults
def test_missing_cell_file_fails(tmp_path):
    with pytest.raises(CharError, match="no description file"):
        cells.load("cml_buf", tmp_path)


def test_garbled_cell_file_fails(tmp_path):
    root = cell_tree(tmp_path, 'signoff_bench = "buf"', 'signoff_bench = "buf')
    with pytest.raises(CharError, match="garbled"):
        cells.load("cml_buf", root)


@pytest.mark.parametrize("more", ['more_benches = "slice_powerup"', 'more_benches = ["a", "a"]',
                                  'more_benches = ["buf"]', 'more_benches = [""]', 'more_benches = [1]'])
def test_garbled_more_benches_fail(tmp_path, more):
    root = cell_tree(tmp_path, 'signoff_bench = "buf"', f'signoff_bench = "buf"\n{more}')
    with pytest.raises(CharError, match="more_benches"):
        cells.load("cml_buf", root)


def test_more_benches_are_read(tmp_path):
    root = cell_tree(tmp_path, 'signoff_bench = "buf"', 'signoff_bench = "buf"\nmore_benches = ["buf_start"]')
    assert cells.load("cml_buf", root).more_benches == ("buf_start",)
    assert cells.load("cml_buf", cell_tree(tmp_path / "plain", "", "")).more_benches == ()


def test_bench_without_figures_fails(tmp_path):
    root = cell_tree(tmp_path, """figures = [
    { name = "cin_ff", label = "Input capacitance of A", unit = "fF" },
]""", "")
    with pytest.raises(CharError, match="bench 2 has no figures"):
        cells.load("cml_buf", root)


def test_bench_with_an_empty_figure_list_fails(tmp_path):
    root = cell_tree(tmp_path, """figures = [
    { name = "cin_ff", label = "Input capacitance of A", unit = "fF" },
]""", "figures = []")
    with pytest.raises(CharError, match="bench 2 has no figure"):
        cells.load("cml_buf", root)


def test_figure_repeated_in_another_bench_fails(tmp_path):
    root = cell_tree(tmp_path, '{ name = "cin_ff",', '{ name = "delay_ps",')
    with pytest.raises(CharError, match="repeats the figure delay_ps"):
        cells.load("cml_buf", root)


def test_figure_repeated_in_its_bench_fails(tmp_path):
    root = cell_tree(tmp_path, '{ name = "gain_vv",', '{ name = "swing_mv",')
    with pytest.raises(CharError, match="repeats the figure swing_mv"):
        cells.load("cml_buf", root)


POWER = '    { name = "power_uw",    label = "Power",              unit = "uW" },\n'
PEAK  = '    { name = "idd_pp_ua",   label = "IDD peak to peak",   unit = "uA" },\n'
RMS   = '    { name = "idd_rms_ua",  label = "IDD RMS about mean", unit = "uA" },\n'
EXTRA = '    { name = "idd_max_ua",  label = "IDD maximum",        unit = "uA" },\n'


@pytest.mark.parametrize("old, new", [(POWER, ""), (PEAK + RMS, RMS + PEAK),
                                      (POWER, POWER + EXTRA)])
def test_supply_bench_of_other_figures_fails(tmp_path, old, new):
    root = cell_tree(tmp_path, old, new)
    with pytest.raises(CharError, match="supply bench"):
        cells.load("cml_buf", root)


def test_kit_without_corners_fails(tmp_path):
    root = cell_tree(tmp_path, 'corners = ["tt"]\n', "")
    with pytest.raises(CharError, match=r"\[kit\] has no corners"):
        cells.load("cml_buf", root)


def test_kit_with_no_corner_fails(tmp_path):
    root = cell_tree(tmp_path, 'corners = ["tt"]', "corners = []")
    with pytest.raises(CharError, match="corners is garbled"):
        cells.load("cml_buf", root)


@pytest.mark.parametrize("old, new", [
    ('setup  = """\nBoth inputs sit', 'unused = """\nBoth inputs sit'),
    ('bench  = "benches/buf_transfer.sp"\n', ""),
    ('title  = "Transfer curve"\n', ""),
    ('input  = "Differential input A - A_N (V)"\n', ""),
    ('sweep  = [-0.3, 0.3, 0.005]\n', ""),
])
def test_transfer_without_a_key_fails(tmp_path, old, new):
    root = cell_tree(tmp_path, old, new)
    with pytest.raises(CharError, match=r"\[transfer\] has no (bench|setup|title|input|sweep)"):
        cells.load("cml_buf", root)


@pytest.mark.parametrize("sweep", ["[0.3, -0.3, 0.005]", "[-0.3, 0.3, 0.007]", "[-0.3, 0.3]",
                                   '[-0.3, 0.3, "5m"]', "[-0.3, 0.3, 0]"])
def test_garbled_transfer_sweep_fails(tmp_path, sweep):
    root = cell_tree(tmp_path, "sweep  = [-0.3, 0.3, 0.005]", f"sweep  = {sweep}")
    with pytest.raises(CharError, match="sweep"):
        cells.load("cml_buf", root)


def test_transfer_sweep_is_read():
    cell = cells.load("cml_buf")
    assert cell.transfer_sweep == (-0.3, 0.3, 0.005)
    assert cell.transfer_axes == ("Differential input A - A_N (V)", "Differential output Y - Y_N (V)")


def test_pin_without_text_fails(tmp_path):
    root = cell_tree(tmp_path, 'VBP = "PMOS load bias strap, runs through the cell and is not '
                               'used by it."', 'VBP = " "')
    with pytest.raises(CharError, match="pin description"):
        cells.load("cml_buf", root)


# ------------------------------------------------------------------ kit paths
def test_kit_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT"):
        cells.expand("$PDK_ROOT/" + KIT_LEF)


def test_kit_path_is_expanded(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/kits")
    assert cells.expand("$PDK_ROOT/" + KIT_LEF) == "/opt/kits/" + KIT_LEF
    assert cells.expand("benches/buf.sp") == "benches/buf.sp"


# ------------------------------------------------------------------ kit area
def test_size_of_the_kit_buffer():
    assert abstract.lef_size(kit_lef(), "sg13g2_buf_1") == (pytest.approx(1.92),
                                                             pytest.approx(3.78))


def test_kit_area_is_both_buffers():
    width, height = abstract.lef_size(kit_lef(), "sg13g2_buf_1")
    kit = cells.load("cml_buf", ROOT).kit
    assert kit_area(kit) == pytest.approx(2 * width * height)


def test_missing_kit_macro_fails():
    with pytest.raises(CharError, match="no MACRO sg13g2_buf_99"):
        abstract.lef_size(kit_lef(), "sg13g2_buf_99")


def test_kit_area_of_a_missing_macro_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    shutil.copy(kit_lef(), lef)
    kit = cells.load("cml_buf", ROOT).kit
    kit = replace(kit, lef=str(lef), cells=("sg13g2_buf_1", "sg13g2_buf_99"))
    with pytest.raises(CharError, match="sg13g2_buf_99"):
        kit_area(kit)


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO probe\n  CLASS CORE ;\nEND probe\n")
    with pytest.raises(CharError, match="no SIZE"):
        abstract.lef_size(lef, "probe")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        abstract.lef_size(tmp_path / "none.lef", "sg13g2_buf_1")
