import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("disable_check", ROOT / "runs" / "disable_check.py")
disable_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(disable_check)
CheckError = disable_check.CheckError

SLEWS = "15.68, 47.03, 141.1, 423.3, 1270"
LOADS = "0.4849, 1.455, 4.364, 13.09, 39.28"
CENTRES = {("delay", "rise"): -70.369, ("delay", "fall"): -51.116, ("transition", "rise"): 38.363, ("transition", "fall"): 53.664}


def table(kind, centre):
    rows = [", ".join(f"{centre + 10 * (row - 2):g}" for _ in range(5)) for row in range(5)]
    body = ", \\\n".join(f'                    "{row}"' for row in rows)
    return f'                {kind} ("rfbit_1_delay") {{\n                    values ( \\\n{body.lstrip()});\n                }}\n'


def timing(enable, sense):
    tables = "".join(table(form.format(edge), CENTRES[kind, edge])
                     for kind, form in (("delay", "cell_{}"), ("transition", "{}_transition")) for edge in ("rise", "fall"))
    return (f'            timing () {{\n                related_pin : "{enable}";\n                timing_sense : "{sense}";\n'
            f'                timing_type : "three_state_disable";\n{tables}            }}\n')


def liberty(corner="tt"):
    return (f'library ("erbank__{corner}_025C_0v50") {{\n'
            '    time_unit : "1ns";\n    nom_temperature : 25;\n    nom_voltage : 0.5;\n'
            '    lu_table_template ("rfbit_1_delay") {\n'
            '        variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";\n'
            f'        index_1 ("{SLEWS}");\n        index_2 ("{LOADS}");\n    }}\n'
            '    cell ("erbank__rfbit_1") {\n        pin ("RBL") {\n            direction : "output";\n'
            f'{timing("RWL", "negative_unate")}{timing("RWL_N", "positive_unate")}'
            '        }\n    }\n}\n')


# liberty

def test_the_centre_entries_are_read():
    statement = disable_check.stated(liberty(), "tt")
    assert statement.slew == 141.1
    for enable in ("RWL", "RWL_N"):
        for (kind, edge), value in CENTRES.items():
            assert statement.figures[enable, kind, edge] == pytest.approx(value)


def test_the_quickest_slew_is_read():
    assert disable_check.quickest(liberty()) == 15.68


GARBLED = {
    "cut": lambda text: text[: len(text) // 2],
    "empty": lambda text: "",
    "corner": lambda text: text.replace("erbank__tt_", "erbank__ss_"),
    "time unit": lambda text: text.replace('"1ns"', '"1ps"'),
    "voltage": lambda text: text.replace("nom_voltage : 0.5", "nom_voltage : 0.6"),
    "cell": lambda text: text.replace("erbank__rfbit_1", "erbank__rfbit2r_1"),
    "pin": lambda text: text.replace('pin ("RBL")', 'pin ("RBL0")'),
    "group": lambda text: text.replace('related_pin : "RWL";', 'related_pin : "WWL";'),
    "kind": lambda text: text.replace('three_state_disable";', 'three_state_enable";', 1),
    "sense": lambda text: text.replace('"negative_unate"', '"positive_unate"'),
    "table": lambda text: text.replace("cell_fall", "cell_fell", 1),
    "template": lambda text: text.replace('lu_table_template ("rfbit_1_delay")', 'lu_table_template ("rfbit_1_energy")'),
    "variable": lambda text: text.replace('variable_1 : "input_net_transition"', 'variable_1 : "input_transition_time"'),
    "index": lambda text: text.replace("141.1,", "141.1x,"),
    "word": lambda text: text.replace("-70.369", "-70.3.69", 1),
    "ragged": lambda text: text.replace("-70.369, -70.369, ", "-70.369, ", 1),
    "short": lambda text: text.replace(f'{SLEWS}', f'{SLEWS}, 3810'),
    "axes": lambda text: text.replace(f'{SLEWS}', "15.68, 47.03, 141.1, 423.3").replace(f'{LOADS}', "0.4849, 1.455, 4.364, 13.09"),
}


@pytest.mark.parametrize("how", GARBLED)
def test_a_missing_or_garbled_liberty_fails(how):
    with pytest.raises(CheckError):
        disable_check.stated(GARBLED[how](liberty()), "tt")


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(CheckError, match="can't read the Liberty"):
        disable_check.load(tmp_path, "tt")


def test_the_script_stops_with_a_message_on_a_missing_liberty(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "runs" / "disable_check.py"), "--liberty", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "can't read the Liberty" in result.stderr
    assert "PASS" not in result.stdout


def test_a_netlist_without_the_cell_or_its_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    with pytest.raises(CheckError):
        disable_check.subckt_ports(path)
    path.write_text(".subckt erbank__rfbit_1 D WWL WWL_N RWL RWL_N VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(CheckError, match="ports"):
        disable_check.subckt_ports(path)
    path.write_text(".subckt erbank__rfbit_1 D WWL WWL_N RWL\n+ RWL_N VGND VNB VPB VPWR RBL\n.ends\n")
    assert disable_check.subckt_ports(path)[-1] == "RBL"


# comparison

def limits(stated, slew):
    """How far the simulated figure may lie above and below the stated one: the tolerance takes the larger magnitude."""
    share, fixed = disable_check.RELATIVE, disable_check.SLEW_SHARE * slew
    toward_zero = share * abs(stated) + fixed
    away = (share * abs(stated) + fixed) / (1 - share)
    return (toward_zero, away) if stated < 0 else (away, toward_zero)


@pytest.mark.parametrize("stated", [-70.369, 53.664])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.999, True), (1.001, False)])
def test_a_figure_fails_just_past_the_tolerance(stated, side, factor, passes):
    above, below = limits(stated, 141.1)
    simulated = stated + factor * (above if side > 0 else -below)
    assert (disable_check.judge([("edge", simulated, stated)], 141.1) == []) == passes


@pytest.mark.parametrize("simulated", [-35.0, -140.0, math.nan])
def test_a_factor_of_two_or_a_missing_figure_fails(simulated):
    assert disable_check.judge([("edge", simulated, -70.0)], 141.1)


def statements(rise, fall, slew=141.1):
    figures = {}
    for enable in ("RWL", "RWL_N"):
        figures.update({(enable, "delay", "rise"): rise, (enable, "delay", "fall"): fall,
                        (enable, "transition", "rise"): 38.0, (enable, "transition", "fall"): 54.0})
    return disable_check.Stated(slew, figures)


def test_the_figures_of_the_run_pass():
    rows, failed, caught = disable_check.compare({"tt": statements(-70.369, -51.116)}, {("tt", 0): (-70.3, 38.3), ("tt", 1): (-53.1, 55.2)})
    assert failed == [] and caught == ["tt"] and len(rows) == 8


def test_a_swapped_edge_is_caught():
    _, failed, _ = disable_check.compare({"tt": statements(-51.116, -70.369)}, {("tt", 0): (-70.3, 38.3), ("tt", 1): (-53.1, 55.2)})
    assert any("0 to Z delay" in failure for failure in failed) and any("1 to Z delay" in failure for failure in failed)
    _, failed, _ = disable_check.compare({"tt": statements(-70.369, -51.116)}, {("tt", 0): (-53.1, 38.3), ("tt", 1): (-70.3, 55.2)})
    assert failed


def test_edges_too_close_to_tell_apart_fail():
    rows, failed, caught = disable_check.compare({"tt": statements(-70.0, -68.0)}, {("tt", 0): (-70.0, 38.0), ("tt", 1): (-68.0, 54.0)})
    assert caught == [] and failed == ["the two edges are too close at every corner for a swap to be caught"]


def test_one_corner_that_tells_the_edges_apart_is_enough():
    results = {("tt", 0): (-70.0, 38.0), ("tt", 1): (-68.0, 54.0), ("ss", 0): (-272.0, 38.0), ("ss", 1): (-214.0, 54.0)}
    _, failed, caught = disable_check.compare({"tt": statements(-70.0, -68.0), "ss": statements(-272.0, -214.0, 537.0)}, results)
    assert failed == [] and caught == ["ss"]


# measurement

def fall(times, shares):
    """A current that follows the given shares of 3 nA through straight segments, on a fine grid from 0 to 10 s."""
    time = np.linspace(0, 10, 10001)
    return time, 3e-9 * np.interp(time, times, shares)


def test_a_straight_fall_is_timed():
    time, current = fall([0, 2, 4, 10], [1, 1, 0, 0])
    delay, duration = disable_check.release(time, current, 2.5, 1.0, 10.0)
    assert delay == pytest.approx(3.6 - 2.5) and duration == pytest.approx(1.2)


def test_the_sign_of_the_current_does_not_matter():
    time, current = fall([0, 2, 4, 10], [1, 1, 0, 0])
    assert disable_check.release(time, -current, 2.5, 1.0, 10.0) == pytest.approx(disable_check.release(time, current, 2.5, 1.0, 10.0))


@pytest.mark.parametrize("plateau", [0.201, 0.199])
def test_a_step_just_past_the_lower_threshold(plateau):
    # from 1 down to the plateau between 2 and 4 s, held until 6 s, then down to 0 at 7 s
    time, current = fall([0, 2, 4, 6, 7, 10], [1, 1, plateau, plateau, 0, 0])
    expected = 6 + (plateau - 0.2) / plateau if plateau > 0.2 else 2 + 2 * 0.8 / (1 - plateau)
    delay, _ = disable_check.release(time, current, 1.5, 1.0, 10.0)
    assert delay == pytest.approx(expected - 1.5, abs=1e-6)


@pytest.mark.parametrize("plateau", [0.801, 0.799])
def test_a_step_just_past_the_upper_threshold(plateau):
    time, current = fall([0, 2, 3, 6, 7, 10], [1, 1, plateau, plateau, 0, 0])
    delay, duration = disable_check.release(time, current, 1.5, 1.0, 10.0)
    upper = 6 + (plateau - 0.8) / plateau if plateau > 0.8 else 2 + 0.2 / (1 - plateau)
    assert delay + 1.5 - duration == pytest.approx(upper, abs=1e-6)


@pytest.mark.parametrize("bump, moves", [(-0.21, True), (-0.19, False)])
def test_a_bump_of_the_other_sign_counts_by_its_magnitude(bump, moves):
    time, current = fall([0, 2, 3, 5, 5.5, 6, 10], [1, 1, 0, 0, bump, 0, 0])
    delay, _ = disable_check.release(time, current, 1.5, 1.0, 10.0)
    assert (delay + 1.5 > 5) == moves


def test_the_reference_is_the_value_at_the_start_of_the_closing_edge():
    # the current grows after the edge starts, so the reference is the smaller value at the start
    time, current = fall([0, 1, 2, 4, 10], [1, 1, 2, 0, 0])
    delay, _ = disable_check.release(time, current, 1.5, 1.0, 10.0)
    assert delay + 1.5 == pytest.approx(4 - 0.2 / 2 * 2)


@pytest.mark.parametrize("shares, start", [([1, 1, 1, 1], 1.0), ([0, 0, 0, 0], 1.0), ([1, 1, 0.3, 0.3], 1.0)])
def test_a_current_that_never_lets_go_or_never_flows_fails(shares, start):
    time, current = fall([0, 2, 4, 10], shares)
    with pytest.raises(CheckError):
        disable_check.release(time, current, 2.5, start, 10.0)


def test_a_window_outside_the_run_fails():
    time, current = fall([0, 2, 4, 10], [1, 1, 0, 0])
    with pytest.raises(CheckError):
        disable_check.release(time, current, 2.5, 1.0, 11.0)


# runs

def test_the_read_edges_have_the_slew_and_switch_together():
    schedule = disable_check.plan(1, 100e-9, 10e-9)
    rises, falls = schedule.waves["RWL"], schedule.waves["RWL_N"]
    assert [moment for moment, _ in rises] == [moment for moment, _ in falls]
    assert [level for _, level in rises] == [1 - level for _, level in falls]
    assert rises[-2][0] - rises[-3][0] == pytest.approx(100e-9 / 0.6)
    assert schedule.closing == pytest.approx((rises[-3][0] + rises[-2][0]) / 2)
    assert schedule.start == pytest.approx(rises[-3][0])
    assert schedule.waves["D"][0][1] == 0 and schedule.waves["D"][-1][1] == 1
    assert schedule.waves["WWL"][-1][1] == 0 and schedule.waves["WWL_N"][-1][1] == 1


def synthetic_run(stored, sign):
    schedule = disable_check.plan(stored, 100e-9, 10e-9)
    centre = 100e-9 / 0.6
    time = np.linspace(0, schedule.stop, 200001)
    shape = np.interp(time, [0, schedule.opening, schedule.opening + centre, schedule.start, schedule.start + centre, schedule.stop],
                      [0, 0, 1, 1, 0, 0])
    return time, sign * 1e-8 * shape, schedule


@pytest.mark.parametrize("stored, sign, passes", [(1, 1, True), (0, -1, True), (1, -1, False), (0, 1, False)])
def test_the_stored_level_must_drive_rbl_its_own_way(stored, sign, passes):
    time, current, schedule = synthetic_run(stored, sign)
    if passes:
        delay, _ = disable_check.measure(time, current, schedule, stored, 100e-9)
        assert delay == pytest.approx(0.8 * 100e-9 / 0.6 - 100e-9 / 0.6 / 2, rel=1e-3)
    else:
        with pytest.raises(CheckError, match="drives RBL"):
            disable_check.measure(time, current, schedule, stored, 100e-9)


def test_a_current_that_has_not_settled_or_not_ended_fails():
    time, current, schedule = synthetic_run(1, 1)
    drifting = current * (1 + 0.5 * time / schedule.stop)
    with pytest.raises(CheckError, match="still moves"):
        disable_check.measure(time, drifting, schedule, 1, 100e-9)
    lingering = current + 1e-8 * 0.03 * (time > schedule.start)
    with pytest.raises(CheckError, match="end of the run"):
        disable_check.measure(time, lingering, schedule, 1, 100e-9)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not installed"):
        disable_check.simulate("* empty\n.end\n", tmp_path / "run", 1e-6)


@pytest.mark.parametrize("text", ["", "time v(rbl)\n0 0\n", "time i(vrbl)\n" + "0 1\n" * 50, "time i(vrbl)\n" + "0 x\n" * 200,
                                  "time i(vrbl)\n" + "".join(f"{k * 1e-9} 1\n" for k in range(200))])
def test_a_garbled_or_short_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(CheckError):
        disable_check.read_trace(path, 1e-6)


def test_a_whole_trace_is_read(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("time i(vrbl)\n" + "".join(f"{k * 1e-8:.9e} {k * 1e-12:.9e}\n" for k in range(101)))
    time, current = disable_check.read_trace(path, 1e-6)
    assert len(time) == 101 and current[-1] == pytest.approx(1e-10)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no"):
        disable_check.read_trace(tmp_path / "trace.txt", 1e-6)
