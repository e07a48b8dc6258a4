import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from erbank.characterise import liberty
from erbank.characterise.measure import CharacterisationError, bisect, ends_at, strays
from erbank.characterise.spice import Session, pwl, ramp

from word_skew import (BIT, BITS, CORNERS, DRIVERS, FAR, INPUT_SLEW, NGSPICE_JOBS, STEPS, SUPPLY, CheckError, bit_netlist, crossing, deck,
                       driver_netlist, input_slew, transient)

CELL = BIT
DRIVER = DRIVERS["erbank__wwldrv_4"]
PIN = "D"
RELATED = "WWL_N"
TIMING_TYPE = "hold_rising"
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
AXES = ("related_pin_transition", "constrained_pin_transition")
NS = 1e-9

# the old level is kept when the stored node ends at it and never strays past half the swing, as the characteriser
# judges a hold
GLITCH = 0.5
# the bisection stops at this share of the Liberty's hold, or at the floor
SHARE = 1 / 50
FLOOR = 2e-9
# the two holds must agree within this share of the larger, or two bisection steps if that is more
TOLERANCE = 0.25
WIDENINGS = 12
# the rest before WE falls, and the run after the later of WWL_N's crossing and D's edge
WINDOW = {"tt": 2e-6, "ss": 8e-6}


def _one(found, what):
    if len(found) != 1:
        raise CheckError(f"the Liberty holds {len(found)} {what}, not one")
    return found[0]


def _numbers(text, what):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"the {what} of the Liberty holds a word that is not a number: {text!r}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise CheckError(f"the {what} of the Liberty is empty or not finite: {text!r}")
    return values


def _centre(top, table, what):
    """(the table's centre value, the centre of each axis), in seconds, from a 3 x 3 table and its template."""
    try:
        rows = table.values()
    except CharacterisationError as error:
        raise CheckError(f"the {what}: {error}") from None
    if len(rows) != 3 or any(len(row) != 3 for row in rows):
        raise CheckError(f"the {what} is {len(rows)} by {len(rows[0])}, not 3 by 3")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise CheckError(f"the {what} holds a value that is not finite")
    name = _one(table.names, f"template names on the {what}")
    template = _one([group for group in top.all("lu_table_template") if group.names == [name]], f"lu_table_template ({name})")
    axes = []
    for at, variable in enumerate(AXES, 1):
        if template.attributes.get(f"variable_{at}") != [variable]:
            raise CheckError(f"the template {name} has variable_{at} {template.attributes.get(f'variable_{at}')}, not {variable}")
        index = table.attributes.get(f"index_{at}") or template.attributes.get(f"index_{at}")
        values = _numbers(_one(index or [], f"index_{at} of the template {name}"), f"index_{at} of {name}")
        if len(values) != 3:
            raise CheckError(f"index_{at} of {name} has {len(values)} points, not 3")
        axes.append(values[1] * NS)
    return rows[1][1] * NS, axes


def liberty_hold(text, corner):
    """{edge of D: (hold at the centre, centre slew of WWL_N, centre slew of D)} in seconds, from the hold_rising
    group of pin D against WWL_N of the cell."""
    try:
        top = liberty.read(text)
    except CharacterisationError as error:
        raise CheckError(f"the Liberty can't be read: {error}") from None
    if top.kind != "library":
        raise CheckError(f"the Liberty's top group is {top.kind}, not library")
    if top.attributes.get("time_unit") != ["1ns"]:
        raise CheckError(f"the Liberty's time_unit is {top.attributes.get('time_unit')}, not 1ns")
    if top.attributes.get("default_operating_conditions") != [corner]:
        raise CheckError(f"the Liberty's default_operating_conditions is {top.attributes.get('default_operating_conditions')}, not {corner}")
    cell = _one([group for group in top.all("cell") if group.names == [CELL]], f"cell ({CELL})")
    pin = _one([group for group in cell.all("pin") if group.names == [PIN]], f"pin ({PIN}) in {CELL}")
    timings = [group for group in pin.all("timing")
               if group.attributes.get("related_pin") == [RELATED] and group.attributes.get("timing_type") == [TIMING_TYPE]]
    timing = _one(timings, f"timing () of {PIN} with related_pin {RELATED} and timing_type {TIMING_TYPE}")
    found = {}
    for edge_name, kind in TABLES.items():
        table = _one(timing.all(kind), f"{kind} in the {TIMING_TYPE} timing of {PIN}")
        hold, (related_slew, data_slew) = _centre(top, table, f"{kind} of {PIN} against {RELATED}")
        found[edge_name] = (hold, related_slew, data_slew)
    return found


def resolution_of(hold):
    return max(abs(hold) * SHARE, FLOOR)


def compare(transient_hold, liberty_hold_value, step, tolerance=TOLERANCE):
    """(whether the Liberty's hold covers the transient's, Liberty less transient, the difference allowed, whether
    the difference is within it)."""
    for value in (transient_hold, liberty_hold_value, step):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"a hold comparison needs finite figures, not {value!r}")
    if step <= 0:
        raise CheckError(f"the bisection step {step!r} is not positive")
    difference = liberty_hold_value - transient_hold
    allowed = max(tolerance * max(abs(liberty_hold_value), abs(transient_hold)), 2 * step)
    return liberty_hold_value >= transient_hold, difference, allowed, abs(difference) <= allowed


def kept(time, stored, old, supply=SUPPLY):
    """Whether the stored node ends at its old level and never strays past half the swing."""
    rails = (0.0, supply)
    return ends_at(time, stored, rails, old) and strays(time, stored, rails, old, time[0]) < GLITCH


class Word:
    """wwldrv_4 and 32 bits in one ngspice session, bit 31 with its own D. Each run starts at the operating point with
    SEL and WE high, so WWL is high and bit 31 is written with the old level of D, and then drops WE."""

    VECTORS = [f"v(wl_{FAR})", f"v(wl_n_{FAR})", "v(d_far)", f"v(xbit{FAR}.x)"]

    def __init__(self, folder, corner, netlists, subckts, rising, slews, step, minutes):
        self.process, self.rising, self.step = CORNERS[corner], rising, step
        self.input_slew, self.data_slew = slews
        self.old = 0 if rising else 1
        self.rest = WINDOW[self.process]
        text = deck(f"hold of D {'rising' if rising else 'falling'} at bit {FAR} of {CELL} behind {DRIVER.name} at {corner}", self.process,
                    netlists, subckts[0], DRIVER, subckts[1], far_data=True)
        self.session = Session(folder, text, minutes)
        self.runs = 0
        self.reference = self.wwl = None

    def run(self, gap=None):
        """(kept, D's middle less WWL_N's at bit 31, D's middle less WWL's) of a run in which D moves by gap after the
        WWL_N crossing that the first run found, or stays put when gap is None."""
        self.runs += 1
        window = WINDOW[self.process]
        if gap is None:
            stop, edges = self.rest + window, []
        else:
            at = self.reference + gap
            stop, edges = max(self.reference, at + ramp(self.data_slew) / 2) + window, [(at, self.data_slew)]
        sources = {"vin": pwl(1, [(self.rest, self.input_slew)], SUPPLY, stop), "vd_far": pwl(self.old, edges, SUPPLY, stop)}
        waves = transient(self.session, f"hold{self.runs}.txt", sources, stop, self.step, self.VECTORS)
        time, wwl, wwl_n, data, stored = (waves.time, *(waves[vector] for vector in self.VECTORS))
        wwl_at = crossing(time, wwl, False, 0.0, stop)
        wwl_n_at = crossing(time, wwl_n, True, 0.0, stop)
        held = kept(time, stored, 1 - self.old)
        if gap is None:
            if not held:
                raise CheckError(f"bit {FAR} loses its level with D at rest")
            self.reference, self.wwl = wwl_n_at, wwl_at
            return held, None, None
        data_at = crossing(time, data, self.rising, 0.0, stop)
        return held, data_at - wwl_n_at, data_at - wwl_at

    def close(self):
        self.session.close()


def hold(folder, corner, netlists, subckts, edge_name, stated, slews, minutes, steps=STEPS):
    """{figures} of one edge of D: the least gap, to the resolution, at which bit 31 keeps its level. slews is (the
    driver's input slew, D's slew)."""
    resolution = resolution_of(stated)
    started = time.monotonic()
    word = Word(folder / f"{corner}_{edge_name}", corner, netlists, subckts, edge_name == "rise", slews, WINDOW[CORNERS[corner]] / steps, minutes)
    try:
        word.run()
        skew = word.reference - word.wwl
        seen = {}

        def passes(gap):
            if gap not in seen:
                seen[gap] = word.run(gap)
            return seen[gap][0]

        # the first bracket reaches down by the skew, where the hold would lie if WWL alone closed the bit
        passing, _ = bisect(passes, stated + 4 * resolution, stated - skew - 4 * resolution, resolution, widenings=WIDENINGS)
        _, from_wwl_n, from_wwl = seen[passing]
        return {"hold": from_wwl_n, "from_wwl": from_wwl, "resolution": resolution, "runs": word.runs, "seconds": time.monotonic() - started,
                "skew": skew}
    finally:
        word.close()


def main():
    parser = argparse.ArgumentParser(description=f"hold of D of {CELL} behind {DRIVER.name} against the Liberty's hold_rising on WWL_N")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted bit and driver")
    parser.add_argument("--drivers", help="folder of the driver's netlist, if not the extracted one")
    parser.add_argument("--folder", default="build/hold_check")
    parser.add_argument("--steps", type=int, default=STEPS, help="least time steps in a window")
    parser.add_argument("--minutes", type=float, default=30)
    options = parser.parse_args()
    began = time.monotonic()
    try:
        path = Path(options.liberty)
        if not path.is_file():
            raise CheckError(f"there is no Liberty {path}")
        text = path.read_text()
        stated = liberty_hold(text, options.corner)
        driving = input_slew(text, DRIVER.name, options.corner) or INPUT_SLEW
        netlists = (Path(options.extracted, f"{CELL}.spice"), Path(options.drivers or options.extracted, f"{DRIVER.name}.spice"))
        subckts = (bit_netlist(netlists[0]), driver_netlist(netlists[1], DRIVER))
        with ThreadPoolExecutor(NGSPICE_JOBS) as pool:
            futures = {edge_name: pool.submit(hold, Path(options.folder), options.corner, netlists, subckts, edge_name, value, (driving, data_slew),
                                              options.minutes, options.steps) for edge_name, (value, _, data_slew) in stated.items()}
            found = {edge_name: future.result() for edge_name, future in futures.items()}
        rows = []
        for edge_name, (value, related_slew, data_slew) in stated.items():
            figures = found[edge_name]
            covers, difference, allowed, within = compare(figures["hold"], value, figures["resolution"])
            rows.append((edge_name, value, related_slew, data_slew, figures, covers, difference, allowed, within))
    except (CheckError, CharacterisationError, OSError) as error:
        print(f"hold_check: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} at {options.corner}, bit {FAR} of {BITS} behind {DRIVER.name} with {DRIVER.moving} falling in {driving / NS:.1f} ns, "
          f"Liberty {options.liberty}")
    print()
    print("| D | Liberty hold (ns) | Liberty WWL_N slew (ns) | D slew (ns) | Transient hold from WWL_N (ns) | From WWL (ns) | "
          "Resolution (ns) | Liberty less transient (ns) | Allowed (ns) | Covers | Runs | Seconds |")
    print("|---" * 12 + "|")
    for edge_name, value, related_slew, data_slew, figures, covers, difference, allowed, within in rows:
        print(f"| {edge_name} | {value / NS:.1f} | {related_slew / NS:.1f} | {data_slew / NS:.1f} | {figures['hold'] / NS:.1f} | "
              f"{figures['from_wwl'] / NS:.1f} | {figures['resolution'] / NS:.1f} | {difference / NS:.1f} | {allowed / NS:.1f} | "
              f"{'yes' if covers else 'no'} | {figures['runs']} | {figures['seconds']:.0f} |")
    print()
    skews = ", ".join(f"{found[edge_name]['skew'] / NS:.1f} ns" for edge_name in stated)
    print(f"WWL_N behind WWL at bit {FAR} in the runs at rest: {skews}")
    for edge_name, value, _, _, figures, covers, difference, allowed, within in rows:
        print(f"hold {edge_name}: the Liberty's {value / NS:.1f} ns {'covers' if covers else 'does not cover'} the transient's "
              f"{figures['hold'] / NS:.1f} ns, {'longer' if difference >= 0 else 'shorter'} by {abs(difference) / NS:.1f} ns, "
              f"{'within' if within else 'outside'} the {allowed / NS:.1f} ns allowed")
    print(f"{time.monotonic() - began:.0f} s in all")
    verdict = all(row[-1] for row in rows)
    print("PASS" if verdict else "FAIL: a Liberty hold differs from the transient's by more than the tolerance")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
