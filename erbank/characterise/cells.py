import dataclasses

from ..gates import GATES, Gate
from .measure import CharacterisationError


@dataclasses.dataclass(frozen=True)
class Latch:
    """Positive-level latch bits that share one enable: each output follows its data input while the enable is high.
    A register-file bit has the enable's complement as a second pin, which switches with it, and three-state outputs,
    each driven while its read enable is high and its complement low. A CAM bit's output is the match of the stored
    bit against a key and its complement, which are characterised comparing on 1, where the output shows the stored
    bit, and on their own with the other key pin low."""

    name: str
    data: tuple = ("D",)
    outputs: tuple = ("Q",)
    enable: str = "GATE"
    complement: str = ""
    reads: tuple = ()
    sources: tuple = ()
    keys: tuple = ()

    def __post_init__(self):
        sources = self.sources or self.data
        if not self.data or len(sources) != len(self.outputs) or set(sources) != set(self.data):
            raise CharacterisationError(f"{self.name} needs a data input for each output and an output for each data input, "
                                        f"got {self.data}, {self.outputs} and sources {self.sources}")
        if self.reads and (len(self.reads) != len(self.outputs) or any(len(pair) != 2 for pair in self.reads)):
            raise CharacterisationError(f"{self.name} needs a read enable and its complement for each output, got {self.reads}")
        if self.keys and (self.reads or len(self.keys) != 2):
            raise CharacterisationError(f"{self.name} needs a key and its complement and no read port, got keys {self.keys}")
        pins = [*self.data, *self.write, *self.read_pins, *self.keys, *self.outputs]
        if len(set(pins)) != len(pins):
            raise CharacterisationError(f"{self.name} names a pin twice in {pins}")

    @property
    def write(self):
        """The pins that an enable edge moves."""
        return (self.enable, self.complement) if self.complement else (self.enable,)

    @property
    def read_pins(self):
        return tuple(pin for pair in self.reads for pin in pair)

    @property
    def inputs(self):
        return (*self.data, *self.write, *self.read_pins, *self.keys)

    @property
    def bits(self):
        """(data input, output) of each output."""
        return tuple(zip(self.sources or self.data, self.outputs))

    def driven(self, pin):
        return tuple(output for data, output in self.bits if data == pin)

    def levels(self, data, enable, read=1):
        """Every input's level with the data inputs at data, the enable at enable and the read ports enabled or not;
        complements take the other level."""
        found = {**{pin: data for pin in self.data}, self.enable: enable}
        if self.complement:
            found[self.complement] = 1 - enable
        for pin, complement in self.reads:
            found.update({pin: read, complement: 1 - read})
        if self.keys:
            found.update(dict(zip(self.keys, (1, 0))))
        return found


@dataclasses.dataclass(frozen=True)
class Combinational:
    """A combinational cell, described by its gate. load is the centre of its load axis where that is not FANOUT of its
    own first input."""

    gate: Gate
    load: float = 0.0
    reads = ()
    keys = ()

    @property
    def name(self):
        return self.gate.name

    @property
    def inputs(self):
        return self.gate.inputs

    @property
    def outputs(self):
        return self.gate.outputs


# a 32-bit word line takes about 55 fF (runs/wwl_skew.md), so the drivers' grids are centred at 7 fF and reach 63 fF
WORD_CENTRE = 7e-15

CELLS = {cell.name: cell for cell in [
    Latch("erbank__lat1_1"),
    Latch("erbank__lat4_1", ("D0", "D1", "D2", "D3"), ("Q0", "Q1", "Q2", "Q3")),
    Latch("erbank__rfbit_1", outputs=("RBL",), enable="WWL", complement="WWL_N", reads=(("RWL", "RWL_N"),)),
    Latch("erbank__rfbit2r_1", outputs=("RBL0", "RBL1"), enable="WWL", complement="WWL_N", reads=(("RWL0", "RWL0_N"), ("RWL1", "RWL1_N")),
          sources=("D", "D")),
    Latch("erbank__cambit_1", outputs=("MATCH",), enable="WWL", complement="WWL_N", keys=("KEY", "KEY_N")),
    *(Combinational(GATES[name], WORD_CENTRE) for name in ("erbank__wwldrv_2", "erbank__wwldrv_4", "erbank__rdsel4_1")),
]}


def cell(name):
    if name not in CELLS:
        raise CharacterisationError(f"the characteriser knows no cell {name}; it knows {', '.join(CELLS)}")
    return CELLS[name]
