from pathlib import Path

import pytest

from erbank.benches.__main__ import main

ROOT = Path(__file__).parent.parent


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_0v50\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "erbank__lat1_1.cdl").read_text())
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_CORNER": "tt_025C_0v50", "SIGNOFF_VDD": "0.5"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


@pytest.mark.parametrize("bench", ["write", "vmin"])
def test_a_missing_liberty_fails_the_bench(signoff, bench, capsys):
    assert main([bench, "erbank__lat1_1", "--liberty", str(signoff / "none_{corner}.lib")]) == 1
    assert "none_tt_025C_0v50.lib" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["write", "vmin"])
def test_a_liberty_without_the_cell_fails_the_bench(signoff, bench):
    garbled = signoff / "other.lib"
    garbled.write_text((ROOT / "lib" / "erbank__tt_025C_0v50.lib").read_text().replace("erbank__lat1_1", "erbank__lat1_2"))
    assert main([bench, "erbank__lat1_1", "--liberty", str(garbled)]) == 1


@pytest.mark.parametrize("bench", ["hold", "write", "vmin"])
def test_a_missing_or_unreadable_netlist_fails_the_bench(signoff, bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "none.spice"))
    assert main([bench, "erbank__lat1_1", "--liberty", str(ROOT / "lib" / "erbank__{corner}.lib")]) == 1
    garbled = signoff / "garbled.spice"
    garbled.write_text((ROOT / "cells" / "erbank__lat1_1.cdl").read_text().replace(".ENDS", "*"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert main([bench, "erbank__lat1_1", "--liberty", str(ROOT / "lib" / "erbank__{corner}.lib")]) == 1


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_a_bench_outside_signoff_fails(signoff, key, monkeypatch):
    monkeypatch.delenv(key)
    assert main(["hold", "erbank__lat1_1"]) == 1


def test_an_unknown_cell_fails(signoff):
    assert main(["hold", "erbank__rfbit_1"]) == 1
