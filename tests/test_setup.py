import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

MAKE = shutil.which("make")
TOOLS = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "signoff", "flock")


# A make above this one passes its settings down in MAKEFLAGS, where they would win over
# the test's own, so the test's make starts without them.
def make(*args, path=None, **settings):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(settings)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([MAKE, "--no-print-directory", *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def tools_but(tmp_path, *missing, system="/usr/bin:/bin"):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool not in missing:
            (folder / tool).symlink_to(shutil.which(tool))
    return f"{folder}:{system}" if system else str(folder)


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
    other = tmp_path / "python3"
    other.write_text("#!/bin/sh\nexit 1\n")
    other.chmod(0o755)
    done = make("venv", ITSEL_VENV=str(tmp_path / "venv"), SYSTEM_PYTHON=str(other))
    assert done.returncode != 0 and f"make: {other} must be Python 3.11" in done.stderr
    assert not (tmp_path / "venv").exists()


def shown_python(path):
    done = make("-n", "--eval", "show-python: ; $(info python=$(SYSTEM_PYTHON))", "show-python", path=path)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()[0].removeprefix("python=")


def test_python3_alone_is_taken_where_python3_11_is_missing(tmp_path):
    path = tools_but(tmp_path, system="")
    (tmp_path / "bin" / "python3").symlink_to(sys.executable)
    assert shown_python(path) == str(tmp_path / "bin" / "python3")


def test_python3_11_is_taken_before_python3(tmp_path):
    path = tools_but(tmp_path, system="")
    (tmp_path / "bin" / "python3").symlink_to(sys.executable)
    (tmp_path / "bin" / "python3.11").symlink_to(sys.executable)
    assert shown_python(path) == str(tmp_path / "bin" / "python3.11")


def test_no_python_stops_make_at_its_first_line(tmp_path):
    done = make("-n", "venv", path=tools_but(tmp_path, system=""))
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.splitlines()[0].endswith("*** no python3.11 or python3 on PATH.  Stop.")
