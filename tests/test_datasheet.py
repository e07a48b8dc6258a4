import csv
from pathlib import Path

import pytest

from erbank import datasheet
from erbank.characterise import liberty
from erbank.characterise.config import Corner
from erbank.characterise.measure import CharacterisationError
from tests.test_characterise_liberty import CELL, results

ROOT = Path(__file__).parent.parent
VALUES = ROOT / "build/signoff/erbank/spec/values.csv"
SLOW = Corner("ss_025C_0v50", "ss", 0.5, 25.0)
TYPICAL = Corner("tt_025C_0v50", "tt", 0.5, 25.0)


def libraries():
    return {corner.name: liberty.write(corner, [(CELL, "netlist.spice", 6.44, results())]) for corner in (TYPICAL, SLOW)}


@pytest.mark.parametrize("vmin", [(300.0, 325.0), (325.0, 300.0)])
def test_the_lowest_supply_is_the_greater_of_the_corners(vmin):
    values = {("vmin", "tt_025C_0v50"): vmin[0], ("vmin", "ss_025C_0v50"): vmin[1]}
    text = datasheet.write(CELL.name, libraries(), values)
    assert "Every margin holds from 325 mV up at both corners." in text


def test_a_margin_not_measured_is_said_so():
    text = datasheet.write(CELL.name, libraries(), {("vmin", "tt_025C_0v50"): 300.0, ("hold", "ss_025C_0v50"): 37.1})
    assert text.count("     - not measured") == 4
    assert "is not measured at every corner yet" in text
    assert "37.1" in text


def test_delays_come_from_the_table_centre():
    text = datasheet.write(CELL.name, libraries(), {})
    # cell_rise of D to Q at the centre of results(): 1.2 * 250 * (1 + 0.2 + 0.04) ns
    assert f"   * - D to Q\n     - {1.2 * 250 * 1.24:.1f} / {250 * 1.24:.1f}" in text


@pytest.mark.parametrize("change", [('pin ("GATE")', 'pin ("GATE_N")'), ("cell_rise", "cell_rose"), ('"lat1_1_delay"', '"lat1_1_delays"')])
def test_a_garbled_liberty_fails(change):
    garbled = {name: text.replace(*change) for name, text in libraries().items()}
    with pytest.raises(CharacterisationError):
        datasheet.write(CELL.name, garbled, {})


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert datasheet.main([CELL.name, "--liberty", str(tmp_path / "erbank__tt_025C_0v50.lib"), "--values", str(tmp_path / "values.csv"),
                           "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_committed_datasheets_are_rebuilt_alike(tmp_path):
    """Needs the values of a finished sign-off run, which CI makes before the tests."""
    assert VALUES.is_file(), f"{VALUES} is missing: run make signoff first"
    cells = [row for row in csv.DictReader(VALUES.open())]
    assert cells
    for committed in sorted((ROOT / "doc/cells").glob("erbank__*.rst")):
        name = committed.stem
        out = tmp_path / committed.name
        lib = ["lib/erbank__tt_025C_0v50.lib", "lib/erbank__ss_025C_0v50.lib"]
        assert datasheet.main([name, "--liberty", *[str(ROOT / path) for path in lib], "--values", str(VALUES), "--out", str(out)]) == 0
        body = out.read_text().split("\n", 1)[1]
        assert committed.read_text().split("\n", 1)[1] == body, f"{committed} differs from the one rebuilt; run make datasheets"
