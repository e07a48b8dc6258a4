import concurrent.futures
import dataclasses
import json
import time
from pathlib import Path

from . import jobs
from .bench import Bench
from .measure import CharacterisationError

STAGED = {
    "data_arc": jobs.data_arc,
    "enable_arc": jobs.enable_arc,
    "constraint_rise": lambda bench, scale: jobs.constraint(bench, scale, 1),
    "constraint_fall": lambda bench, scale: jobs.constraint(bench, scale, 0),
    "pulse": jobs.pulse_width,
    "leakage": jobs.leakage,
    "input_energy": jobs.input_energy,
}


@dataclasses.dataclass
class Record:
    job: str
    runs: int = 0
    seconds: float = 0.0


def _job(name, cell, corner, netlist, options, folder, work):
    started, record = time.monotonic(), Record(f"{cell.name}.{name}")
    with Bench(Path(folder) / record.job, cell, corner, netlist, options) as bench:
        try:
            value = work(bench)
        except CharacterisationError as error:
            raise CharacterisationError(f"{corner.name} {record.job}: {error}") from None
        finally:
            record.runs, record.seconds = bench.runs, time.monotonic() - started
            print(f"{corner.name} {record.job}: {record.runs} runs in {record.seconds:.1f} s", flush=True)
    return value, record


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


def characterise(cells, corner, netlists, options, folder, workers):
    """{cell name: results} of every cell at the corner, and the records of its ngspice jobs. netlists maps each
    cell's name to its netlist. Each job is one ngspice process in its own folder."""
    folder = Path(folder) / corner.name
    records = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        centres = _each(pool, [(cell.name, lambda cell=cell: _job("centre", cell, corner, netlists[cell.name], options, folder, jobs.centre))
                               for cell in cells])
        results = {}
        for cell in cells:
            (scale, capacitance), record = centres[cell.name]
            records.append(record)
            results[cell.name] = {"scale": scale, "capacitance": capacitance}
        tasks = [((cell.name, name), lambda cell=cell, name=name, work=work: _job(name, cell, corner, netlists[cell.name], options, folder,
                                                                                    lambda bench: work(bench, results[bench.cell.name]["scale"])))
                 for cell in cells for name, work in STAGED.items()]
        for (cell_name, name), (value, record) in sorted(_each(pool, tasks).items()):
            results[cell_name][name] = value
            records.append(record)
    if any(set(STAGED) - set(found) for found in results.values()):
        raise CharacterisationError("a job's results are missing")
    (folder / "records.json").write_text(json.dumps([dataclasses.asdict(record) for record in records], indent=1) + "\n")
    return results, records
