import math
from dataclasses import dataclass

from . import spice

RAMP_S = 100e-12                                     # 0 to 100 % input ramp of the study
LOAD_F = 20e-15
WIDTH_UM = 1.0
DRAIN = (0.29, 2.58)                                 # ad um2, pd um of the resistance device
GEOMETRIES = {"base": (1.0, 3.0), "area": (2.0, 3.0), "perimeter": (1.0, 5.0)}   # ad um2, pd um
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


@dataclass(frozen=True)
class DeviceParams:
    r_per_um: float                                  # ohm um
    cj: float                                        # F per um2
    cjsw: float                                      # F per um
    cg: float = 0.0                                  # F per um2 of gate, overlaps included


# R is measured as the kit's cells use a device: 1 um driven by the study's ramp into LOAD_F,
# R = t50 / (ln 2 * C). Junctions come from an off drain at three geometries, so that the
# gate overlap cancels in the differences.
def effective_resistance(t50, load):
    if t50 <= 0 or load <= 0:
        raise ValueError(f"t50 {t50} and load {load} must be positive")
    return t50 / (math.log(2) * load)


def junction(charges, vdd):
    """cj and cjsw from the drain charges of the three geometries."""
    (area_base, perimeter_base), (area, _), (_, perimeter) = (
        GEOMETRIES["base"], GEOMETRIES["area"], GEOMETRIES["perimeter"])
    cj = (charges["area"] - charges["base"]) / vdd / (area - area_base)
    cjsw = (charges["perimeter"] - charges["base"]) / vdd / (perimeter - perimeter_base)
    if cj <= 0 or cjsw <= 0:
        raise ValueError(f"junction capacitances must be positive, got cj {cj} and cjsw {cjsw}")
    return cj, cjsw


def deck(corner):
    vdd = corner.vdd
    drain = f"ad={DRAIN[0]} as={DRAIN[0]} pd={DRAIN[1]} ps={DRAIN[1]}"
    lines = [f"* nfet_01v8 and pfet_01v8 parameters at {corner.name}", spice.header(corner),
             f"Vdd vdd 0 {vdd}", f"Vlow gn 0 pwl(0 0 100p 0 {100e-12 + RAMP_S:.4g} {vdd})",
             f"Vhigh gp 0 pwl(0 {vdd} 100p {vdd} {100e-12 + RAMP_S:.4g} 0)",
             f"Xrn dn gn 0 0 {MODELS['nfet']} w={WIDTH_UM} l=0.15 {drain}",
             f"Cn dn 0 {LOAD_F:.4g}",
             f"Xrp dp gp vdd vdd {MODELS['pfet']} w={WIDTH_UM} l=0.15 {drain}",
             f"Cp dp 0 {LOAD_F:.4g}",
             f".ic v(dn)={vdd} v(dp)=0",
             f"Vrampn rn 0 pwl(0 0 1n {vdd})",
             f"Vrampp rp 0 pwl(0 {vdd} 1n 0)"]
    for name, (area, perimeter) in GEOMETRIES.items():
        lines += [f"Vjn_{name} rn jn_{name} 0",
                  f"Xjn_{name} jn_{name} 0 0 0 {MODELS['nfet']} w={WIDTH_UM} l=0.15 "
                  f"ad={area} as={area} pd={perimeter} ps={perimeter}",
                  f"Vjp_{name} rp jp_{name} 0",
                  f"Xjp_{name} jp_{name} vdd vdd vdd {MODELS['pfet']} w={WIDTH_UM} l=0.15 "
                  f"ad={area} as={area} pd={perimeter} ps={perimeter}"]
    lines += [f"Vgn gn_ramp 0 pwl(0 0 1n {vdd})", f"Xgn 0 gn_ramp 0 0 {MODELS['nfet']} w={WIDTH_UM} l=0.15",
              f"Vgp gp_ramp 0 pwl(0 {vdd} 1n 0)",
              f"Xgp vdd gp_ramp vdd vdd {MODELS['pfet']} w={WIDTH_UM} l=0.15"]
    lines += [".control", "set num_threads=1", "tran 1p 3n",
              "meas tran qgn integ i(Vgn) from=0 to=1n", "meas tran qgp integ i(Vgp) from=0 to=1n",
              spice.echo("qgn"), spice.echo("qgp"),
              f"meas tran tn trig v(gn) val={vdd / 2} rise=1 targ v(dn) val={vdd / 2} fall=1",
              f"meas tran tp trig v(gp) val={vdd / 2} fall=1 targ v(dp) val={vdd / 2} rise=1",
              spice.echo("tn"), spice.echo("tp")]
    for name in GEOMETRIES:
        lines += [f"meas tran qn_{name} integ i(Vjn_{name}) from=0 to=1n",
                  f"meas tran qp_{name} integ i(Vjp_{name}) from=0 to=1n",
                  spice.echo(f"qn_{name}"), spice.echo(f"qp_{name}")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(corner, folder):
    """DeviceParams of nfet and pfet at one corner."""
    names = ["tn", "tp", "qgn", "qgp"] + [f"q{kind}_{g}" for kind in "np" for g in GEOMETRIES]
    values = spice.figures(spice.run(deck(corner), folder, f"devices_{corner.name}"), names)
    params = {}
    for kind, letter in (("nfet", "n"), ("pfet", "p")):
        # The pfet drain falls from VDD, so its charge is negative.
        charges = {g: abs(values[f"q{letter}_{g}"]) for g in GEOMETRIES}
        cj, cjsw = junction(charges, corner.vdd)
        load = LOAD_F + cj * DRAIN[0] + cjsw * DRAIN[1]
        resistance = effective_resistance(values[f"t{letter}"], load)
        gate = abs(values[f"qg{letter}"]) / corner.vdd / (WIDTH_UM * 0.15)
        params[kind] = DeviceParams(r_per_um=resistance * WIDTH_UM, cj=cj, cjsw=cjsw, cg=gate)
    return params
