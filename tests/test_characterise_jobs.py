import dataclasses

import numpy as np
import pytest

from erbank.characterise import jobs
from erbank.characterise.cells import CELLS, Latch
from erbank.characterise.config import Corner
from erbank.characterise.measure import CharacterisationError
from erbank.characterise.spice import Waves, ramp

CELL = Latch("erbank__lat1_1")
CORNER = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
SCALE = jobs.Scale(slew=100e-9, load=4e-15, delay=300e-9, output_slew=100e-9)


@dataclasses.dataclass
class FakeBench:
    """Stands in for ngspice: respond(inputs, time) gives the output's volts and the sources' power on the time grid."""

    respond: object
    cell: Latch = CELL
    corner: Corner = CORNER
    runs: int = 0

    def run(self, inputs, loads, stop, maximum):
        self.runs += 1
        time = np.linspace(0.0, stop, 4001)
        volts, power = self.respond(inputs, time)
        outputs = volts if isinstance(volts, dict) else {self.cell.outputs[0]: volts}
        return Waves(time, {**{f"v({pin})": wave for pin, wave in outputs.items()}, "power": power})

    def volts(self, waves, pin):
        return waves[f"v({pin})"]

    def source_power(self, waves, levels):
        return waves["power"]

    def supply_power(self, waves):
        return waves["power"]

    def supply_energy(self, waves):
        return np.concatenate([[0.0], np.cumsum((waves["power"][1:] + waves["power"][:-1]) / 2 * np.diff(waves.time))])


def moving(time, start, begin, end, length=50e-9):
    """Volts that move from the rail start to the other one, from begin on, and back at end."""
    share = np.clip((time - begin) / length, 0, 1) - np.clip((time - end) / length, 0, 1)
    return 0.5 * (start + (1 - 2 * start) * share)


def latch(boundary, glitch_span):
    """A latch that stores new data moved more than boundary before the enable falls. Data moved later leaves a glitch
    that shrinks to nothing over glitch_span, so it passes half the swing over the first half of that span."""
    def respond(inputs, time):
        (enable_time, _), = inputs["GATE"][1]
        (data_time, _), = inputs["D"][1]
        old, gap = inputs["D"][0], enable_time - data_time
        if gap > boundary:
            return moving(time, old, data_time + 100e-9, np.inf), time * 0
        depth = max(0.0, 1 - (boundary - gap) / glitch_span)
        volts = moving(time, old, data_time + 100e-9, data_time + 300e-9)
        return old * 0.5 + (volts - old * 0.5) * depth, time * 0
    return respond


@pytest.mark.parametrize("rising", [1, 0])
@pytest.mark.parametrize("boundary", [40e-9, -60e-9])
def test_setup_and_hold_come_from_one_boundary(rising, boundary):
    bench = FakeBench(latch(boundary, 20e-9))
    setup, hold = jobs.constraint(bench, SCALE, rising)
    setup, hold, resolution = setup["D"], hold["D"], SCALE.resolution
    for row in setup:
        assert row == pytest.approx([boundary] * 3, abs=resolution)
        assert all(value >= boundary for value in row)
    # the glitch stays past half the swing for data moved up to 10 ns after the boundary
    for row in hold:
        assert row == pytest.approx([10e-9 - boundary] * 3, abs=resolution)
        assert all(value >= 10e-9 - boundary - 1e-15 for value in row)


def test_a_cell_that_never_stores_fails_the_bisection():
    bench = FakeBench(latch(1.0, 20e-9))
    with pytest.raises(CharacterisationError):
        jobs.constraint(bench, SCALE, 1)


def writer(least_one, least_zero):
    """A latch whose enable pulse writes the data level only when at least as wide as that level's least width."""
    def respond(inputs, time):
        rise, fall = inputs["GATE"][1][-2:]
        level = 1 - inputs["D"][0]
        stored = fall[0] - rise[0] >= (least_one if level else least_zero)
        return moving(time, 1 - level, fall[0], np.inf) if stored else 0.5 * (1 - level) + 0 * time, time * 0
    return respond


@pytest.mark.parametrize("least_one, least_zero", [(200e-9, 150e-9), (150e-9, 200e-9)])
def test_pulse_width_is_the_longer_of_the_two_levels(least_one, least_zero):
    widths = jobs.pulse_width(FakeBench(writer(least_one, least_zero)), SCALE)
    assert widths == pytest.approx([200e-9] * 3, abs=SCALE.resolution)


def leaky(watts, wrong=None):
    """A latch that draws watts[state] in each static state, and shows the wrong output in the state given."""
    def respond(inputs, time):
        levels = {pin: np.full(len(time), start, float) for pin, (start, _) in inputs.items()}
        for pin, (start, edges) in inputs.items():
            for at, (middle, _) in enumerate(edges):
                levels[pin][time >= middle] = (start + at + 1) % 2
        output, stored = np.zeros(len(time)), 0
        power = np.zeros(len(time))
        for k in range(len(time)):
            data, enable = int(levels["D"][k]), int(levels["GATE"][k])
            stored = data if enable else stored
            output[k] = stored if (data, enable, stored) != wrong else 1 - stored
            power[k] = watts[data, enable, stored]
        return 0.5 * output, power
    return respond


STATES = {(0, 1, 0): 4e-12, (1, 1, 1): 3e-12, (1, 0, 1): 3.5e-12, (0, 0, 1): 4.5e-12, (0, 0, 0): 5e-12, (1, 0, 0): 6e-12}


def test_leakage_is_found_in_every_static_state():
    sources, supplies = jobs.leakage(FakeBench(leaky(STATES)), SCALE)
    assert sources == pytest.approx(STATES)
    assert supplies == pytest.approx(STATES)


def test_leakage_that_settles_late_doubles_the_hold():
    first = leaky(STATES)

    def late(inputs, time):
        volts, power = first(inputs, time)
        return volts, power * (1 + 0.05 * np.exp(-time / 1e-3))

    bench = FakeBench(late)
    sources, _ = jobs.leakage(bench, SCALE)
    assert sources == pytest.approx(STATES, rel=1e-3)
    assert bench.runs > 1


def test_leakage_that_changes_on_a_second_visit_raises():
    first = leaky(STATES)

    def drifting(inputs, time):
        volts, power = first(inputs, time)
        return volts, power * np.where(time > time[-1] / 2, 1.05, 1.0)

    with pytest.raises(CharacterisationError):
        jobs.leakage(FakeBench(drifting), SCALE)


def test_leakage_in_a_state_that_is_not_held_raises():
    with pytest.raises(CharacterisationError):
        jobs.leakage(FakeBench(leaky(STATES, wrong=(0, 0, 1))), SCALE)


def test_the_grid_centres_on_the_scale():
    assert SCALE.slews[2] == pytest.approx(SCALE.slew)
    assert SCALE.loads[2] == pytest.approx(SCALE.load)
    assert SCALE.constraint_slews == [SCALE.slews[0], SCALE.slews[2], SCALE.slews[4]]
    assert SCALE.window(SCALE.slew, 9 * SCALE.load) > SCALE.window(SCALE.slew) > ramp(SCALE.slew)


def bits(boundaries, glitch_span):
    """latch for several bits that share the enable, each with its own boundary."""
    def respond(inputs, time):
        (enable_time, _), = inputs["GATE"][1]
        found = {}
        for k, boundary in enumerate(boundaries):
            old, edges = inputs[f"D{k}"]
            if not edges:
                found[f"Q{k}"] = 0.5 * old + 0 * time
                continue
            (data_time, _), = edges
            gap = enable_time - data_time
            if gap > boundary:
                found[f"Q{k}"] = moving(time, old, data_time + 100e-9, np.inf)
                continue
            depth = max(0.0, 1 - (boundary - gap) / glitch_span)
            volts = moving(time, old, data_time + 100e-9, data_time + 300e-9)
            found[f"Q{k}"] = old * 0.5 + (volts - old * 0.5) * depth
        return found, time * 0
    return respond


@pytest.mark.parametrize("boundaries", [(40e-9, 45e-9), (45e-9, 40e-9), (40e-9, -60e-9)])
def test_each_bit_bisects_alone_to_its_own_boundary(boundaries):
    cell = Latch("erbank__lat2", ("D0", "D1"), ("Q0", "Q1"))
    pair = FakeBench(bits(boundaries, 20e-9), cell=cell)
    setup, hold = jobs.constraint(pair, SCALE, 1)
    for pin, boundary in zip(cell.data, boundaries):
        for row in setup[pin]:
            assert row == pytest.approx([boundary] * 3, abs=SCALE.resolution)
            assert all(value >= boundary for value in row)
        for row in hold[pin]:
            assert row == pytest.approx([10e-9 - boundary] * 3, abs=SCALE.resolution)


def test_a_later_bit_near_the_first_costs_fewer_runs():
    cell = Latch("erbank__lat2", ("D0", "D1"), ("Q0", "Q1"))
    pair, single = FakeBench(bits((40e-9, 42e-9), 20e-9), cell=cell), FakeBench(latch(40e-9, 20e-9))
    jobs.constraint(pair, SCALE, 1)
    jobs.constraint(single, SCALE, 1)
    assert pair.runs - single.runs < single.runs


def toggling(leak, spikes, tails, length=20e-6, decay=100e-6):
    """A latch that draws leak at rest, spikes[(pin, rising)] joules over length at each edge, and, after a data edge
    with the enable low, a tail that carries tails[rising] joules with 0 stored, twice that with 1, and decays over
    decay."""
    def respond(inputs, time):
        power = np.full(len(time), leak)
        enable, stored = inputs["GATE"], inputs["D"][0]
        for pin, (start, edges) in inputs.items():
            for at, (middle, _) in enumerate(edges):
                rising = (start + at + 1) % 2
                power += np.where((time >= middle) & (time < middle + length), spikes[pin, rising] / length, 0.0)
                enable_level = (enable[0] + sum(1 for edge_time, _ in enable[1] if edge_time <= middle)) % 2
                if pin == "D" and not enable_level:
                    power += np.where(time >= middle, (1 + stored) * tails[rising] / decay * np.exp(-(time - middle) / decay), 0.0)
        return 0.5 * inputs["D"][0] + 0 * time, power
    return respond


def test_data_energy_holds_the_tail_that_settles_after_the_table_window():
    spikes = {("D", 1): 0.02e-15, ("D", 0): 0.08e-15, ("GATE", 1): 0.6e-15, ("GATE", 0): 0.4e-15}
    tails = {1: 0.03e-15, 0: 0.1e-15}
    leak = 4e-12
    bench = FakeBench(toggling(leak, spikes, tails))
    found = jobs.input_energy(bench, SCALE, {state: leak for state in STATES})
    for stored in (0, 1):
        for fall, rise in found["data"][stored]:
            assert rise == pytest.approx(0.02e-15 + (1 + stored) * 0.03e-15, rel=0.02)
            assert fall == pytest.approx(0.08e-15 + (1 + stored) * 0.1e-15, rel=0.02)
        for fall, rise in found["enable"][stored]:
            assert rise == pytest.approx(0.6e-15, rel=0.02)
            assert fall == pytest.approx(0.4e-15, rel=0.02)
    # the tail lasts far past the window that the delay tables use
    assert SCALE.window(SCALE.slews[-1]) < 100e-6 / 20


CAM = CELLS["erbank__cambit_1"]


def keyed(energies, tau, masked=1e-12, keyed=1.5e-12, dip=0.0, lasting=0.0):
    """A CAM bit's supply power in a key run: masked until the key rises, keyed while it is high and masked again after
    it falls, each edge adding its energy over a decay of tau; after the fall the power may stay dip below the masked
    level for lasting before it returns."""
    def respond(inputs, time):
        pin = "KEY" if inputs["KEY"][1] else "KEY_N"
        (rise, _), (fall, _) = inputs[pin][1]
        power = np.where((time >= rise) & (time < fall), keyed, masked)
        power = power - np.where((time >= fall) & (time < fall + lasting), dip, 0.0)
        for moment, energy in zip((rise, fall), energies):
            power = power + np.where(time >= moment, energy / tau * np.exp(-np.clip(time - moment, 0, None) / tau), 0.0)
        return time * 0, power
    return respond


@pytest.mark.parametrize("energies", [(2e-17, -1e-17), (-1e-17, 2e-17)])
def test_key_edges_keep_their_order_and_their_signs(energies):
    bench = FakeBench(keyed(energies, 1e-6), cell=CAM)
    found, hold = jobs._key_edges(bench, SCALE, "KEY", 1, 100e-9, 4e-15, 1e-4)
    assert found == pytest.approx(energies, rel=0.02)
    assert hold == 1e-4


def test_a_late_return_to_the_masked_power_doubles_the_hold_and_is_counted():
    # 2 % below the masked power for 3 ms takes 6e-17 J off the fall
    bench = FakeBench(keyed((2e-17, 3e-17), 1e-6, dip=0.02e-12, lasting=3e-3), cell=CAM)
    found, hold = jobs._key_edges(bench, SCALE, "KEY_N", 0, 100e-9, 4e-15, 1e-3)
    assert hold >= 8e-3
    assert found == pytest.approx((2e-17, 3e-17 - 6e-17), rel=0.05)


def test_a_supply_power_that_never_settles_fails():
    bench = FakeBench(keyed((2e-17, 3e-17), 1e-6, dip=0.02e-12, lasting=1.0), cell=CAM)
    with pytest.raises(CharacterisationError):
        jobs._key_edges(bench, SCALE, "KEY", 1, 100e-9, 4e-15, 1e-4)
