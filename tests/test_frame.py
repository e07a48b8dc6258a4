import dataclasses

import gdstk
import pytest

from erbank.frame import HD
from erbank.layout import cambit_1, lat1_1, rdsel4_1, wwldrv_2, wwldrv_4

CELLS = [lat1_1, cambit_1, wwldrv_2, wwldrv_4, rdsel4_1]


def layer(cell, name, frame=HD):
    number, datatype = frame.layers[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def gates(cell):
    return gdstk.boolean(layer(cell, "poly"), layer(cell, "diff"), "and")


def frame_faults(cell, frame=HD):
    """Lists the gates and implants of a cell that break the frame's own placement rules."""
    faults = []
    (left, _), (right, _) = layer(cell, "outline", frame)[0].bounding_box()
    island = (left + frame.lvtn_side / 1000, frame.lvtn_bottom / 1000, right - frame.lvtn_side / 1000, frame.lvtn_top / 1000)
    for lvtn in layer(cell, "lvtn", frame):
        (x0, y0), (x1, y1) = lvtn.bounding_box()
        if x0 < island[0] - 1e-6 or y0 < island[1] - 1e-6 or x1 > island[2] + 1e-6 or y1 > island[3] + 1e-6:
            faults.append(f"lvtn {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} outside its island")
    for gate in gates(cell):
        (x0, y0), (x1, y1) = gate.bounding_box()
        if y1 <= frame.nwell_bottom / 1000:
            inside = x0 >= island[0] + 0.18 - 1e-6 and x1 <= island[2] - 0.18 + 1e-6
            if y0 < frame.lvt_gate_bottom / 1000 - 1e-6 or y1 > frame.lvt_gate_top / 1000 + 1e-6 or not inside:
                faults.append(f"lvt gate {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} outside y {frame.lvt_gate_bottom}..{frame.lvt_gate_top} nm or too near the side")
        elif y1 > (frame.hvtp_bottom - 180) / 1000 + 1e-6:
            faults.append(f"p gate {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} within 0.18 um of the hvtp band")
    return faults


@pytest.mark.parametrize("module", CELLS, ids=lambda module: module.NAME)
def test_cell_keeps_the_frame(module):
    assert frame_faults(module.build()) == []


@pytest.mark.parametrize("module", CELLS, ids=lambda module: module.NAME)
def test_cell_width_is_whole_sites(module):
    (x0, _), (x1, y1) = layer(module.build(), "outline")[0].bounding_box()
    assert round((x1 - x0) * 1000) == module.SITES * HD.site and round(y1 * 1000) == HD.height


def probe_cell(gate_bottom, gate_top, gate_x=600):
    cell = gdstk.Cell("probe")
    HD.draw(cell, 4)
    HD.box(cell, "diff", 300, gate_bottom, 1500, gate_top)
    HD.box(cell, "poly", gate_x - 75, gate_bottom - 130, gate_x + 75, gate_top + 130)
    return cell


def test_gate_inside_the_island_passes():
    assert frame_faults(probe_cell(370, 790)) == []


def test_gate_just_above_the_island_fails():
    assert frame_faults(probe_cell(375, 795))


def test_gate_just_inside_the_side_keepout_fails():
    assert frame_faults(probe_cell(370, 790, gate_x=HD.lvtn_side + 180 + 75 - 5))


def test_p_gate_just_below_the_band_fails():
    assert frame_faults(probe_cell(1740, 2165))
    assert frame_faults(probe_cell(1740, 2160)) == []


def test_lvtn_past_the_island_fails():
    taller = dataclasses.replace(HD, lvtn_top=1000)
    cell = gdstk.Cell("probe")
    taller.draw(cell, 4)
    assert any("outside its island" in fault for fault in frame_faults(cell))
