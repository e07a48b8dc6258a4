import dataclasses

from .measure import CharacterisationError


@dataclasses.dataclass(frozen=True)
class Latch:
    """Positive-level latch bits that share one enable: each output follows its data input while the enable is high."""

    name: str
    data: tuple = ("D",)
    outputs: tuple = ("Q",)
    enable: str = "GATE"

    def __post_init__(self):
        if not self.data or len(self.data) != len(self.outputs):
            raise CharacterisationError(f"{self.name} needs one output for each data input, got {self.data} and {self.outputs}")

    @property
    def inputs(self):
        return (*self.data, self.enable)

    @property
    def bits(self):
        return tuple(zip(self.data, self.outputs))


CELLS = {cell.name: cell for cell in [Latch("erbank__lat1_1"), Latch("erbank__lat4_1", ("D0", "D1", "D2", "D3"), ("Q0", "Q1", "Q2", "Q3"))]}


def cell(name):
    if name not in CELLS:
        raise CharacterisationError(f"the characteriser knows no cell {name}; it knows {', '.join(CELLS)}")
    return CELLS[name]
