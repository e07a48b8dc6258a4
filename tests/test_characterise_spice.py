import numpy as np
import pytest

from erbank.characterise.measure import CharacterisationError
from erbank.characterise.spice import Session, pwl, ramp, read_waves

NAMES = ["v(q)", "i(vvpwr)"]
GOOD = """ time            v(q)            i(vvpwr)
 0.00000000e+00  1.00000000e-06 -9.00000000e-12
 5.00000000e-07  2.50000000e-01 -3.00000000e-07
 1.00000000e-06  5.00000000e-01 -9.00000000e-12
"""


def test_waves_are_read_by_name(tmp_path):
    (tmp_path / "run.txt").write_text(GOOD)
    waves = read_waves(tmp_path / "run.txt", NAMES, 1e-6)
    assert waves.time == pytest.approx([0, 5e-7, 1e-6])
    assert waves["v(q)"][1] == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("i(vvpwr)", "i(vvgnd)"),
    GOOD.replace("2.50000000e-01", "2.5000000Oe-01"),
    GOOD.replace(" -3.00000000e-07", ""),
    GOOD.replace("2.50000000e-01", "nan"),
    GOOD.replace("5.00000000e-07", "2.00000000e-06"),
    GOOD.rsplit("\n", 2)[0],
    GOOD.split("\n")[0],
])
def test_garbled_waves_raise(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(CharacterisationError):
        read_waves(tmp_path / "run.txt", NAMES, 1e-6)


def test_missing_waves_raise(tmp_path):
    with pytest.raises(CharacterisationError):
        read_waves(tmp_path / "run.txt", NAMES, 1e-6)


def test_an_input_edge_is_a_straight_ramp_about_its_middle():
    time, volts = zip(*pwl(0, [(5.0, 0.6)], 0.5, 10.0))
    assert time == pytest.approx([0.0, 4.5, 5.5, 10.0])
    assert volts == pytest.approx([0.0, 0.0, 0.5, 0.5])
    assert ramp(0.6) == pytest.approx(1.0)


def test_edges_toggle_in_turn_from_the_start_level():
    points = dict(pwl(1, [(2.0, 0.6), (6.0, 0.6)], 0.5, 10.0))
    assert points[1.5] == 0.5 and points[2.5] == 0.0 and points[5.5] == 0.0 and points[6.5] == 0.5


def test_a_pulse_shorter_than_its_edges_stays_below_the_rail():
    time, volts = zip(*pwl(0, [(5.0, 0.6), (5.4, 0.6)], 0.5, 10.0))
    assert max(volts) == pytest.approx(0.2)
    assert np.interp(5.2, time, volts) == pytest.approx(0.2)


@pytest.mark.parametrize("edges", [[(0.2, 0.6)], [(9.8, 0.6)], [(5.0, 0.0)]])
def test_an_edge_outside_the_run_or_with_no_slew_raises(edges):
    with pytest.raises(CharacterisationError):
        pwl(0, edges, 0.5, 10.0)


DECK = """* session test
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1n
.end
"""


def test_a_session_answers_and_raises_on_trouble(tmp_path):
    with Session(tmp_path / "session", DECK, minutes=1) as session:
        session.run(["tran 10n 2u", "wrdata out.txt v(b)"])
        waves = read_waves(tmp_path / "session" / "out.txt", ["v(b)"], 2e-6)
        assert 0.3 < waves["v(b)"][-1] < 1.0
        with pytest.raises(CharacterisationError):
            session.run(["bogus"])
        with pytest.raises(CharacterisationError):
            session.run(["print v(nothere)"])


def test_a_session_on_a_broken_deck_raises(tmp_path):
    with pytest.raises(CharacterisationError):
        Session(tmp_path / "session", DECK.replace("r1 a b 1k", "r1 a b"), minutes=1)


def test_a_session_that_takes_too_long_raises(tmp_path):
    session = Session(tmp_path / "session", DECK, minutes=0.01)
    with pytest.raises(CharacterisationError, match="no answer"):
        session.run(["tran 1p 1 0 1p"])
    assert session.process.poll() is not None
