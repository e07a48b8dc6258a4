import dataclasses
import importlib
import math
import os
import pathlib
import re
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest

from erbank.frame import HD

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

LIBRARY = tomllib.loads((ROOT / "signoff/erbank.toml").read_text())["library"]
ERBANK = LIBRARY["cells"]
ABUTS = LIBRARY.get("abuts", [])
HVTP_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"

# rule groups that implants and wells meet across a placement
FAMILIES = ("lvtn.", "hvtp.", "nsdm.", "psdm.", "n/psdm.", "npc.", "nwell.", "difftap.8", "difftap.9", "difftap.10", "difftap.11")
NEEDED = ("lvtn.2", "lvtn.3a", "lvtn.9", "hvtp.1", "hvtp.2", "hvtp.4", "nsdm.1", "psdm.1", "n/psdm.7", "npc.2", "nwell.1", "difftap.9")

HEIGHT = HD.height / 1000
SITE = HD.site / 1000
# each placement owns a square of this side about its origin, wider than a lat4_1 pair (32.2 um)
PITCH = 80.0
COLUMNS = 10
UPRIGHT = ("N", "FN")
ROW_FLIPS = (UPRIGHT, ("S", "FS"))

# li, mcon and met1 are left out of the deck's input, because its vpp.5 rule merges poly, li and met1 over the
# whole layout even where no vpp is drawn, which took 530 of 557 s of an lvtn run on the abutment array of
# seven cells; no rule of the families read here looks at them
METALS = (HD.layers["li"][0], HD.layers["met1"][0])


def outline(cell):
    number, datatype = HD.layers["areaid.sc"]
    edges = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    return max(box[1][0] for box in edges) - min(box[0][0] for box in edges)


def orient(cell, orientation, x, y):
    """Places a cell so that its frame box starts at x, y, oriented as DEF names it."""
    width = outline(cell)
    if orientation == "N":
        return gdstk.Reference(cell, (x, y))
    if orientation == "FN":
        return gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True)
    if orientation == "S":
        return gdstk.Reference(cell, (x, y + HEIGHT), x_reflection=True)
    if orientation == "FS":
        return gdstk.Reference(cell, (x + width, y + HEIGHT), rotation=math.pi)
    raise ValueError(f"orientation {orientation}")


def row(cells, orientations, x, y):
    references = []
    for cell, orientation in zip(cells, orientations):
        references.append(orient(cell, orientation, x, y))
        x += outline(cell)
    return references


def facing(lower, upper, offset, flip):
    """Two rows across a shared VGND rail at y = 0, the upper one offset by whole sites."""
    lower_flip = "S" if flip == "N" else "FS"
    return row(lower, [lower_flip] * len(lower), 0, -HEIGHT) + row(upper, [flip] * len(upper), offset * SITE, 0)


def diagonal(hd_cell, erbank_cell, hd_flip, erbank_flip):
    """Two rows across a shared VPWR rail, whose hd and Erbank cells meet at a corner at x = 0."""
    upside_down = {"N": "S", "FN": "FS"}
    return [
        orient(hd_cell, hd_flip, -outline(hd_cell), 0),
        orient(erbank_cell, erbank_flip, 0, 0),
        orient(erbank_cell, upside_down[erbank_flip], -outline(erbank_cell), HEIGHT),
        orient(hd_cell, upside_down[hd_flip], 0, HEIGHT),
    ]


def front_end(cell):
    """Removes every li, mcon and met1 shape and label from a flat cell."""
    cell.filter(sorted({(polygon.layer, polygon.datatype) for polygon in cell.polygons if polygon.layer in METALS}
                       | {(label.layer, label.texttype) for label in cell.labels if label.layer in METALS}))
    return cell


def plan():
    """Names every placement with what builds it."""
    placements = {}
    pairs = [(first, second) for first in ERBANK for second in ERBANK]
    pairs += [(first, name) for first in ERBANK for name in ABUTS] + [(name, first) for first in ERBANK for name in ABUTS]
    for first, second in pairs:
        for flips in ROW_FLIPS:
            for left in flips:
                for right in flips:
                    placements[f"side:{first}:{left}:{second}:{right}"] = ("side", [first, second], [left, right])

    for cell in ERBANK:
        for offset in range(4):
            for flip in UPRIGHT:
                placements[f"facing:{cell}:{offset}:{flip}"] = ("facing", [cell, cell], [cell, cell], offset, flip)
                placements[f"facing:{cell}:kit:{offset}:{flip}"] = ("facing", [cell, cell], list(ABUTS), offset, flip)

    for cell in ERBANK:
        for name in ABUTS:
            for hd_flip in UPRIGHT:
                for erbank_flip in UPRIGHT:
                    placements[f"diagonal:{name}:{hd_flip}:{cell}:{erbank_flip}"] = ("diagonal", name, cell, hd_flip, erbank_flip)

    placements["planted:frame"] = ("side", [HVTP_NEIGHBOUR, "planted_frame"], ["N", "N"])
    placements["planted:tall_lvtn"] = ("side", [HVTP_NEIGHBOUR, "planted_tall_lvtn"], ["N", "N"])
    placements["planted:no_hvtp"] = ("diagonal", HVTP_NEIGHBOUR, "planted_no_hvtp", "N", "N")
    placements["planted:plan_lvtn_gap"] = ("facing", ["planted_plan_gap"] * 2, ["planted_plan_gap"] * 2, 0, "N")
    placements["planted:plan_lvtn_neck"] = ("facing", ["planted_plan_neck"] * 2, ["planted_plan_neck"] * 2, 1, "N")
    return placements


def build(cells, kind, *args):
    if kind == "side":
        names, flips = args
        return row([cells[name] for name in names], flips, 0, 0)
    if kind == "facing":
        lower, upper, offset, flip = args
        return facing([cells[name] for name in lower], [cells[name] for name in upper], offset, flip)
    hd_name, erbank_name, hd_flip, erbank_flip = args
    return diagonal(cells[hd_name], cells[erbank_name], hd_flip, erbank_flip)


def planted_cells(erbank_cell):
    frame = gdstk.Cell("planted_frame")
    width = HD.draw(frame, round(outline(erbank_cell) * 1000) // HD.site)

    tall = gdstk.Cell("planted_tall_lvtn")
    dataclasses.replace(HD, lvtn_top=1000).draw(tall, width // HD.site)

    no_hvtp = gdstk.Cell("planted_no_hvtp")
    hvtp = HD.layers["hvtp"]
    no_hvtp.add(*[p.copy() for p in erbank_cell.polygons if (p.layer, p.datatype) != hvtp])

    # the plan's lvtn, inset 0.19 um, either stopping 0.14 um above the rail or reaching it
    gap = gdstk.Cell("planted_plan_gap")
    dataclasses.replace(HD, lvtn_side=190, lvtn_bottom=140, lvtn_top=920).draw(gap, width // HD.site)
    neck = gdstk.Cell("planted_plan_neck")
    dataclasses.replace(HD, lvtn_side=190, lvtn_bottom=0, lvtn_top=920).draw(neck, width // HD.site)
    return [frame, tall, no_hvtp, gap, neck]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return pathlib.Path(root)


def erbank_cell(name):
    return importlib.import_module(f"erbank.layout.{name.removeprefix('erbank__')}").build()


def layout(kit, path):
    """Writes every placement, flat, into one top cell on a grid, and returns each one's box."""
    cells = {name: erbank_cell(name) for name in ERBANK}
    cells.update({name: kit[name] for name in ABUTS + [HVTP_NEIGHBOUR]})
    cells.update({cell.name: cell for cell in planted_cells(cells[ERBANK[0]])})

    top = gdstk.Cell("placements")
    boxes = {}
    for index, (name, (kind, *args)) in enumerate(plan().items()):
        x, y = (index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH
        for reference in build(cells, kind, *args):
            reference.origin = (reference.origin[0] + x, reference.origin[1] + y)
            top.add(reference)
        boxes[name] = (x - PITCH / 2, y - PITCH / 2, x + PITCH / 2, y + PITCH / 2)

    # flat, so that every marker is in the top cell's coordinates
    front_end(top.flatten())
    library = gdstk.Library("placements", unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(path)
    return boxes


def run_deck(gds, folder):
    """Runs a copy of the kit's deck with its front-end rules on, and returns the report."""
    source = kit_root() / DECK
    assert source.is_file(), f"{source} is missing"
    text = source.read_text()
    for group, value in (("FEOL", "true"), ("BEOL", "false"), ("OFFGRID", "false")):
        text, count = re.subn(rf"^{group}\s*=\s*\w+", f"{group} = {value}", text, flags=re.M)
        assert count == 1, f"no {group} switch in {source}"
    deck = folder / "feol.lydrc"
    deck.write_text(text)

    report = folder / "placements.lyrdb"
    result = subprocess.run(
        ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"],
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, f"KLayout exit {result.returncode}: {result.stderr[-2000:]}"
    assert report.is_file(), "KLayout wrote no report"
    return report


def markers(report, boxes):
    """Sorts the report's implant and well markers into the placements."""
    root = ElementTree.parse(report).getroot()
    categories = {entry.findtext("name") for entry in root.find("categories")}
    missing = [rule for rule in NEEDED if rule not in categories]
    assert not missing, f"report lacks {missing}"

    found = {name: [] for name in boxes}
    for item in root.find("items"):
        category = item.findtext("category").strip("'")
        if not category.startswith(FAMILIES):
            continue
        values = [value.text or "" for value in item.find("values")]
        numbers = re.findall(r"-?\d+(?:\.\d+)?", values[0] if values else "")
        assert len(numbers) >= 2, f"unparsed marker {category} {values}"
        x, y = float(numbers[0]), float(numbers[1])
        owners = [name for name, (x0, y0, x1, y1) in boxes.items() if x0 <= x < x1 and y0 <= y < y1]
        assert len(owners) == 1, f"{category} marker at {x}, {y} is in no placement"
        found[owners[0]].append(f"{category} at {x:.3f}, {y:.3f}")
    return found


@pytest.fixture(scope="module")
def drc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placements")
    kit_gds = kit_root() / KIT_GDS
    assert kit_gds.is_file(), f"{kit_gds} is missing"
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_gds)).cells}
    gds = folder / "placements.gds"
    boxes = layout(kit, gds)
    return markers(run_deck(gds, folder), boxes)


def test_front_end_keeps_devices_and_implants():
    cell = gdstk.Cell("probe")
    HD.draw(cell, 2)
    HD.box(cell, "diff", 300, 370, 600, 790)
    HD.box(cell, "poly", 375, 240, 525, 920)
    HD.box(cell, "licon", 365, 495, 535, 665)
    HD.box(cell, "li", 365, 415, 535, 745)
    HD.box(cell, "mcon", 365, 495, 535, 665)
    HD.label(cell, "li.label", "A", 450, 580)
    front_end(cell)
    kept = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert {HD.layers[name] for name in ("diff", "poly", "licon", "nwell", "nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid.sc")} <= kept
    assert not kept & {HD.layers[name] for name in ("li", "li.pin", "mcon", "met1", "met1.pin")}
    assert not [label for label in cell.labels if label.layer in METALS]


def test_abuts_are_listed():
    assert ABUTS, "signoff/erbank.toml has no library.abuts"


@pytest.mark.parametrize("case", [name for name in plan() if not name.startswith("planted:")])
def test_placement_is_clean(drc, case):
    assert drc[case] == []


def test_frame_beside_hvtp_is_clean(drc):
    assert drc["planted:frame"] == []


def test_planted_tall_lvtn_fails_lvtn_9(drc):
    assert any(marker.startswith("lvtn.9 ") for marker in drc["planted:tall_lvtn"])


def test_planted_plan_lvtn_gap_fails_lvtn_2(drc):
    assert any(marker.startswith("lvtn.2 ") for marker in drc["planted:plan_lvtn_gap"])


def test_planted_plan_lvtn_neck_fails_lvtn_1(drc):
    assert any(marker.startswith("lvtn.1 ") for marker in drc["planted:plan_lvtn_neck"])


def test_planted_missing_hvtp_band_fails(drc):
    assert any(marker.startswith(("hvtp.1 ", "hvtp.2 ")) for marker in drc["planted:no_hvtp"])


# the checker itself


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match="missing"):
        run_deck(tmp_path / "placements.gds", tmp_path)


def test_klayout_crash_fails(tmp_path):
    (tmp_path / "placements.gds").write_bytes(b"garbled")
    with pytest.raises(AssertionError, match="KLayout exit"):
        run_deck(tmp_path / "placements.gds", tmp_path)


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>{categories}</categories>
 <items>
  <item><category>'lvtn.9'</category><values><value>{value}</value></values></item>
 </items>
</report-database>
"""


def report(tmp_path, value="edge-pair: (0.26,0.97;0.26,0.19)/(0,1.25;0,2.72)", rules=NEEDED):
    path = tmp_path / "placements.lyrdb"
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    path.write_text(REPORT.format(categories=categories, value=value))
    return path


def test_marker_lands_in_its_placement(tmp_path):
    found = markers(report(tmp_path), {"near": (-1, -1, 1, 3), "far": (10, 10, 11, 11)})
    assert found == {"near": ["lvtn.9 at 0.260, 0.970"], "far": []}


def test_marker_outside_every_placement_fails(tmp_path):
    with pytest.raises(AssertionError, match="in no placement"):
        markers(report(tmp_path), {"far": (10, 10, 11, 11)})


def test_unparsed_marker_fails(tmp_path):
    with pytest.raises(AssertionError, match="unparsed"):
        markers(report(tmp_path, value="text: none"), {"near": (-1, -1, 1, 3)})


def test_report_without_a_rule_fails(tmp_path):
    with pytest.raises(AssertionError, match="lacks"):
        markers(report(tmp_path, rules=NEEDED[1:]), {"near": (-1, -1, 1, 3)})


def test_garbled_report_fails(tmp_path):
    (tmp_path / "placements.lyrdb").write_text("<report-database><categories>")
    with pytest.raises(ElementTree.ParseError):
        markers(tmp_path / "placements.lyrdb", {"near": (-1, -1, 1, 3)})
