import os
import shutil
import subprocess

import pytest

from conftest import ROOT

TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "signoff")


def make(*args, path=None, **settings):
    environment = {**os.environ, **settings}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def tools_but(tmp_path, *missing):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool not in missing:
            (folder / tool).symlink_to(shutil.which(tool))
    return f"{folder}:/usr/bin:/bin"


# MACHINE
@pytest.mark.parametrize("missing", [("magic",), ("ngspice", "signoff")])
def test_a_missing_tool_stops_make_at_its_first_line(tmp_path, missing):
    done = make("-n", "venv", path=tools_but(tmp_path, *missing))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.splitlines()[0].endswith(f"*** missing on this machine: {' '.join(missing)}.  Stop.")


def test_every_tool_on_path_passes_the_check_and_clean_needs_none(tmp_path):
    assert make("-n", "venv", path=tools_but(tmp_path)).returncode == 0
    done = make("-n", "clean", path="/usr/bin:/bin")
    assert done.returncode == 0 and done.stdout.strip() == "rm -rf build"


@pytest.mark.parametrize("name, value, message", [
    ("PDK_ROOT", "", "PDK_ROOT must name the folder that holds sky130A"),
    ("PDK_ROOT", "{tmp}", "PDK_ROOT must name the folder that holds sky130A"),
    ("FLOW_HOME", "", "FLOW_HOME must name the flow folder"),
    ("FLOW_HOME", "{tmp}", "FLOW_HOME must name the flow folder"),
])
def test_a_missing_kit_or_flow_stops_make(tmp_path, name, value, message):
    done = make("-n", "venv", **{name: value.format(tmp=tmp_path)})
    assert done.returncode != 0 and message in done.stderr.splitlines()[0]


# PYTHON ENVIRONMENT
def pins():
    done = make("-s", "-f", "Makefile", "--eval", "show-pins: ; @echo $(PINS)", "show-pins")
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_a_stamp_with_the_same_pins_is_touched_and_nothing_installed(tmp_path):
    stamp = tmp_path / "itsel-pins.txt"
    stamp.write_text(pins() + "\n")
    os.utime(stamp, (0, 0))
    done = make("venv", ITSEL_VENV=str(tmp_path))
    assert done.returncode == 0 and "installing" not in done.stdout + done.stderr
    assert stamp.stat().st_mtime > (ROOT / "pyproject.toml").stat().st_mtime
    assert not (tmp_path / "bin").exists()


def test_a_python_other_than_3_11_makes_no_environment(tmp_path):
    other = next((path for path in ("/usr/bin/python3.13", "/usr/bin/python3") if
                  subprocess.run([path, "-c", "import sys; sys.exit(sys.version_info[:2] == (3, 11))"]).returncode == 0),
                 None)
    assert other, "the machine has no python3 other than 3.11 to try"
    done = make("venv", ITSEL_VENV=str(tmp_path / "venv"), SYSTEM_PYTHON=other)
    assert done.returncode != 0 and f"make: {other} must be Python 3.11" in done.stderr
    assert not (tmp_path / "venv").exists()
