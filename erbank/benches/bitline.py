import os
from pathlib import Path

import numpy as np

from ..characterise.measure import THRESHOLDS, crossings
from ..characterise.spice import Session, ramp, read_columns
from . import BenchError
from .circuit import RAIL, net
from .netlist import GROUND, POWER, check_ports, read_subckt
from .vmin import PHASE

WORDS = 16
RECEIVER = "sky130_fd_sc_hd__inv_1"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# met2 from the first bit to the last, sixteen 2.72 um rows, at met2's least width (met2.1 in the drc section of the
# kit's Magic technology file, libs.tech/magic/sky130A.tech)
LENGTH_UM = 43.52
WIDTH_UM = 0.14
# the same file's extract section, nominal style: metal2 sheet resistance in ohms, and its area and fringe
# capacitance to substrate in aF/um2 and aF/um; libs.tech/combined/rescap/res_typical__cap_typical.spice has the same
# rm2 = 0.125
SHEET_OHMS = 0.125
AREA_AF = 17.5
FRINGE_AF = 37.76

# the largest time step of the run over the proof block's read phase, as a share of it, and of the run that times the
# read, as a share of the rough read time; a fiftieth put both reads of rfbit_1 at tt within 0.2 % of a two-hundredth
STEP = 1 / 400
FINE = 50


def wire():
    """(ohms per um, farads per um) of the bitline: the sheet over its width, and the area under it and the fringe
    of both its edges."""
    return SHEET_OHMS / WIDTH_UM, (AREA_AF * WIDTH_UM + 2 * FRINGE_AF) * 1e-18


def sections(name, length, taps, ohms, farads):
    """A wire of the length in um as pi sections between its taps, node name_k at tap k, from its ohms and farads
    per um."""
    section = length / (taps - 1)
    lines = [f"r{name}_{k} {name}_{k} {name}_{k + 1} {ohms * section:.6g}" for k in range(taps - 1)]
    for k in range(taps):
        share = 0.5 if k in (0, taps - 1) else 1.0
        lines.append(f"c{name}_{k} {name}_{k} 0 {share * farads * section:.6g}")
    return lines


def line(bitline):
    """The met2 line of a bitline as fifteen pi sections between the sixteen taps, bit k at tap k."""
    return sections(bitline, LENGTH_UM, WORDS, *wire())


def receiver_text(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's netlist of the receiver can't be found")
    return read_subckt(Path(root) / KIT_NETLIST, RECEIVER).text()


def array(cell, subckt):
    """The deck lines of sixteen bits on shared bitlines, one met2 line and one receiver for each read port. Bit 0,
    at the far end of every line from its receiver, is the one that is read; the others are idle and hold the opposite
    data. Each line can be held at a preset level by a switch at its receiver end."""
    lines = []
    for k in range(WORDS):
        nets = []
        for port in subckt.ports:
            upper = port.upper()
            if upper in POWER:
                nets.append("vpwr")
            elif upper in GROUND:
                nets.append("0")
            elif upper == cell.gate.upper():
                nets.append("wwl")
            elif upper == cell.gate_n.upper():
                nets.append("wwl_n")
            elif upper == cell.bits[0].data.upper():
                nets.append("d_read" if k == 0 else "d_idle")
            else:
                found = [(read, pin) for read in cell.ports for pin in (read.enable, read.enable_n, read.bitline) if pin.upper() == upper]
                if len(found) != 1:
                    raise BenchError(f"the bitline bench can't place the port {port} of {cell.name}")
                read, pin = found[0]
                if pin == read.bitline:
                    nets.append(f"{net(pin)}_{k}")
                elif k == 0:
                    nets.append(f"{net(pin)}_read")
                else:
                    nets.append("0" if pin == read.enable else "vpwr")
        lines.append(f"xbit{k} {' '.join(nets)} {cell.name}")
    for read in cell.ports:
        bitline = net(read.bitline)
        lines += line(bitline)
        lines += [f"x{bitline}_receiver {bitline}_{WORDS - 1} 0 0 vpwr vpwr {bitline}_out {RECEIVER}",
                  f"s{bitline} {bitline}_{WORDS - 1} {bitline}_preset {bitline}_release 0 preset",
                  f"v{bitline}_preset {bitline}_preset 0 0", f"v{bitline}_release {bitline}_release 0 pwl(0 1 1 1)",
                  f"v{net(read.enable)}_read {net(read.enable)}_read 0 pwl(0 0 1 0)", f"v{net(read.enable_n)}_read {net(read.enable_n)}_read 0 pwl(0 0 1 0)"]
    return lines + ["vwwl wwl 0 pwl(0 0 1 0)", "vwwl_n wwl_n 0 pwl(0 0 1 0)", "vd_read d_read 0 0", "vd_idle d_idle 0 0",
                    ".model preset sw vt=0.5 vh=0 ron=1 roff=1e16"]


def read_figures(time, enable, bitline, supply, data):
    """(seconds from the enable's rise to the bitline's first pass through half the supply, or None if it never
    passes; the bitline's distance from its rail at the end, as a share of the supply). The bitline must start within
    RAIL of the opposite rail, as it does after a read of the opposite data."""
    time, enable, bitline = (np.asarray(values, float) for values in (time, enable, bitline))
    if data not in (0, 1):
        raise BenchError(f"a read is of a 0 or a 1, not {data!r}")
    if not (time.ndim == enable.ndim == bitline.ndim == 1 and len(time) == len(enable) == len(bitline) >= 3):
        raise BenchError("a read needs time, enable and bitline samples of one length, at least three")
    if not (np.isfinite(time).all() and np.isfinite(enable).all() and np.isfinite(bitline).all()) or (np.diff(time) < 0).any():
        raise BenchError("a read holds a value that is not finite, or a time that runs backwards")
    rises = crossings(time, enable, THRESHOLDS[1] * supply, True)
    if len(rises) != 1 or len(crossings(time, enable, THRESHOLDS[1] * supply, False)):
        raise BenchError(f"the read enable passes half the supply {len(rises)} times rising, not once and never falling")
    starts = crossings(time, enable, THRESHOLDS[0] * supply, True)
    start = np.interp(starts[0], time, bitline)
    if abs(start - (1 - data) * supply) > RAIL * supply:
        raise BenchError(f"the bitline is at {start:.4g} V as the read starts, not within {100 * RAIL:g} % of the opposite rail")
    passes = crossings(time, bitline, THRESHOLDS[1] * supply, data == 1)
    passes = passes[passes >= rises[0]]
    read = float(passes[0] - rises[0]) if len(passes) else None
    return read, float(abs(bitline[-1] - data * supply) / supply)


def worst(reads):
    """(the slowest read in seconds, or None if any never passed half the supply; the largest distance from the
    rail) over {key: (read, level)}."""
    if not reads:
        raise BenchError("there are no reads to judge")
    times = [read for read, _ in reads.values()]
    return (None if None in times else max(times)), max(level for _, level in reads.values())


def reads_within(reads, phase=PHASE, rail=RAIL):
    """Whether every read passes half the supply within the phase and ends within the rail share of its rail."""
    read, level = worst(reads)
    return read is not None and read <= phase and level <= rail


class Array:
    """Sixteen bits on shared bitlines in one ngspice session, read one port and one data value at a time."""

    def __init__(self, run, cell, minutes=30):
        if not cell.ports or not cell.gate_n or len(cell.bits) != 1:
            raise BenchError(f"{cell.name} has no read port on a bitline, so it has no bitline bench")
        self.run, self.cell, self.folder = run, cell, run.folder / "bitline"
        subckt = read_subckt(run.netlist, cell.name)
        check_ports(subckt, cell)
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* erbank.benches bitline of {cell.name} at {run.corner}", f'.include "{run.header}"', f'.include "{run.netlist}"',
                 receiver_text(), f"vvpwr vpwr 0 {run.supply:.6g}", *array(cell, subckt)]
        self.session = Session(self.folder, "\n".join([*lines, ".end", ""]), minutes)
        self.transients = 0

    def read(self, supply, slew, port, data, fine=FINE):
        """(read seconds or None, level share, the receiver's output at the end in volts) of a read of the data on the
        port. A run over the whole phase with coarse steps gives the level and a rough read time, and a second run
        with steps of a fine share of that time, which stops soon after it, gives the read time. With no fine share
        the rough time is returned."""
        full = ramp(slew)
        rise = 4 * full
        time, enable, bitline, output = self._transient(supply, slew, port, data, rise + PHASE, STEP * PHASE)
        rough, level = read_figures(time, enable, bitline, supply, data)
        if rough is None or fine is None:
            return rough, level, float(output[-1])
        read, _ = read_figures(*self._transient(supply, slew, port, data, rise + full + 2 * rough, rough / fine)[:3], supply, data)
        if read is None:
            raise BenchError(f"a read of {data} on {port.bitline} passes half the supply in the coarse run and not in the fine one")
        return read, level, float(output[-1])

    def _transient(self, supply, slew, port, data, stop, step):
        """(time, enable, bitline at the receiver, receiver output) of one run. Every bit is written at the operating
        point (bit 0 with the data, the others with its opposite) and every bitline is held at the opposite rail; the
        write word line then falls, the bitlines are let go, and bit 0's read enable rises, with its complement
        exactly opposite."""
        self.transients += 1
        full = ramp(slew)
        release, rise = 3 * full, 4 * full
        write = [(0, supply), (0.5 * full, supply), (1.5 * full, 0), (stop, 0)]
        enable = [(0, 0), (rise - 0.5 * full, 0), (rise + 0.5 * full, supply), (stop, supply)]
        commands = [f"alter vvpwr dc = {supply:.9g}", _alter("vwwl", write), _alter("vwwl_n", [(time, supply - volts) for time, volts in write]),
                    f"alter vd_read dc = {data * supply:.9g}", f"alter vd_idle dc = {(1 - data) * supply:.9g}"]
        for other in self.cell.ports:
            bitline, tested = net(other.bitline), other == port
            commands += [f"alter v{bitline}_preset dc = {(1 - data) * supply:.9g}",
                         _alter(f"v{bitline}_release", [(0, 1), (release, 1), (release + full / 100, 0), (stop, 0)] if tested else [(0, 1), (stop, 1)]),
                         _alter(f"v{net(other.enable)}_read", enable if tested else [(0, 0), (stop, 0)]),
                         _alter(f"v{net(other.enable_n)}_read", [(time, supply - volts) for time, volts in enable] if tested else [(0, supply), (stop, supply)])]
        bitline = net(port.bitline)
        vectors = [f"v({net(port.enable)}_read)", f"v({bitline}_{WORDS - 1})", f"v({bitline}_out)"]
        name = f"read{self.transients}.txt"
        self.session.run([*commands, f"tran {step / 100:.6g} {stop:.12g} 0 {step:.6g}", f"wrdata {name} {' '.join(vectors)}", "destroy all"])
        time, values = read_columns(self.folder / name, "time", vectors)
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} ends at {time[-1]:g} s, short of {stop:g} s")
        (self.folder / name).unlink()
        return (time, *(values[vector] for vector in vectors))

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def _alter(source, points):
    return f"alter @{source}[pwl] = [ {' '.join(f'{time:.12g} {volts:.9g}' for time, volts in points)} ]"
