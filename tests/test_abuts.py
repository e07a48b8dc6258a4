import math
import pathlib
import subprocess
import sys
import tomllib

import gdstk
import pytest

from erbank import abuts
from erbank.frame import HD

ROOT = pathlib.Path(__file__).resolve().parent.parent
SITES = 6
WIDTH = SITES * HD.site


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = abuts.TAP if layer == "tap" else HD.layers[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def base(name, sites=SITES):
    """A row cell whose every shape sits at least 1 um in from its sides."""
    width = sites * HD.site
    cell = gdstk.Cell(name)
    box(cell, "areaid.sc", 0, 0, width, HD.height)
    middle = (1000, width - 1000)
    box(cell, "nwell", middle[0], 1800, middle[1], 2910)
    box(cell, "nsdm", middle[0], 100, middle[1], 800)
    box(cell, "psdm", middle[0], 2000, middle[1], 2700)
    box(cell, "hvtp", middle[0], 1900, middle[1], 2720)
    box(cell, "npc", middle[0], 1000, middle[1], 1300)
    box(cell, "diff", middle[0], 300, middle[1], 700)
    box(cell, "diff", middle[0], 2100, middle[1], 2500)
    box(cell, "poly", middle[0] + 300, 200, middle[0] + 450, 2600)
    return cell


# probes at the left side; each criterion's measure in nm equals distance
def hvtp_lvtn(cell, distance):
    box(cell, "hvtp", distance - HD.lvtn_side, HD.lvtn_bottom, distance - HD.lvtn_side + 400, HD.lvtn_top)


def nsdm_psdm(cell, distance):
    box(cell, "nsdm", 0, 400, 400, HD.psdm_bottom - distance)


def psdm_nsdm(cell, distance):
    box(cell, "psdm", 0, HD.nsdm_top + distance, 400, 2500)


def nwell_ndiff(cell, distance):
    box(cell, "nwell", -HD.nwell_side, HD.lvt_gate_top + distance, 600, 2910)


def ndiff_nwell(cell, distance):
    box(cell, "diff", 0, 300, 400, HD.nwell_bottom - distance)
    box(cell, "nsdm", 0, 200, 400, HD.nwell_bottom - distance + 10)


def npc_npc(cell, distance):
    x = distance - HD.npc_side
    box(cell, "npc", x, HD.npc_top[0], x + 300, HD.npc_top[1])


def gate_npc(cell, distance):
    x = distance - HD.npc_side
    box(cell, "poly", x, HD.npc_middle[0], x + 150, HD.npc_middle[1])
    box(cell, "diff", x, HD.npc_middle[0] + 100, x + 150, HD.npc_middle[1] - 100)


def gate_lvtn(cell, distance):
    x = distance - HD.lvtn_side
    box(cell, "poly", x, HD.lvtn_bottom, x + 150, HD.lvtn_top)
    box(cell, "diff", x, HD.lvtn_bottom + 100, x + 150, HD.lvtn_top - 100)


def poly_diff(cell, distance):
    box(cell, "poly", distance - HD.diff_side, HD.lvt_gate_bottom, distance - HD.diff_side + 150, HD.lvt_gate_top)


def diff_diff(cell, distance):
    box(cell, "diff", distance - HD.diff_side, HD.p_gate_bottom, distance - HD.diff_side + 300, HD.p_gate_top)


# distances just past and just inside each rule, or two apart where the frame keeps the rule
PROBES = {
    "hvtp_lvtn": (hvtp_lvtn, 375, 385),
    "nsdm_psdm": (nsdm_psdm, -10, 10),
    "psdm_nsdm": (psdm_nsdm, -10, 10),
    "nwell_ndiff": (nwell_ndiff, 335, 345),
    "ndiff_nwell": (ndiff_nwell, 335, 345),
    "npc_npc": (npc_npc, 265, 275),
    "gate_npc": (gate_npc, HD.npc_side + 5, HD.npc_side + 15),
    "gate_lvtn": (gate_lvtn, HD.lvtn_side + 5, HD.lvtn_side + 15),
    "poly_diff": (poly_diff, HD.diff_side + 5, HD.diff_side + 15),
    "diff_diff": (diff_diff, 265, 275),
}


def probe(name, criterion, distance, sites=SITES):
    cell = base(name, sites)
    PROBES[criterion][0](cell, distance)
    return cell


def write(path, *cells):
    library = gdstk.Library("probes", unit=1e-6, precision=1e-9)
    library.add(*cells)
    library.write_gds(path)
    return path


def test_probes_cover_every_criterion():
    assert set(PROBES) == {criterion.name for criterion in abuts.CRITERIA}


@pytest.mark.parametrize("criterion", PROBES)
@pytest.mark.parametrize("near_name, far_name", [("cell_a", "cell_b"), ("cell_b", "cell_a")])
def test_nearer_cell_is_picked_in_both_orders(tmp_path, criterion, near_name, far_name):
    _, near, far = PROBES[criterion]
    for order in ((near_name, near), (far_name, far)), ((far_name, far), (near_name, near)):
        path = write(tmp_path / "probes.gds", *[probe(name, criterion, distance) for name, distance in order])
        assert abuts.pick(abuts.read_cells(path))[criterion] == (near_name, "left", near)


@pytest.mark.parametrize("criterion", PROBES)
def test_mirrored_cell_is_seen_from_its_right(tmp_path, criterion):
    _, near, far = PROBES[criterion]
    cell = probe("cell_a", criterion, near)
    for polygon in cell.polygons:
        polygon.mirror((WIDTH / 2000, 0), (WIDTH / 2000, 1))
    path = write(tmp_path / "probes.gds", cell, probe("cell_b", criterion, far))
    assert abuts.pick(abuts.read_cells(path))[criterion] == ("cell_a", "right", near)


def test_tie_goes_to_the_narrower_cell(tmp_path):
    wide = probe("cell_a", "hvtp_lvtn", 400, sites=SITES + 1)
    narrow = probe("cell_b", "hvtp_lvtn", 400)
    for order in ((wide, narrow), (narrow, wide)):
        path = write(tmp_path / "probes.gds", *order)
        assert abuts.pick(abuts.read_cells(path))["hvtp_lvtn"][0] == "cell_b"


def test_hand_measure_of_a_kit_corner():
    cell = base("cell_a")
    box(cell, "hvtp", 0, 1250, 400, 2720)
    (_, shapes), _ = abuts.side_views(cell, WIDTH / 1000)
    expected = math.hypot(HD.lvtn_side, 1250 - HD.lvtn_top)
    assert abuts.measure(shapes["hvtp"], abuts.frame_view()["lvtn"]) == round(expected)


def test_left_out_cell_is_not_picked(tmp_path):
    near = probe("sky130_fd_sc_hd__lpflow_cell", "hvtp_lvtn", 375)
    path = write(tmp_path / "probes.gds", near, probe("cell_b", "hvtp_lvtn", 385))
    assert abuts.pick(abuts.read_cells(path))["hvtp_lvtn"][0] == "cell_b"


def test_criterion_without_shapes_fails(tmp_path):
    cell = base("cell_a")
    cell.filter([HD.layers["npc"]])
    with pytest.raises(ValueError, match="npc_npc"):
        abuts.pick(abuts.read_cells(write(tmp_path / "probes.gds", cell)))


def test_cell_off_the_row_height_fails(tmp_path):
    cell = gdstk.Cell("cell_a")
    box(cell, "areaid.sc", 0, 0, WIDTH, 2 * HD.height)
    with pytest.raises(ValueError, match="row cell"):
        abuts.read_cells(write(tmp_path / "probes.gds", cell))


def test_cell_without_areaid_fails(tmp_path):
    cell = base("cell_a")
    cell.filter([HD.layers["areaid.sc"]])
    with pytest.raises(ValueError, match="areaid.sc"):
        abuts.read_cells(write(tmp_path / "probes.gds", cell))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        abuts.read_cells(tmp_path / "missing.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07garbled")
    with pytest.raises(ValueError):
        abuts.read_cells(path)


def test_empty_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no row cell"):
        abuts.read_cells(write(tmp_path / "empty.gds"))


def test_command_fails_on_a_missing_gds(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "erbank.abuts", "--gds", str(tmp_path / "missing.gds")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 1 and "does not exist" in result.stderr


def test_signoff_lists_the_kit_picks():
    listed = tomllib.loads((ROOT / "signoff/erbank.toml").read_text())["library"]["abuts"]
    assert listed == abuts.abuts(abuts.pick(abuts.read_cells(abuts.kit_path())))
