import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from erbank.characterise import liberty

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "extracted" / "erbank__lat1_1.spice"
LIBRARY = ROOT / "build" / "lib" / "erbank__tt_025C_0v50.lib"
DELAY_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.08


def header():
    """Models, options and temperature of the typical corner, read straight from the configuration."""
    config = tomllib.loads((ROOT / "signoff" / "erbank.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    corner, = [entry for entry in limits["corner"] if entry["name"] == "tt_025C_0v50"]
    models = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return [f'.lib "{models}" {corner["process"]}', f".option {config['spice']['options']}", f".temp {corner['temp']}"], corner["vdd"]


def simulate(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed; see {folder / name}.log"
    return done.stdout


def stated():
    """The centre slew and load, the enable-to-output delays there and the data pin's capacitance, as Liberty gives them."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run signoff extract first"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make lib first"
    library = liberty.read(LIBRARY.read_text())
    template, = [group for group in library.all("lu_table_template") if group.names == ["lat1_1_delay"]]
    slews, loads = ([float(word) for word in template.attributes[key][0].split(",")] for key in ("index_1", "index_2"))
    cell, = [group for group in library.all("cell") if group.names == ["erbank__lat1_1"]]
    pins = {group.names[0]: group for group in cell.all("pin")}
    timing, = [group for group in pins["Q"].all("timing") if group.attributes["related_pin"] == ["GATE"]]
    delays = {edge: timing.all(f"cell_{edge}")[0].values()[2][2] * 1e-9 for edge in ("rise", "fall")}
    return slews[2] * 1e-9, loads[2] * 1e-15, delays, float(pins["D"].attributes["capacitance"][0]) * 1e-15


def test_enable_delay_against_a_plain_transient(tmp_path):
    slew, load, delays, _ = stated()
    lines, vdd = header()
    edge = slew / 0.6
    # GATE falls, D rises, GATE rises (Q rises); GATE falls, D falls, GATE rises (Q falls); 10 us apart
    gate = [(0, vdd), (10e-6, vdd), (10e-6 + 1e-9, 0), (30e-6, 0), (30e-6 + edge, vdd),
            (40e-6, vdd), (40e-6 + 1e-9, 0), (60e-6, 0), (60e-6 + edge, vdd)]
    data = [(0, 0), (20e-6, 0), (20e-6 + 1e-9, vdd), (50e-6, vdd), (50e-6 + 1e-9, 0)]
    lines += [f'.include "{NETLIST}"',
              "xcell d gate vss vss vdd vdd q erbank__lat1_1",
              f"vsupply vdd 0 {vdd}",
              "vground vss 0 0",
              "vgate gate 0 pwl(" + " ".join(f"{time:.9g} {volts:g}" for time, volts in gate) + ")",
              "vdata d 0 pwl(" + " ".join(f"{time:.9g} {volts:g}" for time, volts in data) + ")",
              f"cload q 0 {load:.6g}",
              ".tran 1n 75u 0 1n",
              f".meas tran rise trig v(gate) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1",
              f".meas tran fall trig v(gate) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} fall=1",
              ".end"]
    text = simulate(tmp_path, "delay", lines)
    measured = {edge: float(re.search(rf"(?m)^{edge}\s*=\s*(\S+)", text)[1]) for edge in ("rise", "fall")}
    print(f"\nGATE to Q at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF: Liberty rise {delays['rise'] * 1e9:.2f} ns, fall {delays['fall'] * 1e9:.2f} ns; "
          f"plain transient rise {measured['rise'] * 1e9:.2f} ns, fall {measured['fall'] * 1e9:.2f} ns")
    for edge in ("rise", "fall"):
        assert abs(delays[edge] / measured[edge] - 1) < DELAY_TOLERANCE
    # the check tells the edges apart only while they differ by more than twice its tolerance
    assert abs(measured["rise"] / measured["fall"] - 1) > 2 * DELAY_TOLERANCE


def test_data_capacitance_against_small_signal_analysis(tmp_path):
    _, load, _, capacitance = stated()
    lines, vdd = header()
    levels = " ".join(f"{vdd * step / 50:.6g}" for step in range(51))
    lines += [f'.include "{NETLIST}"',
              "xcell d gate vss vss vdd vdd q erbank__lat1_1",
              f"vsupply vdd 0 {vdd}",
              "vground vss 0 0",
              "vdata d 0 dc 0 ac 1",
              "vgate gate 0 dc 0",
              f"cload q 0 {load:.6g}",
              ".control",
              f"foreach gate 0 {vdd}",
              "  alter vgate dc = $gate",
              f"  foreach level {levels}",
              "    alter vdata dc = $level",
              "    ac lin 1 1e4 1e4",
              "    let farads = -imag(i(vdata)) / (2 * pi * 1e4)",
              '    echo "point $gate $level $&farads"',
              "    destroy all",
              "  end",
              "end",
              ".endc",
              ".end"]
    text = simulate(tmp_path, "capacitance", lines)
    points = np.array(re.findall(r"(?m)^point (\S+) (\S+) (\S+)$", text), float)
    assert len(points) == 102, "ngspice gave no small-signal capacitance at every bias"
    # charge over swing at each GATE level is the mean of the small-signal capacitance over the swing
    means = [np.trapezoid(points[points[:, 0] == gate][:, 2], points[points[:, 0] == gate][:, 1]) / vdd for gate in (0, vdd)]
    print(f"\nD capacitance: Liberty {capacitance * 1e15:.4f} fF; small-signal mean over the swing {means[0] * 1e15:.4f} fF with GATE low, "
          f"{means[1] * 1e15:.4f} fF with GATE high, {np.mean(means) * 1e15:.4f} fF together")
    assert abs(capacitance / np.mean(means) - 1) < CAPACITANCE_TOLERANCE
