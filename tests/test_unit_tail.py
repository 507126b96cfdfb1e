# ==============================================================================
# test_unit_tail.py    every tail and reference diode is the unit device
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from jetcml import unit
from jetcml.char import CharError
from jetcml.unit import UnitError

ROOT = Path(__file__).resolve().parents[1]


def tree(tmp_path):
    """A copy of the files the check reads."""
    for part in ("template", "cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_project_uses_the_unit_tail():
    assert unit.check(ROOT) == []


def test_unit_tail_is_read_from_the_template():
    assert unit.unit_tail(ROOT / "template" / "jetcml.rb") == (51.0, 0.3, 34)


UNIT = "w=51u l=0.3u ng=34"


@pytest.mark.parametrize("size", ["w=51.01u l=0.3u ng=34", "w=51u l=0.31u ng=34",
                                  "w=51u l=0.3u ng=33"])
def test_cell_tail_just_off_the_unit_fails(tmp_path, size):
    root = tree(tmp_path)
    edit(root / "cells/cml_buf/cml_buf.cdl", UNIT, size)
    assert any("XM3" in problem for problem in unit.check(root))


def test_decoupling_capacitor_on_vbn_is_no_tail(tmp_path):
    root = tree(tmp_path)
    path = root / "cells/cml_buf/cml_buf.cdl"
    path.write_text(path.read_text().replace(
        ".ENDS cml_buf", "XMC VSS VBN VSS VSS sg13_lv_nmos w=3u l=2.8u ng=2\n.ENDS cml_buf"))
    assert unit.check(root) == []


def test_tail_with_its_drain_elsewhere_is_checked(tmp_path):
    root = tree(tmp_path)
    path = root / "cells/cml_buf/cml_buf.cdl"
    path.write_text(path.read_text().replace(
        ".ENDS cml_buf", "XMC Y VBN VSS VSS sg13_lv_nmos w=3u l=2.8u ng=2\n.ENDS cml_buf"))
    assert any("XMC is 3/2.8 um" in problem for problem in unit.check(root))


def test_old_unit_tail_fails(tmp_path):
    root = tree(tmp_path)
    edit(root / "cells/cml_buf/cml_buf.cdl", UNIT, "w=15u l=0.5u ng=10")
    assert any("XM3 is 15/0.5 um in 10 fingers" in problem for problem in unit.check(root))


def test_bench_reference_of_another_size_fails(tmp_path):
    root = tree(tmp_path)
    edit(root / "benches/buf_cin.sp", UNIT, "w=12u l=0.5u ng=8")
    assert any("buf_cin.sp" in problem for problem in unit.check(root))


def test_second_bench_reference_is_checked(tmp_path):
    root = tree(tmp_path)
    text = (root / "benches/buf.sp").read_text()
    assert "xmslice" in text
    line = next(line for line in text.splitlines() if line.startswith("xmslice"))
    edit(root / "benches/buf.sp", line, line.replace(UNIT, "w=15u l=0.5u ng=10"))
    assert any("xmslice" in problem for problem in unit.check(root))


def test_fixture_reference_of_another_size_fails(tmp_path):
    root = tree(tmp_path)
    edit(root / "signoff/jetcml.toml", UNIT, "w=51u l=0.5u ng=34")
    assert any("jetcml.toml" in problem for problem in unit.check(root))


@pytest.mark.parametrize("gate, found", [("VBN", True), ("vbn_slice", True), ("vbnx", False),
                                         ("A", False)])
def test_bias_gate_names(gate, found):
    devices = unit.gate_devices(f"XM3 T {gate} 0 0 sg13_lv_nmos w=51u l=0.3u ng=34\n", "x")
    assert bool(devices) is found


def test_sizes_in_metres_are_read():
    devices = unit.gate_devices("XM3 T VBN 0 0 sg13_lv_nmos w=15e-6 l=0.5e-6 ng=10\n", "x")
    assert devices == [("XM3", pytest.approx(15.0), pytest.approx(0.5), 10)]


def test_continued_line_is_read():
    devices = unit.gate_devices("XM3 T VBN 0 0 sg13_lv_nmos\n+ w=15u l=0.5u ng=10\n", "x")
    assert devices[0][1:] == (pytest.approx(15.0), pytest.approx(0.5), 10)


def test_garbled_size_fails():
    with pytest.raises(CharError, match="garbled"):
        unit.gate_devices("XM3 T VBN 0 0 sg13_lv_nmos w=fifteen l=0.5u\n", "x")


def test_missing_size_fails():
    with pytest.raises(UnitError, match="no l"):
        unit.gate_devices("XM3 T VBN 0 0 sg13_lv_nmos w=15u\n", "x")


def test_missing_template_fails(tmp_path):
    with pytest.raises(UnitError, match="missing"):
        unit.unit_tail(tmp_path / "jetcml.rb")


def test_template_without_unit_fails(tmp_path):
    template = tmp_path / "jetcml.rb"
    template.write_text("module Jetcml\nend\n")
    with pytest.raises(UnitError, match="UNIT_TAIL"):
        unit.unit_tail(template)


def test_tree_without_any_tail_fails(tmp_path):
    root = tree(tmp_path)
    shutil.rmtree(root / "cells")
    shutil.rmtree(root / "benches")
    (root / "signoff/jetcml.toml").write_text("")
    assert unit.check(root) == ["no device with its gate on VBN was found"]


def test_command_line_exit_codes(tmp_path):
    assert unit.main([str(ROOT)]) == 0
    root = tree(tmp_path)
    edit(root / "cells/cml_buf/cml_buf.cdl", UNIT, "w=12u l=0.5u ng=8")
    assert unit.main([str(root)]) == 1
    assert unit.main([str(tmp_path / "none")]) == 1
