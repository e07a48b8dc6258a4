import concurrent.futures
import dataclasses
import json
import time
from pathlib import Path

from . import combinational, jobs
from .bench import Bench
from .cells import Combinational
from .measure import CharacterisationError

BISECTION = ("constraint_rise", "constraint_fall", "pulse")


@dataclasses.dataclass
class Record:
    job: str
    runs: int = 0
    seconds: float = 0.0
    cpu: float = 0.0


def _measure_gate(bench, timed):
    scale, capacitance = timed("centre", combinational.centre, bench)
    return {"scale": scale, "capacitance": capacitance, "leakage": timed("leakage", combinational.leakage, bench, scale),
            "input_energy": timed("input_energy", combinational.input_energy, bench, scale),
            "arcs": timed("arcs", combinational.arcs, bench, scale)}


def _measure(bench, timed):
    """Every measurement of one cell at one corner, in order, on one bench."""
    if isinstance(bench.cell, Combinational):
        return _measure_gate(bench, timed)
    scale, capacitance = timed("centre", jobs.centre, bench)
    sources, supplies = timed("leakage", jobs.leakage, bench, scale)
    data = timed("data_arc", jobs.data_arc, bench, scale)
    enable = timed("enable_arc", jobs.enable_arc, bench, scale)
    found = {"scale": scale, "capacitance": capacitance, "leakage": sources, "supply_leakage": supplies, "data_arc": data, "enable_arc": enable,
             "tails": timed("tails", jobs.tails, bench, scale, supplies, enable["energy"]),
             "input_energy": timed("input_energy", jobs.input_energy, bench, scale, supplies),
             "constraint_rise": timed("constraint_rise", jobs.constraint, bench, scale, 1),
             "constraint_fall": timed("constraint_fall", jobs.constraint, bench, scale, 0),
             "pulse": timed("pulse", jobs.pulse_width, bench, scale)}
    if bench.cell.reads:
        found["capacitance"] = {**capacitance, **timed("read_capacitance", jobs.read_capacitance, bench, scale)}
        found["read_arc"] = timed("read_arc", jobs.read_arc, bench, scale)
    if bench.cell.keys:
        keys, found["key_energy"] = timed("key_inputs", jobs.key_inputs, bench, scale)
        found["capacitance"] = {**capacitance, **keys}
        found["key_arc"] = timed("key_arc", jobs.key_arc, bench, scale)
        found["key_tails"] = timed("key_tails", jobs.key_tails, bench, scale, found["key_arc"])
        found["mismatch_arc"] = timed("mismatch_arc", jobs.mismatch_arc, bench, scale)
    return found


def _cell(cell, corner, netlist, options, folder):
    """(results, records) of one cell at one corner: one ngspice process, which loads the models once."""
    records, started = [], time.monotonic()
    with Bench(Path(folder) / corner.name / cell.name, cell, corner, netlist, options) as bench:
        session = bench.session
        records.append(Record(f"{cell.name}.load", 0, session.load_seconds, session.load_cpu))

        def timed(name, work, *arguments):
            runs, begun, cpu = bench.runs, time.monotonic(), session.cpu()
            try:
                value = work(*arguments)
            except CharacterisationError as error:
                raise CharacterisationError(f"{corner.name} {cell.name}.{name}: {error}") from None
            records.append(Record(f"{cell.name}.{name}", bench.runs - runs, time.monotonic() - begun, session.cpu() - cpu))
            print(f"{corner.name} {cell.name}.{name}: {records[-1].runs} runs in {records[-1].seconds:.1f} s", flush=True)
            return value

        results = _measure(bench, timed)
    print(f"{corner.name} {cell.name}: {sum(record.runs for record in records)} runs in {time.monotonic() - started:.1f} s, "
          f"{sum(record.cpu for record in records):.1f} s of ngspice", flush=True)
    return results, records


def _each(pool, tasks):
    """{key: value} of every task, each a (key, callable); the first failure is raised once the others have stopped."""
    futures = {pool.submit(task): key for key, task in tasks}
    found, failure = {}, None
    for future in concurrent.futures.as_completed(futures):
        try:
            found[futures[future]] = future.result()
        except Exception as error:
            failure = failure or error
            for other in futures:
                other.cancel()
    if failure:
        raise failure
    return found


def characterise(cells, corners, netlists, options, folder, workers):
    """{(corner name, cell name): results} of every cell at every corner, and {corner name: records of its jobs}.
    netlists maps each cell's name to its netlist. Each cell and corner is one ngspice process in its own folder."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        found = _each(pool, [((corner.name, cell.name), lambda cell=cell, corner=corner: _cell(cell, corner, netlists[cell.name], options, folder))
                             for corner in corners for cell in cells])
    results, records = {}, {corner.name: [] for corner in corners}
    for (corner_name, cell_name), (value, cell_records) in sorted(found.items()):
        results[corner_name, cell_name] = value
        records[corner_name] += cell_records
    for corner_name, corner_records in records.items():
        (folder / corner_name).mkdir(parents=True, exist_ok=True)
        (folder / corner_name / "records.json").write_text(json.dumps([dataclasses.asdict(record) for record in corner_records], indent=1) + "\n")
    return results, records
