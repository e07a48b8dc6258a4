from .draw import Canvas
from .rfbit_1 import DATA, LEFT_DATA, LOOP_RAIL, LOWER, N_ROW, PORT, STORAGE, Y_STRIP, lines, loop, read_port, storage, tap

NAME = "erbank__rfbit2r_1"
SITES = 14


def build():
    canvas = Canvas(NAME, SITES)
    ports = (LOOP_RAIL, LOOP_RAIL + PORT)
    storage_origin = ports[1] + PORT
    canvas.box("diff", Y_STRIP - 125, N_ROW[0], storage_origin + STORAGE + 125, N_ROW[1])

    loop(canvas)
    read_port(canvas.shifted(ports[0]), "0", data_pad=False)
    read_port(canvas.shifted(ports[1]), "1")

    # port 0's right data gate and port 1's left one share a pad over the rail between them
    canvas.box("poly", ports[0] + DATA - 75, LOWER - 165, ports[1] + LEFT_DATA + 75, LOWER + 165)
    tap(canvas, ports[1])

    storage(canvas.shifted(storage_origin))
    lines(canvas, storage_origin)
    return canvas.cell
