import dataclasses

from . import BenchError


@dataclasses.dataclass(frozen=True)
class Bit:
    data: str
    output: str
    storage: str
    feedback: str


@dataclasses.dataclass(frozen=True)
class ReadPort:
    enable: str
    enable_n: str
    bitline: str


@dataclasses.dataclass(frozen=True)
class Key:
    key: str
    key_n: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    gate: str
    bits: tuple
    gate_n: str = None
    ports: tuple = ()
    keys: tuple = ()

    @property
    def inputs(self):
        pairs = [pin for port in self.ports for pin in (port.enable, port.enable_n)]
        keys = [pin for key in self.keys for pin in (key.key, key.key_n)]
        return [bit.data for bit in self.bits] + [self.gate] + ([self.gate_n] if self.gate_n else []) + pairs + keys

    @property
    def outputs(self):
        return [bit.output for bit in self.bits if bit.output] + [port.bitline for port in self.ports]


# storage node x is driven by the input and feedback clocked inverters and sensed by the loop and output inverters
# (the read inverters in a register-file bit, whose RBL = !x = D, and the match gate of a CAM bit, whose MATCH = !x = D
# while KEY is high and KEY_N low)
READ = (ReadPort("RWL", "RWL_N", "RBL"),)
READ_TWO = (ReadPort("RWL0", "RWL0_N", "RBL0"), ReadPort("RWL1", "RWL1_N", "RBL1"))

CELLS = {
    "erbank__lat1_1": Cell("erbank__lat1_1", "GATE", (Bit("D", "Q", "x", "y"),)),
    "erbank__lat4_1": Cell("erbank__lat4_1", "GATE", tuple(Bit(f"D{k}", f"Q{k}", f"x{k}", f"y{k}") for k in range(4))),
    "erbank__rfbit_1": Cell("erbank__rfbit_1", "WWL", (Bit("D", None, "x", "y"),), "WWL_N", READ),
    "erbank__rfbit2r_1": Cell("erbank__rfbit2r_1", "WWL", (Bit("D", None, "x", "y"),), "WWL_N", READ_TWO),
    "erbank__cambit_1": Cell("erbank__cambit_1", "WWL", (Bit("D", "MATCH", "x", "y"),), "WWL_N", keys=(Key("KEY", "KEY_N"),)),
}


def cell_named(name):
    if name not in CELLS:
        raise BenchError(f"the margin benches know {', '.join(CELLS)}, not {name}")
    return CELLS[name]
