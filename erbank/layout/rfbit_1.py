from .draw import Canvas

NAME = "erbank__rfbit_1"
SITES = 11

# rows, pad heights and the met1 lines of x and y
N_ROW, P_ROW = (370, 790), (1600, 2020)
N, P = 580, 1810
LOWER, UPPER, TOP = 1065, 1280, 2340
X_LINE, Y_LINE = (380, 610), (2110, 2340)
X_TAP, Y_TAP = 495, 2225

# loop inverter, from the cell's left edge
Y_STRIP, LOOP_X, LOOP_RAIL = 300, 515, 730

# read port, from its left rail; two fingers in each row, mirrored about the bitline
LEFT_DATA, LEFT_ENABLE, BITLINE, ENABLE, DATA, PORT = 215, 575, 790, 1005, 1365, 1580

# storage, from its left rail; y and D have their n and p gates in different columns,
# so that one straight poly bar carries D across, clear of both halves of y
CLOCK_N, N_Y, N_X, N_D, CLOCK, STORAGE = 265, 685, 1025, 1240, 1955, 2170
P_D, P_X, P_Y = 1105, 1320, 1535
D_PAD = 1365


def gate(canvas, x, bottom=240, top=2150):
    canvas.box("poly", x - 75, bottom, x + 75, top)


def rail(canvas, x):
    canvas.contact(x, N)
    canvas.contact(x, P)
    canvas.box("li", x - 85, -85, x + 85, N + 165)
    canvas.box("li", x - 85, P - 165, x + 85, canvas.frame.height + 85)


def strip(canvas, x, bottom, top=P + 165):
    canvas.contact(x, N)
    canvas.contact(x, P)
    canvas.box("li", x - 85, bottom, x + 85, top)


def loop(canvas, reach=LOOP_RAIL + LEFT_DATA + 75):
    """The loop inverter, its x pad reaching right to reach."""
    box, contact, via = canvas.box, canvas.contact, canvas.via
    box("diff", Y_STRIP - 125, P_ROW[0], LOOP_RAIL + 125, P_ROW[1])

    strip(canvas, Y_STRIP, N - 165, Y_TAP + 85)
    via(Y_STRIP, Y_TAP)
    gate(canvas, LOOP_X)
    rail(canvas, LOOP_RAIL)

    # x pad over the rail, joined to the port's left data gate and dropping to the x line on met1
    box("poly", LOOP_X - 75, UPPER - 135, reach, UPPER + 135)
    contact(LOOP_X + 125, UPPER)
    box("li", LOOP_X + 40, UPPER - 165, LOOP_X + 215, UPPER + 195)
    via(LOOP_X + 125, UPPER)
    box("met1", LOOP_X + 10, X_LINE[0], LOOP_X + 240, UPPER + 145)


def tap(canvas, x):
    """Drops an x pad's contact to the x line on met1."""
    canvas.contact(x, LOWER)
    canvas.box("li", x - 165, LOWER - 85, x + 165, LOWER + 115)
    canvas.via(x, LOWER)
    canvas.box("met1", x - 115, X_LINE[0], x + 115, LOWER + 145)


def read_port(canvas, suffix="", data_pad=True):
    """One read port; without its data pad, the right data gate takes x from a pad that the cell draws."""
    box, contact = canvas.box, canvas.contact
    box("diff", -125, P_ROW[0], PORT + 125, P_ROW[1])

    # data gates, x in both rows
    gate(canvas, LEFT_DATA)
    gate(canvas, DATA)

    # enable gates: RWL below, joined by a pad between the rows, and RWL_N above, joined over the p row
    for column in (LEFT_ENABLE, ENABLE):
        gate(canvas, column, top=LOWER)
        gate(canvas, column, bottom=1470, top=TOP - 140)
    box("poly", LEFT_ENABLE - 75, LOWER - 165, ENABLE + 75, LOWER + 165)
    box("poly", LEFT_ENABLE - 75, TOP - 165, ENABLE + 75, TOP + 165)

    # RWL contact at the right end of its pad, so the bitline strip steps left around it
    contact(ENABLE - 80, LOWER)
    box("li", ENABLE - 245, LOWER - 85, ENABLE + 85, LOWER + 275)
    canvas.pin(f"RWL{suffix}", ENABLE - 245, LOWER - 85, ENABLE + 85, LOWER + 275)

    # bitline strip
    contact(BITLINE, N)
    contact(BITLINE, P)
    box("li", BITLINE - 370, N - 165, BITLINE + 85, N + 165)
    box("li", BITLINE - 370, P - 165, BITLINE + 85, P + 165)
    box("li", BITLINE - 370, N - 165, BITLINE - 200, P + 165)
    canvas.pin(f"RBL{suffix}", BITLINE - 370, N - 165, BITLINE - 200, P + 165)

    # RWL_N contact above the p row, dropping into the series gap on the right
    contact(ENABLE - 60, TOP)
    box("li", ENABLE - 225, TOP - 85, ENABLE + 210, TOP + 85)
    box("li", ENABLE + 40, 1510, ENABLE + 210, TOP + 85)
    canvas.pin(f"RWL{suffix}_N", ENABLE + 40, 1510, ENABLE + 210, P_ROW[1])

    if data_pad:
        box("poly", DATA - 75, LOWER - 165, DATA + 195, LOWER + 165)
        tap(canvas, DATA + 60)

    rail(canvas, PORT)


def storage(canvas):
    box, contact, via = canvas.box, canvas.contact, canvas.via
    box("diff", -125, P_ROW[0], STORAGE + 125, P_ROW[1])

    # WWL_N column, contacted above the p row
    gate(canvas, CLOCK_N, top=TOP - 140)
    box("poly", CLOCK_N - 75, TOP - 165, CLOCK_N + 290, TOP + 165)
    contact(CLOCK_N + 155, TOP)
    box("li", CLOCK_N - 10, TOP - 85, CLOCK_N + 320, TOP + 85)
    box("li", CLOCK_N - 10, 1000, CLOCK_N + 160, TOP + 85)
    canvas.pin("WWL_N", CLOCK_N - 10, 1000, CLOCK_N + 160, P_ROW[1])

    # y: padded on its n gate, climbing past WWL_N to the y line and over the top to its p gate
    gate(canvas, N_Y, top=LOWER)
    box("poly", N_Y - 135, LOWER - 165, N_Y + 135, LOWER + 165)
    contact(N_Y, LOWER)
    box("li", N_Y - 85, LOWER - 165, N_Y + 85, 2085)
    box("li", N_Y - 85, 1915, N_Y + 240, 2085)
    box("li", N_Y + 70, 1915, N_Y + 240, TOP + 85)
    box("li", N_Y + 70, TOP - 85, P_Y + 165, TOP + 85)
    via(N_Y + 155, Y_TAP)
    gate(canvas, P_Y, bottom=1470, top=TOP - 140)
    box("poly", P_Y - 135, TOP - 165, P_Y + 135, TOP + 165)
    contact(P_Y, TOP)

    # D: p gate on the left, n gate on the right, joined below the p row and padded between them
    gate(canvas, P_D, bottom=1110)
    box("poly", P_D - 75, 1110, N_D + 75, 1260)
    gate(canvas, N_D, top=1260)
    box("poly", D_PAD - 135, LOWER - 165, D_PAD + 135, LOWER + 165)
    contact(D_PAD, LOWER)
    box("li", D_PAD - 85, N - 165, D_PAD + 85, LOWER + 165)
    canvas.pin("D", D_PAD - 85, N - 165, D_PAD + 85, LOWER + 165)

    # x: the n contact steps over to the p contact above the D pad
    contact(N_X, N)
    contact(P_X, P)
    box("li", N_X - 85, X_TAP - 85, N_X + 85, 1570)
    box("li", N_X - 85, 1400, P_X + 85, 1570)
    box("li", P_X - 85, 1400, P_X + 85, P + 165)
    via(N_X, X_TAP)

    # WWL column, padded over the last rail
    gate(canvas, CLOCK)
    box("poly", CLOCK - 75, UPPER - 165, CLOCK + 195, UPPER + 165)
    contact(CLOCK + 60, UPPER)
    box("li", CLOCK - 25, UPPER - 165, CLOCK + 145, UPPER + 195)
    canvas.pin("WWL", CLOCK - 25, UPPER - 165, CLOCK + 145, UPPER + 195)

    rail(canvas, STORAGE)


def lines(canvas, storage_origin):
    """The x and y lines along the cell, from the loop inverter to the storage."""
    canvas.box("met1", LOOP_X + 10, X_LINE[0], storage_origin + N_X + 145, X_LINE[1])
    canvas.box("met1", Y_STRIP - 145, Y_LINE[0], storage_origin + N_Y + 300, Y_LINE[1])


def build():
    canvas = Canvas(NAME, SITES)
    storage_origin = LOOP_RAIL + PORT
    canvas.box("diff", Y_STRIP - 125, N_ROW[0], storage_origin + STORAGE + 125, N_ROW[1])

    loop(canvas)
    read_port(canvas.shifted(LOOP_RAIL))
    storage(canvas.shifted(storage_origin))
    lines(canvas, storage_origin)
    return canvas.cell
