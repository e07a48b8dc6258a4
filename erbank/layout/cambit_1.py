from .draw import Canvas
from .rfbit_1 import LOOP_RAIL, LOOP_X, LOWER, N, N_ROW, P, P_ROW, STORAGE, TOP, X_TAP, Y_LINE, Y_STRIP, Y_TAP, gate, lines, loop, rail, storage

NAME = "erbank__cambit_1"
SITES = 12

# match port, from the loop's rail to the storage's; a pull-up that ends on VPWR at both rails can't stand its
# gates over the n gates of the same inputs, so x and y change rows in two columns, and each of their four gates
# takes its signal from the line or gate on its own side of the MATCH strip
SPLIT_LEFT, KEY_N_GATE, MATCH_STRIP, SPLIT_RIGHT, KEY_GATE, PORT = 420, 905, 1250, 1465, 2010, 2225
PM_LEFT, PM_RIGHT = 690, 1760
PM_LINE = (1665, 1955)
BAR = (2100, 2250)


def pad(canvas, x, contact, left=135, right=135):
    """A poly pad at the lower contact height, 0.08 um over its contact above and below."""
    canvas.box("poly", x - left, LOWER - 165, x + right, LOWER + 165)
    canvas.contact(contact, LOWER)


def match_port(canvas):
    box, contact, via = canvas.box, canvas.contact, canvas.via
    box("diff", -125, P_ROW[0], PORT + 125, P_ROW[1])

    # left split column: y on the n side, dropped from the y line on met1;
    # x on the p side, bridged over the loop's rail to the loop gate
    gate(canvas, SPLIT_LEFT, top=LOWER + 165)
    pad(canvas, SPLIT_LEFT, SPLIT_LEFT)
    box("li", SPLIT_LEFT - 165, LOWER - 165, SPLIT_LEFT + 85, LOWER + 165)
    via(SPLIT_LEFT - 80, LOWER)
    box("met1", SPLIT_LEFT - 195, LOWER - 145, SPLIT_LEFT + 35, Y_LINE[1])
    gate(canvas, SPLIT_LEFT, bottom=1470, top=BAR[1])
    box("poly", LOOP_X - LOOP_RAIL - 75, BAR[0], SPLIT_LEFT + 75, BAR[1])

    # KEY_N column; the pin reaches left toward the split pad, because a via in line with the column
    # leaves its met1 0.08 um from that of a via on the MATCH strip
    gate(canvas, KEY_N_GATE)
    pad(canvas, KEY_N_GATE, KEY_N_GATE)
    box("li", KEY_N_GATE - 230, LOWER - 165, KEY_N_GATE + 85, 1400)
    canvas.pin("KEY_N", KEY_N_GATE - 230, LOWER - 165, KEY_N_GATE + 85, 1400)

    # pm, joined across the MATCH strip on met1
    for x in (PM_LEFT, PM_RIGHT):
        contact(x, P)
        box("li", x - 165, P - 85, x + 165, P + 85)
    via(PM_LEFT + 80, P)
    via(PM_RIGHT, P)
    box("met1", PM_LEFT - 35, PM_LINE[0], PM_RIGHT + 115, PM_LINE[1])

    # MATCH strip
    contact(MATCH_STRIP, N)
    contact(MATCH_STRIP, P)
    box("li", MATCH_STRIP - 85, N - 165, MATCH_STRIP + 85, P + 85)
    box("li", MATCH_STRIP - 165, P - 85, MATCH_STRIP + 165, P + 85)
    canvas.pin("MATCH", MATCH_STRIP - 85, N - 165, MATCH_STRIP + 85, P + 85)

    # right split column: x on the n side, tapped to the x line through the series gap beside it;
    # y on the p side, contacted above the p row under the y line
    gate(canvas, SPLIT_RIGHT, top=LOWER + 165)
    pad(canvas, SPLIT_RIGHT, SPLIT_RIGHT + 125, left=75, right=260)
    box("li", SPLIT_RIGHT + 40, X_TAP - 85, SPLIT_RIGHT + 210, LOWER + 165)
    via(SPLIT_RIGHT + 125, X_TAP)
    gate(canvas, SPLIT_RIGHT, bottom=1470, top=TOP - 140)
    box("poly", SPLIT_RIGHT - 135, TOP - 165, SPLIT_RIGHT + 135, TOP + 165)
    contact(SPLIT_RIGHT, TOP)
    box("li", SPLIT_RIGHT - 165, Y_TAP - 85, SPLIT_RIGHT + 165, TOP + 85)
    via(SPLIT_RIGHT, Y_TAP)

    # KEY column, padded toward the storage's rail
    gate(canvas, KEY_GATE)
    pad(canvas, KEY_GATE, KEY_GATE + 60, left=75, right=195)
    box("li", KEY_GATE - 25, LOWER - 85, KEY_GATE + 145, 1475)
    box("li", KEY_GATE - 105, LOWER - 85, KEY_GATE + 225, LOWER + 85)
    canvas.pin("KEY", KEY_GATE - 25, LOWER - 85, KEY_GATE + 145, 1475)

    rail(canvas, PORT)


def build():
    canvas = Canvas(NAME, SITES)
    storage_origin = LOOP_RAIL + PORT
    canvas.box("diff", Y_STRIP - 125, N_ROW[0], storage_origin + STORAGE + 125, N_ROW[1])

    # the match port has no data gate beside the rail, so the x pad stops short of it
    loop(canvas, reach=LOOP_X + 290)
    match_port(canvas.shifted(LOOP_RAIL))
    storage(canvas.shifted(storage_origin))
    lines(canvas, storage_origin)
    return canvas.cell
