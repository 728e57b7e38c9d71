from itsel.layout.template import RULES, TEMPLATE, Template, choose_tracks, snap


def test_template_values():
    t = TEMPLATE
    assert (t.tracks, t.height) == (17, 5.78)
    assert (t.site, t.site_width) == ("itsel_tall", 0.46)
    assert t.rail_m1_width == 0.48
    assert t.pin_layer == "li1"
    assert (t.li_grid, t.li_offset) == ((0.46, 0.34), (0.23, 0.17))
    assert (t.nfet_width, t.pfet_width) == (1.3, 2.0)


def test_stack_keeps_the_kit_rules():
    t, r = TEMPLATE, RULES
    low, mid, high = t.rows()
    assert snap(low - r.licon / 2 - t.ndiff_top) == r.polylicon_diff
    assert snap(mid - low) == snap(high - mid) == snap(r.pad_height / 2 + r.poly_space + r.poly_width / 2)
    assert t.pdiff_bottom - (high + r.licon / 2) >= r.polylicon_pdiff
    assert t.ndiff_top + r.well_ndiff_space <= t.nwell_bottom <= t.pdiff_bottom - r.well_enclosure
    assert high + r.licon / 2 + r.polylicon_psdm <= t.implant_split
    assert t.implant_split <= t.pdiff_bottom - r.implant_enclosure
    assert t.ndiff_bottom - t.tap_half == r.diff_space
    assert snap(t.height - t.tap_half - t.pdiff_top) == r.diff_space


def test_height_is_the_fewest_tracks_that_hold_the_mux_devices():
    assert not Template(tracks=16).fits()
    assert Template(tracks=17).fits()
    assert choose_tracks().tracks == 17


def test_pfet_room_limit():
    t = Template(tracks=17)
    room = t.pfet_room()
    assert room == 2.155
    assert t.fits(pfet_width=room)
    assert not t.fits(pfet_width=snap(room + 0.005))


def test_wider_nfet_takes_room_from_the_pfet():
    t = Template(tracks=17)
    assert t.pfet_room(1.4) == snap(t.pfet_room(1.3) - 0.1)


def test_too_wide_for_every_height_takes_the_largest_unfolded_pfet():
    chosen = choose_tracks(15, 16)
    assert chosen.tracks == 16
    assert chosen.pfet_width == Template(tracks=16).pfet_room() == 1.815


def test_sites_round_up():
    assert TEMPLATE.sites(0.46) == (1, 0.46)
    assert TEMPLATE.sites(0.465) == (2, 0.92)
