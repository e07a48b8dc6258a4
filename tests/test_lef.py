import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from erbank import lef
from erbank.frame import HD

CDL = """.SUBCKT erbank__probe_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
.ENDS
"""


def probe(sites=2, labelled=("A", "Y")):
    cell = gdstk.Cell("erbank__probe_1")
    HD.draw(cell, sites)
    for name, x in zip(("A", "Y"), (200, 600)):
        HD.box(cell, "li", x, 400, x + 170, 1200)
        HD.box(cell, "li.pin", x, 400, x + 170, 1200)
        if name in labelled:
            HD.label(cell, "li.label", name, x + 85, 800)
    return cell


def test_directions_from_pininfo():
    assert lef.pin_directions(CDL, "erbank__probe_1") == {
        "A": "INPUT", "VGND": "INPUT", "VNB": "INPUT", "VPB": "INPUT", "VPWR": "INPUT", "Y": "OUTPUT",
    }


def test_missing_pininfo_fails():
    with pytest.raises(ValueError):
        lef.pin_directions(".SUBCKT erbank__probe_1 A Y\n.ENDS\n", "erbank__probe_1")


def test_garbled_direction_fails():
    with pytest.raises(ValueError):
        lef.pin_directions(CDL.replace("A:I", "A:X"), "erbank__probe_1")


def test_pins_rails_and_obstructions():
    text = lef.write(probe(), lef.pin_directions(CDL, "erbank__probe_1"))
    assert "SIZE 0.920 BY 2.720 ;" in text
    assert "SITE unithd ;" in text
    pin_a = text[text.index("PIN A"):text.index("END A")]
    assert "RECT 0.200 0.400 0.370 1.200 ;" in pin_a
    vgnd = text[text.index("PIN VGND"):text.index("END VGND")]
    assert "DIRECTION INOUT ;" in vgnd and "RECT 0.000 -0.240 0.920 0.240 ;" in vgnd
    obstructions = text[text.index("  OBS"):]
    assert "RECT 0.000 -0.085 0.920 0.085 ;" in obstructions
    assert "0.200 0.400 0.370 1.200" not in obstructions


def test_unlabelled_pin_fails():
    with pytest.raises(ValueError, match="no pin shape for Y"):
        lef.write(probe(labelled=("A",)), lef.pin_directions(CDL, "erbank__probe_1"))


def test_label_off_its_pin_fails():
    cell = probe()
    HD.label(cell, "li.label", "A", 5000, 5000)
    with pytest.raises(ValueError, match="lies on no pin shape"):
        lef.write(cell, lef.pin_directions(CDL, "erbank__probe_1"))


def test_width_off_the_site_grid_fails():
    cell = probe()
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == HD.layers["outline"]])
    HD.box(cell, "outline", 0, 0, 930, HD.height)
    with pytest.raises(ValueError, match="unithd grid"):
        lef.write(cell, lef.pin_directions(CDL, "erbank__probe_1"))


def test_pending_area_rows_hold_the_lef_size():
    """signoff prints the area stretch rows at the layout's bounding box, so the pending rows are kept on the LEF SIZE:
    a row for every built cell over its stretch area, with its sites and area, and none for a cell within it."""
    limits = tomllib.loads(Path("signoff/erbank.limits.toml").read_text())
    rows = dict(line.split(None, 1) for line in Path("signoff/pending").read_text().splitlines() if line.startswith("stretch:area_"))
    built = 0
    for row in limits["spec"]:
        path = Path(f"lef/erbank__{row['name'].removeprefix('area_')}.lef")
        if not (row.get("stretch") and row["name"].startswith("area_") and path.is_file()):
            continue
        built += 1
        width, height = (round(float(size) * 1000) for size in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", path.read_text()).groups())
        assert height == HD.height
        reason = rows.get(f"stretch:{row['name']}")
        # in nm2, because 28 sites in um2 come out one rounding step over the 28-site row
        if width * height <= round(row["max"] * 1e6):
            assert reason is None
        else:
            assert f"{round(width / HD.site)} sites ({width * height / 1e6:.3f} um2)" in reason
            assert f"{row['max']} um2" in reason
    assert built
