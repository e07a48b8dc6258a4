"""A 40 us write of a 1 into extracted lat1_1 at ss, in a plain ngspice deck written here and not by the benches:
GATE falls, the latch holds, D rises one input slew before GATE rises, GATE stays high for 40 us and the latch then
settles for 40 us. After a hold of one 40 us phase the write fails at 0.325 V and passes at 0.350 V; after a hold of
a few input ramps it passes at 0.325 V as well, because the clocked stack has not yet turned off. The vmin bench's own
write, which holds the latch for one phase before each write, must give the same verdicts."""
import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from erbank.benches.cells import CELLS
from erbank.benches.circuit import Fixture, Run
from erbank.benches.liberty import centre
from erbank.benches.vmin import PHASE_STEP

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "extracted" / "erbank__lat1_1.spice"
LIBERTY = ROOT / "lib" / "erbank__ss_025C_0v50.lib"
CORNER = "ss_025C_0v50"
PHASE = 40e-6
RAIL = 0.10


def header():
    """Models, options and temperature of the slow corner, read straight from the configuration."""
    config = tomllib.loads((ROOT / "signoff" / "erbank.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corner, = [entry for entry in limits["corner"] if entry["name"] == CORNER]
    models = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return [f'.lib "{models}" {corner["process"]}', f".option {config['spice']['options']}", f".temp {corner['temp']}"]


def write_one(folder, supply, hold):
    """(x, Q) at the end of the settle after a 40 us write of a 1 over a stored 0, GATE having been low for the hold."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run signoff extract first"
    slew, load = centre(LIBERTY, "erbank__lat1_1")
    full = slew / 0.6
    fall = full
    rise = fall + hold
    low = rise + PHASE
    stop = low + full / 2 + PHASE
    gate = [(0, supply), (fall - full / 2, supply), (fall + full / 2, 0), (rise - full / 2, 0), (rise + full / 2, supply),
            (low - full / 2, supply), (low + full / 2, 0), (stop, 0)]
    data = [(0, 0), (rise - slew - full / 2, 0), (rise - slew + full / 2, supply), (stop, supply)]
    points = lambda pairs: " ".join(f"{time:.12g} {volts:.6g}" for time, volts in pairs)
    lines = header() + [f'.include "{NETLIST}"', f"vvpwr vpwr 0 {supply}", f"vgate gate 0 pwl({points(gate)})",
                        f"vd d 0 pwl({points(data)})", "xcell d gate 0 0 vpwr vpwr q erbank__lat1_1", f"cq q 0 {load:.6g}",
                        ".control", f"tran 20n {stop:.12g} 0 200n", "wrdata out.txt v(xcell.x) v(q)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    table = np.loadtxt(folder / "out.txt")
    assert table[-1, 0] >= stop * (1 - 1e-6), "the transient stopped short"
    window = table[:, 0] >= stop - PHASE / 4
    return table[window, 1], table[window, 3]


def written(x, q, supply):
    return bool(np.abs(x).max() <= RAIL * supply and np.abs(q - supply).max() <= RAIL * supply)


@pytest.mark.parametrize("supply, passes", [(0.325, False), (0.350, True)])
def test_a_write_after_a_held_phase_fails_at_325_mv_and_passes_at_350_mv(tmp_path, supply, passes):
    x, q = write_one(tmp_path, supply, PHASE)
    assert written(x, q, supply) == passes, f"x ends at {x[-1]:.4f} V and Q at {q[-1]:.4f} V"


def test_a_write_a_few_ramps_after_the_latch_closes_passes_at_325_mv(tmp_path):
    slew, _ = centre(LIBERTY, "erbank__lat1_1")
    x, q = write_one(tmp_path, 0.325, 2 * slew / 0.6 + slew)
    assert written(x, q, 0.325), f"x ends at {x[-1]:.4f} V and Q at {q[-1]:.4f} V"


@pytest.mark.parametrize("supply, passes", [(0.325, False), (0.350, True)])
def test_the_vmin_benchs_write_agrees(tmp_path, supply, passes):
    (tmp_path / "header.spice").write_text("\n".join(header()) + "\n")
    slew, load = centre(LIBERTY, "erbank__lat1_1")
    run = Run(tmp_path / "header.spice", NETLIST, tmp_path, CORNER, 0.5)
    with Fixture(run, CELLS["erbank__lat1_1"], write=True, load=load) as fixture:
        one, _ = fixture.write(supply, PHASE, slew, PHASE, PHASE_STEP, PHASE)
    assert one == passes
