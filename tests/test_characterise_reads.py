import copy
import dataclasses

import numpy as np
import pytest

from erbank.characterise import jobs, liberty
from erbank.characterise.bench import GRIP_EDGE, Bench, grip, holders
from erbank.characterise.cells import CELLS
from erbank.characterise.measure import CharacterisationError
from erbank.characterise.spice import Waves
from test_characterise_liberty import CASES, CORNER, PAIR, counted, grid, pair_results, pin, results, table, timing, written

LATCH = CELLS["erbank__lat1_1"]
WORD = CELLS["erbank__lat4_1"]
RFBIT = CELLS["erbank__rfbit_1"]
TWO_PORTS = CELLS["erbank__rfbit2r_1"]
SCALE = jobs.Scale(slew=100e-9, load=4e-15, delay=300e-9, output_slew=100e-9)


# cells

def test_a_register_bit_names_its_pins():
    assert RFBIT.inputs == ("D", "WWL", "WWL_N", "RWL", "RWL_N")
    assert RFBIT.write == ("WWL", "WWL_N")
    assert RFBIT.read_pins == ("RWL", "RWL_N")
    assert RFBIT.bits == (("D", "RBL"),)
    assert RFBIT.driven("D") == ("RBL",)
    assert RFBIT.driven("WWL") == ()


def test_two_read_ports_share_one_bit():
    assert TWO_PORTS.inputs == ("D", "WWL", "WWL_N", "RWL0", "RWL0_N", "RWL1", "RWL1_N")
    assert TWO_PORTS.write == ("WWL", "WWL_N")
    assert TWO_PORTS.read_pins == ("RWL0", "RWL0_N", "RWL1", "RWL1_N")
    assert TWO_PORTS.bits == (("D", "RBL0"), ("D", "RBL1"))
    assert TWO_PORTS.driven("D") == ("RBL0", "RBL1")


def test_latches_keep_their_pins():
    assert LATCH.inputs == ("D", "GATE")
    assert LATCH.write == ("GATE",)
    assert LATCH.read_pins == ()
    assert LATCH.levels(1, 0) == {"D": 1, "GATE": 0}
    assert WORD.driven("D2") == ("Q2",)
    assert WORD.bits[3] == ("D3", "Q3")


@pytest.mark.parametrize("data, enable", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_complements_take_the_other_level(data, enable):
    assert RFBIT.levels(data, enable) == {"D": data, "WWL": enable, "WWL_N": 1 - enable, "RWL": 1, "RWL_N": 0}
    assert RFBIT.levels(data, enable, read=0) == {"D": data, "WWL": enable, "WWL_N": 1 - enable, "RWL": 0, "RWL_N": 1}
    assert TWO_PORTS.levels(data, enable, read=0) == {"D": data, "WWL": enable, "WWL_N": 1 - enable,
                                                      "RWL0": 0, "RWL0_N": 1, "RWL1": 0, "RWL1_N": 1}


@pytest.mark.parametrize("cell, changes", [
    (TWO_PORTS, {"reads": (("RWL0", "RWL0_N"),)}),
    (RFBIT, {"reads": (("RWL",),)}),
    (RFBIT, {"reads": (("RWL", "RWL_N", "RWL_X"),)}),
    (TWO_PORTS, {"sources": ("D", "E")}),
    (TWO_PORTS, {"sources": ("D",)}),
    (TWO_PORTS, {"sources": ()}),
    (RFBIT, {"outputs": ("RBL", "RBL1")}),
    (RFBIT, {"data": ("D0", "D1"), "outputs": ("RBL0", "RBL1"), "reads": (("RWL0", "RWL0_N"), ("RWL1", "RWL1_N")), "sources": ("D0", "D0")}),
    (RFBIT, {"complement": "WWL"}),
    (RFBIT, {"reads": (("RWL", "RWL"),)}),
    (RFBIT, {"reads": (("D", "RWL_N"),)}),
    (RFBIT, {"reads": (("WWL_N", "RWL_N"),)}),
    (RFBIT, {"outputs": ("RWL",)}),
    (TWO_PORTS, {"reads": (("RWL0", "RWL0_N"), ("RWL0", "RWL1_N"))}),
])
def test_an_invalid_register_bit_fails(cell, changes):
    with pytest.raises(CharacterisationError):
        dataclasses.replace(cell, **changes)


# holder control

def points(text):
    numbers = [float(word) for word in text.split()]
    return numbers[0::2], numbers[1::2]


def test_the_grip_is_high_through_each_span_and_low_outside():
    stop = 10e-6
    times, volts = points(grip([(4e-6, 5e-6), (1e-6, 2e-6)], stop))
    assert times[0] == 0 and times[-1] == stop
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert set(volts) == {0.0, 1.0}
    inside = [1e-6, 1.5e-6, 2e-6, 4e-6, 4.5e-6, 5e-6]
    outside = [0.0, 0.5e-6, 1e-6 - 2 * GRIP_EDGE, 2e-6 + 2 * GRIP_EDGE, 3e-6, 4e-6 - 2 * GRIP_EDGE, 5e-6 + 2 * GRIP_EDGE, 8e-6, stop]
    assert np.interp(inside, times, volts) == pytest.approx([1.0] * len(inside))
    assert np.interp(outside, times, volts) == pytest.approx([0.0] * len(outside))


def test_a_grip_from_time_zero_starts_high():
    times, volts = points(grip([(0.0, 2e-6)], 5e-6))
    assert (times[0], volts[0]) == (0.0, 1.0)
    assert times.count(0.0) == 1
    assert np.interp([1e-6, 2e-6, 2e-6 + 2 * GRIP_EDGE, 5e-6], times, volts) == pytest.approx([1, 1, 0, 0])


def test_no_spans_leave_the_holder_open():
    times, volts = points(grip([], 5e-6))
    assert times == [0.0, 5e-6]
    assert volts == [0.0, 0.0]


@pytest.mark.parametrize("spans", [
    [(1e-6, 3e-6), (2e-6, 4e-6)],
    [(2e-6, 4e-6), (1e-6, 3e-6)],
    [(1e-6, 2e-6), (2e-6, 3e-6)],
    [(1e-6, 4e-6), (2e-6, 3e-6)],
    [(1e-6, 5e-6)],
    [(1e-6, 6e-6)],
    [(-1e-6, 1e-6)],
    [(2e-6, 2e-6)],
    [(3e-6, 2e-6)],
])
def test_overlapping_or_outlying_spans_fail(spans):
    with pytest.raises(CharacterisationError):
        grip(spans, 5e-6)


def test_a_span_at_the_last_allowed_end_fails_or_gives_rising_times():
    stop = 5e-6
    try:
        times, _ = points(grip([(1e-6, stop - GRIP_EDGE)], stop))
    except CharacterisationError:
        return
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_holders_sit_only_on_three_state_outputs():
    assert holders(LATCH) == []
    lines = holders(TWO_PORTS)
    for output in ("rbl0", "rbl1"):
        assert f"shold_{output} {output} held_{output} grip_{output} 0 erbank_holder" in lines
        assert any(line.startswith(f"vheld_{output} held_{output} 0 ") for line in lines)
        assert any(line.startswith(f"vgrip_{output} grip_{output} 0 ") for line in lines)


# runs with holders

class Session:
    """Stands in for ngspice: keeps every batch of commands and writes each wrdata file as rows of the run's time."""

    def __init__(self, folder):
        self.folder, self.sent = folder, []

    def run(self, commands):
        self.sent.append(commands)
        stop = float(next(command for command in commands if command.startswith("tran ")).split()[2])
        for command in commands:
            if command.startswith("wrdata "):
                _, name, *vectors = command.split()
                rows = [f"{time:.9g} " + " ".join(f"{1e-9 * (at + 1):g}" for at in range(len(vectors))) for time in (0.0, stop / 2, stop)]
                (self.folder / name).write_text("\n".join([" ".join(["time", *vectors]), *rows]) + "\n")
        return []


def fake_bench(folder, cell):
    bench = object.__new__(Bench)
    bench.cell, bench.corner, bench.folder, bench.runs = cell, CORNER, folder, 0
    bench.vectors = [*(f"v({pin.lower()})" for pin in cell.outputs), *(f"i(vheld_{pin.lower()})" for pin in cell.outputs if cell.reads)]
    bench.session = Session(folder)
    return bench


def still(cell):
    return {pin: (level, []) for pin, level in cell.levels(0, 1).items()}


def alters(bench):
    commands, = bench.session.sent
    return {command.split(" = ")[0].removeprefix("alter "): command.split(" = ")[1] for command in commands if command.startswith("alter ")}


def test_holds_on_a_cell_without_read_ports_fail(tmp_path):
    bench = fake_bench(tmp_path, LATCH)
    with pytest.raises(CharacterisationError):
        bench.run(still(LATCH), {"Q": 1e-15}, 1e-6, 1e-8, holds={"Q": ((0, []), [(0.0, 0.5e-6)])})
    assert bench.session.sent == []


@pytest.mark.parametrize("pin", ["D", "RWL0", "WWL_N", "Q"])
def test_holds_on_a_pin_that_is_not_an_output_fail(tmp_path, pin):
    bench = fake_bench(tmp_path, TWO_PORTS)
    with pytest.raises(CharacterisationError):
        bench.run(still(TWO_PORTS), {"RBL0": 1e-15, "RBL1": 1e-15}, 1e-6, 1e-8, holds={pin: ((0, []), [(0.0, 0.5e-6)])})
    assert bench.session.sent == []


def test_a_hold_grips_its_own_output_and_leaves_the_others_open(tmp_path):
    bench = fake_bench(tmp_path, TWO_PORTS)
    stop = 1e-6
    waves = bench.run(still(TWO_PORTS), {"RBL0": 1e-15, "RBL1": 1e-15}, stop, 1e-8, holds={"RBL1": ((0.5, []), [(0.0, 0.5e-6)])})
    found = alters(bench)
    assert found["@vgrip_rbl1[pwl]"] == f"[ {grip([(0.0, 0.5e-6)], stop)} ]"
    assert found["@vgrip_rbl0[pwl]"] == f"[ {grip([], stop)} ]"
    assert points(found["@vheld_rbl1[pwl]"].strip("[ ]"))[1] == pytest.approx([0.25, 0.25])
    assert (bench.held(waves, "RBL1") == -waves["i(vheld_rbl1)"]).all()
    assert bench.held(waves, "RBL1")[0] < 0


def test_a_latch_run_alters_no_holder(tmp_path):
    bench = fake_bench(tmp_path, LATCH)
    bench.run(still(LATCH), {"Q": 1e-15}, 1e-6, 1e-8)
    assert not any("held" in name or "grip" in name for name in alters(bench))


# disable timing

TIME = np.linspace(0.0, 10e-6, 10001)
WINDOW = (2e-6, 1.5e-6, 9e-6)


def decay(size=1e-6, begin=3e-6, end=5e-6, floor=0.0):
    """A held current that stays at size until begin and falls in a straight line to floor times size at end."""
    return size * np.interp(TIME, [0.0, begin, end, TIME[-1]], [1.0, 1.0, floor, floor])


@pytest.mark.parametrize("sign", [1, -1])
def test_release_times_the_last_crossings_of_the_current(sign):
    delay, fall = jobs.release(TIME, decay(sign * 1e-6), WINDOW)
    assert delay == pytest.approx(4.6e-6 - 2e-6)
    assert fall == pytest.approx(4.6e-6 - 3.4e-6)


def test_a_current_that_dips_and_recovers_is_timed_from_its_last_fall():
    dip = np.interp(TIME, [0.0, 2.2e-6, 2.5e-6, 2.8e-6, 10e-6], [0.0, 0.0, -0.9e-6, 0.0, 0.0])
    delay, fall = jobs.release(TIME, decay() + dip, WINDOW)
    assert delay == pytest.approx(2.6e-6)
    assert fall == pytest.approx(1.2e-6)


def test_feedthrough_after_the_fall_counts_by_its_magnitude():
    lobe = np.interp(TIME, [0.0, 5.5e-6, 6e-6, 6.5e-6, 10e-6], [0.0, 0.0, -0.5e-6, 0.0, 0.0])
    delay, fall = jobs.release(TIME, decay() + lobe, WINDOW)
    assert delay == pytest.approx(6.3e-6 - 2e-6)
    assert fall == pytest.approx(6.3e-6 - 3.4e-6)


def test_a_current_reversed_by_the_edge_counts_by_its_magnitude():
    current = 1e-6 * np.interp(TIME, [0.0, 2e-6, 2.2e-6, 3e-6, 5e-6, 10e-6], [1.0, 1.0, -1.0, -1.0, 0.0, 0.0])
    delay, fall = jobs.release(TIME, current, WINDOW)
    assert delay == pytest.approx(2.6e-6)
    assert fall == pytest.approx(1.2e-6)


def test_a_current_at_nine_percent_at_the_window_end_passes():
    delay, fall = jobs.release(TIME, decay(floor=0.09), WINDOW)
    lower, upper = (3e-6 + 2e-6 * (1 - level) / 0.91 for level in (0.2, 0.8))
    assert delay == pytest.approx(lower - 2e-6)
    assert fall == pytest.approx(lower - upper)


def test_a_current_at_eleven_percent_at_the_window_end_fails():
    with pytest.raises(CharacterisationError):
        jobs.release(TIME, decay(floor=0.11), WINDOW)


def test_no_current_at_the_window_start_fails():
    current = decay()
    current[TIME <= 1.6e-6] = 0.0
    with pytest.raises(CharacterisationError):
        jobs.release(TIME, current, WINDOW)


@pytest.mark.parametrize("window", [(2e-6, -1e-6, 9e-6), (2e-6, 1.5e-6, 11e-6), (12e-6, 11e-6, 13e-6), (2e-6, 1.5e-6, 1.5e-6)])
def test_a_window_outside_the_waveform_fails(window):
    with pytest.raises(CharacterisationError):
        jobs.release(TIME, decay(), window)


def test_an_empty_waveform_fails():
    with pytest.raises(CharacterisationError):
        jobs.release([], [], WINDOW)


def test_a_current_with_a_gap_fails():
    current = decay()
    current[4000] = np.nan
    with pytest.raises(CharacterisationError):
        jobs.release(TIME, current, WINDOW)


def test_a_current_of_another_length_fails():
    with pytest.raises(CharacterisationError):
        jobs.release(TIME, decay()[:-5], WINDOW)


# data edges of a bit read on two ports

@dataclasses.dataclass
class FakeBench:
    """Outputs follow the data inputs that drive them 100 ns after each edge; each data edge draws a known energy."""

    cell: object
    corner: object = CORNER
    energies: tuple = (0.3e-15, 0.9e-15)
    leak: float = 1e-12

    def run(self, inputs, loads, stop, maximum, holds=None):
        time = np.linspace(0.0, stop, 4001)
        found, power = {}, np.full(len(time), self.leak)
        for data, output in self.cell.bits:
            start, edges = inputs[data]
            levels = np.full(len(time), float(start))
            for at, (middle, _) in enumerate(edges):
                rising = (start + at + 1) % 2
                levels = np.where(time >= middle, rising, levels)
                pulse = np.interp(time, [middle, middle + 100e-9, middle + 200e-9], [0.0, 1.0, 0.0], left=0.0, right=0.0)
                power += pulse * self.energies[rising] / 100e-9 / len(self.cell.driven(data))
            found[f"v({output.lower()})"] = self.corner.vdd * np.interp(time - 100e-9, time, levels)
        return Waves(time, {**found, "power": power})

    def volts(self, waves, pin):
        return waves[f"v({pin.lower()})"]

    def supply_energy(self, waves):
        return np.concatenate([[0.0], np.cumsum((waves["power"][1:] + waves["power"][:-1]) / 2 * np.diff(waves.time))])


@pytest.mark.parametrize("cell, pin, outputs", [(RFBIT, "D", ("RBL",)), (TWO_PORTS, "D", ("RBL0", "RBL1")), (WORD, "D1", ("Q1",))])
def test_data_energy_is_shared_among_the_outputs_that_move(cell, pin, outputs):
    load, vdd = 1e-15, CORNER.vdd
    found = jobs.data_edges(FakeBench(cell), SCALE, 100e-9, load, pin)
    assert tuple(found) == outputs
    for output in outputs:
        (rise_delay, _, rise), (fall_delay, _, fall) = found[output]
        assert rise_delay == pytest.approx(100e-9, rel=0.05) and fall_delay == pytest.approx(100e-9, rel=0.05)
        assert rise / 1e-15 == pytest.approx((0.9 - len(outputs) * load / 1e-15 * vdd ** 2) / len(outputs), rel=0.01)
        assert fall / 1e-15 == pytest.approx(0.3 / len(outputs), rel=0.01)


# liberty of a register bit

def tables(delay, slew, energy):
    return {"delay": [grid(delay), grid(delay * 1.2)], "slew": [grid(slew), grid(slew * 1.3)], "energy": [grid(energy), grid(energy * 1.4)]}


def register_results(cell=RFBIT):
    result = copy.deepcopy(results())
    for key in ("data_arc", "enable_arc"):
        for kind in ("delay", "slew", "energy"):
            result[key][kind] = {output: [[[value * (1 + 0.1 * at) for value in row] for row in edge] for edge in result[key][kind]["Q"]]
                                 for at, output in enumerate(cell.outputs)}
    result["capacitance"] = {"D": [1.1e-15], "WWL": [1.2e-15], "WWL_N": [1.25e-15]}
    for at, (read, complement) in enumerate(cell.reads):
        result["capacitance"] |= {read: [0.7e-15 + 0.1e-15 * at], complement: [0.75e-15 + 0.1e-15 * at], cell.outputs[at]: [2.0e-15 + at * 1e-15, 2.4e-15]}
    result["tails"] = {"data_arc": [0.05e-15, 0.07e-15], "enable_arc": [0.2e-15, -0.1e-15]}
    result["read_arc"] = {output: {"enable": tables(120e-9 * (1 + at), 60e-9, 0.5e-15), "disable": tables(40e-9 * (1 + at), 30e-9, 0.3e-15)}
                          for at, output in enumerate(cell.outputs)}
    return result


def register_cell(cell=RFBIT, result=None):
    found, = liberty.read(liberty.write(CORNER, [(cell, "netlist.spice", 5.06, result or register_results(cell))])).all("cell")
    return found


def power(group, related):
    found, = [entry for entry in group.all("internal_power") if entry.attributes["related_pin"] == [related]]
    return found


def arcs(group):
    return sorted((entry.attributes["related_pin"][0], entry.attributes["timing_type"][0]) for entry in group.all("timing"))


def scaled(rows, scale):
    return [pytest.approx([value / scale for value in row], rel=1e-4) for row in rows]


def test_the_read_bitline_is_three_state_with_its_own_capacitance():
    output = pin(register_cell(), "RBL")
    assert output.attributes["three_state"] == ["!RWL&RWL_N"]
    assert output.attributes["function"] == ["IQ"]
    assert float(output.attributes["capacitance"][0]) == pytest.approx(2.2)
    assert arcs(output) == sorted([("D", "combinational"), ("WWL", "rising_edge"), ("WWL_N", "falling_edge"),
                                   ("RWL", "three_state_enable"), ("RWL", "three_state_disable"),
                                   ("RWL_N", "three_state_enable"), ("RWL_N", "three_state_disable")])


@pytest.mark.parametrize("related, sense", [("RWL", "positive_unate"), ("RWL_N", "negative_unate")])
def test_the_read_port_opens_with_the_enable_tables(related, sense):
    arc = timing(pin(register_cell(), "RBL"), related, "three_state_enable")
    assert arc.attributes["timing_sense"] == [sense]
    opening = register_results()["read_arc"]["RBL"]["enable"]
    assert table(arc, "cell_rise") == scaled(opening["delay"][1], 1e-9)
    assert table(arc, "cell_fall") == scaled(opening["delay"][0], 1e-9)
    assert table(arc, "rise_transition") == scaled(opening["slew"][1], 1e-9)
    assert table(arc, "fall_transition") == scaled(opening["slew"][0], 1e-9)


@pytest.mark.parametrize("related, sense", [("RWL", "negative_unate"), ("RWL_N", "positive_unate")])
def test_the_read_port_closes_with_the_disable_tables(related, sense):
    arc = timing(pin(register_cell(), "RBL"), related, "three_state_disable")
    assert arc.attributes["timing_sense"] == [sense]
    closing = register_results()["read_arc"]["RBL"]["disable"]
    # rise is 0 to Z, which the characteriser files under a stored 0
    assert table(arc, "cell_rise") == scaled(closing["delay"][1], 1e-9)
    assert table(arc, "cell_fall") == scaled(closing["delay"][0], 1e-9)
    assert table(arc, "rise_transition") == scaled(closing["slew"][1], 1e-9)
    assert table(arc, "fall_transition") == scaled(closing["slew"][0], 1e-9)
    assert table(arc, "cell_rise") != table(arc, "cell_fall")


@pytest.mark.parametrize("related, kind", [("WWL", "rising_edge"), ("WWL_N", "falling_edge")])
def test_both_write_pins_carry_the_enable_tables(related, kind):
    arc = timing(pin(register_cell(), "RBL"), related, kind)
    assert arc.attributes["timing_sense"] == ["non_unate"]
    enable = register_results()["enable_arc"]
    assert table(arc, "cell_rise") == scaled(enable["delay"]["RBL"][1], 1e-9)
    assert table(arc, "cell_fall") == scaled(enable["delay"]["RBL"][0], 1e-9)
    assert table(arc, "fall_transition") == scaled(enable["slew"]["RBL"][0], 1e-9)


@pytest.mark.parametrize("related, sense", [("WWL", "falling"), ("WWL_N", "rising")])
def test_data_setup_and_hold_face_each_write_pin(related, sense):
    data = pin(register_cell(), "D")
    assert arcs(data) == sorted([("WWL", "setup_falling"), ("WWL", "hold_falling"), ("WWL_N", "setup_rising"), ("WWL_N", "hold_rising")])
    result = register_results()
    for at, kind in enumerate(("setup", "hold")):
        arc = timing(data, related, f"{kind}_{sense}")
        assert table(arc, "rise_constraint") == scaled(result["constraint_rise"][at]["D"], 1e-9)
        assert table(arc, "fall_constraint") == scaled(result["constraint_fall"][at]["D"], 1e-9)


@pytest.mark.parametrize("related, edge, other", [("WWL", "rise", "fall"), ("WWL_N", "fall", "rise")])
def test_each_write_pin_has_its_own_pulse_sense(related, edge, other):
    write = pin(register_cell(), related)
    assert write.attributes["clock"] == ["true"]
    width = timing(write, related, "min_pulse_width")
    assert table(width, f"{edge}_constraint") == [pytest.approx([200, 250, 900])]
    assert width.all(f"{other}_constraint") == []


def test_read_pins_have_capacitance_and_nothing_else():
    cell = register_cell()
    for name, farads in (("RWL", 0.7), ("RWL_N", 0.75)):
        read = pin(cell, name)
        assert read.attributes["clock"] == ["false"]
        assert float(read.attributes["capacitance"][0]) == pytest.approx(farads)
        assert read.all("timing") == [] and read.all("internal_power") == []


def test_the_write_pair_shares_the_enable_energy():
    output = pin(register_cell(), "RBL")
    energy = register_results()["enable_arc"]["energy"]["RBL"]
    whole = {"rise": [[value - 0.1e-15 for value in row] for row in energy[1]], "fall": [[value + 0.2e-15 for value in row] for row in energy[0]]}
    for edge, rows in whole.items():
        for related in ("WWL", "WWL_N"):
            assert table(power(output, related), f"{edge}_power") == scaled(rows, 2e-15)
        total = np.add(table(power(output, "WWL"), f"{edge}_power"), table(power(output, "WWL_N"), f"{edge}_power"))
        assert total.tolist() == scaled(rows, 1e-15)


def test_the_read_pair_shares_a_whole_read_cycle():
    output = pin(register_cell(), "RBL")
    port = register_results()["read_arc"]["RBL"]
    # a read of 1 rises on opening and goes from 1 to Z on closing, which the disable tables file as a fall
    cycles = {"rise": np.add(port["enable"]["energy"][1], port["disable"]["energy"][0]),
              "fall": np.add(port["enable"]["energy"][0], port["disable"]["energy"][1])}
    for edge, rows in cycles.items():
        for related in ("RWL", "RWL_N"):
            assert table(power(output, related), f"{edge}_power") == scaled(rows.tolist(), 2e-15)


def test_the_data_arc_energy_carries_its_tail():
    output = pin(register_cell(), "RBL")
    energy = register_results()["data_arc"]["energy"]["RBL"]
    assert table(power(output, "D"), "rise_power") == scaled([[value + 0.07e-15 for value in row] for row in energy[1]], 1e-15)
    assert table(power(output, "D"), "fall_power") == scaled([[value + 0.05e-15 for value in row] for row in energy[0]], 1e-15)


def when_strings(group):
    return [entry.attributes["when"][0] for entry in group.all("internal_power")]


def test_input_energies_count_only_while_the_port_reads():
    cell = register_cell()
    assert when_strings(pin(cell, "D")) == ["!WWL&WWL_N&RWL&!RWL_N&!RBL", "!WWL&WWL_N&RWL&!RWL_N&RBL"]
    for name in ("WWL", "WWL_N"):
        assert when_strings(pin(cell, name)) == ["RWL&!RWL_N&!D&!RBL", "RWL&!RWL_N&D&RBL"]
    for group in cell.all("leakage_power"):
        assert "&RWL&!RWL_N&" in group.attributes["when"][0]


def test_the_enable_input_energy_is_split_between_the_write_pins():
    cell = register_cell()
    energies = results()["input_energy"]["enable"]
    for at, stored in enumerate((0, 1)):
        fall, rise = (value / 1e-15 for value in energies[stored][0])
        held = pin(cell, "WWL").all("internal_power")[at]
        assert (table(held, "rise_power")[0][0], table(held, "fall_power")[0][0]) == pytest.approx((rise / 2, fall / 2))
        held = pin(cell, "WWL_N").all("internal_power")[at]
        assert table(held, "rise_power")[0][0] + table(held, "fall_power")[0][0] == pytest.approx((rise + fall) / 2)


def before_write(stored, data):
    return {"D": data, "WWL": 0, "WWL_N": 1, "RWL": 1, "RWL_N": 0, "RBL": stored}


@pytest.mark.parametrize("stored", [0, 1])
def test_a_write_that_moves_the_bitline_is_counted_once(stored):
    cell = register_cell()
    found = counted(cell, "WWL", 1, before_write(stored, 1 - stored), {"RBL": 1 - stored}) + \
        counted(cell, "WWL_N", 0, before_write(stored, 1 - stored), {"RBL": 1 - stored})
    tail = (0.2e-15, -0.1e-15)[1 - stored]
    assert found == pytest.approx((register_results()["enable_arc"]["energy"]["RBL"][1 - stored][2][2] + tail) / 1e-15)


@pytest.mark.parametrize("stored", [0, 1])
def test_a_write_that_leaves_the_bitline_is_counted_once(stored):
    cell = register_cell()
    fall, rise = (value / 1e-15 for value in results()["input_energy"]["enable"][stored][0])
    opening = counted(cell, "WWL", 1, before_write(stored, stored), {}) + counted(cell, "WWL_N", 0, before_write(stored, stored), {})
    closing = counted(cell, "WWL", 0, {**before_write(stored, stored), "WWL": 1, "WWL_N": 0}, {}) + \
        counted(cell, "WWL_N", 1, {**before_write(stored, stored), "WWL": 1, "WWL_N": 0}, {})
    assert (opening, closing) == pytest.approx((rise, fall))


@pytest.mark.parametrize("stored", [0, 1])
def test_a_read_is_counted_once_on_opening(stored):
    cell = register_cell()
    state = {"D": stored, "WWL": 0, "WWL_N": 1, "RWL": 0, "RWL_N": 1, "RBL": 1 - stored}
    found = counted(cell, "RWL", 1, state, {"RBL": stored}) + counted(cell, "RWL_N", 0, state, {"RBL": stored})
    port = register_results()["read_arc"]["RBL"]
    assert found == pytest.approx((port["enable"]["energy"][stored][2][2] + port["disable"]["energy"][1 - stored][2][2]) / 1e-15)


def test_a_register_bit_without_read_tables_fails():
    result = register_results()
    del result["read_arc"]
    with pytest.raises(CharacterisationError):
        register_cell(result=result)


def test_a_read_table_with_a_hole_fails():
    result = register_results()
    result["read_arc"]["RBL"]["disable"]["delay"][1][2][0] = None
    with pytest.raises(CharacterisationError):
        register_cell(result=result)


def test_two_read_ports_share_one_latch():
    cell = register_cell(TWO_PORTS)
    latch, = cell.all("latch")
    assert latch.names == ["IQ", "IQ_N"]
    assert latch.attributes == {"data_in": ["D"], "enable": ["WWL"]}
    for at, output in enumerate(("RBL0", "RBL1")):
        group = pin(cell, output)
        assert group.attributes["function"] == ["IQ"]
        assert group.attributes["three_state"] == [f"!RWL{at}&RWL{at}_N"]
        assert float(group.attributes["capacitance"][0]) == pytest.approx(2.2 + 0.5 * at)
        assert {related for related, kind in arcs(group) if kind.startswith("three_state")} == {f"RWL{at}", f"RWL{at}_N"}
        assert arcs(group).count(("D", "combinational")) == 1


def test_each_read_port_takes_its_own_tables():
    cell, result = register_cell(TWO_PORTS), register_results(TWO_PORTS)
    for output in ("RBL0", "RBL1"):
        related = f"RWL{output[-1]}"
        port = result["read_arc"][output]
        assert table(timing(pin(cell, output), related, "three_state_enable"), "cell_rise") == scaled(port["enable"]["delay"][1], 1e-9)
        assert table(timing(pin(cell, output), related, "three_state_disable"), "cell_fall") == scaled(port["disable"]["delay"][0], 1e-9)
        enable = result["enable_arc"]["delay"][output]
        assert table(timing(pin(cell, output), "WWL", "rising_edge"), "cell_rise") == scaled(enable[1], 1e-9)


def test_two_read_ports_count_the_bit_with_both_ports_open():
    cell = register_cell(TWO_PORTS)
    assert when_strings(pin(cell, "D")) == ["!WWL&WWL_N&RWL0&!RWL0_N&RWL1&!RWL1_N&!RBL0", "!WWL&WWL_N&RWL0&!RWL0_N&RWL1&!RWL1_N&RBL0"]
    energy = register_results(TWO_PORTS)["enable_arc"]["energy"]
    for output in ("RBL0", "RBL1"):
        rows = [[value - 0.1e-15 for value in row] for row in energy[output][1]]
        assert table(power(pin(cell, output), "WWL"), "rise_power") == scaled(rows, 2e-15)


# latches as before

def test_the_latch_liberty_is_unchanged():
    assert written() == (CASES / "lat1_1_reference.lib").read_text()
    pair = liberty.write(CORNER, [(PAIR, "netlist.spice", 9.2, pair_results())])
    assert pair == (CASES / "lat2_1_reference.lib").read_text()


def test_the_latch_liberty_names_no_register_pins():
    text = written()
    assert "three_state" not in text and "WWL" not in text and "RWL" not in text
    cell, = liberty.read(text).all("cell")
    assert timing(pin(cell, "GATE"), "GATE", "min_pulse_width").all("fall_constraint") == []
    assert when_strings(pin(cell, "D")) == ["!GATE&!Q", "!GATE&Q"]
    assert when_strings(pin(cell, "GATE")) == ["!D&!Q", "D&Q"]
    assert arcs(pin(cell, "D")) == [("GATE", "hold_falling"), ("GATE", "setup_falling")]
    assert arcs(pin(cell, "Q")) == [("D", "combinational"), ("GATE", "rising_edge")]
