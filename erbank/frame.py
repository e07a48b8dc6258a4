from dataclasses import dataclass, field

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "areaid.sc": (81, 4),
    "outline": (236, 0),
}


@dataclass(frozen=True)
class Frame:
    """Every rule of the hd row frame, in nm."""

    height: int = 2720
    site: int = 460

    # supply rails
    li_rail: int = 85
    met1_rail: int = 240
    mcon_pitch: int = 460
    mcon_offset: int = 145

    # wells and implants, as the kit's cells draw them
    nwell_bottom: int = 1305
    nwell_top: int = 2910
    nwell_side: int = 190
    nsdm_bottom: int = -190
    nsdm_top: int = 1015
    psdm_bottom: int = 1355
    psdm_top: int = 2910

    # lvtn is an island so that facing rows and hd neighbours keep lvtn.2 and lvtn.9
    lvtn_bottom: int = 190
    lvtn_top: int = 970
    lvtn_side: int = 260
    lvt_gate_bottom: int = 370
    lvt_gate_top: int = 790

    # hvtp band along the top, so diagonal hd neighbours never meet it at a point
    hvtp_bottom: int = 2340
    p_gate_bottom: int = 1600
    p_gate_top: int = 2020

    # npc bands for poly contacts between and above the devices; Magic keeps a poly
    # contact 0.235 um from p diffusion, so the top contacts sit at 2.255 um
    top_contact: int = 2340
    npc_middle: tuple = (880, 1510)
    npc_top: tuple = (2155, 2525)
    # both bands stop 0.27 um short of the sides, because hd cells draw npc up to their own
    # side (inv_1) or 0.255 um inside it (conb_1), so no merge can be relied on
    npc_side: int = 275

    diff_side: int = 145
    layers: dict = field(default_factory=lambda: dict(LAYERS))

    def width(self, sites):
        return sites * self.site

    def draw(self, cell, sites):
        """Draws rails, wells, implants, markers and supply labels on a cell of the given width."""
        width = self.width(sites)
        box = self.box

        box(cell, "outline", 0, 0, width, self.height)
        box(cell, "areaid.sc", 0, 0, width, self.height)
        box(cell, "nwell", -self.nwell_side, self.nwell_bottom, width + self.nwell_side, self.nwell_top)
        box(cell, "nsdm", 0, self.nsdm_bottom, width, self.nsdm_top)
        box(cell, "psdm", 0, self.psdm_bottom, width, self.psdm_top)
        box(cell, "lvtn", self.lvtn_side, self.lvtn_bottom, width - self.lvtn_side, self.lvtn_top)
        box(cell, "hvtp", 0, self.hvtp_bottom, width, self.height)
        box(cell, "npc", self.npc_side, self.npc_middle[0], width - self.npc_side, self.npc_middle[1])
        box(cell, "npc", self.npc_side, self.npc_top[0], width - self.npc_side, self.npc_top[1])

        # rails
        for level, name in ((0, "VGND"), (self.height, "VPWR")):
            box(cell, "li", 0, level - self.li_rail, width, level + self.li_rail)
            box(cell, "met1", 0, level - self.met1_rail, width, level + self.met1_rail)
            box(cell, "met1.pin", 0, level - self.met1_rail, width, level + self.met1_rail)
            for x in range(self.mcon_offset, width - 170 + 1, self.mcon_pitch):
                box(cell, "mcon", x, level - 85, x + 170, level + 85)
            self.label(cell, "met1.label", name, self.site // 2, level)

        # body labels, as the kit's cells place them
        box(cell, "pwell.pin", self.mcon_offset, -85, self.mcon_offset + 170, 85)
        self.label(cell, "pwell.label", "VNB", self.site // 2, 0)
        box(cell, "nwell.pin", self.mcon_offset, self.height - 85, self.mcon_offset + 170, self.height + 85)
        self.label(cell, "nwell.label", "VPB", self.site // 2, self.height)
        return width

    def box(self, cell, layer, x0, y0, x1, y1):
        number, datatype = self.layers[layer]
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def polygon(self, cell, layer, points):
        number, datatype = self.layers[layer]
        cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points], layer=number, datatype=datatype))

    def label(self, cell, layer, text, x, y):
        number, datatype = self.layers[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))


HD = Frame()
