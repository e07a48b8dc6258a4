import copy

import pytest

from erbank.characterise import liberty
from erbank.characterise.cells import CELLS, Latch
from erbank.characterise.jobs import _key_start, _moving
from erbank.characterise.measure import CharacterisationError
from test_characterise_liberty import CORNER, pin, table, timing
from test_characterise_reads import arcs, power, register_results, scaled, tables

CAM = CELLS["erbank__cambit_1"]


# the cell

def test_a_cam_bit_names_its_pins():
    assert CAM.inputs == ("D", "WWL", "WWL_N", "KEY", "KEY_N")
    assert CAM.outputs == ("MATCH",)
    assert CAM.driven("D") == ("MATCH",)


@pytest.mark.parametrize("data", [0, 1])
def test_the_keys_compare_on_one(data):
    assert CAM.levels(data, 1) == {"D": data, "WWL": 1, "WWL_N": 0, "KEY": 1, "KEY_N": 0}


@pytest.mark.parametrize("changes", [{"keys": ("KEY",)}, {"keys": ("KEY", "KEY_N", "KEY_X")}, {"keys": ("KEY", "D")},
                                     {"reads": (("RWL", "RWL_N"),)}])
def test_an_invalid_cam_bit_fails(changes):
    with pytest.raises(CharacterisationError):
        Latch(**{"name": "erbank__cambit_1", "outputs": ("MATCH",), "enable": "WWL", "complement": "WWL_N", "keys": ("KEY", "KEY_N"), **changes})


def test_a_key_moves_the_output_where_it_meets_the_storage_node_it_compares():
    # KEY sits in series with x = !D, KEY_N with y = D
    assert (_moving(CAM, "KEY"), _moving(CAM, "KEY_N")) == (0, 1)


@pytest.mark.parametrize("key", ["KEY", "KEY_N"])
def test_a_key_run_starts_masked_with_the_write_open(key):
    start = _key_start(CAM, key, 1)
    assert start == {"D": 1, "WWL": 1, "WWL_N": 0, "KEY": 0, "KEY_N": 0}


# the liberty

def cam_results():
    result = copy.deepcopy(register_results(CAM))
    result.pop("read_arc")
    result["capacitance"] |= {"KEY": [0.9e-15, 1.1e-15], "KEY_N": [1.3e-15, 1.5e-15]}
    result["key_arc"] = {"KEY": tables(90e-9, 70e-9, 0.6e-15), "KEY_N": tables(130e-9, 50e-9, 0.8e-15)}
    result["key_energy"] = {"KEY": [[0.02e-15, 0.03e-15]] * 5, "KEY_N": [[0.04e-15, 0.05e-15]] * 5}
    result["key_tails"] = {"KEY": [0.006e-15, 0.007e-15], "KEY_N": [0.008e-15, 0.009e-15]}
    result["mismatch_arc"] = tables(270e-9, 90e-9, 0.9e-15)
    return result


def cam_cell(result=None):
    found, = liberty.read(liberty.write(CORNER, [(CAM, "netlist.spice", 5.52, result or cam_results())])).all("cell")
    return found


def test_the_match_is_the_aoi_of_the_storage_and_the_keys():
    match = pin(cam_cell(), "MATCH")
    assert match.attributes["function"] == ["!(IQ&KEY_N|IQ_N&KEY)"]
    assert "three_state" not in match.attributes


@pytest.mark.parametrize("key", ["KEY", "KEY_N"])
def test_each_key_has_its_own_negative_arc(key):
    result = cam_results()
    arc = timing(pin(cam_cell(result), "MATCH"), key, "combinational")
    assert arc.attributes["timing_sense"] == ["negative_unate"]
    assert "when" not in arc.attributes
    assert table(arc, "cell_rise") == scaled(result["key_arc"][key]["delay"][1], 1e-9)
    assert table(arc, "cell_fall") == scaled(result["key_arc"][key]["delay"][0], 1e-9)
    assert table(arc, "fall_transition") == scaled(result["key_arc"][key]["slew"][0], 1e-9)


def state(group, related, kind, when):
    found, = [entry for entry in group.all("timing") if entry.attributes["related_pin"] == [related]
              and entry.attributes["timing_type"] == [kind] and entry.attributes.get("when") == [when]]
    return found


def energies(group, related):
    return {entry.attributes.get("when", [""])[0]: entry for entry in group.all("internal_power") if entry.attributes["related_pin"] == [related]}


@pytest.mark.parametrize("related, kind", [("WWL", "rising_edge"), ("WWL_N", "falling_edge")])
def test_write_arcs_hold_while_the_keys_compare_on_one(related, kind):
    arc = timing(pin(cam_cell(), "MATCH"), related, kind)
    assert arc.attributes["when"] == ["KEY&!KEY_N"]
    assert power(pin(cam_cell(), "MATCH"), related).attributes["when"] == ["KEY&!KEY_N"]


def test_the_data_arc_follows_the_keys_in_both_senses():
    result = cam_results()
    match = pin(cam_cell(result), "MATCH")
    following = state(match, "D", "combinational", "KEY&!KEY_N")
    inverting = state(match, "D", "combinational", "!KEY&KEY_N")
    assert following.attributes["timing_sense"] == ["positive_unate"]
    assert inverting.attributes["timing_sense"] == ["negative_unate"]
    assert table(inverting, "cell_rise") == scaled(result["mismatch_arc"]["delay"][1], 1e-9)
    assert table(inverting, "cell_fall") == scaled(result["mismatch_arc"]["delay"][0], 1e-9)
    assert table(following, "cell_rise") == scaled(result["data_arc"]["delay"]["MATCH"][1], 1e-9)
    powers = energies(match, "D")
    assert sorted(powers) == ["!KEY&KEY_N", "KEY&!KEY_N"]
    tail = result["tails"]["data_arc"][1]
    assert table(powers["!KEY&KEY_N"], "rise_power") == scaled([[value + tail for value in row] for row in result["mismatch_arc"]["energy"][1]], 1e-15)


def test_a_key_edge_counts_its_event_once_in_the_pin_plus_the_arc():
    result = cam_results()
    cell = cam_cell(result)
    arc = power(pin(cell, "MATCH"), "KEY_N")
    # the output rises as KEY_N falls (0.04 fJ of its own) and falls as it rises (0.05 fJ)
    assert table(arc, "rise_power") == scaled([[value + 0.009e-15 - 0.04e-15 for value in row] for row in result["key_arc"]["KEY_N"]["energy"][1]], 1e-15)
    assert table(arc, "fall_power") == scaled([[value + 0.008e-15 - 0.05e-15 for value in row] for row in result["key_arc"]["KEY_N"]["energy"][0]], 1e-15)
    own, = pin(cell, "KEY_N").all("internal_power")
    assert "when" not in own.attributes
    assert table(own, "rise_power") == [pytest.approx([0.05] * 5)]
    assert table(own, "fall_power") == [pytest.approx([0.04] * 5)]


@pytest.mark.parametrize("rows", [[[0.02e-15, 0.03e-15], [0.01e-15, 0.04e-15]], [[0.01e-15, 0.04e-15], [0.02e-15, 0.03e-15]]])
def test_each_slew_row_of_a_key_arc_takes_its_own_rows_pin_energy(rows):
    result = cam_results()
    result["key_energy"]["KEY"] = rows + [[0.0, 0.0]] * 3
    arc = power(pin(cam_cell(result), "MATCH"), "KEY")
    rise, fall = table(arc, "rise_power"), table(arc, "fall_power")
    for row in (0, 1):
        assert rise[row][0] == pytest.approx((result["key_arc"]["KEY"]["energy"][1][row][0] + 0.007e-15 - rows[row][0]) / 1e-15)
        assert fall[row][0] == pytest.approx((result["key_arc"]["KEY"]["energy"][0][row][0] + 0.006e-15 - rows[row][1]) / 1e-15)


def test_key_pins_are_inputs_with_their_capacitance():
    key = pin(cam_cell(), "KEY")
    assert key.attributes["direction"] == ["input"]
    assert key.attributes["clock"] == ["false"]
    assert float(key.attributes["capacitance"][0]) == pytest.approx(1.0)
    assert not key.all("timing")


def test_leakage_states_name_the_keys():
    whens = [group.attributes["when"][0] for group in cam_cell().all("leakage_power")]
    assert whens and all("KEY&!KEY_N" in when for when in whens)


def test_the_output_carries_every_arc():
    assert arcs(pin(cam_cell(), "MATCH")) == sorted([("D", "combinational"), ("D", "combinational"), ("WWL", "rising_edge"),
                                                      ("WWL_N", "falling_edge"), ("KEY", "combinational"), ("KEY_N", "combinational")])


@pytest.mark.parametrize("key", ["key_arc", "key_energy", "key_tails", "mismatch_arc"])
def test_a_missing_key_table_fails(key):
    result = cam_results()
    result.pop(key)
    with pytest.raises(CharacterisationError):
        cam_cell(result)


def test_a_key_table_with_a_hole_fails():
    result = cam_results()
    result["key_arc"]["KEY"]["slew"][0][2][3] = None
    with pytest.raises(CharacterisationError):
        cam_cell(result)
