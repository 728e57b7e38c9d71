import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def library():
    from itsel.layout.library import cells
    return cells()


@pytest.fixture(scope="session")
def mux_gds(tmp_path_factory, library):
    from itsel.layout.gds import write_gds
    folder = tmp_path_factory.mktemp("gds")
    return {name: write_gds(library[name].draw(), folder / f"{name}.gds")
            for name in ("mux2i_tg_2", "mux2i_ts_2", "tap")}


def read_pending():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def pending_miss(key):
    """xfail(strict=True) for a case listed as a miss on signoff/pending, else no mark."""
    reason = read_pending().get(key)
    return [pytest.mark.xfail(strict=True, reason=f"{key}: {reason}")] if reason else []
