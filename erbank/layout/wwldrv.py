from .draw import Canvas

# every gate is one contacted pitch from the next; the first sits where its lvtn enclosure meets the island's inset
PITCH, FIRST = 430, 515

# heights of the middle pads, the contacts above the p row and the met1 lines of nd
MIDDLE, TOP = 1080, 2340
PIN_TOP = 1475
LOW_LINE, HIGH_LINE = (380, 610), (2110, 2340)
# the nd drop from above the p row reaches down to a via under the high line
DROP = 2140


def columns(fingers, inner):
    """The net of each drain column, beside and between the gates SEL, WE, the WWL and WWL_N fingers and the ndb inverter."""
    drains = ["nand", "nand", "rail"]
    for output in ("WWL", "WWL_N"):
        drains += [output, "rail"] * (fingers // 2)
    return drains + ["ndb"] + ["rail"] * (inner - 1)


def rail(canvas, x, strap=False):
    """Drain column on both rails; a strapped one reaches VPWR on met1 so that li can pass above the p row."""
    box, contact = canvas.box, canvas.contact
    n, p = canvas.n_contact_y(), canvas.p_contact_y()
    contact(x, n)
    contact(x, p)
    box("li", x - 165, -85, x + 165, n + 85)
    if strap:
        box("li", x - 165, p - 85, x + 165, p + 85)
        canvas.via(x, p)
        box("met1", x - 145, p - 115, x + 145, canvas.frame.height - canvas.frame.met1_rail)
    else:
        box("li", x - 85, p - 165, x + 85, canvas.frame.height + 85)


def output(canvas, x, name, top=None):
    """Drain column of an output, as a strip from the n contact to the p contact."""
    n, p = canvas.n_contact_y(), canvas.p_contact_y()
    canvas.contact(x, n)
    canvas.contact(x, p)
    top = p + 165 if top is None else top
    canvas.box("li", x - 85, n - 165, x + 85, top)
    canvas.pin(name, x - 85, n - 165, x + 85, top)


def nand(canvas, left, sel, we):
    """Inputs and the nd drains of the NAND2: nd on the n side at the left end, on the p side between the gates."""
    box, contact, via = canvas.box, canvas.contact, canvas.via
    n, p = canvas.n_contact_y(), canvas.p_contact_y()
    height = canvas.frame.height

    contact(left, n)
    box("li", left - 85, LOW_LINE[0] + 20, left + 85, n + 165)
    via(left, sum(LOW_LINE) // 2)
    contact(left, p)
    box("li", left - 85, p - 165, left + 85, height + 85)

    # SEL pad sits 55 nm left of its gate to keep 0.21 um of poly from the WE pad
    for name, gate, pad in (("SEL", sel, sel - 55), ("WE", we, we)):
        canvas.gate(gate)
        box("poly", pad - 135, MIDDLE - 165, pad + 135, MIDDLE + 165)
        contact(pad, MIDDLE)
        box("li", pad - 85, MIDDLE - 165, pad + 85, PIN_TOP)
        canvas.pin(name, pad - 85, MIDDLE - 165, pad + 85, PIN_TOP)

    # the p side's nd climbs to the high line
    middle = (sel + we) // 2
    contact(middle, p)
    box("li", middle - 85, p - 165, middle + 85, p + 165)
    via(middle, p)
    box("met1", middle - 145, p - 115, middle + 145, HIGH_LINE[1])


def block(canvas, gates, drains, name, strip_top=None):
    """Fingers of one output stage: the gates joined by a bar above the p row, the outputs joined between the rows."""
    box = canvas.box
    for x in gates:
        canvas.gate(x, top=TOP + 165)
    box("poly", gates[0] - 75, TOP - 165, gates[-1] + 75, TOP + 165)
    outputs = drains[1::2]
    for x in outputs:
        output(canvas, x, name, strip_top if x == outputs[0] else None)
    if len(outputs) > 1:
        box("li", outputs[0] - 85, MIDDLE - 85, outputs[-1] + 85, MIDDLE + 85)
    return outputs


def driver(name, sites, fingers, inner):
    canvas = Canvas(name, sites)
    box, contact, via = canvas.box, canvas.contact, canvas.via
    p = canvas.p_contact_y()

    nets = columns(fingers, inner)
    gates = [FIRST + PITCH * index for index in range(len(nets) - 1)]
    drains = [FIRST - PITCH // 2 + PITCH * index for index in range(len(nets))]
    canvas.diffusion(drains[0] - 125, drains[-1] + 125)

    nand(canvas, drains[0], gates[0], gates[1])

    # output stages
    wwl_gates = gates[2:2 + fingers]
    wwl_n_gates = gates[2 + fingers:2 + 2 * fingers]
    wwl = block(canvas, wwl_gates, drains[2:3 + fingers], "WWL", strip_top=p + 85)
    wwl_n = block(canvas, wwl_n_gates, drains[2 + fingers:3 + 2 * fingers], "WWL_N")

    # ndb inverter, its drain at the right end for one finger and between its fingers for two
    inner_gates = gates[2 + 2 * fingers:]
    ndb = drains[3 + 2 * fingers]
    for x in inner_gates:
        canvas.gate(x)
    n = canvas.n_contact_y()
    contact(ndb, n)
    contact(ndb, p)
    if ndb == drains[-1]:
        # the strip steps out past the end so that the gate pad beside it keeps 0.17 um of li
        box("li", ndb - 85, n - 165, ndb + 260, n + 165)
        box("li", ndb - 85, p - 165, ndb + 260, p + 165)
        box("li", ndb + 90, n - 165, ndb + 260, TOP + 85)
        tap = inner_gates[-1]
        box("poly", tap - 135, MIDDLE - 165, tap + 135, MIDDLE + 165)
        reach = ndb + 260
    else:
        box("li", ndb - 85, n - 165, ndb + 85, TOP + 85)
        tap = drains[-1]
        box("poly", inner_gates[0] - 75, MIDDLE - 165, tap + 135, MIDDLE + 165)
        reach = ndb + 85
    contact(tap, MIDDLE)
    box("li", tap - 85, MIDDLE - 165, tap + 85, MIDDLE + 165)
    via(tap, MIDDLE)
    box("met1", tap - 145, LOW_LINE[0], tap + 145, MIDDLE + 115)

    # ndb across the top to the bar of WWL_N's gates
    contact(wwl_n[-1], TOP)
    box("li", wwl_n[-1] - 165, TOP - 85, reach, TOP + 85)

    # rails, strapped on met1 where ndb passes above them
    for x, net in zip(drains, nets):
        if net == "rail":
            rail(canvas, x, strap=wwl_n[-1] < x < ndb)

    # nd from the bar of WWL's gates down to the high line; the first output's p contact gets a flat pad to make room
    first = wwl[0]
    box("li", first - 165, p - 85, first + 165, p + 85)
    contact(first, TOP)
    box("li", first - 165, TOP - 85, first + 165, TOP + 85)
    box("li", first - 85, DROP, first + 85, TOP + 85)
    via(first, DROP + 85)

    # nd lines: low from the NAND's n drain to the ndb inverter's gates, high from its p drain to the WWL bar,
    # joined on the first rail after WWL's first output
    joint = first + PITCH
    box("met1", drains[0] - 145, LOW_LINE[0], tap + 145, LOW_LINE[1])
    box("met1", drains[1] - 145, HIGH_LINE[0], joint + 145, HIGH_LINE[1])
    box("met1", joint - 145, LOW_LINE[0], joint + 145, HIGH_LINE[1])
    return canvas.cell
