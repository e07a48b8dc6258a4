import argparse
import dataclasses
import os
import pathlib
import sys

import gdstk
import numpy

from .frame import HD

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = (65, 44)
FRAME_SITES = 4
EDGE_STRIP = 0.005

# lpflow cells bring rails, wells or heights of their own, probes are never placed
# in rows, the spare-cell macro is built from other cells, and the ef cells repeat
# fill and decap cells, not all of them in the kit's LEF; fill, decap, tap, diode
# and tie cells stay in, because the flow places them beside every cell
LEFT_OUT = ("__lpflow_", "__probe", "__macro_sparecell", "sky130_ef_sc_hd__")


@dataclasses.dataclass(frozen=True)
class Criterion:
    name: str
    rule: str
    kit: str
    frame: str
    apart: bool = False


# kit shapes at a cell side against the frame's shapes across it
CRITERIA = (
    Criterion("hvtp_lvtn", "lvtn.9", "hvtp", "lvtn"),
    Criterion("nsdm_psdm", "n/psdm.7", "nsdm", "psdm"),
    Criterion("psdm_nsdm", "n/psdm.7", "psdm", "nsdm"),
    Criterion("nwell_ndiff", "difftap.9", "nwell", "ndiff"),
    Criterion("ndiff_nwell", "difftap.9", "ndiff", "nwell"),
    Criterion("npc_npc", "npc.2", "npc", "npc", apart=True),
    Criterion("gate_npc", "npc.4", "gate", "npc"),
    Criterion("gate_lvtn", "lvtn.3a", "gate", "lvtn"),
    Criterion("poly_diff", "poly.4", "poly", "diff"),
    Criterion("diff_diff", "difftap.3", "difftap", "diff"),
)


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return pathlib.Path(root) / KIT_GDS


def layer(cell, name):
    number, datatype = TAP if name == "tap" else HD.layers[name]
    return cell.get_polygons(layer=number, datatype=datatype)


def read_cells(path):
    """Returns the row cells of a GDS library with their widths in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise ValueError(f"{path} cannot be read: {error}") from error

    cells = {}
    for cell in library.cells:
        if any(word in cell.name for word in LEFT_OUT):
            continue
        markers = layer(cell, "areaid.sc")
        if not markers:
            raise ValueError(f"{cell.name} has no areaid.sc")
        points = numpy.concatenate([marker.points for marker in markers])
        (left, bottom), (right, top) = points.min(axis=0), points.max(axis=0)
        if round(left * 1000) != 0 or round(bottom * 1000) != 0 or round(top * 1000) != HD.height:
            raise ValueError(f"{cell.name} is not a {HD.height / 1000} um row cell at the origin")
        cells[cell.name] = (cell, right)
    if not cells:
        raise ValueError(f"{path} holds no row cell")
    return cells


def mirrored(polygons, right):
    return [gdstk.Polygon(numpy.column_stack((right - p.points[:, 0], p.points[:, 1]))) for p in polygons]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or")


def side_views(cell, width):
    """Yields the cell's shapes seen from each side, the side at x = 0 and the cell at x > 0."""
    names = ("hvtp", "nsdm", "psdm", "nwell", "npc", "poly", "diff", "tap")
    shapes = {name: layer(cell, name) for name in names}
    for side in ("left", "right"):
        view = dict(shapes) if side == "left" else {name: mirrored(polygons, width) for name, polygons in shapes.items()}
        view["gate"] = gdstk.boolean(view["diff"], view["poly"], "and")
        view["ndiff"] = gdstk.boolean(view["diff"], view["nsdm"], "and")
        view["difftap"] = merged(view["diff"] + view["tap"])
        yield side, {name: merged(polygons) for name, polygons in view.items()}


def frame_view(frame=HD):
    """The frame's shapes in a cell that ends at x = 0, in um."""
    cell = gdstk.Cell("frame")
    width = frame.draw(cell, FRAME_SITES)
    shapes = {}
    for name in ("lvtn", "hvtp", "nsdm", "psdm", "nwell", "npc"):
        number, datatype = frame.layers[name]
        shapes[name] = merged([p.copy().translate(-width / 1000, 0) for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)])

    # diffusion rows as far out as the frame lets them reach
    left, right = (-width + frame.diff_side) / 1000, -frame.diff_side / 1000
    n_row = gdstk.rectangle((left, frame.lvt_gate_bottom / 1000), (right, frame.lvt_gate_top / 1000))
    p_row = gdstk.rectangle((left, frame.p_gate_bottom / 1000), (right, frame.p_gate_top / 1000))
    shapes["ndiff"] = [n_row]
    shapes["diff"] = [n_row, p_row]
    return shapes


def segment_distance(points, polygons):
    starts = numpy.concatenate([p.points for p in polygons])
    ends = numpy.concatenate([numpy.roll(p.points, -1, axis=0) for p in polygons])
    span = ends - starts
    length = numpy.maximum((span**2).sum(axis=1), 1e-12)
    offset = points[:, None, :] - starts[None, :, :]
    share = numpy.clip((offset * span[None]).sum(axis=2) / length[None], 0, 1)
    nearest = starts[None] + share[..., None] * span[None]
    return numpy.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min()


def distance(first, second):
    """Least spacing between two sets of polygons in nm, 0 where they touch or overlap."""
    if gdstk.boolean(first, second, "and"):
        return 0
    forward = segment_distance(numpy.concatenate([p.points for p in first]), second)
    backward = segment_distance(numpy.concatenate([p.points for p in second]), first)
    return round(min(forward, backward) * 1000)


def spans(polygons):
    strip = gdstk.rectangle((-EDGE_STRIP, -10), (EDGE_STRIP, 10))
    return [(p.bounding_box()[0][1], p.bounding_box()[1][1]) for p in gdstk.boolean(polygons, strip, "and")]


def contact(first, second):
    """Length in nm of the side edge along which both sets of polygons lie."""
    shared = 0.0
    for low, high in spans(first):
        for other_low, other_high in spans(second):
            shared += max(0.0, min(high, other_high) - max(low, other_low))
    return round(shared * 1000)


def measure(shapes, frame_shapes, apart=False):
    """Spacing in nm from kit shapes to frame shapes, or minus their shared length at the side."""
    if apart:
        shapes = [p for p in shapes if distance([p], frame_shapes) > 0]
    if not shapes:
        return None
    gap = distance(shapes, frame_shapes)
    return gap if gap > 0 else -contact(shapes, frame_shapes)


def pick(cells, frame=HD):
    """Returns, for each criterion, the cell and side nearest the frame, as (cell, side, nm)."""
    frame_shapes = frame_view(frame)
    best = {}
    for name, (cell, width) in sorted(cells.items(), key=lambda item: (item[1][1], item[0])):
        for side, shapes in side_views(cell, width):
            for criterion in CRITERIA:
                value = measure(shapes[criterion.kit], frame_shapes[criterion.frame], criterion.apart)
                if value is None:
                    continue
                if criterion.name not in best or value < best[criterion.name][2]:
                    best[criterion.name] = (name, side, value)
    missing = [criterion.name for criterion in CRITERIA if criterion.name not in best]
    if missing:
        raise ValueError(f"no cell has shapes for {', '.join(missing)}")
    return best


def abuts(picks):
    names = []
    for criterion in CRITERIA:
        name = picks[criterion.name][0]
        if name not in names:
            names.append(name)
    return names


def main():
    parser = argparse.ArgumentParser(prog="python -m erbank.abuts")
    parser.add_argument("--gds", type=pathlib.Path, help="cell library, by default the kit's hd GDS")
    args = parser.parse_args()

    try:
        picks = pick(read_cells(args.gds or kit_path()))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for criterion in CRITERIA:
        cell, side, value = picks[criterion.name]
        print(f"{criterion.name:12} {criterion.rule:10} {value:6d} nm  {side:5}  {cell}")
    print("abuts = [" + ", ".join(f'"{name}"' for name in abuts(picks)) + "]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
