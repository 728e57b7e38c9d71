import math

import pytest

from conftest import CASES, ROOT
from itsel.char import characteriser as char, devices, elmore, spice
from itsel.study import mux_bench, mux_study as study


# DEVICE PARAMETERS
def test_effective_resistance_from_a_worked_delay():
    assert devices.effective_resistance(math.log(2) * 10e3 * 20e-15, 20e-15) == pytest.approx(10e3)
    for t50, load in ((0.0, 1e-15), (1e-12, 0.0), (-1e-12, 1e-15)):
        with pytest.raises(ValueError):
            devices.effective_resistance(t50, load)


def test_junction_from_worked_charges():
    vdd = 1.8
    base = 1e-15 * 1 * vdd + 1e-16 * 3 * vdd + 5e-17
    charges = {"base": base, "area": base + 1e-15 * 1 * vdd, "perimeter": base + 1e-16 * 2 * vdd}
    assert devices.junction(charges, vdd) == (pytest.approx(1e-15, rel=1e-9, abs=0),
                                              pytest.approx(1e-16, rel=1e-9, abs=0))
    with pytest.raises(ValueError):
        devices.junction({**charges, "area": base}, vdd)
    with pytest.raises(ValueError):
        devices.junction({**charges, "perimeter": base - 1e-18}, vdd)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = spice.corners()["tt"]
    return corner, devices.measure(corner, tmp_path_factory.mktemp("devices"))


def second_run(corner, folder, lines, names):
    deck = "\n".join([f"* second simulation at {corner.name}", spice.header(corner), *lines,
                      ".control", "tran 1p 3n", *[n for n in names if n.startswith("meas")],
                      *[spice.echo(n.split()[2]) for n in names if n.startswith("meas")],
                      ".endc", ".end", ""])
    return spice.figures(spice.run(deck, folder, "second"), [n.split()[2] for n in names])


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_resistance_scales_to_a_device_twice_as_wide(typical, tmp_path, kind):
    # The resistance is taken at one load under the study's ramp, so it is checked where it
    # holds: twice the width driving twice the load must give the same delay. The kit's
    # threshold shifts with width, which leaves a few percent between the two.
    corner, params = typical
    vdd, load = corner.vdd, 2 * devices.LOAD_F
    area, perimeter = 2 * devices.DRAIN[0], 2 * devices.DRAIN[1]
    drain = f"ad={area} as={area} pd={perimeter} ps={perimeter}"
    if kind == "nfet":
        lines = [f"Vg g 0 pwl(0 0 100p 0 {100e-12 + devices.RAMP_S:.4g} {vdd})",
                 f"Xd d g 0 0 {devices.MODELS['nfet']} w=2 l=0.15 {drain}", f".ic v(d)={vdd}"]
        edges = "rise=1 targ v(d) val={half} fall=1"
    else:
        lines = [f"Vdd vdd 0 {vdd}", f"Vg g 0 pwl(0 {vdd} 100p {vdd} {100e-12 + devices.RAMP_S:.4g} 0)",
                 f"Xd d g vdd vdd {devices.MODELS['pfet']} w=2 l=0.15 {drain}", ".ic v(d)=0"]
        edges = "fall=1 targ v(d) val={half} rise=1"
    lines.append(f"C1 d 0 {load}")
    measure = f"meas tran t50 trig v(g) val={vdd / 2} " + edges.format(half=vdd / 2)
    values = second_run(corner, tmp_path, lines, [measure])
    device = params[kind]
    predicted = math.log(2) * device.r_per_um / 2 * (load + device.cj * area + device.cjsw * perimeter)
    assert values["t50"] == pytest.approx(predicted, rel=0.05, abs=0)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_junction_predicts_another_drain(typical, tmp_path, kind):
    # The drain of an off device sweeps from 0 to VDD of reverse bias, as in the devices deck.
    corner, params = typical
    vdd = corner.vdd
    if kind == "nfet":
        lines, ramp, terminals = [], f"pwl(0 0 1n {vdd})", "0 0 0"
    else:
        lines, ramp, terminals = [f"Vdd vdd 0 {vdd}"], f"pwl(0 {vdd} 1n 0)", "vdd vdd vdd"
    lines.append(f"Vr r 0 {ramp}")
    for name, (area, perimeter) in (("base", devices.GEOMETRIES["base"]), ("other", (3.0, 6.0))):
        lines += [f"V{name} r d{name} 0",
                  f"X{name} d{name} {terminals} {devices.MODELS[kind]} w=1 l=0.15 ad={area} as={area} "
                  f"pd={perimeter} ps={perimeter}"]
    values = second_run(corner, tmp_path, lines, ["meas tran qbase integ i(Vbase) from=0 to=1n",
                                                  "meas tran qother integ i(Vother) from=0 to=1n"])
    device = params[kind]
    predicted = abs(values["qbase"]) + (device.cj * 2.0 + device.cjsw * 3.0) * vdd
    assert abs(values["qother"]) == pytest.approx(predicted, rel=0.02, abs=0)


# MUX BENCH
def test_kit_ports_map_to_our_pins():
    text = ".subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y\n.ends\n"
    mapping = mux_bench.ports(text, "sky130_fd_sc_hd__mux2i_1")
    assert dict(mapping) == {"A0": "B", "A1": "A", "S": "S", "VGND": "VSS", "VNB": "VSS",
                             "VPB": "VDD", "VPWR": "VDD", "Y": "Y"}
    assert mux_bench.instance("x", mapping) == "Xdut b a s 0 0 vdd vdd y x"


@pytest.mark.parametrize("header", [".subckt cell A B S Y VDD VSS EXTRA", ".subckt cell A S Y VDD VSS",
                                    ".subckt other A B S Y VDD VSS"])
def test_unknown_or_missing_ports_fail(header):
    with pytest.raises(spice.SpiceError):
        mux_bench.ports(header + "\n.ends\n", "cell")


def test_sequence_toggles_y_on_every_measured_edge(library):
    cell = library["mux2i_tg_2"]
    values = dict((pin.upper(), value) for pin, value in mux_bench.START.items())
    y = char.outputs_of(cell, values)["Y"]
    for pin, value, edge in mux_bench.SEQUENCE:
        values[pin.upper()] = value
        after = char.outputs_of(cell, values)["Y"]
        if edge:
            assert after != y and edge == ("rise" if after else "fall")
        y = after
    assert [e for _, _, e in mux_bench.SEQUENCE if e] == ["fall", "rise", "fall", "rise", "rise", "fall"]


def test_energy_from_a_worked_charge():
    vdd, load, window = 1.8, 5e-15, mux_bench.STEP
    leak = -1e-9
    charge = -(10e-15 * vdd / vdd + 1e-9 * window)
    rising = mux_bench.energy(charge, leak, vdd, load, True)
    assert rising == pytest.approx(10e-15 * vdd - load * vdd * vdd, rel=1e-9, abs=0)
    assert mux_bench.energy(charge, leak, vdd, load, False) == pytest.approx(10e-15 * vdd, rel=1e-9, abs=0)


def test_bench_leakage_of_the_resistor_case(monkeypatch, tmp_path):
    # The transients need a mux that switches, so the loads are dropped and only the
    # leakage deck runs. A held low puts VDD across the 1 Mohm from VDD to A, which draws
    # 1.8 V^2 / 1 Mohm = 3.24 uW in the four states of B and S, and A held high draws nothing.
    monkeypatch.setattr(mux_bench, "LOADS", ())
    corner = spice.corners()["tt"]
    assert corner.vdd == 1.8
    leakage = mux_bench.measure("leak_mux", CASES / "leak_mux.spice", corner, tmp_path)["leakage"]
    assert len(leakage) == 8
    for state, power in leakage.items():
        if state.startswith("a0"):
            assert power == pytest.approx(3.24e-6, rel=1e-6, abs=0), state
        else:
            assert abs(power) < 1e-12, state


def test_a_mux_whose_output_never_switches_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="d_a_fall"):
        mux_bench.measure("stuck_mux", CASES / "stuck_mux.spice", spice.corners()["tt"], tmp_path)


# STUDY
def test_load_is_added_inside_the_subcircuit():
    text = study.with_load(".subckt x Y VSS\nR1 Y VSS 1k\n.ends x\n", 5e-15)
    assert text.splitlines()[2] == "Cstudy_load Y VSS 5e-15"
    with pytest.raises(elmore.NetlistError):
        study.with_load(".subckt x Y VSS\n.ends\n.subckt y Y\n.ends\n", 5e-15)


def test_textbook_ratios_are_the_lectures():
    found = study.textbook()
    assert found["tg_a_fall"] == pytest.approx(12) and found["tg_a_rise"] == pytest.approx(12)
    assert found["ts_a_fall"] == pytest.approx(17) and found["ts_a_rise"] == pytest.approx(16)


def test_revision_names_a_commit():
    assert len(study.revision().split()[0]) == 12


def test_our_gmin_is_the_one_signoff_uses():
    import tomllib
    options = tomllib.loads((ROOT / "signoff" / "itsel.toml").read_text())["spice"]["options"]
    assert f"gmin={spice.GMIN:g}" in options.split()


def test_devices_of_counts_models_and_widths(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A Y VDD VSS\n"
                    "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"
                    "X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                    "X2 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    assert study.devices_of(path) == "pfet_01v8_hvt 1 (x2), nfet_01v8 0.65 (x1)"
    path.write_text(".subckt c A Y\nR1 A Y 1k\n.ends\n")
    with pytest.raises(RuntimeError):
        study.devices_of(path)
