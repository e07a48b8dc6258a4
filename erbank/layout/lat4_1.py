from .draw import Canvas

NAME = "erbank__lat4_1"
SITES = 35

# columns of one bit, in nm from its output x gate
Q, OUTPUT_X, RAIL_1, GN = -215, 0, 215, 430
C2, X, C1, D_PAD = 910, 1250, 1465, 1590
GP, RAIL_2, LOOP_X, Y, Y_TOP = 2070, 2285, 2500, 2715, 2920

# li lanes from the clock pads to the met1 lines
GN_LANE, GP_LANE = 570, 1930

BITS = [560 + (LOOP_X + 1120) * bit for bit in range(4)]

# gate buffer, in nm from its gp contact after the last bit
BUFFER = BITS[-1] + LOOP_X + 735
GP_OUT, BUFFER_GN, RAIL_G, BUFFER_GATE, GN_OUT = 0, 215, 430, 645, 860

# heights of the clock and x pads, the data pads, the contacts above the p row and the met1 lines
MIDDLE, LOWER, TOP = 1260, 1065, 2340
LOW_LINE, HIGH_LINE, X_LINE, Y_LINE = (380, 610), (2110, 2340), (1145, 1375), (750, 980)


def bit(canvas, index):
    box, contact, via = canvas.box, canvas.contact, canvas.via
    n, p = canvas.n_contact_y(), canvas.p_contact_y()
    canvas.diffusion(Q - 125, Y + 125)

    # output contacts, their li stepped outward round the x pads
    for column in (Q, X, Y):
        contact(column, n)
        contact(column, p)
    box("li", Q - 260, 415, Q + 85, 745)
    box("li", Q - 260, p - 165, Q + 85, p + 165)
    box("li", Q - 260, 415, Q - 90, p + 165)
    canvas.pin(f"Q{index}", Q - 260, 415, Q - 90, p + 165)
    box("li", Y - 85, 415, Y + 260, 745)
    box("li", Y - 85, p - 165, Y + 260, p + 165)
    box("li", Y + 90, 415, Y + 260, TOP + 85)
    box("li", X - 85, 415, X + 85, p + 165)

    # rails, narrow where the clock lanes pass
    for column in (RAIL_1, RAIL_2):
        contact(column, n)
        contact(column, p)
        box("li", column - 85, -85, column + 85, n + 165)
        box("li", column - 85, p - 165, column + 85, canvas.frame.height + 85)

    # x gates; their pads sit 50 nm outward to keep 0.21 um from the clock pads
    for column, pad in ((OUTPUT_X, OUTPUT_X - 50), (LOOP_X, LOOP_X + 50)):
        canvas.gate(column)
        box("poly", pad - 135, MIDDLE - 165, pad + 135, MIDDLE + 165)
        contact(pad, MIDDLE)
        box("li", pad - 85, MIDDLE - 165, pad + 85, MIDDLE + 165)
        via(pad, MIDDLE)

    # x over met1
    via(X, MIDDLE)
    box("met1", OUTPUT_X - 195, X_LINE[0], LOOP_X + 195, X_LINE[1])

    # gn column and its lane down to the low line
    canvas.gate(GN)
    box("poly", GN - 135, MIDDLE - 165, GN + 135, MIDDLE + 165)
    contact(GN, MIDDLE)
    box("li", GN - 165, MIDDLE - 85, GN_LANE + 85, MIDDLE + 85)
    box("li", GN_LANE - 85, LOW_LINE[0] + 30, GN_LANE + 85, MIDDLE + 85)

    # gp column and its lane up to the high line
    canvas.gate(GP)
    box("poly", GP - 135, MIDDLE - 165, GP + 135, MIDDLE + 165)
    contact(GP, MIDDLE)
    box("li", GP_LANE - 85, MIDDLE - 85, GP + 165, MIDDLE + 85)
    box("li", GP_LANE - 85, MIDDLE - 85, GP_LANE + 85, HIGH_LINE[1] - 30)

    # y: the n device of c2 joins the output contact on met1, the p device of c1 over the top
    box("poly", C2 - 75, 240, C2 + 75, LOWER + 165)
    box("poly", C2 - 135, LOWER - 165, C2 + 135, LOWER + 165)
    contact(C2, LOWER)
    box("li", C2 - 85, Y_LINE[0] + 30, C2 + 85, LOWER + 165)
    via(C2, sum(Y_LINE) // 2)
    via(Y + 175, sum(Y_LINE) // 2)
    box("met1", C2 - 145, Y_LINE[0], Y + 320, Y_LINE[1])
    box("poly", C1 - 75, 1470, C1 + 75, 2510)
    box("poly", C1 - 75, 2360, Y_TOP + 135, 2510)
    box("poly", Y_TOP - 135, TOP - 165, Y_TOP + 135, TOP + 165)
    contact(Y_TOP, TOP)
    box("li", Y_TOP - 165, TOP - 85, Y_TOP + 165, TOP + 85)

    # d: the p device of c2 is contacted above the p row, the n device of c1 beside it
    box("poly", C2 - 75, 1470, C2 + 75, TOP)
    box("poly", C2 - 135, TOP - 165, C2 + 135, TOP + 165)
    contact(C2, TOP)
    box("li", C2 - 165, TOP - 85, D_PAD + 85, TOP + 85)
    box("li", D_PAD - 85, 1975, D_PAD + 85, TOP + 85)
    box("poly", C1 - 75, 240, C1 + 75, LOWER + 165)
    box("poly", D_PAD - 135, LOWER - 165, D_PAD + 135, LOWER + 165)
    contact(D_PAD, LOWER)
    box("li", D_PAD - 85, LOWER - 165, D_PAD + 85, 1975)
    canvas.pin(f"D{index}", D_PAD - 85, LOWER - 165, D_PAD + 85, 1975)


def buffer(canvas):
    box, contact, via = canvas.box, canvas.contact, canvas.via
    n, p = canvas.n_contact_y(), canvas.p_contact_y()
    canvas.diffusion(GP_OUT - 125, GN_OUT + 125)

    canvas.output_strip(GP_OUT)
    via(GP_OUT, p)
    box("met1", GP_OUT - 115, p - 145, GP_OUT + 115, HIGH_LINE[1])

    # gn gate contacted above the p row; the rail reaches vpwr through met1 so that gn can cross
    canvas.gate(BUFFER_GN, top=TOP + 165)
    box("poly", BUFFER_GN - 135, TOP - 165, BUFFER_GN + 135, TOP + 165)
    contact(BUFFER_GN, TOP)
    contact(RAIL_G, n)
    contact(RAIL_G, p)
    box("li", RAIL_G - 165, -85, RAIL_G + 165, n + 85)
    box("li", RAIL_G - 165, p - 85, RAIL_G + 165, p + 85)
    via(RAIL_G, p)
    box("met1", RAIL_G - 145, p - 115, RAIL_G + 145, canvas.frame.height - 240)

    # gn output, stepped outward round the gate pad
    contact(GN_OUT, n)
    contact(GN_OUT, p)
    box("li", GN_OUT - 85, LOW_LINE[0] + 20, GN_OUT + 210, n + 165)
    box("li", GN_OUT - 85, p - 165, GN_OUT + 210, p + 165)
    box("li", GN_OUT + 40, LOW_LINE[0] + 20, GN_OUT + 210, TOP + 85)
    box("li", BUFFER_GN - 165, TOP - 85, GN_OUT + 210, TOP + 85)
    via(GN_OUT, sum(LOW_LINE) // 2)

    # gate pad 20 nm above the d pads, so that its li clears the gn output's n contact
    canvas.gate(BUFFER_GATE)
    box("poly", BUFFER_GATE - 135, LOWER - 145, BUFFER_GATE + 135, LOWER + 185)
    contact(BUFFER_GATE, LOWER + 20)
    box("li", BUFFER_GATE - 85, LOWER - 145, BUFFER_GATE + 85, LOWER + 185)
    canvas.pin("GATE", BUFFER_GATE - 85, LOWER - 145, BUFFER_GATE + 85, LOWER + 185)


def build():
    canvas = Canvas(NAME, SITES)
    for index, origin in enumerate(BITS):
        bit(canvas.shifted(origin), index)
    buffer(canvas.shifted(BUFFER))

    # gn and gp lines along the cell, tapped by every bit
    canvas.box("met1", BITS[0] + GN_LANE - 145, LOW_LINE[0], BUFFER + GN_OUT + 145, LOW_LINE[1])
    canvas.box("met1", BITS[0] + GP_LANE - 145, HIGH_LINE[0], BUFFER + GP_OUT + 115, HIGH_LINE[1])
    for origin in BITS:
        canvas.via(origin + GN_LANE, sum(LOW_LINE) // 2)
        canvas.via(origin + GP_LANE, sum(HIGH_LINE) // 2)
    return canvas.cell
