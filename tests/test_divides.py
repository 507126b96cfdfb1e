# ==============================================================================
# test_divides.py    fast hot divider command
# ==============================================================================

from pathlib import Path

import pytest

from jetcml.char import CharError
from jetcml.char import divides


def test_corner_is_fast_transistors_at_the_hot_top_of_the_range():
    corner = divides.FAST_HOT
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == ("ff", 1.32, 125, "bcs", "bcs")


def test_missing_latch_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing"):
        divides.run_divides(tmp_path / "none.spice", tmp_path)


def test_missing_load_netlist_fails(tmp_path):
    latch = tmp_path / "cells.spice"
    latch.write_text(".subckt cml_latch_r D D_N CK CK_N Q Q_N VBN VBP VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="missing"):
        divides.run_divides(latch, tmp_path, loads=tmp_path / "none.spice")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_command_without_its_environment_fails(monkeypatch, tmp_path, capsys, name):
    for each in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(each, str(tmp_path / each.lower()))
    monkeypatch.delenv(name)
    assert divides.main([]) == 1
    assert f"{name} is not set" in capsys.readouterr().err


def test_command_without_a_header_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert divides.main([]) == 1
    assert "header" in capsys.readouterr().err


DECK = """* deck
.ic v(m) = {vdd - 0.125} v(m_n) = {vdd - 0.175}
.end
"""


def test_master_start_keeps_the_deck():
    assert divides.with_start(DECK, "master") == DECK


def test_slave_start_puts_the_50_mv_on_the_slave_output():
    text = divides.with_start(DECK, "slave")
    assert ".ic v(q) = {vdd - 0.125} v(q_n) = {vdd - 0.175}\n" in text
    assert "v(m)" not in text


def test_unknown_start_fails():
    with pytest.raises(CharError, match="no start"):
        divides.with_start(DECK, "both")


@pytest.mark.parametrize("deck", ["* deck\n.end\n", DECK + DECK])
def test_deck_without_one_master_start_fails(deck):
    with pytest.raises(CharError, match="not once"):
        divides.with_start(deck, "slave")


def test_committed_deck_has_one_master_start():
    text = (Path(__file__).resolve().parents[1] / divides.DECK).read_text()
    assert divides.with_start(text, "slave").count("v(q) = {vdd - 0.125}") == 1
