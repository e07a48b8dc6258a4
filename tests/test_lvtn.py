import os
import re
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest

from erbank.frame import HD
from test_placements import ERBANK, HVTP_NEIGHBOUR, KIT_GDS, ROOT, erbank_cell, front_end, kit_root, outline, row, run_deck

ARRAY = ROOT / "build/signoff/erbank/abutment/placed.gds"
RULES = ("lvtn.3a", "lvtn.3b", "lvtn.4b", "lvtn.9", "lvtn.13")

# the island's top corner, 0.26 um in from the side, meets lvtn.9 against inv_1's hvtp up to y = 0.9729 um
PLANTED_TOPS = (975, 1000)

GAP = 20.0
MARGIN = 2.0



def array(path=ARRAY):
    assert path.is_file(), f"{path} is missing: signoff run signoff/erbank.toml must come first"
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    return tops[0]


def held(abutment):
    """Widths, in nm, of the array's cells that draw lvtn; no kit cell does."""

    def boxes(layer):
        return [polygon.bounding_box() for polygon in abutment.polygons if (polygon.layer, polygon.datatype) == HD.layers[layer]]

    islands = boxes("lvtn")
    widths = set()
    for (x0, y0), (x1, y1) in boxes("areaid.sc"):
        if any(x0 <= left and right <= x1 and y0 <= bottom and top <= y1 for (left, bottom), (right, top) in islands):
            widths.add(round((x1 - x0) * 1000))
    return widths


def planted(cell, top):
    """A copy of the cell whose lvtn island reaches up to top, in nm."""
    copy = cell.copy(f"planted_lvtn_{top}")
    width = round(outline(cell) * 1000)
    HD.box(copy, "lvtn", HD.lvtn_side, HD.lvtn_bottom, width - HD.lvtn_side, top)
    return copy


def cases(kit, abutment):
    """Names every case with its references, each laid out from its own origin at 0, 0."""
    placed = {"abutment": [gdstk.Reference(abutment)]}
    for name in ERBANK:
        placed[f"alone:{name}"] = [gdstk.Reference(erbank_cell(name))]

    lat1_1 = erbank_cell("erbank__lat1_1")
    neighbour = kit[HVTP_NEIGHBOUR]
    placed["drawn:beside_inv_1"] = row([neighbour, lat1_1], ["N", "N"], 0, 0)
    for top in PLANTED_TOPS:
        placed[f"planted:lvtn_{top}"] = row([neighbour, planted(lat1_1, top)], ["N", "N"], 0, 0)
    return placed


def bounds(references):
    corners = [reference.bounding_box() for reference in references]
    return (
        min(corner[0][0] for corner in corners),
        min(corner[0][1] for corner in corners),
        max(corner[1][0] for corner in corners),
        max(corner[1][1] for corner in corners),
    )


def layout(kit, abutment, path):
    """Writes every case, flat, into one top cell, and returns each case's origin and box."""
    placed = cases(kit, abutment)
    top = gdstk.Cell("lvtn")
    boxes = {}

    # the array keeps its own coordinates; the other cases follow in a line above it
    x, y = 0.0, bounds(placed["abutment"])[3] + GAP
    for name, references in placed.items():
        origin = (0.0, 0.0) if name == "abutment" else (x - bounds(references)[0], y)
        for reference in references:
            reference.origin = (reference.origin[0] + origin[0], reference.origin[1] + origin[1])
            top.add(reference)
        x0, y0, x1, y1 = bounds(references)
        boxes[name] = (origin, (x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN))
        if name != "abutment":
            x = x1 + GAP

    front_end(top.flatten())
    library = gdstk.Library("lvtn", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    return boxes


def markers(report, boxes):
    """Sorts the report's lvtn markers into the cases, in each case's own coordinates."""
    root = ElementTree.parse(report).getroot()
    assert root.find("categories") is not None and root.find("items") is not None, f"{report} has no categories or items"
    categories = {entry.findtext("name") for entry in root.find("categories")}
    missing = [rule for rule in RULES if rule not in categories]
    assert not missing, f"report lacks {missing}"

    found = {name: [] for name in boxes}
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip("'")
        if not category.startswith("lvtn"):
            continue
        values = [value.text or "" for value in item.iter("value")]
        numbers = re.findall(r"-?\d+(?:\.\d+)?", values[0] if values else "")
        assert len(numbers) >= 2, f"unparsed marker {category} {values}"
        x, y = float(numbers[0]), float(numbers[1])
        owners = [name for name, (_, (x0, y0, x1, y1)) in boxes.items() if x0 <= x < x1 and y0 <= y < y1]
        assert len(owners) == 1, f"{category} marker at {x}, {y} is in no case"
        (origin_x, origin_y), _ = boxes[owners[0]]
        found[owners[0]].append(f"{category} at {x - origin_x:.3f}, {y - origin_y:.3f}: {values[0]}")
    return found


@pytest.fixture(scope="module")
def lvtn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvtn")
    abutment = array()
    kit_gds = kit_root() / KIT_GDS
    assert kit_gds.is_file(), f"{kit_gds} is missing"
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_gds)).cells}
    gds = folder / "lvtn.gds"
    boxes = layout(kit, abutment, gds)
    return markers(run_deck(gds, folder), boxes)


@pytest.mark.parametrize("cell", ERBANK)
def test_cell_alone_is_clean(lvtn, cell):
    assert lvtn[f"alone:{cell}"] == []


@pytest.mark.parametrize("cell", ERBANK)
def test_abutment_array_holds_cell(cell):
    width = round(outline(erbank_cell(cell)) * 1000)
    assert width in held(array()), f"{ARRAY} holds no {cell} ({width} nm wide): signoff run signoff/erbank.toml must come first"


def test_abutment_array_is_clean(lvtn):
    assert lvtn["abutment"] == []


def test_drawn_lvtn_beside_inv_1_is_clean(lvtn):
    assert lvtn["drawn:beside_inv_1"] == []


@pytest.mark.parametrize("top", PLANTED_TOPS)
def test_planted_lvtn_beside_inv_1_fails_lvtn_9(lvtn, top):
    assert any(marker.startswith("lvtn.9 ") for marker in lvtn[f"planted:lvtn_{top}"])


# the checker itself


def test_missing_array_fails(tmp_path):
    with pytest.raises(AssertionError, match="signoff run signoff/erbank.toml must come first"):
        array(tmp_path / "placed.gds")


def test_garbled_array_fails(tmp_path):
    (tmp_path / "placed.gds").write_bytes(b"garbled")
    with pytest.raises(OSError):
        array(tmp_path / "placed.gds")


def test_array_without_a_top_cell_fails(tmp_path):
    gdstk.Library("empty").write_gds(str(tmp_path / "placed.gds"))
    with pytest.raises(AssertionError, match="0 top cells"):
        array(tmp_path / "placed.gds")


def test_only_cells_that_draw_lvtn_are_held():
    lat1_1 = erbank_cell("erbank__lat1_1")
    abutment = gdstk.Cell("checked")
    abutment.add(gdstk.Reference(lat1_1, (0, 0), x_reflection=True), gdstk.Reference(lat1_1, (20, 0)))
    abutment.flatten()
    assert held(abutment) == {round(outline(lat1_1) * 1000)}

    kit_only = gdstk.Cell("checked")
    HD.box(kit_only, "areaid.sc", 0, 0, 6440, 2720)
    HD.box(kit_only, "hvtp", 0, 1250, 6440, 2720)
    assert held(kit_only) == set()


def fake_klayout(tmp_path, monkeypatch, code):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "klayout"
    script.write_text(f"#!/bin/sh\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_klayout_failure_fails(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, 1)
    with pytest.raises(AssertionError, match="KLayout exit 1"):
        run_deck(tmp_path / "lvtn.gds", tmp_path)


def test_missing_report_fails(tmp_path, monkeypatch):
    fake_klayout(tmp_path, monkeypatch, 0)
    with pytest.raises(AssertionError, match="wrote no report"):
        run_deck(tmp_path / "lvtn.gds", tmp_path)


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>{categories}</categories>
 <items>
  <item><category>'hvtp.1'</category><values><value>polygon: (50,50;50,51;51,51;51,50)</value></values></item>
  <item><category>'lvtn.9'</category><values><value>{value}</value></values></item>
 </items>
</report-database>
"""

NEAR = {"near": ((10.0, 20.0), (9, 19, 12, 23))}


def report(tmp_path, value="edge-pair: (10.26,20.97;10.26,20.19)/(10,21.25;10,22.72)", rules=RULES):
    path = tmp_path / "lvtn.lyrdb"
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    path.write_text(REPORT.format(categories=categories, value=value))
    return path


def test_marker_lands_in_its_case(tmp_path):
    found = markers(report(tmp_path), {**NEAR, "far": ((40.0, 40.0), (39, 39, 41, 41))})
    assert found["far"] == []
    assert [marker.split(":")[0] for marker in found["near"]] == ["lvtn.9 at 0.260, 0.970"]


def test_marker_outside_every_case_fails(tmp_path):
    with pytest.raises(AssertionError, match="in no case"):
        markers(report(tmp_path), {"far": ((40.0, 40.0), (39, 39, 41, 41))})


def test_unparsed_marker_fails(tmp_path):
    with pytest.raises(AssertionError, match="unparsed"):
        markers(report(tmp_path, value="text: none"), NEAR)


@pytest.mark.parametrize("rule", RULES)
def test_report_without_a_rule_fails(tmp_path, rule):
    with pytest.raises(AssertionError, match="report lacks"):
        markers(report(tmp_path, rules=[other for other in RULES if other != rule]), NEAR)


def test_report_without_items_fails(tmp_path):
    (tmp_path / "lvtn.lyrdb").write_text("<report-database><categories/></report-database>")
    with pytest.raises(AssertionError, match="no categories or items"):
        markers(tmp_path / "lvtn.lyrdb", NEAR)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "lvtn.lyrdb").write_text("<report-database><categories>")
    with pytest.raises(ElementTree.ParseError):
        markers(tmp_path / "lvtn.lyrdb", NEAR)
