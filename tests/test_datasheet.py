import csv
from pathlib import Path

import pytest

from erbank import datasheet
from erbank.characterise import liberty
from erbank.characterise.config import Corner
from erbank.characterise.measure import CharacterisationError
from tests.test_characterise_keys import CAM, cam_results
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
        assert datasheet.main([name, "--liberty", *[str(ROOT / path) for path in lib], "--values", str(VALUES),
                               "--skew", str(ROOT / "runs/word_skew.csv"), "--out", str(out)]) == 0
        body = out.read_text().split("\n", 1)[1]
        assert committed.read_text().split("\n", 1)[1] == body, f"{committed} differs from the one rebuilt; run make datasheets"


# register-file bits

CASES = Path(__file__).parent / "cases" / "datasheet"
SCALES = {"tt_025C_0v50": 1, "ss_025C_0v50": 4}
DELAYS = {("D", "combinational"): (101, 102), ("WWL", "rising_edge"): (111, 112), ("WWL_N", "falling_edge"): (113, 114),
          ("read", "three_state_enable"): (121, 122), ("read", "three_state_disable"): (-131, -132),
          ("read_n", "three_state_enable"): (123, 124), ("read_n", "three_state_disable"): (-133, -134)}
CONSTRAINTS = {("WWL", "setup_falling"): (141, 142), ("WWL", "hold_falling"): (-151, -152),
               ("WWL_N", "setup_rising"): (143, 144), ("WWL_N", "hold_rising"): (-153, -154)}
ENERGIES = {"D": (1.1, 1.2), "WWL": (0.31, 0.32), "WWL_N": (0.33, 0.34), "read": (0.05, 0.06), "read_n": (0.07, 0.08)}
CAPACITANCES = {"D": 1.1, "WWL": 0.9, "WWL_N": 1.25, "read": 1.05, "read_n": 0.65, "output": 1.02}
PORTS = {"erbank__rfbit_1": [("RWL", "RWL_N", "RBL")], "erbank__rfbit2r_1": [("RWL0", "RWL0_N", "RBL0"), ("RWL1", "RWL1_N", "RBL1")]}


def register_file(name, corner):
    """A hand-made Liberty of a register-file bit with its own value at the centre of every table, larger by 500 k for
    read port k and four times as large at ss."""
    scale = SCALES[corner]
    prefix = name.removeprefix("erbank__")

    def table(kind, template, centre, rows=3):
        lines = [", ".join(f"{scale * centre + 1000 * row + 100 * column:g}" for column in (-1, 0, 1))
                 for row in range(-(rows // 2), rows // 2 + 1)]
        return f'{kind} ("{prefix}_{template}") {{ values ("' + '", "'.join(lines) + '"); }\n'

    def timing(related, kind, tables):
        return f'timing () {{ related_pin : "{related}"; timing_type : "{kind}";\n' + "".join(tables) + "}\n"

    def pin(pin_name, direction, capacitance, body=""):
        return f'pin ("{pin_name}") {{ direction : "{direction}"; capacitance : {capacitance * (0.96 + 0.04 * scale):g};\n{body}}}\n'

    data = "".join(timing(related, kind, [table(f"{edge}_constraint", "constraint", value) for edge, value in zip(("rise", "fall"), values)])
                   for (related, kind), values in CONSTRAINTS.items())
    text = (f'library ("erbank__{corner}") {{ time_unit : "1ns";\n'
            f'lu_table_template ("{prefix}_delay") {{ index_1 ("10, {100 * scale}, 1000"); index_2 ("1, {4 + scale}, 16"); }}\n'
            f'cell ("{name}") {{ area : 13.7632; cell_leakage_power : {2.5 / scale:g};\n'
            'latch ("IQ", "IQ_N") { data_in : "D"; enable : "WWL"; }\n'
            + pin("D", "input", CAPACITANCES["D"], data)
            + pin("WWL", "input", CAPACITANCES["WWL"], timing("WWL", "min_pulse_width", [table("rise_constraint", "pulse", 161, 1)]))
            + pin("WWL_N", "input", CAPACITANCES["WWL_N"], timing("WWL_N", "min_pulse_width", [table("fall_constraint", "pulse", 162, 1)])))
    for port, (read, read_n, output) in enumerate(PORTS[name]):
        names = {"read": read, "read_n": read_n}
        text += pin(read, "input", CAPACITANCES["read"] + 0.01 * port) + pin(read_n, "input", CAPACITANCES["read_n"] + 0.01 * port)
        body = f'function : "IQ"; three_state : "!{read}&{read_n}";\n'
        for (related, kind), values in DELAYS.items():
            tables = [table(f"cell_{edge}", "delay", value + 500 * port) for edge, value in zip(("rise", "fall"), values)]
            body += timing(names.get(related, related), kind, tables)
        for related, values in ENERGIES.items():
            body += (f'internal_power () {{ related_pin : "{names.get(related, related)}";\n'
                     + "".join(table(f"{edge}_power", "energy", value + 500 * port) for edge, value in zip(("rise", "fall"), values)) + "}\n")
        text += pin(output, "output", CAPACITANCES["output"] + 0.01 * port, body)
    return text + "}\n}\n"


def register_files(name="erbank__rfbit_1"):
    return {corner: register_file(name, corner) for corner in SCALES}


def sheet(name="erbank__rfbit_1", libraries=None):
    values = datasheet.margins(CASES / "values.csv", name)
    return datasheet.write(name, libraries or register_files(name), values, datasheet.driver_skew(datasheet.skews(CASES / "word_skew.csv")))


def row(label, *cells):
    return "\n".join([f"   * - {label}", *(f"     - {cell}" for cell in cells)]) + "\n"


def test_the_register_file_arcs_take_their_own_groups():
    text = sheet()
    assert row("D to RBL", "101.0 / 102.0", "404.0 / 408.0") in text
    assert row("WWL rise to RBL", "111.0 / 112.0", "444.0 / 448.0") in text
    assert row("RWL rise to RBL (enable, Z to 1 / Z to 0)", "121.0 / 122.0", "484.0 / 488.0") in text
    assert row("RWL fall to RBL (disable, 0 to Z / 1 to Z)", "-131.0 / -132.0", "-524.0 / -528.0") in text
    assert row("setup, D rise / fall to WWL fall", "141.0 / 142.0", "564.0 / 568.0") in text
    assert row("hold, D rise / fall to WWL fall", "-151.0 / -152.0", "-604.0 / -608.0") in text
    assert row("least WWL high pulse", "161.0", "644.0") in text


def test_every_pin_has_its_capacitance_and_the_bitline_is_three_state():
    text = sheet()
    assert row("RBL", "three-state output", "1.020", "1.142") in text
    assert row("WWL_N", "input", "1.250", "1.400") in text
    assert row("RWL_N", "input", "0.650", "0.728") in text
    assert "RBL is a three-state output, and its capacitance is measured with the read driver off" in text


def test_the_hold_against_wwl_adds_the_skew_of_a_falling_wwl():
    text = sheet()
    assert row("hold, D rise / fall to WWL_N rise", "-153.0 / -154.0", "-612.0 / -616.0") in text
    assert row("WWL_N rise behind WWL fall", "30.2", "120.2") in text
    assert row("hold, D rise / fall to WWL fall behind wwldrv_4", "-122.8 / -123.8", "-491.8 / -495.8") in text
    assert row("tt_025C_0v50", "rise", "70.5", "210.5", "130.5") in text
    assert row("ss_025C_0v50", "fall", "120.2", "610.5", "850.5") in text


def test_a_pair_edge_sums_the_energy_of_both_pins():
    text = sheet()
    assert row("D moving RBL", "1.100 / 1.200", "4.400 / 4.800") in text
    assert row("WWL and WWL_N moving RBL", "0.640 / 0.660", "2.560 / 2.640") in text
    assert row("read of RBL through RWL and RWL_N", "0.120 / 0.140", "0.480 / 0.560") in text
    assert row("leakage, mean of the states (pW)", "2.500", "0.625") in text


def test_the_register_file_margins_take_the_bitline_rows_of_each_corner():
    text = sheet()
    assert row("hold noise margin (% of supply)", "31.5", "29.25") in text
    assert row("shortest write pulse (ns)", "not measured", "812.5") in text
    assert row("bitline read, read enable rise to bitline at 50 % (ns)", "604.5", "2100.5") in text
    assert row("settled bitline level from its rail (% of supply)", "0.75", "1.25") in text
    assert "Every margin holds from 350 mV up at both corners." in text


def test_each_read_port_of_rfbit2r_1_has_its_rows():
    text = sheet("erbank__rfbit2r_1")
    assert row("RWL0 rise to RBL0 (enable, Z to 1 / Z to 0)", "121.0 / 122.0", "484.0 / 488.0") in text
    assert row("RWL1 fall to RBL1 (disable, 0 to Z / 1 to Z)", "369.0 / 368.0", "1476.0 / 1472.0") in text
    assert row("read of RBL1 through RWL1 and RWL1_N", "1000.120 / 1000.140", "4000.480 / 4000.560") in text
    assert row("RBL1", "three-state output", "1.030", "1.154") in text
    assert row("bitline read, read enable rise to bitline at 50 % (ns)", "640.5", "not measured") in text
    assert "The pairs WWL/WWL_N, RWL0/RWL0_N and RWL1/RWL1_N are characterised switching together" in text


def test_the_register_file_command_writes_its_sources(tmp_path):
    for corner, text in register_files().items():
        (tmp_path / f"erbank__{corner}.lib").write_text(text)
    out = tmp_path / "doc" / "erbank__rfbit_1.rst"
    assert datasheet.main(["erbank__rfbit_1", "--liberty", *[str(tmp_path / f"erbank__{corner}.lib") for corner in SCALES],
                           "--values", str(CASES / "values.csv"), "--skew", str(CASES / "word_skew.csv"), "--out", str(out)]) == 0
    first, body = out.read_text().split("\n", 1)
    assert first.endswith(f"{CASES / 'word_skew.csv'}; do not edit")
    assert body == "\n" + sheet()


SKEWS = {
    "no comment": ("# a hand-made case for tests/test_datasheet.py, not measured\n", ""),
    "columns": ("output_slew_ns,complement_slew_ns", "complement_slew_ns,output_slew_ns"),
    "word": ("30.25,95.5", "30.2S,95.5"),
    "not finite": ("30.25,95.5", "nan,95.5"),
    "short": (",260.5\n", "\n"),
    "edge": ("WWL_N,tt_025C_0v50,fall,30.25", "WWL_N,tt_025C_0v50,falling,30.25"),
    "no fall at ss": ("erbank__wwldrv_4,WWL,WWL_N,ss_025C_0v50,fall,120.25,610.5,850.5\n", ""),
    "twice": ("erbank__wwldrv_4,WWL,WWL_N,ss_025C_0v50,fall,120.25,610.5,850.5\n",
              "erbank__wwldrv_4,WWL,WWL_N,ss_025C_0v50,fall,120.25,610.5,850.5\nerbank__wwldrv_4,WWL,WWL_N,ss_025C_0v50,fall,120.25,610.5,850.5\n"),
    "blank line": ("erbank__wwldrv_4,WWL,WWL_N,tt_025C_0v50,fall", "\nerbank__wwldrv_4,WWL,WWL_N,tt_025C_0v50,fall"),
    "no driver rows": ("erbank__wwldrv_4,WWL,WWL_N,tt_025C_0v50,rise", "erbank__wwldrv_8,WWL,WWL_N,tt_025C_0v50,rise"),
    "no rows": ("erbank__wwldrv_4,WWL,WWL_N,tt_025C_0v50,rise", "x"),
}


@pytest.mark.parametrize("how", SKEWS)
def test_a_garbled_skew_file_fails(tmp_path, how):
    old, new = SKEWS[how]
    text = (CASES / "word_skew.csv").read_text()
    assert text.count(old) == 1
    garbled = tmp_path / "word_skew.csv"
    garbled.write_text(text.replace(old, new) if how != "no rows" else text.split("\n", 2)[0] + "\n" + text.split("\n", 2)[1] + "\n")
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__rfbit_1", register_files(), {}, datasheet.driver_skew(datasheet.skews(garbled)))


@pytest.mark.parametrize("skew", ["missing.csv", "empty.csv"])
def test_the_command_fails_without_a_skew_file(tmp_path, capsys, skew):
    (tmp_path / "empty.csv").write_text("")
    for corner, text in register_files().items():
        (tmp_path / f"erbank__{corner}.lib").write_text(text)
    out = tmp_path / "erbank__rfbit_1.rst"
    assert datasheet.main(["erbank__rfbit_1", "--liberty", *[str(tmp_path / f"erbank__{corner}.lib") for corner in SCALES],
                           "--values", str(CASES / "values.csv"), "--skew", str(tmp_path / skew), "--out", str(out)]) == 1
    assert not out.exists()
    assert skew in capsys.readouterr().err


def test_a_register_file_without_skew_fails():
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__rfbit_1", register_files(), {})


THREE_STATES = {
    "no three_state": (' three_state : "!RWL&RWL_N";', ""),
    "three_state of another pin": ('three_state : "!RWL&RWL_N";', 'three_state : "!RWL&WWL_N";'),
    "no disable": ('related_pin : "RWL"; timing_type : "three_state_disable";', 'related_pin : "RWL"; timing_type : "three_state";'),
    "no enable": ('related_pin : "RWL"; timing_type : "three_state_enable";', 'related_pin : "RWL_N"; timing_type : "three_state_enable";'),
    "no complement disable": ('related_pin : "RWL_N"; timing_type : "three_state_disable";',
                              'related_pin : "RWL"; timing_type : "three_state_disable";'),
    "no falling_edge": ('related_pin : "WWL_N"; timing_type : "falling_edge";', 'related_pin : "WWL_N"; timing_type : "rising_edge";'),
    "no hold_rising": ('related_pin : "WWL_N"; timing_type : "hold_rising";', 'related_pin : "WWL_N"; timing_type : "hold_falling";'),
    "no output capacitance": ('direction : "output"; capacitance', 'direction : "output"; max_capacitance'),
}


@pytest.mark.parametrize("how", THREE_STATES)
def test_a_missing_three_state_group_fails(how):
    old, new = THREE_STATES[how]
    libraries = register_files()
    assert all(text.count(old) == 1 for text in libraries.values())
    with pytest.raises(CharacterisationError):
        sheet(libraries={corner: text.replace(old, new) for corner, text in libraries.items()})


def test_a_latch_needs_no_skew_file(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner, text in libraries().items():
        (tmp_path / f"erbank__{corner}.lib").write_text(text)
    out = tmp_path / "out.rst"
    assert datasheet.main([CELL.name, "--liberty", *[str(tmp_path / f"erbank__{corner.name}.lib") for corner in (TYPICAL, SLOW)],
                           "--values", str(tmp_path / "values.csv"), "--skew", str(tmp_path / "missing.csv"), "--out", str(out)]) == 0
    first, body = out.read_text().split("\n", 1)
    assert "missing.csv" not in first and "skew" not in body


def cam_libraries(result=None):
    return {corner.name: liberty.write(corner, [(CAM, "netlist.spice", 5.52, result or cam_results())]) for corner in (TYPICAL, SLOW)}


def test_the_cam_bit_takes_each_key_arc_from_its_own_group():
    result = cam_results()
    text = datasheet.write("erbank__cambit_1", cam_libraries(result), {}, datasheet.driver_skew(datasheet.skews(CASES / "word_skew.csv")))
    for key in ("KEY", "KEY_N"):
        rise, fall = (result["key_arc"][key]["delay"][edge][2][2] * 1e9 for edge in (1, 0))
        assert row(f"{key} to MATCH (fall / rise of {key})", f"{rise:.1f} / {fall:.1f}", f"{rise:.1f} / {fall:.1f}") in text
    assert "The arcs from WWL are taken with KEY high and KEY_N low" in text
    rise, fall = (result["mismatch_arc"]["delay"][edge][2][2] * 1e9 for edge in (1, 0))
    assert row("D to MATCH, KEY_N high (fall / rise of D)", f"{rise:.1f} / {fall:.1f}", f"{rise:.1f} / {fall:.1f}") in text


def test_a_cam_bit_without_its_key_arcs_fails():
    libraries = {corner: text.replace('"negative_unate"', '"positive_unate"') for corner, text in cam_libraries().items()}
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__cambit_1", libraries, {}, datasheet.driver_skew(datasheet.skews(CASES / "word_skew.csv")))


def test_a_cam_bit_without_skew_fails():
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__cambit_1", cam_libraries(), {}, None)


def driver_libraries():
    from tests.test_characterise_gates import DRIVER, driver_results
    return {corner.name: liberty.write(corner, [(DRIVER, "netlist.spice", 3.68, driver_results())]) for corner in (TYPICAL, SLOW)}


def driver_sheet(libraries=None, skew=None):
    pairs = datasheet._pairs_of(datasheet.skews(CASES / "word_skew.csv"), "erbank__wwldrv_2") if skew is None else skew
    return datasheet.write("erbank__wwldrv_2", libraries or driver_libraries(), datasheet.margins(CASES / "values.csv", "erbank__wwldrv_2"), pairs)


def test_a_driver_sheet_has_its_functions_arcs_and_skews():
    text = driver_sheet()
    assert row("WWL_N", "output", "!(SEL&WE)", "", "").replace("- \n", "-\n") in text
    assert row("SEL to WWL", "595.2 / 496.0", "595.2 / 496.0") in text
    assert row("WE to WWL_N", "595.2 / 496.0", "595.2 / 496.0") in text
    assert row("SEL to WWL", "2.480 / 1.240", "2.480 / 1.240") in text
    assert row("WWL / WWL_N", "ss_025C_0v50", "fall", "140.2", "650.5", "900.5") in text
    assert "logic noise margin" in text


def test_a_driver_sheet_without_its_skews_fails():
    with pytest.raises(CharacterisationError):
        driver_sheet(skew={})
    with pytest.raises(CharacterisationError):
        datasheet._pairs_of(datasheet.skews(CASES / "word_skew.csv"), "erbank__rdsel4_1")
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__wwldrv_2", driver_libraries(), {}, None)


def test_a_driver_sheet_with_another_function_fails():
    libraries = {corner: text.replace('function : "SEL&WE"', 'function : "SEL|WE"') for corner, text in driver_libraries().items()}
    with pytest.raises(CharacterisationError, match="function"):
        driver_sheet(libraries)


def test_only_a_read_pairs_skew_is_said_to_move_no_bitline():
    assert "move no bitline" not in driver_sheet()
    pairs = datasheet._pairs_of(datasheet.skews(CASES / "word_skew.csv"), "erbank__wwldrv_2")
    read = {("RWL0", "RWL0_N"): figures for figures in pairs.values()}
    assert "A read pair is measured with each bit's RBL already at the level that the bit drives" in driver_sheet(skew=read)


def test_a_key_edge_that_moves_match_is_given_whole_and_its_own_energy_apart():
    result = cam_results()
    text = datasheet.write("erbank__cambit_1", cam_libraries(result), {}, datasheet.driver_skew(datasheet.skews(CASES / "word_skew.csv")))
    arc, tail = result["key_arc"]["KEY_N"]["energy"], result["key_tails"]["KEY_N"]
    # MATCH rises as KEY_N falls: the whole edge is the arc's table at its centre and its tail, whatever the pin keeps
    rise, fall = ((arc[edge][2][2] + tail[edge]) * 1e15 for edge in (1, 0))
    assert row("KEY_N moving MATCH (rise / fall of MATCH)", f"{rise:.3f} / {fall:.3f}", f"{rise:.3f} / {fall:.3f}") in text
    assert row("KEY_N with MATCH standing (rise / fall of KEY_N)", "0.050 / 0.040", "0.050 / 0.040") in text


def with_when(text):
    """The Liberty with a when on the own internal_power of KEY_N."""
    head, tail = text.split('pin ("KEY_N") {', 1)
    return head + 'pin ("KEY_N") {' + tail.replace("internal_power () {", 'internal_power () {\n                when : "MATCH";', 1)


def test_a_key_pin_whose_own_energy_has_a_when_fails():
    libraries = {corner: with_when(text) for corner, text in cam_libraries().items()}
    assert all('when : "MATCH";' in text for text in libraries.values())
    with pytest.raises(CharacterisationError):
        datasheet.write("erbank__cambit_1", libraries, {}, datasheet.driver_skew(datasheet.skews(CASES / "word_skew.csv")))
