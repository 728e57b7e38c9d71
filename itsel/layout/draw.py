from dataclasses import dataclass, field

from c4m.pdk.sky130.pdkmaster import cktfab, layoutfab
from pdkmaster.technology import geometry as geo

from .template import PRIMS, TEMPLATE, snap

SUPPLIES = ("VDD", "VSS")


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple


@dataclass
class CellLayout:
    """One cell: a PDKMaster layout, its width and its pins."""

    name: str
    ports: tuple
    internal: tuple = ()
    width: float = 0.0
    pins: list = field(default_factory=list)

    def __post_init__(self):
        self.template = TEMPLATE
        self.rules = TEMPLATE.rules
        self.circuit = cktfab.new_circuit(name=self.name)
        self.nets = {}
        for name in (*self.ports, *SUPPLIES):
            self.nets[name] = self.circuit.new_net(name=name, external=True)
        for name in self.internal:
            self.nets[name] = self.circuit.new_net(name=name, external=False)
        self.layout = layoutfab.new_layout()

    # PRIMITIVE SHAPES
    def rect(self, layer, left, bottom, right, top, net=None):
        if right - left < 1e-9 or top - bottom < 1e-9:
            raise ValueError(f"{self.name}: empty {layer} rectangle")
        shape = geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layout.add_shape(layer=PRIMS[layer], net=self.nets.get(net), shape=shape)
        return shape

    def square(self, layer, x, y, size, net=None):
        half = size / 2
        return self.rect(layer, x - half, y - half, x + half, y + half, net)

    # DIFFUSION CONTACTS
    def licon_stack(self, bottom, top):
        """Centres of the licons that fit in a contact column between bottom and top."""
        r = self.rules
        room = top - bottom - 2 * r.diff_licon_end
        count = int((room + r.licon_space + 1e-9) // (r.licon + r.licon_space))
        if count < 1:
            raise ValueError(f"{self.name}: no licon fits between {bottom} and {top}")
        gap = 0.0 if count == 1 else (room - count * r.licon) / (count - 1)
        gap = max(r.licon_space, gap - gap % 0.005)
        used = count * r.licon + (count - 1) * gap
        start = bottom + r.diff_licon_end + (room - used) / 2
        return [snap(start + i * (r.licon + gap) + r.licon / 2) for i in range(count)]

    def sd_contact(self, x, bottom, top, net):
        """Licon column on diffusion between bottom and top, with its li1 strip."""
        r = self.rules
        centers = self.licon_stack(bottom, top)
        for y in centers:
            self.square("licon", x, y, r.licon, net)
        low = centers[0] - r.licon / 2 - r.li_licon_end
        high = centers[-1] + r.licon / 2 + r.li_licon_end
        self.rect("li", x - r.li_width / 2, low, x + r.li_width / 2, high, net)
        return snap(low), snap(high)

    def supply_contact(self, x, row):
        """Source contact of an nfet (row n) or pfet (row p), strapped to its rail."""
        t = self.template
        if row == "n":
            low, high = self.sd_contact(x, t.ndiff_bottom, t.ndiff_top, "VSS")
            self.rect("li", x - self.rules.li_width / 2, 0, x + self.rules.li_width / 2, low, "VSS")
        else:
            low, high = self.sd_contact(x, t.pdiff_bottom, t.pdiff_top, "VDD")
            self.rect("li", x - self.rules.li_width / 2, high, x + self.rules.li_width / 2,
                      t.height, "VDD")

    def signal_contacts(self, x, net, strap=True):
        """Contacts on both rows, joined in li1 through the channel when strap is set."""
        t = self.template
        _, n_top = self.sd_contact(x, t.ndiff_bottom, t.ndiff_top, net)
        p_bottom, _ = self.sd_contact(x, t.pdiff_bottom, t.pdiff_top, net)
        if strap:
            self.rect("li", x - self.rules.li_width / 2, n_top, x + self.rules.li_width / 2,
                      p_bottom, net)

    # DIFFUSION ROWS AND GATES
    def diffusion(self, left_x, right_x):
        """n and p diffusion from the contact column at left_x to the one at right_x."""
        r, t = self.rules, self.template
        edge = r.licon / 2 + r.diff_licon_enclosure
        self.rect("difftap", left_x - edge, t.ndiff_bottom, right_x + edge, t.ndiff_top)
        self.rect("difftap", left_x - edge, t.pdiff_bottom, right_x + edge, t.pdiff_top)

    def gate(self, x, bottom, top, net):
        half = self.rules.gate_length / 2
        return self.rect("poly", x - half, bottom, x + half, top, net)

    @property
    def nfet_gate_bottom(self):
        return self.template.ndiff_bottom - self.rules.endcap

    @property
    def pfet_gate_top(self):
        return self.template.pdiff_top + self.rules.endcap

    def poly_pad(self, x, y, net, reach=None):
        """Poly contact with its li1 landing; reach widens the poly to a gate at that x."""
        r = self.rules
        left, right = x - r.pad_width / 2, x + r.pad_width / 2
        if reach is not None:
            left = min(left, reach - r.gate_length / 2)
            right = max(right, reach + r.gate_length / 2)
        self.rect("poly", left, y - r.pad_height / 2, right, y + r.pad_height / 2, net)
        self.square("licon", x, y, r.licon, net)
        self.rect("li", x - r.li_width / 2, y - r.li_width, x + r.li_width / 2, y + r.li_width, net)

    def poly_contact(self, x, y, net):
        """Poly pad and licon with no li1 of their own, for a gate that lands on a li1 track."""
        r = self.rules
        self.rect("poly", x - r.pad_width / 2, y - r.pad_height / 2, x + r.pad_width / 2,
                  y + r.pad_height / 2, net)
        self.square("licon", x, y, r.licon, net)

    def li_track(self, y, left, right, net, pin=False):
        """Horizontal li1 from the contact at left to the one at right, enclosing both ends."""
        r = self.rules
        end = r.licon / 2 + r.li_licon_end
        box = (left - end, y - r.li_width / 2, right + end, y + r.li_width / 2)
        if pin:
            self.pin(net, *box)
        else:
            self.rect("li", *box, net)

    def mcon(self, x, y, net):
        """mcon with a met1 landing that encloses it on every side by the wider rule."""
        r = self.rules
        self.square("mcon", x, y, r.mcon, net)
        self.square("m1", x, y, r.mcon + 2 * r.m1_mcon_end, net)

    def pin(self, net, left, bottom, right, top, layer="li"):
        self.rect(layer, left, bottom, right, top, net)
        self.pins.append(Pin(net, layer, (snap(left), snap(bottom), snap(right), snap(top))))

    # FRAME
    def frame(self, width):
        """Taps under both rails, li1 rails, implants and the nwell for a cell of this width."""
        r, t = self.rules, self.template
        self.width = snap(width)
        height = t.height
        side = r.implant_enclosure

        self.rect("difftap", 0, -t.tap_half, width, t.tap_half, "VSS")
        self.rect("difftap", 0, height - t.tap_half, width, height + t.tap_half, "VDD")
        for x in self.site_centers():
            self.square("licon", x, 0, r.licon, "VSS")
            self.square("licon", x, height, r.licon, "VDD")
        rail = t.rail_li_width / 2
        self.rect("li", 0, -rail, width, rail, "VSS")
        self.rect("li", 0, height - rail, width, height + rail, "VDD")

        split, tap = t.implant_split, t.tap_implant_half
        self.rect("psdm", -side, -tap, width + side, tap)
        self.rect("nsdm", -side, tap, width + side, split)
        self.rect("psdm", -side, split, width + side, height - tap)
        self.rect("nsdm", -side, height - tap, width + side, height + tap)
        well = r.well_enclosure
        self.rect("nwm", -well, t.nwell_bottom, width + well, t.nwell_top)

    def site_centers(self):
        count = round(self.width / self.template.site_width)
        return [snap(self.template.site_width * (i + 0.5)) for i in range(count)]


# SHARED ROUTING
def grid_column(cell, x):
    """The li1 grid column nearest to x."""
    pitch, offset = cell.template.li_grid[0], cell.template.li_offset[0]
    return round(offset + pitch * round((x - offset) / pitch), 6)


def grid_pin(cell, net, x, bottom, top):
    """Pin over a contact's li1, widened to take in the nearest li1 grid column."""
    grid = grid_column(cell, x)
    half = cell.rules.li_width / 2
    cell.pin(net, min(x, grid) - half, bottom, max(x, grid) + half, top)


def wire(cell, net, left, bottom, right, top):
    """met1 wire from one mcon centre to another, the mux pair's width."""
    half = cell.rules.m1_width / 2 + 0.015
    cell.rect("m1", min(left, right) - half, min(bottom, top) - half,
              max(left, right) + half, max(bottom, top) + half, net)


def draw_columns(cell, x, strips, signals, rails, full_gates, pass_gates, selects, pad_offset):
    """Diffusion strips, contacts, supply columns and gates of a cell drawn in named columns.

    A pass gate whose nfet takes a select net has its nfet gate up to the middle row and
    its pfet gate from the upper pad row, with the complement's pad left of the gate at
    the upper row. The other pass gates mirror that at the lower row. Returns each pass
    gate's pad as (x, y, net).
    """
    low, mid, high = cell.template.rows()
    bottom, top = cell.nfet_gate_bottom, cell.pfet_gate_top

    # DIFFUSION
    for first, last in strips:
        cell.diffusion(x[first], x[last])

    # CONTACTS
    for name, net in signals.items():
        cell.signal_contacts(x[name], net)
    for name in rails:
        cell.supply_contact(x[name], "n")
        cell.supply_contact(x[name], "p")

    # GATES
    for name, net in full_gates.items():
        cell.gate(x[name], bottom, top, net)
    pads = {}
    for name, (n_net, p_net) in pass_gates.items():
        if n_net in selects:
            cell.gate(x[name], bottom, mid, n_net)
            cell.gate(x[name], high, top, p_net)
            pads[name] = (x[name] - pad_offset, high, p_net)
        else:
            cell.gate(x[name], bottom, low, n_net)
            cell.gate(x[name], mid, top, p_net)
            pads[name] = (x[name] + pad_offset, low, n_net)
        cell.poly_pad(*pads[name], reach=x[name])
    return pads

