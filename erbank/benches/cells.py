import dataclasses

from . import BenchError


@dataclasses.dataclass(frozen=True)
class Bit:
    data: str
    output: str
    storage: str
    feedback: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    gate: str
    bits: tuple

    @property
    def inputs(self):
        return [bit.data for bit in self.bits] + [self.gate]

    @property
    def outputs(self):
        return [bit.output for bit in self.bits]


# storage node x is driven by the input and feedback clocked inverters and sensed by the loop and output inverters
CELLS = {
    "erbank__lat1_1": Cell("erbank__lat1_1", "GATE", (Bit("D", "Q", "x", "y"),)),
    "erbank__lat4_1": Cell("erbank__lat4_1", "GATE", tuple(Bit(f"D{k}", f"Q{k}", f"x{k}", f"y{k}") for k in range(4))),
}


def cell_named(name):
    if name not in CELLS:
        raise BenchError(f"the margin benches know {', '.join(CELLS)}, not {name}")
    return CELLS[name]
