"""What the plot scripts print about the run they draw from: a path as the project names it,
and how the run simulated its cells (from the cells.spice that signoff leaves beside a log)."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def shown(path):
    """The path relative to the project's root where it lies inside it, else as given."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def netlist_words(folder):
    """How the run beside its log simulated the cells, from the cells.spice that signoff left there."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        return "ngspice; the run's cells.spice is not beside its log, so its netlists are not named"
    extracted = re.findall(r"^\* (\S+), extracted by the project$", cells.read_text(errors="replace"), re.MULTILINE)
    if not extracted:
        return "ngspice on the schematic netlists"
    return f"ngspice on the extracted layout of {', '.join(extracted)} and the schematics of the other cells"
