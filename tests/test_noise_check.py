import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
spec = importlib.util.spec_from_file_location("noise_check", ROOT / "runs" / "noise_check.py")
noise_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_check)

BENCH = {"VIL": 0.2599, "VIH": 0.3147, "VOL": 0.0183, "VOH": 0.4812, "NML": 0.2416, "NMH": 0.1665}
LINE = ("A1 to RWL0 with A0 low and EN high: VIL 259.9, VIH 314.7, VOL 18.3, VOH 481.2, NML 241.6, NMH 166.5 mV; "
        "inverts, least margin 33.29 % of 0.5 V")
MEASURES = {"vil": 0.2599, "vil_last": 0.2599, "vih": 0.3147, "vih_first": 0.3147, "out_vil": 0.4812, "out_vih": 0.0183}


@pytest.mark.parametrize("name", noise_check.FIGURES)
@pytest.mark.parametrize("shift, passes", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_every_figure_must_agree_within_the_tolerance(name, shift, passes):
    check = dict(BENCH, **{name: BENCH[name] + shift * noise_check.TOLERANCE})
    assert noise_check.judge(BENCH, check) == passes


@pytest.mark.parametrize("change", ["halved", "swapped", "nan"])
def test_a_halved_or_swapped_margin_fails(change):
    check = dict(BENCH)
    if change == "halved":
        check["NMH"] /= 2
    elif change == "swapped":
        check["NML"], check["NMH"] = BENCH["NMH"], BENCH["NML"]
    else:
        check["VIL"] = math.nan
    assert not noise_check.judge(BENCH, check)


def test_the_measures_read_an_inverting_and_a_following_curve():
    assert noise_check.figures(MEASURES, 0) == pytest.approx(BENCH)
    following = noise_check.figures(dict(MEASURES, out_vil=0.0183, out_vih=0.4812), 1)
    assert following == pytest.approx(BENCH)


@pytest.mark.parametrize("change", [{"vil_last": 0.40}, {"vih_first": 0.20}, {"out_vih": math.nan}, {"vih": None}])
def test_a_curve_that_crosses_unity_again_or_lacks_a_measure_fails(change):
    values = {name: value for name, value in dict(MEASURES, **change).items() if value is not None}
    with pytest.raises(noise_check.CheckError):
        noise_check.figures(values, 0)


def test_the_measures_are_read_from_ngspice_and_a_garbled_one_fails():
    assert noise_check.measured("vil                 =  2.598853e-01\nNote: done\n") == {"vil": pytest.approx(0.2598853)}
    with pytest.raises(noise_check.CheckError):
        noise_check.measured("vil = nonsense\n")


def test_the_bench_line_is_read_by_its_label():
    assert noise_check.bench_line(f"other line\n{LINE}\n", "A1 to RWL0 with A0 low and EN high") == pytest.approx(BENCH)


@pytest.mark.parametrize("text", ["", f"{LINE}\n{LINE}\n", LINE.replace("VOL 18.3", "VOL x"), LINE.replace(", NMH 166.5", ""),
                                  LINE.replace("VIH 314.7", "VIX 314.7")])
def test_a_missing_doubled_or_garbled_bench_line_fails(text):
    with pytest.raises(noise_check.CheckError):
        noise_check.bench_line(text, "A1 to RWL0 with A0 low and EN high")


def test_the_deck_drives_the_swept_and_side_inputs(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = noise_check.deck(CASES / "gates.spice", "erbank__rdsel4_1", "A1", "RWL0", {"A0": 0, "EN": 1}, "tt", "klu")
    assert "xcell side_a0 in side_en 0 0 vpwr vpwr out open_rwl1 open_rwl2 open_rwl3 open_rwl0_n open_rwl1_n open_rwl2_n open_rwl3_n erbank__rdsel4_1" in text
    assert "vside_en side_en 0 0.5" in text and "vside_a0 side_a0 0 0" in text
    assert f"dc vin 0 0.5 {noise_check.STEP:g}" in text


def test_a_netlist_without_the_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    path = tmp_path / "other.spice"
    path.write_text((CASES / "gates.spice").read_text().replace("erbank__rdsel4_1", "erbank__rdsel4_2"))
    with pytest.raises(noise_check.CheckError):
        noise_check.deck(path, "erbank__rdsel4_1", "A1", "RWL0", {"A0": 0, "EN": 1}, "tt", "klu")
