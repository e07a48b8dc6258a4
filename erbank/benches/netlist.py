import dataclasses
import re
from pathlib import Path

from . import BenchError

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
SENSED = "_sensed"


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    body: tuple

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body, f".ends {self.name}", ""])


def read_subckt(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"there is no netlist {path}")
    lines = re.sub(r"\n\+", " ", path.read_text(errors="replace")).splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line.strip(), re.I)]
    if len(starts) != 1:
        raise BenchError(f"{path} holds {len(starts)} .subckt {cell}, not one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k].strip(), re.I)), None)
    if end is None:
        raise BenchError(f"the .subckt {cell} in {path} has no .ends")
    ports = tuple(word for word in lines[start].split()[2:] if "=" not in word)
    if not ports:
        raise BenchError(f"the .subckt {cell} in {path} has no ports")
    return Subckt(cell, ports, tuple(line for line in lines[start + 1:end] if line.strip()))


def check_ports(subckt, cell):
    wanted = {pin.lower() for pin in [*cell.inputs, *cell.outputs, *POWER, *GROUND]}
    found = {port.lower() for port in subckt.ports}
    if wanted != found:
        raise BenchError(f"the ports of {subckt.name} are {' '.join(subckt.ports)}; missing: {' '.join(sorted(wanted - found)) or 'none'}, "
                         f"unknown: {' '.join(sorted(found - wanted)) or 'none'}")


def _terminals(words, line):
    """The nets of an element line and the index of its gate among them, or None for a two-terminal element."""
    kind = words[0][0].lower()
    if kind in "xm":
        if len(words) < 6 or not TRANSISTOR.fullmatch(words[5]):
            raise BenchError(f"the bench needs a flat netlist of the kit's transistors, and finds: {line.strip()}")
        return 1, 5, 2
    if kind in "cr":
        if len(words) < 4:
            raise BenchError(f"an element has too few nets: {line.strip()}")
        return 1, 3, None
    raise BenchError(f"the bench reads transistors, capacitors and resistors only, and finds: {line.strip()}")


def cut(subckt, storage):
    """A copy of the cell with each storage node split in two. The drains and sources on the node keep its name, so
    it stays the node that the clocked inverters drive; the gates on it move to NODE_sensed, a new port."""
    names = {node.lower() for node in storage}
    nets, gates, diffusions, body = set(), {name: 0 for name in names}, {name: 0 for name in names}, []
    for line in subckt.body:
        words = line.split()
        if words[0].startswith("*"):
            body.append(line)
            continue
        first, last, gate = _terminals(words, line)
        for k in range(first, last):
            net = words[k].lower()
            nets.add(net)
            if net not in names:
                continue
            if k == gate:
                words[k] = words[k] + SENSED
                gates[net] += 1
            elif gate is not None and k == last - 1:
                raise BenchError(f"storage node {words[k]} is the body of {words[0]}")
            elif gate is not None:
                diffusions[net] += 1
        body.append(" ".join(words))
    for node in storage:
        if node.lower() not in nets:
            raise BenchError(f"{subckt.name} has no net {node}")
        if (node + SENSED).lower() in nets:
            raise BenchError(f"{subckt.name} already has a net {node + SENSED}")
        if not gates[node.lower()] or not diffusions[node.lower()]:
            raise BenchError(f"net {node} of {subckt.name} has {gates[node.lower()]} gates and {diffusions[node.lower()]} drains or sources, "
                             f"so it is not a storage node to cut")
    return Subckt(f"{subckt.name}__cut", (*subckt.ports, *(node + SENSED for node in storage)), tuple(body))


def has_net(subckt, net):
    for line in subckt.body:
        words = line.split()
        if words and not words[0].startswith("*"):
            first, last, _ = _terminals(words, line)
            if net.lower() in (word.lower() for word in words[first:last]):
                return True
    return False
