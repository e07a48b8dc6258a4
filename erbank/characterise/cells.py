import dataclasses

from .measure import CharacterisationError


@dataclasses.dataclass(frozen=True)
class Latch:
    """A positive-level latch: output follows data while enable is high."""

    name: str
    data: str = "D"
    enable: str = "GATE"
    output: str = "Q"

    @property
    def inputs(self):
        return (self.data, self.enable)

    @property
    def outputs(self):
        return (self.output,)


CELLS = {cell.name: cell for cell in [Latch("erbank__lat1_1")]}


def cell(name):
    if name not in CELLS:
        raise CharacterisationError(f"the characteriser knows no cell {name}; it knows {', '.join(CELLS)}")
    return CELLS[name]
