import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "runs" / "rfbit_1_hold.lib"
sys.path.insert(0, str(ROOT / "runs"))
import hold_check  # noqa: E402

CheckError = hold_check.CheckError
CORNER = "ss_025C_0v50"


def test_the_centre_of_the_hold_rising_tables_is_read():
    found = hold_check.liberty_hold(CASE.read_text(), CORNER)
    assert found["rise"] == pytest.approx((40e-9, 418.3e-9, 418.3e-9))
    assert found["fall"] == pytest.approx((300e-9, 418.3e-9, 418.3e-9))


def test_the_group_against_wwl_is_not_taken():
    text = CASE.read_text().replace('"60, 40, -150"', '"60, 45, -150"', 1)
    assert hold_check.liberty_hold(text, CORNER)["rise"][0] == pytest.approx(40e-9)


MARK = 'related_pin : "WWL_N";'
# each change is made once, after MARK where the text is found there, and before it otherwise
GARBLED = {
    "no group": (MARK, 'related_pin : "WWL";'),
    "no hold rising": ('timing_type : "hold_rising";', 'timing_type : "setup_rising";'),
    "no cell": ('cell ("erbank__rfbit_1")', 'cell ("erbank__rfbit2r_1")'),
    "no pin": ('pin ("D")', 'pin ("D0")'),
    "word": ('"320, 300, 120"', '"320, 3O0, 120"'),
    "two by three": ('                    "320, 300, 120", \\\n', ""),
    "not finite": ('"60, 40, -150"', '"60, nan, -150"'),
    "no template": ('lu_table_template ("rfbit_1_constraint")', 'lu_table_template ("rfbit_1_pulse")'),
    "index": ('index_2 ("46.48, 418.3, 3765");', 'index_2 ("46.48, 418.3");'),
    "variable": ('variable_2 : "constrained_pin_transition";', 'variable_2 : "related_pin_transition";'),
    "unit": ('time_unit : "1ns";', 'time_unit : "1ps";'),
    "corner": ('default_operating_conditions : "ss_025C_0v50";', 'default_operating_conditions : "tt_025C_0v50";'),
    "unclosed": ("    }\n}\n", "    }\n"),
}


def garbled(old, new):
    head, tail = CASE.read_text().split(MARK)
    if old in MARK + tail:
        tail = (MARK + tail).replace(old, new, 1)
    else:
        assert old in head
        head, tail = head.replace(old, new, 1), MARK + tail
    return head + tail


@pytest.mark.parametrize("how", GARBLED)
def test_a_missing_group_or_garbled_liberty_fails(how):
    with pytest.raises(CheckError):
        hold_check.liberty_hold(garbled(*GARBLED[how]), CORNER)


def test_a_liberty_of_another_corner_fails():
    with pytest.raises(CheckError):
        hold_check.liberty_hold(CASE.read_text(), "tt_025C_0v50")


@pytest.mark.parametrize("stated, step", [(300e-9, 6e-9), (-1100e-9, 22e-9), (40e-9, 2e-9), (0.0, 2e-9)])
def test_the_resolution_is_a_fiftieth_or_two_nanoseconds(stated, step):
    assert hold_check.resolution_of(stated) == pytest.approx(step)


# with the transient's hold at 400 ns the Liberty may lie between 300 ns (a quarter of 400 below) and 533.3 ns (a
# quarter of 533.3 above)
@pytest.mark.parametrize("stated, covers, within", [(533.2, True, True), (533.5, True, False), (300.1, False, True), (299.9, False, False),
                                                    (800.0, True, False), (200.0, False, False), (400.0, True, True)])
def test_the_holds_must_agree_within_a_quarter_of_the_larger(stated, covers, within):
    found = hold_check.compare(400e-9, stated * 1e-9, 2e-9)
    assert found[0] == covers and found[3] == within
    assert found[1] == pytest.approx((stated - 400) * 1e-9)


# with the transient's hold at -1075 ns the Liberty may lie between -1433.3 ns and -806.25 ns
@pytest.mark.parametrize("stated, covers, within", [(-806.5, True, True), (-806.0, True, False), (-1433.2, False, True), (-1433.5, False, False)])
def test_the_holds_must_agree_for_negative_figures(stated, covers, within):
    found = hold_check.compare(-1075e-9, stated * 1e-9, 2e-9)
    assert found[0] == covers and found[3] == within


@pytest.mark.parametrize("stated, within", [(15.9, True), (16.1, False), (4.1, True), (3.9, False)])
def test_two_resolutions_are_allowed_when_the_holds_are_short(stated, within):
    assert hold_check.compare(10e-9, stated * 1e-9, 3e-9)[3] == within


@pytest.mark.parametrize("transient, stated, step", [("-1075", 300e-9, 2e-9), (math.nan, 300e-9, 2e-9), (-1075e-9, math.inf, 2e-9),
                                                     (-1075e-9, None, 2e-9), (-1075e-9, 300e-9, 0.0)])
def test_a_garbled_figure_fails(transient, stated, step):
    with pytest.raises(CheckError):
        hold_check.compare(transient, stated, step)


def stored(peak, end, old=0):
    time = np.linspace(0, 10e-6, 1001)
    bump = peak * np.exp(-((time - 4e-6) / 0.5e-6) ** 2)
    away = np.where(time < 6e-6, bump, end)
    return time, 0.5 * (away if old == 0 else 1 - away)


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("peak, end, kept", [(0.0, 0.0, True), (0.49, 0.0, True), (0.51, 0.0, False), (0.2, 0.29, True), (0.2, 0.31, False),
                                             (0.2, 1.0, False)])
def test_the_old_level_is_kept_with_no_glitch_past_half(old, peak, end, kept):
    time, volts = stored(peak, end, old)
    assert hold_check.kept(time, volts, old) == kept


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["hold_check.py", *arguments])
    return hold_check.main()


def test_a_missing_liberty_fails_with_a_clear_error(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, "--liberty", str(tmp_path / "none.lib"), "--corner", CORNER) == 1
    assert "there is no Liberty" in capsys.readouterr().err


def test_a_liberty_without_the_group_fails_with_a_clear_error(monkeypatch, tmp_path, capsys):
    (tmp_path / "case.lib").write_text(CASE.read_text().replace('related_pin : "WWL_N";', 'related_pin : "WWL";'))
    assert run_main(monkeypatch, "--liberty", str(tmp_path / "case.lib"), "--corner", CORNER) == 1
    assert "related_pin WWL_N" in capsys.readouterr().err


def with_driver(text):
    """The case with an erbank__wwldrv_4 cell and no template of its own."""
    head, tail = text.rsplit("}", 1)
    return head + '    cell ("erbank__wwldrv_4") {\n        area : 8.7584;\n    }\n}' + tail


def test_a_liberty_with_the_driver_but_without_its_template_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "case.lib").write_text(with_driver(CASE.read_text()))
    assert run_main(monkeypatch, "--liberty", str(tmp_path / "case.lib"), "--corner", CORNER) == 1
    assert "lu_table_template (wwldrv_4_delay)" in capsys.readouterr().err


def test_a_driver_netlist_without_the_subckt_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "erbank__rfbit_1.spice").write_text((ROOT / "cells" / "erbank__rfbit_1.cdl").read_text())
    (tmp_path / "erbank__wwldrv_4.spice").write_text((tmp_path / "erbank__rfbit_1.spice").read_text())
    assert run_main(monkeypatch, "--liberty", str(CASE), "--corner", CORNER, "--extracted", str(tmp_path)) == 1
    assert ".subckt erbank__wwldrv_4, not one" in capsys.readouterr().err


def test_a_missing_driver_netlist_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "erbank__rfbit_1.spice").write_text((ROOT / "cells" / "erbank__rfbit_1.cdl").read_text())
    assert run_main(monkeypatch, "--liberty", str(CASE), "--corner", CORNER, "--extracted", str(tmp_path)) == 1
    assert "there is no netlist" in capsys.readouterr().err
