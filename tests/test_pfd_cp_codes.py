"""pfd_cp runs the smallest pump codes of the chip's table, and says so in its header."""

import re
from pathlib import Path

from ferband_meas import pumptable

ROOT = Path(__file__).resolve().parents[1]


def deck_codes(text):
    match = re.search(r"^\.param ci=(\d+) cpc=(\d+)\s*$", text, re.MULTILINE)
    assert match, "benches/pfd_cp.sp has no '.param ci=N cpc=M' line"
    return int(match.group(1)), int(match.group(2))


def test_deck_runs_the_tables_smallest_codes():
    integral, proportional = pumptable.read((ROOT / "rtl" / "pump_table.svh").read_text())
    text = (ROOT / "benches" / "pfd_cp.sp").read_text()
    assert deck_codes(text) == (min(integral), min(proportional))
    header = " ".join(line.lstrip("* ") for line in text.splitlines()[:8])
    assert f"integral {min(integral)} and proportional {min(proportional)};" in header
