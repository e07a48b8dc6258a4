from .draw import Canvas

NAME = "erbank__rdsel4_1"
SITES = 28

# contact heights in the rows, between them and above the p row
N, P = 580, 1810
LOWER, UPPER, TOP, TAP = 1065, 1280, 2340, 2225

# li route between the rows, poly bar above the p row, met1 lines of n0, n1 and a0b
ROUTE = (855, 1025)
BAR = (2360, 2510)
N0_LINE, N1_LINE, A0B_LINE = (465, 695), (1695, 1925), (2110, 2340)

# one word from its address column, a NOR2 of the address bit and n0 or n1, then a two-finger inverter.
# The inverter takes its input on the finger that faces the NOR2, so its output gap is 0.125 um wider.
ADDRESS, SELECT, FIRST, SECOND = 0, 430, 910, 1465
OUTER, NODE, RAIL, OUTPUT, MIDDLE = -215, 215, 645, 1250, 1680
SPAN = 2 * MIDDLE

# columns of the two words of a block, the centre and the second block, from the cell's left edge
LEFT, RIGHT = 715, 8805
A0_INVERTER, A1_INVERTER, NAND0_A1B, NAND0_EN, NAND1_EN, NAND1_A1 = 5185, 5615, 6565, 6995, 7425, 7855

# centre pads: a1b steps into the break beside its column, EN sits between its columns,
# A1 and A0 reach into the breaks, and a0b climbs to the bar in the right break
A1B_PAD, EN_PAD, A1_PAD, A0_PAD, A0B_PAD = 6035, 7210, 8115, 4630, 8490


def gate(canvas, x, bottom=240, top=2150):
    canvas.box("poly", x - 75, bottom, x + 75, top)


def ground(canvas, x):
    canvas.contact(x, N)
    canvas.box("li", x - 165, -85, x + 165, N + 85)


def supply(canvas, x):
    canvas.contact(x, P)
    canvas.box("li", x - 165, P - 85, x + 165, canvas.frame.height + 85)


def strip(canvas, x, bottom=N - 165, top=P + 165):
    canvas.contact(x, N)
    canvas.contact(x, P)
    canvas.box("li", x - 85, bottom, x + 85, top)


def word(canvas, origin, sign, line, names):
    """One word line and its complement, mirrored when sign is -1. The select column taps the met1 line given."""
    box, contact, via = canvas.box, canvas.contact, canvas.via
    line_name, complement = names

    def at(offset):
        return origin + sign * offset

    # address column, joined to its partners over the p row
    gate(canvas, at(ADDRESS), top=BAR[1])

    # word line: p drain at the outer end, n drain beside the address column, joined on the route
    ground(canvas, at(OUTER))
    contact(at(OUTER), P)
    box("li", at(OUTER) - 165, P - 85, at(OUTER) + 165, P + 85)
    box("li", at(OUTER) - 85, ROUTE[0], at(OUTER) + 85, P + 85)
    canvas.pin(line_name, at(OUTER) - 85, ROUTE[0], at(OUTER) + 85, P + 85)
    contact(at(NODE), N)
    box("li", at(NODE) - 85, N - 165, at(NODE) + 85, ROUTE[1])
    box("li", at(OUTER), ROUTE[0], at(FIRST) + 85 * sign, ROUTE[1])

    # select column, contacted above the route and tapped to its met1 line
    x = at(SELECT)
    gate(canvas, x)
    box("poly", x - 135, UPPER - 165, x + 135, UPPER + 165)
    contact(x, UPPER)
    box("li", x - 165, UPPER - 85, x + 165, UPPER + 85)
    via(x, UPPER)
    if line == N0_LINE:
        box("met1", x - 115, line[0], x + 115, UPPER + 145)
    else:
        box("met1", x - 115, UPPER - 145, x + 115, line[1])

    ground(canvas, at(RAIL))
    supply(canvas, at(RAIL))

    # inverter, its two gates joined by poly under the output strip
    x = at(FIRST)
    gate(canvas, x)
    gate(canvas, at(SECOND))
    box("poly", x - 135, LOWER - 165, x + 135, LOWER + 165)
    box("poly", x - 75 * sign, LOWER - 165, at(SECOND) + 75 * sign, LOWER - 15)
    contact(x, LOWER)
    box("li", x - 85, LOWER - 165, x + 85, LOWER + 165)

    strip(canvas, at(OUTPUT))
    canvas.pin(complement, at(OUTPUT) - 85, N - 165, at(OUTPUT) + 85, P + 165)


def block(canvas, left, right, first, second):
    """Two words that face each other about a shared rail contact, the first on n0 and the second on n1."""
    canvas.diffusion(left + OUTER - 125, right - OUTER + 125)
    word(canvas, left, 1, N0_LINE, first)
    word(canvas, right, -1, N1_LINE, second)
    ground(canvas, left + MIDDLE)
    supply(canvas, left + MIDDLE)


def centre(canvas):
    box, contact, via = canvas.box, canvas.contact, canvas.via
    canvas.diffusion(A0_INVERTER - 340, A1_INVERTER + 340)
    canvas.diffusion(NAND0_A1B - 340, NAND1_A1 + 340)

    # address inverters: a0b climbs to its met1 line, a1b steps right to its NAND gate
    gate(canvas, A0_INVERTER, top=BAR[1])
    gate(canvas, A1_INVERTER, top=BAR[1])
    x = A0_INVERTER - 215
    strip(canvas, x, top=TAP + 85)
    via(x, TAP)
    ground(canvas, A0_INVERTER + 215)
    supply(canvas, A0_INVERTER + 215)
    x = A1_INVERTER + 215
    strip(canvas, x)
    box("li", x - 85, LOWER - 85, A1B_PAD + 165, LOWER + 85)
    contact(A1B_PAD, LOWER)
    box("poly", A1B_PAD - 135, LOWER - 165, A1B_PAD + 135, LOWER + 165)
    box("poly", A1B_PAD, LOWER - 135, NAND0_A1B + 75, LOWER + 15)

    # NAND pair, each n drain stepping over its first n gate to the column of its p drain
    for column in (NAND0_A1B, NAND0_EN, NAND1_EN):
        gate(canvas, column)
    gate(canvas, NAND1_A1, top=BAR[1])
    for drain, column in ((NAND0_A1B - 215, NAND0_A1B + 215), (NAND1_A1 + 215, NAND1_EN + 215)):
        contact(drain, N)
        contact(column, P)
        box("li", min(drain, column) - 85, N - 85, max(drain, column) + 85, N + 85)
        box("li", drain - 165, N - 85, drain + 165, N + 85)
        box("li", column - 85, N - 85, column + 85, P + 165)
    via(NAND0_A1B + 215, N)
    via(NAND1_EN + 215, P)
    supply(canvas, NAND0_A1B - 215)
    ground(canvas, NAND0_EN + 215)
    supply(canvas, NAND0_EN + 215)

    # a narrow supply strap, so that the a0b contact beside it in the break keeps its li spacing
    contact(NAND1_A1 + 215, P)
    box("li", NAND1_A1 + 130, P - 165, NAND1_A1 + 300, canvas.frame.height + 85)

    # EN pad between its two columns
    box("poly", NAND0_EN - 75, LOWER - 135, NAND1_EN + 75, LOWER + 135)
    contact(EN_PAD, LOWER)
    box("li", EN_PAD - 165, LOWER - 165, EN_PAD + 165, LOWER + 165)
    canvas.pin("EN", EN_PAD - 165, LOWER - 165, EN_PAD + 165, LOWER + 165)

    # A1 pad reaching into the right break
    box("poly", NAND1_A1 - 75, LOWER - 165, A1_PAD + 135, LOWER + 165)
    contact(A1_PAD, LOWER)
    box("li", A1_PAD - 85, LOWER - 165, A1_PAD + 85, LOWER + 165)
    canvas.pin("A1", A1_PAD - 85, LOWER - 165, A1_PAD + 85, LOWER + 165)

    # A0 pad reaching from the last address column of the left block into the left break
    x = LEFT + SPAN
    box("poly", x - 75, LOWER - 165, A0_PAD + 135, LOWER + 165)
    contact(A0_PAD, LOWER)
    box("li", A0_PAD - 85, LOWER - 165, A0_PAD + 85, LOWER + 165)
    canvas.pin("A0", A0_PAD - 85, LOWER - 165, A0_PAD + 85, LOWER + 165)

    # a0b reaches the bar of the right block above the p row, in the right break
    box("poly", A0B_PAD - 135, TOP - 165, RIGHT + 75, TOP + 165)
    contact(A0B_PAD, TOP)
    box("li", A0B_PAD - 165, TOP - 85, A0B_PAD + 165, TOP + 85)
    box("li", A0B_PAD - 85, TAP - 85, A0B_PAD + 85, TOP + 85)
    via(A0B_PAD, TAP)


def build():
    canvas = Canvas(NAME, SITES)
    block(canvas, LEFT, LEFT + SPAN, ("RWL0", "RWL0_N"), ("RWL2", "RWL2_N"))
    centre(canvas)
    block(canvas, RIGHT, RIGHT + SPAN, ("RWL1", "RWL1_N"), ("RWL3", "RWL3_N"))

    # poly bars above the p row: A0 over the left block to its inverter, A1 over the NAND pair, a0b over the right block
    canvas.box("poly", LEFT - 75, BAR[0], A0_INVERTER + 75, BAR[1])
    canvas.box("poly", A1_INVERTER - 75, BAR[0], NAND1_A1 + 75, BAR[1])
    canvas.box("poly", A0B_PAD - 135, BAR[0], RIGHT + SPAN + 75, BAR[1])

    # met1 lines
    canvas.box("met1", LEFT + SELECT - 115, N0_LINE[0], RIGHT + SELECT + 115, N0_LINE[1])
    canvas.box("met1", LEFT + SPAN - SELECT - 115, N1_LINE[0], RIGHT + SPAN - SELECT + 115, N1_LINE[1])
    canvas.box("met1", A0_INVERTER - 360, A0B_LINE[0], A0B_PAD + 145, A0B_LINE[1])
    return canvas.cell
