from pathlib import Path

import pytest

from erbank.benches import BenchError
from erbank.characterise.measure import CharacterisationError
from erbank.benches.cells import CELLS
from erbank.benches.liberty import centre
from erbank.benches.netlist import SENSED, check_ports, cut, has_net, read_subckt
from erbank.benches.tables import check_grid
from erbank.characterise.spice import read_columns

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
LAT1 = CELLS["erbank__lat1_1"]

SWEEP = """ v-sweep         v(xhold.y)      v(xhold.x)
 0.00000000e+00  4.99999446e-01  1.41543423e-05
 2.50000000e-01  3.10000000e-01  2.00000000e-01
 5.00000000e-01  3.76877054e-06  4.99998498e-01
"""
NAMES = ["v(xhold.y)", "v(xhold.x)"]


def read_and_check(folder, text):
    (folder / "hold1.txt").write_text(text)
    sweep, values = read_columns(folder / "hold1.txt", "v-sweep", NAMES)
    check_grid(sweep, 0.0, 0.5, 2, "hold1.txt")
    return sweep, values


def test_a_sweep_is_read_by_name(tmp_path):
    sweep, values = read_and_check(tmp_path, SWEEP)
    assert sweep == pytest.approx([0, 0.25, 0.5])
    assert values["v(xhold.x)"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace("v(xhold.x)", "v(xhold.q)"),
    SWEEP.replace("3.10000000e-01", "3.1000000Oe-01"),
    SWEEP.replace(" 2.00000000e-01", ""),
    SWEEP.replace("3.10000000e-01", "nan"),
    "\n".join(line for line in SWEEP.split("\n") if not line.startswith(" 2.5")),
    SWEEP.replace(" 2.50000000e-01", " 2.40000000e-01"),
    SWEEP.split("\n")[0],
])
def test_a_sweep_with_a_missing_or_garbled_sample_fails(tmp_path, text):
    with pytest.raises(CharacterisationError):
        read_and_check(tmp_path, text)


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_columns(tmp_path / "hold1.txt", "v-sweep", NAMES)


# netlist

def test_the_cut_moves_the_gates_of_the_storage_node_and_keeps_its_drains():
    subckt = read_subckt(ROOT / "cells" / "erbank__lat1_1.cdl", LAT1.name)
    check_ports(subckt, LAT1)
    copy = cut(subckt, ["x"])
    assert copy.ports[-1] == "x" + SENSED and copy.name == "erbank__lat1_1__cut"
    sensing = sorted(line.split()[0] for line in copy.body if line.split()[2:3] == ["x" + SENSED])
    driving = sorted(line.split()[0] for line in copy.body if "x" in (line.split()[1:2] + line.split()[3:4]))
    assert sensing == ["XN7", "XN8", "XP7", "XP8"]
    assert driving == ["XN4", "XN5", "XP4", "XP5"]
    assert has_net(copy, "y") and not has_net(copy, "x_missing")


def netlist(tmp_path, how):
    text = (ROOT / "cells" / "erbank__lat1_1.cdl").read_text()
    if how == "missing":
        return tmp_path / "none.spice"
    if how == "renamed":
        text = text.replace(".SUBCKT erbank__lat1_1", ".SUBCKT erbank__lat1_2")
    elif how == "unended":
        text = text.replace(".ENDS", "*")
    elif how == "hierarchical":
        text = text.replace("XN8 Q x VGND VNB sky130_fd_pr__nfet_01v8_lvt", "XN8 Q x VGND VNB erbank__inverter")
    elif how == "no storage":
        text = text.replace(" x ", " z ").replace(" x\n", " z\n")
    elif how == "port":
        text = text.replace("VPWR Q\n", "VPWR QN\n")
    elif how == "cut off":
        text = text.replace("XN4 x D ni", "XN4 z D ni").replace("XP4 x D pi", "XP4 z D pi").replace("XN5 x y", "XN5 z y").replace("XP5 x y", "XP5 z y")
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("how", ["missing", "renamed", "unended", "hierarchical", "no storage", "port", "cut off"])
def test_a_missing_or_garbled_netlist_fails(tmp_path, how):
    with pytest.raises(BenchError):
        subckt = read_subckt(netlist(tmp_path, how), LAT1.name)
        check_ports(subckt, LAT1)
        cut(subckt, ["x"])


# liberty

def test_the_slew_and_load_are_the_centre_of_the_delay_template():
    assert centre(CASES / "latch.lib", LAT1.name) == pytest.approx((90e-9, 4.5e-15))


@pytest.mark.parametrize("corner", ["tt_025C_0v50", "ss_025C_0v50"])
def test_the_library_gives_lat1_1_a_centre_slew(corner):
    slew, load = centre(ROOT / "lib" / f"erbank__{corner}.lib", LAT1.name)
    assert 1e-9 < slew < 1e-6 and 1e-16 < load < 1e-13


GARBLED = {
    "cell": ('cell ("erbank__lat1_1")', 'cell ("erbank__lat1_2")'),
    "number": ('index_1 ("10, 30, 90, 270, 810");', 'index_1 ("10, 30, 9O, 270, 810");'),
    "even": ('index_1 ("10, 30, 90, 270, 810");', 'index_1 ("10, 30, 90, 270");'),
    "falling": ('index_1 ("10, 30, 90, 270, 810");', 'index_1 ("10, 30, 90, 27, 810");'),
    "unit": ('time_unit : "1ns";', 'time_unit : "1fs";'),
    "load unit": ("capacitive_load_unit (1, ff);", ""),
    "cut": ("    }\n}\n", ""),
    "template": ('cell_fall ("latch_delay")', 'cell_fall ("latch_pulse")'),
    "no template": ('lu_table_template ("latch_delay")', 'lu_table_template ("latch_other")'),
    "variables": ('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                  'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";'),
}


@pytest.mark.parametrize("how", ["missing", *GARBLED])
def test_a_missing_or_garbled_liberty_fails(tmp_path, how):
    path = tmp_path / "garbled.lib"
    if how != "missing":
        text = (CASES / "latch.lib").read_text()
        old, new = GARBLED[how]
        assert old in text
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        centre(path, LAT1.name)
