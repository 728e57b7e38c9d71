import os
import subprocess
import sys

import pytest

from benches import datapath_devices as dd
from conftest import CASES, ROOT
from itsel.char.elmore import NetlistError, read_netlist


# DATA-PATH DEVICE COUNT
def count(case):
    return dd.datapath_devices(read_netlist((CASES / case).read_text()), "SN")


def test_count_of_eight_agrees_with_a_hand_count():
    assert count("mux_datapath_8.spice") == 8


def test_one_folded_device_counts_nine():
    assert count("mux_datapath_9.spice") == 9


@pytest.mark.parametrize("case, message", [
    ("garbled_line.spice", "cannot read"),
    ("no_select.spice", "no device drives"),
    ("two_subckts.spice", "second .subckt"),
    ("unknown_model.spice", "is no nfet_01v8"),
    ("empty.spice", "empty"),
])
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        count(case)


def test_a_netlist_without_devices_fails():
    with pytest.raises(NetlistError, match="no MOSFET"):
        dd.datapath_devices(read_netlist(".subckt x A Y\nR1 A Y 1k\n.ends\n"), "SN")


def bench(module, *arguments, env=None):
    return subprocess.run([sys.executable, "-m", f"benches.{module}", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_command_prints_the_figure_and_fails_on_a_missing_file(tmp_path):
    good = bench("datapath_devices", "--select", "SN", CASES / "mux_datapath_8.spice")
    assert (good.returncode, good.stdout) == (0, "datapath_devices = 8\n")
    missing = bench("datapath_devices", "--select", "SN", tmp_path / "none.spice")
    assert missing.returncode == 1 and missing.stdout == ""


# SUPPLY CURRENT AND RAIL CAPACITANCE
def run_bench(tmp_path, netlist, vdd="1.8"):
    env = {"SIGNOFF_HEADER": str(CASES / "models_none.spice"), "SIGNOFF_NETLIST": str(CASES / netlist),
           "SIGNOFF_VDD": vdd, "SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"]}
    return bench("supply_current", "--cell", "railcell", "--ports", "VDD VSS", env=env)


def figures(run):
    assert run.returncode == 0, run.stderr
    found = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(found) == {"supply_na", "rail_cap_ff"}
    return {name: float(value) for name, value in found.items()}


def test_capacitance_agrees_with_the_drawn_capacitor(tmp_path):
    values = figures(run_bench(tmp_path, "rail_cap_1f.spice"))
    assert values["rail_cap_ff"] == pytest.approx(1.0, rel=0.02)
    assert values["supply_na"] == pytest.approx(0.0, abs=1e-3)


def test_current_agrees_with_ohms_law(tmp_path):
    values = figures(run_bench(tmp_path, "rail_res_1meg.spice", vdd="1.8"))
    assert values["supply_na"] == pytest.approx(1800.0, rel=0.01)


def test_missing_environment_fails(tmp_path):
    run = bench("supply_current", "--cell", "railcell", "--ports", "VDD VSS",
                env={"PATH": os.environ["PATH"]})
    assert run.returncode == 1


def test_ngspice_error_fails(tmp_path):
    run = run_bench(tmp_path, "garbled_line.spice")
    assert run.returncode == 1 and run.stdout == ""
