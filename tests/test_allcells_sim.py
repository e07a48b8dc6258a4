import copy
import os
import re
import subprocess
from pathlib import Path

from erbank import blocks

ROOT = Path(__file__).parent.parent
BENCH = Path(__file__).parent / "cases" / "blocks" / "allcells_tb.v"
NETLIST = ROOT / "blocks" / "allcells" / "allcells.v"
CONFIG = ROOT / "signoff" / "erbank.toml"


def kit_models():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def models():
    """Erbank's Verilog of every library cell, from cells/ while a cell has no view in verilog/ yet."""
    return [next(path for path in (ROOT / "verilog" / f"{cell}.v", ROOT / "cells" / f"{cell}.v") if path.exists())
            for cell in blocks.row_cells(CONFIG)]


def simulate(netlist, folder):
    """The testbench's printed result on a netlist, with Erbank's models and the kit's functional hd models."""
    program = folder / "allcells.vvp"
    sources = [BENCH, netlist, *models(), *kit_models()]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "allcells_tb", "-o", str(program), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True, timeout=120)
    result = re.search(r"^reads (\d+), searches (\d+), latch checks (\d+), errors (\d+)\nRESULT (PASS|FAIL)$", run.stdout, re.M)
    assert result, f"the testbench did not finish:\n{run.stdout}"
    return int(result[1]), int(result[2]), int(result[3]), int(result[4]), result[5], run.stdout


def broken(folder, name, **pins):
    block = copy.deepcopy(blocks.read_verilog(NETLIST.read_text()))
    next(instance for instance in block.instances if instance.name == name).pins |= pins
    path = folder / "allcells.v"
    path.write_text(blocks.verilog(block))
    return path


def test_every_cell_has_a_model():
    found = models()
    assert [path.stem for path in found] == blocks.row_cells(CONFIG)
    assert all(path.parent.name == "verilog" for path in found if (ROOT / "verilog" / path.name).exists())


def test_every_word_and_port_reads_back(tmp_path):
    reads, searches, latches, errors, verdict, output = simulate(NETLIST, tmp_path)
    assert (reads, searches, latches, errors, verdict) == (12, 64, 5, 0, "PASS"), output


def test_two_words_enabled_at_once_fail(tmp_path):
    reads, _, _, _, verdict, output = simulate(broken(tmp_path, "word1_bit0", RWL="rwl0", RWL_N="rwl0_n"), tmp_path)
    assert verdict == "FAIL" and reads == 12
    assert "bitlines rbl1..0 0x" in output and "bitlines rbl1..0 0z" in output


def test_a_disabled_read_decoder_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "read_decoder", EN="low"), tmp_path)
    assert verdict == "FAIL" and "bitlines rbl1..0 zz" in output


def test_both_ports_of_the_two_read_word_enabled_fail(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "port_bit1", RWL1="prwl0", RWL1_N="prwl0_n"), tmp_path)
    assert verdict == "FAIL" and "pbl1..0 z" in output


def test_a_word_driver_on_another_address_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "write_driver2", SEL="wsel1"), tmp_path)
    assert verdict == "FAIL" and "file word read 01, expected 10" in output


def test_a_two_read_word_that_is_never_written_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "port_driver", SEL="low"), tmp_path)
    assert verdict == "FAIL" and "two-read port read xx" in output


def test_a_latch_on_the_wrong_gate_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "latch5", GATE="PWE"), tmp_path)
    assert verdict == "FAIL" and "latches" in output


def test_swapped_keys_of_a_bit_fail(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "cam2_bit1", KEY="key1_n", KEY_N="key1"), tmp_path)
    assert verdict == "FAIL" and "key 10 mask 00 matched" in output


def test_a_cam_bit_on_another_word_line_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "cam1_bit0", WWL="cwl3", WWL_N="cwl3_n"), tmp_path)
    assert verdict == "FAIL" and "matched" in output


def test_a_match_from_another_word_fails(tmp_path):
    *_, verdict, output = simulate(broken(tmp_path, "match_and3", B="match0_bit1"), tmp_path)
    assert verdict == "FAIL" and "matched" in output
