import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("liberty_cost", Path(__file__).parent.parent / "runs" / "liberty_cost.py")
liberty_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(liberty_cost)

JOBS = {"load": 8.0, "centre": 3.0, "leakage": 0.5, "data_arc": 12.0, "enable_arc": 24.0, "tails": 1.0, "input_energy": 3.5,
        "constraint_rise": 14.0, "constraint_fall": 15.0, "pulse": 21.0}


def records(folder, scale, four=4.0):
    """Records of lat1_1 and of lat4_1, whose jobs take four times as long."""
    for corner in ("tt_025C_0v50", "ss_025C_0v50"):
        (folder / corner).mkdir()
        rows = [{"job": f"erbank__{cell}.{job}", "runs": 1, "seconds": seconds, "cpu": seconds * scale * (factor if job != "load" else 1)}
                for cell, factor in (("lat1_1", 1.0), ("lat4_1", four)) for job, seconds in JOBS.items()]
        (folder / corner / "records.json").write_text(json.dumps(rows))
    return str(folder / "{corner}" / "records.json")


class Options:
    def __init__(self, path):
        self.records = path


def totals(capsys):
    line, = [line for line in capsys.readouterr().out.splitlines() if line.startswith("total")]
    return [float(word) for word in line.split()[1:]]


def test_lat1_1_is_its_own_measurement(tmp_path, capsys):
    liberty_cost.project(Options(records(tmp_path, 1.0)))
    out = capsys.readouterr().out
    row, = [line for line in out.splitlines() if line.startswith("lat1_1 ")]
    assert float(row.split()[2]) == pytest.approx(2 * sum(JOBS.values()), abs=0.5)


def test_measured_cells_stand_for_themselves_and_scale_by_size(tmp_path, capsys):
    liberty_cost.project(Options(records(tmp_path, 1.0)))
    rows = {line.split()[0]: float(line.split()[2]) for line in capsys.readouterr().out.splitlines()[1:-2]}
    runs = sum(JOBS.values()) - JOBS["load"]
    assert rows["lat4_1"] == pytest.approx(2 * (JOBS["load"] + 4 * runs), abs=0.5)
    assert rows["lat4_2"] == pytest.approx(2 * (JOBS["load"] + 4 * runs * 60 / 52), abs=0.5)
    assert rows["wwldrv_4"] > rows["wwldrv_2"]


def test_slower_runs_cost_more(tmp_path, capsys):
    found = []
    for name, scale in (("slow", 2.0), ("fast", 1.0)):
        (tmp_path / name).mkdir()
        liberty_cost.project(Options(records(tmp_path / name, scale)))
        found.append(totals(capsys)[0])
    assert found[0] > found[1]


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no lat4_1"])
def test_missing_or_garbled_records_fail(tmp_path, damage):
    path = records(tmp_path, 1.0)
    target = Path(path.replace("{corner}", "ss_025C_0v50"))
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text(target.read_text()[:40])
    elif damage == "short":
        target.write_text(json.dumps(json.loads(target.read_text())[:-1]))
    else:
        target.write_text(json.dumps([row for row in json.loads(target.read_text()) if "lat4_1" not in row["job"]]))
    with pytest.raises((OSError, ValueError, KeyError)):
        liberty_cost.project(Options(path))
