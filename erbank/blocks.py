import argparse
import dataclasses
import itertools
import re
import sys
import tomllib
from pathlib import Path

from erbank import gates

HD = "sky130_fd_sc_hd__"
ERBANK = "erbank__"
WORDS = 4
BITS = 2
LATCHES = 6

# cells that placement and routing add beside the netlist's own
PHYSICAL = re.compile(rf"{HD}(tapvpwrvgnd_1|fill_\d+|decap_\d+)")

# logic of the hd cells that the blocks use, beside Erbank's gates
GATES = {gate.name: gate for gate in [
    gates.Gate(f"{HD}inv_1", ("A",), (("Y", "!A"),)),
    gates.Gate(f"{HD}buf_1", ("A",), (("X", "A"),)),
    gates.Gate(f"{HD}nor2_1", ("A", "B"), (("Y", "!(A|B)"),)),
    gates.Gate(f"{HD}and2_1", ("A", "B"), (("X", "A&B"),)),
]} | gates.GATES

TIES = {f"{HD}conb_1": {"HI": True, "LO": False}}

# read ports of the row cells: (enable, complement, bitline)
READ_PORTS = {
    f"{ERBANK}rfbit_1": [("RWL", "RWL_N", "RBL")],
    f"{ERBANK}rfbit2r_1": [("RWL0", "RWL0_N", "RBL0"), ("RWL1", "RWL1_N", "RBL1")],
}

# write pairs, which must be complementary, and key pairs, which must never be high together
WRITE_PAIRS = {f"{ERBANK}{cell}": [("WWL", "WWL_N")] for cell in ("rfbit_1", "rfbit2r_1", "cambit_1")}
KEY_PAIRS = {f"{ERBANK}cambit_1": [("KEY", "KEY_N")]}


class BlockError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclasses.dataclass
class Block:
    name: str
    inputs: list
    outputs: list
    instances: list = dataclasses.field(default_factory=list)

    def add(self, cell, name, **pins):
        self.instances.append(Instance(name, cell, pins))

    def nets(self):
        ports = set(self.inputs) | set(self.outputs)
        found = {net for instance in self.instances for net in instance.pins.values()}
        return sorted(found - ports)


def allcells():
    inputs = ["WE", *(f"WA{bit}" for bit in range(2)), *(f"WD{bit}" for bit in range(BITS)), *(f"RA{bit}" for bit in range(2)),
              "PWE", "PS", "CWE", *(f"SK{bit}" for bit in range(BITS)), *(f"SM{bit}" for bit in range(BITS)),
              "LG", *(f"LD{bit}" for bit in range(LATCHES))]
    outputs = [*(f"RD{bit}" for bit in range(BITS)), *(f"PD{bit}" for bit in range(BITS)), *(f"MATCH{word}" for word in range(WORDS)),
               *(f"LQ{bit}" for bit in range(LATCHES))]
    block = Block("allcells", inputs, outputs)
    block.add(f"{HD}conb_1", "tie", HI="high", LO="low")

    # address decoders, always enabled so that a read leaves exactly one driver on each bitline
    block.add(f"{ERBANK}rdsel4_1", "write_decoder", A0="WA0", A1="WA1", EN="high", **{f"RWL{word}": f"wsel{word}" for word in range(WORDS)})
    block.add(f"{ERBANK}rdsel4_1", "read_decoder", A0="RA0", A1="RA1", EN="high",
              **{f"RWL{word}": f"rwl{word}" for word in range(WORDS)}, **{f"RWL{word}_N": f"rwl{word}_n" for word in range(WORDS)})

    # 1W1R file, one bitline a bit shared by every word
    for word in range(WORDS):
        block.add(f"{ERBANK}wwldrv_4", f"write_driver{word}", SEL=f"wsel{word}", WE="WE", WWL=f"wwl{word}", WWL_N=f"wwl{word}_n")
    for word, bit in itertools.product(range(WORDS), range(BITS)):
        block.add(f"{ERBANK}rfbit_1", f"word{word}_bit{bit}", D=f"WD{bit}", WWL=f"wwl{word}", WWL_N=f"wwl{word}_n",
                  RWL=f"rwl{word}", RWL_N=f"rwl{word}_n", RBL=f"rbl{bit}")
    for bit in range(BITS):
        block.add(f"{HD}buf_1", f"read_buffer{bit}", A=f"rbl{bit}", X=f"RD{bit}")

    # 1W2R word: both read ports of a bit share one bitline, and PS enables exactly one of them
    block.add(f"{ERBANK}wwldrv_2", "port_driver", SEL="high", WE="PWE", WWL="pwl", WWL_N="pwl_n")
    block.add(f"{ERBANK}rdsel4_1", "port_decoder", A0="PS", A1="low", EN="high",
              **{f"RWL{port}": f"prwl{port}" for port in range(2)}, **{f"RWL{port}_N": f"prwl{port}_n" for port in range(2)})
    for bit in range(BITS):
        block.add(f"{ERBANK}rfbit2r_1", f"port_bit{bit}", D=f"WD{bit}", WWL="pwl", WWL_N="pwl_n",
                  RWL0="prwl0", RWL0_N="prwl0_n", RWL1="prwl1", RWL1_N="prwl1_n", RBL0=f"pbl{bit}", RBL1=f"pbl{bit}")
        block.add(f"{HD}buf_1", f"port_buffer{bit}", A=f"pbl{bit}", X=f"PD{bit}")

    # CAM on the file's write address and data, with its own write enable
    for word in range(WORDS):
        block.add(f"{ERBANK}wwldrv_4", f"cam_driver{word}", SEL=f"wsel{word}", WE="CWE", WWL=f"cwl{word}", WWL_N=f"cwl{word}_n")

    # search keys: KEY = SK & !SM and KEY_N = !SK & !SM, so a mask holds both low
    for bit in range(BITS):
        block.add(f"{HD}inv_1", f"key_invert{bit}", A=f"SK{bit}", Y=f"sk{bit}_n")
        block.add(f"{HD}nor2_1", f"key_true{bit}", A=f"sk{bit}_n", B=f"SM{bit}", Y=f"key{bit}")
        block.add(f"{HD}nor2_1", f"key_complement{bit}", A=f"SK{bit}", B=f"SM{bit}", Y=f"key{bit}_n")

    # a word matches while both of its bits do; an hd and2_1 until camand4_1 is drawn
    for word in range(WORDS):
        for bit in range(BITS):
            block.add(f"{ERBANK}cambit_1", f"cam{word}_bit{bit}", D=f"WD{bit}", WWL=f"cwl{word}", WWL_N=f"cwl{word}_n",
                      KEY=f"key{bit}", KEY_N=f"key{bit}_n", MATCH=f"match{word}_bit{bit}")
        block.add(f"{HD}and2_1", f"match_and{word}", A=f"match{word}_bit0", B=f"match{word}_bit1", X=f"MATCH{word}")

    # latch banks on one gate
    block.add(f"{ERBANK}lat4_1", "latch_word", GATE="LG", **{f"D{bit}": f"LD{bit}" for bit in range(4)},
              **{f"Q{bit}": f"LQ{bit}" for bit in range(4)})
    for bit in range(4, LATCHES):
        block.add(f"{ERBANK}lat1_1", f"latch{bit}", D=f"LD{bit}", GATE="LG", Q=f"LQ{bit}")
    return block


BLOCKS = {"allcells": allcells}


def verilog(block):
    lines = ["// generated by erbank/blocks.py; do not edit", f"module {block.name} ({', '.join(block.inputs + block.outputs)});"]
    lines += [f"    input {port};" for port in block.inputs]
    lines += [f"    output {port};" for port in block.outputs]
    lines += [f"    wire {net};" for net in block.nets()]
    lines.append("")
    for instance in block.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"    {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_verilog(text):
    """A structural module as erbank/blocks.py writes it. Any statement that is not a port, wire or instance fails."""
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not header:
        raise BlockError("no module ... endmodule")
    block = Block(header[1], [], [])
    for statement in (part.strip() for part in header[3].split(";")):
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "wire") and len(words) == 2:
            {"input": block.inputs, "output": block.outputs, "wire": []}[words[0]].append(words[1])
        elif found := re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S):
            pins = re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", found[3])
            if len(pins) != found[3].count("."):
                raise BlockError(f"can't read the pins of {found[2]}")
            block.add(found[1], found[2], **dict(pins))
        else:
            raise BlockError(f"can't read {statement!r}")
    listed = [port.strip() for port in header[2].split(",") if port.strip()]
    if sorted(listed) != sorted(block.inputs + block.outputs):
        raise BlockError("the module's port list differs from its inputs and outputs")
    return block


def row_cells(config):
    """The cells of a signoff configuration's library."""
    with open(config, "rb") as file:
        return tomllib.load(file)["library"]["cells"]


def missing(block, cells):
    used = {instance.cell for instance in block.instances}
    return [cell for cell in cells if cell not in used]


def inputs(instance):
    """The nets on the logic inputs of a gate, None where an input is open."""
    gate = GATES.get(instance.cell)
    return [instance.pins.get(pin) for pin in gate.inputs] if gate else []


def outputs(instance):
    """{pin: net} of the connected logic outputs of a gate or tie cell."""
    pins = TIES[instance.cell] if instance.cell in TIES else GATES[instance.cell].outputs if instance.cell in GATES else ()
    return {pin: instance.pins[pin] for pin in pins if pin in instance.pins}


def evaluate(block, values):
    """The level of every net that the block's inputs and tie cells reach through the hd and Erbank gates."""
    nets = dict(values)
    for instance in block.instances:
        if instance.cell in TIES:
            nets |= {net: TIES[instance.cell][pin] for pin, net in outputs(instance).items()}
    waiting = [instance for instance in block.instances if instance.cell in GATES]
    while waiting:
        ready = [instance for instance in waiting if all(net in nets for net in inputs(instance))]
        if not ready:
            break
        for instance in ready:
            gate = GATES[instance.cell]
            levels = {pin: int(nets[instance.pins[pin]]) for pin in gate.inputs}
            nets |= {net: bool(gate.value(pin, levels)) for pin, net in outputs(instance).items()}
            waiting.remove(instance)
    return nets


def controls(block, ports):
    """The block's inputs that reach the first two pins of the given ports through the gates."""
    drivers = {net: instance for instance in block.instances for net in outputs(instance).values()}
    enables = {instance.pins[pin] for instance in block.instances for port in ports.get(instance.cell, []) for pin in port[:2]}
    found, seen = set(), set()
    while enables:
        net = enables.pop()
        seen.add(net)
        if net in block.inputs:
            found.add(net)
        elif net in drivers:
            enables |= {other for other in inputs(drivers[net]) if other is not None} - seen
    return [port for port in block.inputs if port in found]


def read_controls(block):
    return controls(block, READ_PORTS)


def levels(block, ports):
    """Each level of the inputs that reach the given ports, with every other input low, and the nets that it sets."""
    found = controls(block, ports)
    for level in itertools.product((False, True), repeat=len(found)):
        values = dict(zip(found, level))
        yield values, evaluate(block, values | {port: False for port in block.inputs if port not in values})


def read_faults(block):
    """For every level of the read controls, each bitline that has no driver or more than one enabled, and each
    enable pair that is not complementary."""
    faults = []
    for values, nets in levels(block, READ_PORTS):
        drivers = {}
        for instance in block.instances:
            for enable, complement, bitline in READ_PORTS.get(instance.cell, []):
                on, off = (nets.get(instance.pins[pin]) for pin in (enable, complement))
                if on is None or off is None or on == off:
                    faults.append(f"{instance.name} {enable}/{complement} not complementary at {describe(values)}")
                drivers.setdefault(instance.pins[bitline], []).extend([instance.name] if on else [])
        faults += [f"{net} has {len(names) or 'no'} enabled driver{'s' * (len(names) > 1)} at {describe(values)}"
                   + (f" ({', '.join(names)})" if names else "") for net, names in drivers.items() if len(names) != 1]
    return faults


def pair_faults(block, pairs, legal, problem):
    """For every level of the inputs that reach the pairs, each pair that they leave unset or that breaks its rule."""
    faults = []
    for values, nets in levels(block, pairs):
        for instance in block.instances:
            for pin, complement in pairs.get(instance.cell, []):
                first, second = (nets.get(instance.pins[name]) for name in (pin, complement))
                if first is None or second is None:
                    faults.append(f"{instance.name} {pin}/{complement} not set by the inputs at {describe(values)}")
                elif not legal(first, second):
                    faults.append(f"{instance.name} {pin}/{complement} {problem} at {describe(values)}")
    return faults


def faults(block):
    return (read_faults(block) + pair_faults(block, WRITE_PAIRS, lambda on, off: on != off, "not complementary")
            + pair_faults(block, KEY_PAIRS, lambda key, complement: not (key and complement), "both high"))


def describe(values):
    return " ".join(f"{port}={int(level)}" for port, level in values.items()) or "every level"


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_def(text):
    """The components and the pin connections of a DEF's COMPONENTS and NETS."""

    def section(name):
        found = re.search(rf"^\s*{name} (\d+) ;(.*?)^\s*END {name}\b", text, re.M | re.S)
        if not found:
            raise BlockError(f"the DEF has no {name} section")
        entries = [entry.strip() for entry in found[2].split(";") if entry.strip()]
        if len(entries) != int(found[1]):
            raise BlockError(f"the DEF's {name} says {found[1]} entries and holds {len(entries)}")
        return entries

    if not re.search(r"^\s*DESIGN \S+ ;", text, re.M) or not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise BlockError("the DEF is cut off or is not DEF")
    components, connections = {}, {}
    for entry in section("COMPONENTS"):
        found = re.match(r"-\s+(\S+)\s+(\S+)", entry)
        if not found:
            raise BlockError(f"can't read the component {entry!r}")
        components[unescape(found[1])] = found[2]
    for entry in section("NETS"):
        found = re.match(r"-\s+(\S+)", entry)
        if not found:
            raise BlockError(f"can't read the net {entry!r}")
        for instance, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", entry.partition(" + ")[0]):
            if instance != "PIN":
                connections[unescape(instance), pin] = unescape(found[1])
    return components, connections


def compare_def(block, components, connections):
    """Each way in which the routed block differs from its netlist: a cell missing, added or changed, other than
    taps, fill and decap, or a signal pin on another net."""
    problems = []
    wanted = {instance.name: instance for instance in block.instances}
    for name, instance in wanted.items():
        if name not in components:
            problems.append(f"{name} ({instance.cell}) is missing")
        elif components[name] != instance.cell:
            problems.append(f"{name} is {components[name]}, not {instance.cell}")
    problems += [f"{name} ({master}) is not in the netlist" for name, master in components.items()
                 if name not in wanted and not PHYSICAL.fullmatch(master)]
    for instance in block.instances:
        for pin, net in instance.pins.items():
            if instance.name in components and connections.get((instance.name, pin)) != net:
                problems.append(f"{instance.name}/{pin} is on {connections.get((instance.name, pin), 'no net')}, not {net}")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m erbank.blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write a block's structural Verilog")
    write.add_argument("block", choices=sorted(BLOCKS))
    write.add_argument("out", type=Path)
    check = commands.add_parser("check", help="compare a routed DEF with the structural Verilog")
    check.add_argument("netlist", type=Path)
    check.add_argument("def_file", type=Path)
    options = parser.parse_args(arguments)

    if options.command == "write":
        block = BLOCKS[options.block]()
        found = faults(block)
        if found:
            print("\n".join(found), file=sys.stderr)
            return 1
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(verilog(block))
        print(f"wrote {options.out}: {len(block.instances)} cells")
        return 0

    try:
        block = read_verilog(options.netlist.read_text())
        problems = compare_def(block, *read_def(options.def_file.read_text()))
    except (OSError, BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(problems) or f"{options.def_file} holds the {len(block.instances)} cells of {options.netlist} and physical cells alone")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
