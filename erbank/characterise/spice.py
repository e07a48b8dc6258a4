import dataclasses
import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from .measure import THRESHOLDS, CharacterisationError

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
PROMPT = re.compile(r"^ngspice \d+ -> ")
TROUBLE = re.compile(r"(?i)\berror\b|\bfatal\b|no such command|timestep too small|aborted|singular|not found|undefined|"
                     r"can't|cannot|unable|y/n|\bwarning\b|failed|mismatch|unknown")


@dataclasses.dataclass
class Waves:
    time: np.ndarray
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def read_columns(path, scale, names):
    """(the scale, {name: values}) from a file that ngspice's wrdata wrote with one scale column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if header != [scale, *names]:
        raise CharacterisationError(f"{path.name} has the columns {' '.join(header) or 'none'}, not {scale} {' '.join(names)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise CharacterisationError(f"{path.name} has {len(rows)} rows, or rows of the wrong length")
    try:
        data = np.array(rows, float).T
    except ValueError as error:
        raise CharacterisationError(f"{path.name} holds a word that is not a number: {error}") from None
    if not np.isfinite(data).all():
        raise CharacterisationError(f"{path.name} holds a value that is not finite")
    return data[0], dict(zip(names, data[1:]))


def read_waves(path, names, stop):
    """The columns that wrdata wrote, with a single time column and a header of vector names."""
    time, values = read_columns(path, "time", names)
    if (np.diff(time) < 0).any():
        raise CharacterisationError(f"{Path(path).name} holds a time that runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise CharacterisationError(f"{Path(path).name} ends at {time[-1]:g} s, short of {stop:g} s")
    # wrdata prints nine digits, so the last row lands only near the stop time
    time[-1] = max(time[-1], stop)
    return Waves(time, values)


def ramp(slew):
    """How long a straight rail-to-rail input edge lasts for a 20 % to 80 % slew."""
    return slew / (THRESHOLDS[2] - THRESHOLDS[0])


def pwl(start, edges, high, stop):
    """(time, volts) pairs of an input that starts at level start (0 or 1) and toggles at each (time, slew), the time
    being the edge's middle. Edges that overlap add up, and the sum is clipped to the rails."""
    edges = sorted(edges)
    corners = [0.0, stop]
    for time, slew in edges:
        if slew <= 0:
            raise CharacterisationError(f"an input edge at {time:g} s has the slew {slew:g} s")
        corners += [time - ramp(slew) * THRESHOLDS[1], time + ramp(slew) * (1 - THRESHOLDS[1])]
    if min(corners) < 0 or max(corners) > stop:
        raise CharacterisationError("an input edge starts before time 0 or ends after the run")
    corners = np.unique(corners)
    share = np.full(len(corners), float(start))
    for k, (time, slew) in enumerate(edges):
        sense = 1 if (start + k) % 2 == 0 else -1
        begin = time - ramp(slew) * THRESHOLDS[1]
        share += sense * np.clip((corners - begin) / ramp(slew), 0, 1)
    return list(zip(corners, np.clip(share, 0, 1) * high))


class Session:
    """One ngspice process in pipe mode. Commands are sent from here and answered in turn, so that a bisection can
    choose each run from the last one while the models stay loaded."""

    def __init__(self, folder, deck, minutes=20):
        self.folder, self.minutes, self.count = Path(folder), minutes, 0
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("*.txt"):
            stale.unlink()
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (self.folder / "deck.sp").write_text(deck)
        self.log = (self.folder / "ngspice.log").open("w")
        self.sent = (self.folder / "commands.txt").open("w")
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder))
        # stdbuf keeps ngspice's answers flowing line by line, which the marker after each batch relies on.
        try:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        except OSError as error:
            self.log.close()
            self.sent.close()
            raise CharacterisationError(f"ngspice can't be started: {error}") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        started = time.monotonic()
        try:
            self.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        except CharacterisationError:
            self.close()
            raise
        self.load_seconds, self.load_cpu = time.monotonic() - started, self.cpu()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """ngspice's answer to the commands, as lines; any sign of trouble in it raises."""
        self.count += 1
        marker = f"erbank-done-{self.count}"
        text = "\n".join([*commands, f"echo {marker}"]) + "\n"
        self.sent.write(text)
        self.sent.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError:
            raise CharacterisationError(f"ngspice has stopped; see {self.folder / 'ngspice.log'}") from None
        answer, deadline = [], time.monotonic() + self.minutes * 60
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.process.kill()
                self.close()
                raise CharacterisationError(f"ngspice gave no answer in {self.minutes} minutes; see {self.folder / 'ngspice.log'}") from None
            if line is None:
                raise CharacterisationError(f"ngspice ended before its answer; see {self.folder / 'ngspice.log'}")
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line.rstrip("\n"))
        self.log.flush()
        trouble = [line for line in answer if TROUBLE.search(line) and not PROMPT.match(line)]
        if trouble:
            raise CharacterisationError(f"ngspice says: {trouble[0].strip()}; see {self.folder / 'ngspice.log'}")
        return answer

    def cpu(self):
        """Seconds of processor time that the ngspice process has used so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            raise CharacterisationError("the processor time of ngspice can't be read") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()
        self.sent.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
