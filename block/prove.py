import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "adder4x8.v"
LIBERTY = ROOT / "lib" / "itsel__tt_025C_1v80.lib"
LOG = ROOT / "build" / "proof" / "adder4x8.log"             # build/block is the flow's
TOP = "adder4x8"
PROVED = "SAT proof finished - no model found: SUCCESS!"
TIMEOUT = 300                                        # s
COUNTEREXAMPLE = re.compile(r"^\s*\\in_(\w+)\s+(\d+)\s", re.M)

REFERENCE = f"""module {TOP}_reference (A, B, C, D, S);
  input [7:0] A, B, C, D;
  output [9:0] S;
  assign S = A + B + C + D;
endmodule
"""

# The miter compares the flattened netlist with the reference, and sat proves that no
# input vector sets its trigger. check -assert stops the run first on a net with two
# drivers or none. read_liberty skips cells with an output of no function, because the
# kit's clock gates (dlclkp, sdlclkp) give GCLK none. A netlist that uses a skipped cell
# still fails, at hierarchy -check.
SCRIPT = """read_liberty -ignore_miss_func "{liberty}"
read_verilog "{netlist}"
hierarchy -check -top {top}
check -assert
flatten
read_verilog "{reference}"
proc
miter -equiv -flatten -make_assert {top}_reference {top} miter
hierarchy -top miter
sat -verify -prove-asserts -show-ports miter
"""


class ProofError(RuntimeError):
    pass


def prove(netlist, liberty=LIBERTY, log=LOG):
    """Runs the proof and returns the yosys log, or raises ProofError saying why it failed."""
    netlist = Path(netlist)
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ProofError("yosys is not on PATH, so the proof cannot run")
    if not netlist.is_file():
        raise ProofError(f"netlist {netlist} does not exist (python block/adder4x8.py writes it)")
    liberty = Path(liberty)
    if not liberty.is_file():
        raise ProofError(f"Liberty {liberty} does not exist")
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "reference.v").write_text(REFERENCE)
        (folder / "prove.ys").write_text(SCRIPT.format(
            liberty=liberty.resolve(), netlist=netlist.resolve(), top=TOP,
            reference=folder / "reference.v"))
        try:
            run = subprocess.run([yosys, "-s", str(folder / "prove.ys")], capture_output=True,
                                 text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ProofError(f"yosys did not finish the proof in {TIMEOUT} s") from None
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0 or PROVED not in text:
        raise ProofError(f"{netlist} is not proved equal to A + B + C + D (log in {log}):\n"
                         f"  {reason(text, run.returncode)}")
    return text


def reason(text, code):
    lines = text.splitlines()
    errors = [line.strip() for line in lines if "ERROR:" in line]
    found = errors[:1] or [f"yosys exited with {code} without a proof"]
    if "check -assert" in found[0]:
        found += [line.strip() for line in lines if line.startswith("Warning:")]
    vector = COUNTEREXAMPLE.findall(text)
    if vector:
        found.append("counterexample " + " ".join(f"{port}={value}" for port, value in vector))
    return "\n  ".join(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/prove.py")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--log", default=str(LOG))
    args = parser.parse_args(argv)
    try:
        prove(args.netlist, args.liberty, args.log)
    except ProofError as error:
        print(f"proof FAILED: {error}", file=sys.stderr)
        return 1
    print(f"proof passed: {args.netlist} computes S = A + B + C + D (log in {args.log})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
