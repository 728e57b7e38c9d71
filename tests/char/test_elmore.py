import pytest
from pytest import approx

from conftest import CASES, ROOT
from itsel.char.elmore import (DeviceParams, NetlistError, Transition, TransitionError, extracted,
                          load_netlist, read_netlist, spice_value, textbook)

# Round numbers that keep the hand calculations short, not kit values.
PARAMS = {"nfet": DeviceParams(r_per_um=1000, cj=1e-15, cjsw=1e-16),
          "pfet": DeviceParams(r_per_um=3000, cj=2e-15, cjsw=2e-16)}
UPPER = "M0 Y A X VSS sky130_fd_pr__nfet_01v8 w="
LOWER = "M1 X B VSS VSS sky130_fd_pr__nfet_01v8 w="


def close(value):
    # Drop the default absolute tolerance of approx, because 1e-12 is most of a delay in seconds.
    return approx(value, rel=1e-9, abs=0)


def source(name):
    """The lecture's unit-sized mux netlists are the study's inputs; the rest are test cases."""
    if name in ("mux_tg", "mux_ts"):
        return ROOT / "cells" / "mux2i" / f"lecture_{name[4:]}_unit.spice"
    return CASES / f"elmore_{name}.spice"


def edited(name, *edits):
    text = source(name).read_text()
    for old, new in edits:
        assert old in text, f"{old!r} is not in {source(name).name}"
        text = text.replace(old, new)
    return text


def case(name, *edits):
    return read_netlist(edited(name, *edits))


def inputs(edge, changed="A", **others):
    final = 1 if edge == "fall" else 0
    return Transition({changed: final, **others}, changed)


# LECTURE MUX
@pytest.mark.parametrize("form, fall, rise", [("tg", 12, 12), ("ts", 17, 16)])
@pytest.mark.parametrize("other", [0, 1])
def test_mux_forms_give_the_lecture_figures(form, fall, rise, other):
    netlist = case(f"mux_{form}")
    assert textbook(netlist, "Y", inputs("fall", B=other, S=1)) == ("fall", approx(fall))
    assert textbook(netlist, "Y", inputs("rise", B=other, S=1)) == ("rise", approx(rise))


@pytest.mark.parametrize("form, fall, rise", [("tg", 12, 12), ("ts", 17, 16)])
@pytest.mark.parametrize("other", [0, 1])
def test_b_side_matches_by_symmetry(form, fall, rise, other):
    netlist = case(f"mux_{form}")
    assert textbook(netlist, "Y", inputs("fall", "B", A=other, S=0)) == ("fall", approx(fall))
    assert textbook(netlist, "Y", inputs("rise", "B", A=other, S=0)) == ("rise", approx(rise))


def test_output_drawn_as_two_islands_still_counts_every_terminal():
    # Y's n side joins exactly two nfets in series, like N1N, but a port never merges.
    split = ("MA3 Y SN", "MA3 YP SN"), ("MB3 Y S", "MB3 YP S"), (".ends", "RY Y YP 0\n.ends")
    for form, fall, rise in (("tg", 12, 12), ("ts", 17, 16)):
        netlist = case(f"mux_{form}", *split)
        assert textbook(netlist, "Y", inputs("fall", B=0, S=1)) == ("fall", approx(fall))
        assert textbook(netlist, "Y", inputs("rise", B=0, S=1)) == ("rise", approx(rise))


# MERGED DIFFUSION
@pytest.mark.parametrize("upper, lower, expected", [
    (2, 2, 10 * 1 + 2 / 2),
    (3, 2, 11 * (1 / 3 + 1 / 2) + 3 / 2),
    (2, 3, 10 * (1 / 2 + 1 / 3) + 3 / 3),
])
def test_stack_node_counts_the_wider_device_once(upper, lower, expected):
    netlist = case("nand2", (UPPER + "2", UPPER + str(upper)), (LOWER + "2", LOWER + str(lower)))
    assert textbook(netlist, "Y", inputs("fall", B=1)) == ("fall", approx(expected))


def test_third_device_on_the_stack_node_counts_every_width():
    netlist = case("nand2", (".ends", "M4 X VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"))
    assert textbook(netlist, "Y", inputs("fall", B=1)) == ("fall", approx(10 * 1 + 5 / 2))


def test_nfet_and_pfet_on_one_node_count_both_widths():
    netlist = case("inverter")
    assert textbook(netlist, "Y", inputs("fall")) == ("fall", approx(6 / 2))
    assert textbook(netlist, "Y", inputs("rise")) == ("rise", approx(6 / 2))


def test_hvt_pfet_is_a_pfet():
    netlist = case("inverter", ("pfet_01v8 w=4", "pfet_01v8_hvt w=4"))
    assert textbook(netlist, "Y", inputs("rise")) == ("rise", approx(3))


# EXTRACTED MODE AGAINST HAND CALCULATIONS
def test_ladder_matches_the_hand_calculation():
    netlist = case("ladder")
    drain = 1e-15 * 0.5 + 1e-16 * 2
    middle = 1e-15 + 0.5e-15
    output = 2e-15 + 2e-15 * 0.4 + 2e-16 * 1.8
    fall = drain * 2000 + middle * 2100 + output * 2300
    rise = (drain + middle + output) * 3000
    assert extracted(netlist, "Y", inputs("fall"), PARAMS) == ("fall", close(fall))
    assert extracted(netlist, "Y", inputs("rise"), PARAMS) == ("rise", close(rise))


def test_zero_ohm_resistor_merges_its_nodes():
    netlist = case("ladder", ("R1 y__m Y 200", "R1 y__m Y 0"))
    fall = 0.7e-15 * 2000 + (1.5e-15 + 3.16e-15) * 2100
    assert extracted(netlist, "Y", inputs("fall"), PARAMS) == ("fall", close(fall))


def test_loop_matches_the_hand_solution():
    # Unit current into m splits 100 against 200 + 300, so 1/6 of it raises Y by 300 above x.
    # The 0.5f between x and m counts at both of its ends.
    netlist = case("loop")
    fall = 1.5e-15 * 1000 + 2.5e-15 * (1000 + 300 / 6) + 4e-15 * (1000 + 300 * 300 / 600)
    assert extracted(netlist, "Y", inputs("fall"), PARAMS) == ("fall", close(fall))
    assert extracted(netlist, "Y", inputs("rise"), PARAMS) == ("rise", close(8e-15 * 3000))


# EXTRACTED MUX
@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_strap_capacitance_slows_the_output(edge):
    doubled = case("mux_tg_extracted", ("Cs1n n1__n VSS 0.15f", "Cs1n n1__n VSS 0.3f"),
                   ("Cs1p n1__p VSS 0.15f", "Cs1p n1__p VSS 0.3f"))
    transition = inputs(edge, B=0, S=1)
    base = extracted(case("mux_tg_extracted"), "Y", transition, PARAMS)
    assert extracted(doubled, "Y", transition, PARAMS)[1] > base[1]


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_unstrapped_pieces_act_as_separate_nodes(edge):
    unstrapped = ("Rs1 n1__n n1__p 60\n", "")
    separate = case("mux_tg_extracted", unstrapped, ("n1__n", "n1n"), ("n1__p", "n1p"))
    transition = inputs(edge, B=0, S=1)
    strapped = extracted(case("mux_tg_extracted"), "Y", transition, PARAMS)
    tristate = extracted(separate, "Y", transition, PARAMS)
    cut = extracted(case("mux_tg_extracted", unstrapped), "Y", transition, PARAMS)
    assert cut == (edge, close(tristate[1]))
    assert strapped[1] < tristate[1]


@pytest.mark.parametrize("nfet, message", [
    (DeviceParams(r_per_um=0, cj=1e-15, cjsw=1e-16), "r_per_um above 0"),
    (DeviceParams(r_per_um=1000, cj=-1e-18, cjsw=1e-16), "no negative capacitance"),
    (DeviceParams(r_per_um=1000, cj=1e-15, cjsw=-1e-18), "no negative capacitance"),
])
def test_bad_device_parameters_fail(nfet, message):
    with pytest.raises(ValueError, match=message):
        extracted(case("ladder"), "Y", inputs("fall"), PARAMS | {"nfet": nfet})


def test_missing_device_parameters_fail():
    with pytest.raises(ValueError, match="no pfet parameters"):
        extracted(case("ladder"), "Y", inputs("fall"), {"nfet": PARAMS["nfet"]})


# READING
@pytest.mark.parametrize("word, value", [
    ("1.2e-15", 1.2e-15), ("0.3f", 0.3e-15), ("4P", 4e-12), ("3n", 3e-9), ("2u", 2e-6),
    ("5m", 5e-3), ("5MEG", 5e6), ("1.5k", 1500), (".5", 0.5),
])
def test_values_take_spice_suffixes(word, value):
    assert spice_value(word) == close(value)


@pytest.mark.parametrize("old, new, message", [
    ("w=2 l", "w=2x l", "line 3: malformed value '2x'"),
    ("w=2 l", "w=0 l", "line 3: M0 needs w above 0"),
    ("w=2 l=0.15", "l=0.15", "line 3: M0 has no w"),
    ("l=0.15\nM1", "l=0.15 nf=2\nM1", "line 3: cannot read 'nf=2'"),
    ("pfet_01v8 w=4", "pfet_01v8_lvt w=4", "line 4: sky130_fd_pr__pfet_01v8_lvt is no"),
    (".ends inverter", "R0 Y A -1\n.ends inverter", "line 5: R0 has a negative value"),
    (".ends inverter", "C0 Y VSS 1f 2f\n.ends inverter", "line 5: cannot read"),
    (".ends inverter", "Q0 Y A VSS npn\n.ends inverter", "line 5: cannot read"),
    (".end\n", "M2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.end\n", "line 6: .* outside"),
    (".ends inverter", ".subckt other A\n.ends inverter", "line 5: second .subckt"),
    (".ends inverter\n", "", "line 5: .subckt inverter has no .ends"),
    (".ends inverter\n.end\n", "", "^.subckt inverter has no .ends"),
    (".subckt inverter A Y VDD VSS", "* no header", "line 3: .* outside"),
    ("* Inverter at unit sizing", "+ w=1", "line 1: continuation"),
])
def test_unreadable_netlists_fail(old, new, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(edited("inverter", (old, new)))


@pytest.mark.parametrize("text, message", [("", "empty"), ("* only a comment\n\n", "empty")])
def test_empty_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(text)


@pytest.mark.parametrize("name, message", [
    ("garbled", "line 4: cannot read 'M1 Y A VDD'"),
    ("unknown_model", "line 3: nokit_nfet is no"),
    ("absent", "cannot read .*elmore_absent.spice"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        load_netlist(CASES / f"elmore_{name}.spice")


# TRANSITIONS
@pytest.mark.parametrize("name, output, transition, message", [
    ("both_rails", "Y", inputs("fall"), "net y is joined to both rails"),
    ("mux_tg", "Y", inputs("fall", B=0, S=0), "does not switch"),
    ("mux_tg", "Y", inputs("fall", "S", A=0, B=1), "single-stage transitions only"),
    ("mux_tg", "Y", inputs("fall", S=1), "gate b of MB0 is undetermined"),
    ("mux_tg", "Y", Transition({"A": 1, "B": 0, "S": 1}, "C"), "changed input c"),
    ("mux_tg", "Y", inputs("fall", B=2, S=1), "cannot set input b"),
    ("mux_tg", "Y", inputs("fall", B=0, S=1, SN=0), "cannot set input sn"),
    ("mux_tg", "SN", inputs("fall", B=0, S=1), "sn is no output"),
    ("mux_tg", "Y", inputs("fall", B=0, S=1, Y=0), "y is no output"),
])
def test_bad_transitions_fail(name, output, transition, message):
    with pytest.raises(TransitionError, match=message):
        textbook(case(name), output, transition)


def test_floating_output_fails():
    netlist = case("inverter", ("M1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15\n", ""))
    with pytest.raises(TransitionError, match="output y is undetermined"):
        textbook(netlist, "Y", inputs("fall"))


@pytest.mark.parametrize("header, message", [
    (".subckt inverter A Y VDD VSS VGND", "found 2"),
    (".subckt inverter A Y VDD", "found 0"),
])
def test_source_needs_exactly_one_rail_port(header, message):
    netlist = case("inverter", (".subckt inverter A Y VDD VSS", header))
    with pytest.raises(TransitionError, match=message):
        textbook(netlist, "Y", inputs("fall"))
    assert textbook(netlist, "Y", inputs("rise")) == ("rise", approx(3))


def test_input_tied_to_a_rail_fails():
    netlist = case("inverter", (".ends", "R0 A VSS 10\n.ends"))
    with pytest.raises(TransitionError, match="net a is driven to both 0 and 1"):
        textbook(netlist, "Y", inputs("fall"))


def test_rail_piece_cut_from_its_port_fails():
    piece = ("M0 Y A VSS VSS", "M0 Y A VSS__t1 VSS")
    with pytest.raises(TransitionError, match="not joined to the rail port"):
        textbook(case("inverter", piece), "Y", inputs("fall"))
    wired = case("inverter", piece, (".ends", "R0 VSS__t1 VSS 5\n.ends"))
    assert textbook(wired, "Y", inputs("fall")) == ("fall", approx(3))
