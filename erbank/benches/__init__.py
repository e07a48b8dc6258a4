from ..characterise.measure import CharacterisationError


class BenchError(CharacterisationError):
    pass
