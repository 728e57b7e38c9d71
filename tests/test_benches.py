import subprocess
import sys

import pytest

import datapath_devices as dd
import supply_current as sc
from conftest import CASES, ROOT


# DATA-PATH DEVICE COUNT
def count(case):
    return dd.datapath_devices((CASES / case).read_text(), "SN")


def test_count_of_eight_agrees_with_a_hand_count():
    assert count("mux_datapath_8.spice") == 8


def test_one_folded_device_counts_nine():
    assert count("mux_datapath_9.spice") == 9


@pytest.mark.parametrize("case, message", [
    ("garbled_line.spice", "cannot read"),
    ("no_select.spice", "no device drives"),
    ("two_subckts.spice", "one .subckt"),
    ("unknown_model.spice", "no MOSFET of the kit"),
    ("empty.spice", "one .subckt"),
])
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(dd.NetlistError, match=message):
        count(case)


def test_command_prints_the_figure_and_fails_on_a_missing_file(tmp_path):
    script = ROOT / "benches" / "datapath_devices.py"
    good = subprocess.run([sys.executable, script, "--select", "SN", CASES / "mux_datapath_8.spice"],
                          capture_output=True, text=True)
    assert (good.returncode, good.stdout) == (0, "datapath_devices = 8\n")
    missing = subprocess.run([sys.executable, script, "--select", "SN", tmp_path / "none.spice"],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and missing.stdout == ""


# SUPPLY CURRENT AND RAIL CAPACITANCE
def test_parse_reads_both_figures():
    assert sc.parse("x\nsupply_na = 2.5\nrail_cap_ff = 0.45\n") == {"supply_na": 2.5, "rail_cap_ff": 0.45}


@pytest.mark.parametrize("output", [
    "supply_na = 2.5\n",
    "supply_na = 2.5\nsupply_na = 3\nrail_cap_ff = 1\n",
    "supply_na = abc\nrail_cap_ff = 1\n",
    "supply_na = nan\nrail_cap_ff = 1\n",
    "",
])
def test_parse_refuses_missing_repeated_or_garbled_figures(output):
    with pytest.raises(ValueError):
        sc.parse(output)


def run_bench(tmp_path, netlist, vdd="1.8"):
    env = {"SIGNOFF_HEADER": str(CASES / "models_none.spice"), "SIGNOFF_NETLIST": str(CASES / netlist),
           "SIGNOFF_VDD": vdd, "SIGNOFF_DIR": str(tmp_path), "PATH": __import__("os").environ["PATH"]}
    return subprocess.run([sys.executable, ROOT / "benches" / "supply_current.py", "--cell", "railcell",
                           "--ports", "VDD VSS"], capture_output=True, text=True, env=env)


def figures(run):
    assert run.returncode == 0, run.stderr
    return sc.parse(run.stdout)


def test_capacitance_agrees_with_the_drawn_capacitor(tmp_path):
    values = figures(run_bench(tmp_path, "rail_cap_1f.spice"))
    assert values["rail_cap_ff"] == pytest.approx(1.0, rel=0.02)
    assert values["supply_na"] == pytest.approx(0.0, abs=1e-3)


def test_current_agrees_with_ohms_law(tmp_path):
    values = figures(run_bench(tmp_path, "rail_res_1meg.spice", vdd="1.8"))
    assert values["supply_na"] == pytest.approx(1800.0, rel=0.01)


def test_missing_environment_fails(tmp_path):
    run = subprocess.run([sys.executable, ROOT / "benches" / "supply_current.py", "--cell", "railcell",
                          "--ports", "VDD VSS"], capture_output=True, text=True, env={})
    assert run.returncode == 1


def test_ngspice_error_fails(tmp_path):
    run = run_bench(tmp_path, "garbled_line.spice")
    assert run.returncode == 1 and run.stdout == ""
