import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The documents that `make study` writes are its outputs: each study writes its own before
# the next starts, and the datasheets come before the report.
STUDY_OUTPUTS = ("doc/*_study.rst", "doc/study.rst", "doc/datasheets", "tests/cases/datasheets")


def revision():
    """The commit that the run was made from, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                *(f":(exclude){path}" for path in STUDY_OUTPUTS)], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the commit of this run: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")
