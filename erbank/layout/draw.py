import copy

import gdstk

from ..frame import HD


class Canvas:
    """A cell in the hd frame, drawn in nm on the frame's layers."""

    def __init__(self, name, sites, frame=HD):
        self.frame = frame
        self.cell = gdstk.Cell(name)
        self.width = frame.draw(self.cell, sites)
        self.origin = 0

    def shifted(self, dx):
        """The same cell, drawn with x measured from dx, for cells built from repeated parts."""
        view = copy.copy(self)
        view.origin = self.origin + dx
        return view

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = x0 + self.origin, x1 + self.origin
        self.frame.box(self.cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def polygon(self, layer, points):
        self.frame.polygon(self.cell, layer, [(x + self.origin, y) for x, y in points])

    def pin(self, name, x0, y0, x1, y1):
        self.box("li.pin", x0, y0, x1, y1)
        self.frame.label(self.cell, "li.label", name, self.origin + (x0 + x1) // 2, (y0 + y1) // 2)

    # devices and contacts

    def diffusion(self, x0, x1):
        frame = self.frame
        self.box("diff", x0, frame.lvt_gate_bottom, x1, frame.lvt_gate_top)
        self.box("diff", x0, frame.p_gate_bottom, x1, frame.p_gate_top)

    def contact(self, x, y):
        self.box("licon", x - 85, y - 85, x + 85, y + 85)

    def via(self, x, y):
        self.box("mcon", x - 85, y - 85, x + 85, y + 85)

    def n_contact_y(self):
        return (self.frame.lvt_gate_bottom + self.frame.lvt_gate_top) // 2

    def p_contact_y(self):
        return (self.frame.p_gate_bottom + self.frame.p_gate_top) // 2

    def output_strip(self, x):
        """Joins the n and p drains at column x with a vertical li strip."""
        n, p = self.n_contact_y(), self.p_contact_y()
        self.contact(x, n)
        self.contact(x, p)
        self.box("li", x - 85, n - 165, x + 85, p + 165)

    def rail_contacts(self, x):
        frame = self.frame
        n, p = self.n_contact_y(), self.p_contact_y()
        self.contact(x, n)
        self.contact(x, p)
        self.box("li", x - 165, -frame.li_rail, x + 165, n + 85)
        self.box("li", x - 165, p - 85, x + 165, frame.height + frame.li_rail)

    def gate(self, x, bottom=None, top=None):
        frame = self.frame
        bottom = frame.lvt_gate_bottom - 130 if bottom is None else bottom
        top = frame.p_gate_top + 130 if top is None else top
        self.box("poly", x - 75, bottom, x + 75, top)
