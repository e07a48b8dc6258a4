from .draw import Canvas

NAME = "erbank__lat1_1"
SITES = 14

# columns, in nm from the left edge
Q, P8, RAIL_C, P7, Y = 300, 515, 730, 945, 1160
RAIL_B0, C3, C2, X, C1, C0, RAIL_B1 = 1680, 1895, 2795, 3135, 3475, 4025, 4240
GP, P2, RAIL_A, P1, GN = 4760, 4975, 5250, 5520, 5735

TOP = 2340


def build():
    canvas = Canvas(NAME, SITES)
    box, contact, via = canvas.box, canvas.contact, canvas.via

    # output inverters q = !x and y = !x
    canvas.diffusion(Q - 125, Y + 125)
    canvas.output_strip(Q)
    canvas.rail_contacts(RAIL_C)
    canvas.output_strip(Y)
    canvas.gate(P8)
    canvas.gate(P7)
    box("poly", P8 - 75, 1145, P7 + 75, 1415)
    contact(RAIL_C, 1280)
    box("li", RAIL_C - 85, 1115, RAIL_C + 85, 1445)

    # storage stacks: n row vss-gn-y-x-d-gp-vss, p row vdd-gn-d-x-y-gp-vdd
    canvas.diffusion(RAIL_B0 - 125, RAIL_B1 + 125)
    canvas.rail_contacts(RAIL_B0)
    canvas.output_strip(X)
    canvas.rail_contacts(RAIL_B1)

    # gn clock column, contacted over the left rail; poly contacts in the middle stay
    # 0.235 um below the p row, as Magic requires
    canvas.gate(C3)
    box("poly", 1515, 1145, C3 + 75, 1415)
    contact(RAIL_B0, 1280)
    box("li", 1515, 1195, 1845, 1455)

    # y to the n device of c2, contacted in the series gap
    box("poly", C2 - 75, 240, C2 + 75, 1015)
    box("poly", 2180, 865, C2 + 75, 1015)
    box("poly", 2180, 930, 2510, 1200)
    contact(2345, 1065)
    box("li", 2180, 980, 2510, 1150)
    box("li", Y - 85, 855, 2510, 1025)
    box("li", 2260, 980, 2430, TOP + 85)

    # d steps under x from the n device of c1 to the p device of c2
    box("poly", C1 - 75, 240, C1 + 75, 1260)
    box("poly", 3060, 1110, C1 + 75, 1260)
    box("poly", C2 - 75, 1225, 3210, 1375)
    box("poly", C2 - 75, 1225, C2 + 75, 2150)
    box("poly", C1 - 75, 900, 3740, 1230)
    contact(3605, 1065)
    box("li", 3520, 400, 3690, 1230)
    canvas.pin("D", 3520, 400, 3690, 1230)

    # y to the p device of c1, contacted above the p row
    box("poly", C1 - 75, 1470, C1 + 75, TOP + 135)
    box("poly", C1 - 165, TOP - 135, C1 + 165, TOP + 135)
    contact(C1, TOP)
    box("li", 2260, TOP - 85, C1 + 165, TOP + 85)

    # gp clock column, contacted over the right rail
    canvas.gate(C0)
    box("poly", C0 - 75, 1145, RAIL_B1 + 165, 1415)
    contact(RAIL_B1, 1280)
    box("li", RAIL_B1 - 165, 1195, GP + 85, 1365)

    # gate buffer; its rail reaches vpwr through met1 so that gn can cross above the p row
    canvas.diffusion(GP - 125, GN + 125)
    canvas.output_strip(GP)
    canvas.gate(P2, top=TOP + 135)
    box("poly", P2 - 165, TOP - 135, P2 + 165, TOP + 135)
    contact(P2, TOP)
    canvas.gate(P1)
    box("poly", 5260, 900, P1 + 75, 1230)
    contact(5395, 1065)
    box("li", 5310, 900, 5480, 1230)
    canvas.pin("GATE", 5310, 900, 5480, 1230)

    contact(RAIL_A, canvas.n_contact_y())
    contact(RAIL_A, canvas.p_contact_y())
    box("li", RAIL_A - 165, -85, RAIL_A + 165, 665)
    box("li", RAIL_A - 165, 1725, RAIL_A + 165, 1895)
    via(RAIL_A, canvas.p_contact_y())
    box("met1", RAIL_A - 145, 1695, RAIL_A + 145, 2480)

    contact(GN, canvas.n_contact_y())
    contact(GN, canvas.p_contact_y())
    box("li", GN - 85, 415, GN + 85, TOP + 85)
    box("li", P2 - 165, TOP - 85, GN + 85, TOP + 85)

    # gn and x over met1
    via(RAIL_B0, 1370)
    via(GN, 1370)
    box("met1", RAIL_B0 - 145, 1255, GN + 145, 1485)
    via(RAIL_C, 1280)
    via(X, 1785)
    box("met1", RAIL_C - 145, 1165, RAIL_C + 145, 1900)
    box("met1", RAIL_C - 145, 1670, X + 145, 1900)

    canvas.pin("Q", Q - 85, 415, Q + 85, 1975)
    return canvas.cell
