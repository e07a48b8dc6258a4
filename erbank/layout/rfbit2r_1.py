from .draw import Canvas
from .rfbit_1 import DATA, LONE_DATA, LOOP_RAIL, LOOP_X, N_ROW, PORT, STORAGE, Y_STRIP, bridge, lines, loop, read_port, storage

NAME = "erbank__rfbit2r_1"
SITES = 14


def build():
    canvas = Canvas(NAME, SITES)
    ports = (LOOP_RAIL, LOOP_RAIL + PORT)
    storage_origin = ports[1] + PORT
    canvas.box("diff", Y_STRIP - 125, N_ROW[0], storage_origin + STORAGE + 125, N_ROW[1])

    loop(canvas)
    bridge(canvas, LOOP_X, ports[0] + LONE_DATA)

    # port 0's data gate also drives the lone data gate of port 1
    read_port(canvas.shifted(ports[0]), "0", high_pad=True)
    bridge(canvas, ports[0] + DATA, ports[1] + LONE_DATA)
    read_port(canvas.shifted(ports[1]), "1")

    storage(canvas.shifted(storage_origin))
    lines(canvas, storage_origin)
    return canvas.cell
