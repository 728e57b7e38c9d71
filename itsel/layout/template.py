from dataclasses import dataclass

from c4m.pdk.sky130.pdkmaster import tech
from pdkmaster.technology import primitive as prm

PRIMS = tech.primitives
GRID = tech.grid


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def _spacing(first, second):
    for rule in PRIMS.__iter_type__(prm.Spacing):
        names = ({p.name for p in rule.primitives1}, {p.name for p in rule.primitives2 or ()})
        if names in (({first}, {second}), ({second}, {first})):
            return rule.min_space
    raise KeyError(f"no spacing rule between {first} and {second}")


@dataclass(frozen=True)
class Rules:
    """Rule values of the kit, read from c4m-pdk-sky130 where PDKMaster holds them."""

    gate_length: float = PRIMS["nfet_01v8"].computed.min_l
    diff_space: float = PRIMS["difftap"].min_space
    diff_licon_enclosure: float = PRIMS["licon"].min_bottom_enclosure[0].first
    diff_licon_end: float = 0.06                     # licon.5c, one direction
    tap_licon_end: float = 0.12                      # licon.7
    poly_width: float = PRIMS["poly"].min_width
    poly_space: float = PRIMS["poly"].min_space
    poly_diff_space: float = _spacing("difftap", "poly")
    endcap: float = PRIMS["nfet_01v8"].computed.min_polyactive_extension
    sd_length: float = PRIMS["nfet_01v8"].computed.min_sd_width
    contact_gate: float = PRIMS["nfet_01v8"].computed.min_contactgate_space
    licon: float = PRIMS["licon"].width
    licon_space: float = PRIMS["licon"].min_space
    poly_licon_side: float = PRIMS["licon"].min_bottom_enclosure[1].first
    poly_licon_end: float = PRIMS["licon"].min_bottom_enclosure[1].second
    li_licon_end: float = PRIMS["licon"].min_top_enclosure[0].second
    polylicon_diff: float = _spacing("licon", "difftap")
    polylicon_psdm: float = 0.11                     # licon.9
    li_width: float = PRIMS["li"].min_width
    li_space: float = PRIMS["li"].min_space
    mcon: float = PRIMS["mcon"].width
    mcon_space: float = PRIMS["mcon"].min_space
    m1_mcon_side: float = PRIMS["mcon"].min_top_enclosure[0].first
    m1_mcon_end: float = PRIMS["mcon"].min_top_enclosure[0].second
    m1_width: float = PRIMS["m1"].min_width
    m1_space: float = PRIMS["m1"].min_space
    implant_enclosure: float = PRIMS["difftap"].min_implant_enclosure[0].first
    well_enclosure: float = PRIMS["difftap"].min_well_enclosure[0].first
    well_ndiff_space: float = PRIMS["difftap"].min_substrate_enclosure.first
    npc_enclosure: float = 0.1                       # licon.15
    npc_space: float = 0.27                          # npc.2

    @property
    def pad_height(self):
        return snap(self.licon + 2 * self.poly_licon_end)

    @property
    def pad_width(self):
        return snap(self.licon + 2 * self.poly_licon_side)

    @property
    def polylicon_pdiff(self):
        # Magic's licon.9 + psdm.5a: psdm must clear the poly contact and still enclose the p-diffusion
        return snap(self.polylicon_psdm + self.implant_enclosure)

    @property
    def contacted_half_pitch(self):
        return snap(self.gate_length / 2 + self.contact_gate + self.licon / 2)


RULES = Rules()


@dataclass(frozen=True)
class Template:
    tracks: int
    track: float = 0.34
    site_width: float = 0.46
    site: str = "itsel_tall"
    rail_m1_width: float = 0.48
    rail_li_width: float = 0.34
    pin_layer: str = "li1"
    li_grid: tuple = (0.46, 0.34)
    li_offset: tuple = (0.23, 0.17)
    nfet_width: float = 1.3                          # kit _1 nfet 0.65 um, times the drive of 2
    pfet_width: float = 2.0                          # kit _1 pfet 1.0 um, times the drive of 2
    rules: Rules = RULES

    # VERTICAL STACK
    @property
    def height(self):
        return snap(self.tracks * self.track)

    @property
    def tap_half(self):
        return snap(self.rules.licon / 2 + self.rules.diff_licon_end)

    @property
    def ndiff_bottom(self):
        return snap(self.tap_half + self.rules.diff_space)

    @property
    def pdiff_top(self):
        return snap(self.height - self.tap_half - self.rules.diff_space)

    @property
    def row_pitch(self):
        r = self.rules
        return snap(r.pad_height / 2 + r.poly_space + r.poly_width / 2)

    def rows(self, nfet_width=None):
        """Poly contact rows L, M and U above an nfet of the given width."""
        r = self.rules
        top = self.ndiff_bottom + (nfet_width or self.nfet_width)
        low = snap(top + r.polylicon_diff + r.licon / 2)
        return low, snap(low + self.row_pitch), snap(low + 2 * self.row_pitch)

    def pfet_room(self, nfet_width=None):
        """Widest unfolded pfet above the three rows."""
        upper = self.rows(nfet_width)[2]
        bottom = upper + self.rules.licon / 2 + self.rules.polylicon_pdiff
        return snap(self.pdiff_top - bottom)

    def fits(self, nfet_width=None, pfet_width=None):
        return self.pfet_room(nfet_width) + 1e-9 >= (pfet_width or self.pfet_width)

    @property
    def ndiff_top(self):
        return snap(self.ndiff_bottom + self.nfet_width)

    @property
    def pdiff_bottom(self):
        return snap(self.pdiff_top - self.pfet_width)

    @property
    def row_l(self):
        return self.rows()[0]

    @property
    def row_m(self):
        return self.rows()[1]

    @property
    def row_u(self):
        return self.rows()[2]

    # WELLS AND IMPLANTS
    @property
    def nwell_bottom(self):
        low = self.ndiff_top + self.rules.well_ndiff_space
        high = self.pdiff_bottom - self.rules.well_enclosure
        return snap((low + high) / 2)

    @property
    def nwell_top(self):
        return snap(self.height + self.tap_half + self.rules.well_enclosure)

    @property
    def implant_split(self):
        """nsdm below, psdm above, between the U row contacts and the p-diffusion."""
        low = self.row_u + self.rules.licon / 2 + self.rules.polylicon_psdm
        high = self.pdiff_bottom - self.rules.implant_enclosure
        return snap((low + high) / 2)

    @property
    def tap_implant_half(self):
        low = self.tap_half + self.rules.implant_enclosure
        high = self.ndiff_bottom - self.rules.implant_enclosure
        return snap((low + high) / 2)

    # HORIZONTAL
    def sites(self, width):
        count = int(-(-round(width / self.site_width, 6) // 1))
        return count, snap(count * self.site_width)


# At 15 and 16 tracks the split select column's three poly contact rows leave room only for
# pfet 1.475 um and 1.815 um beside nfet 1.3 um, so 17 is the first height that fits.
def choose_tracks(low=15, high=18):
    for tracks in range(low, high + 1):
        if Template(tracks=tracks).fits():
            return Template(tracks=tracks)
    tallest = Template(tracks=high)
    return Template(tracks=high, pfet_width=tallest.pfet_room())


TEMPLATE = choose_tracks()
