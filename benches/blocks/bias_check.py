# The bias cell's pump references against the currents that the pumps are sized for
#
# Reads the block bench bias_zout's log (the bias cell into consumer diodes, operating point)
# and checks the two pump references, ibias_cpi_ua and ibias_cpp_ua, within 5 % of the
# 3.75 uA and 12.5 uA that the pumps' code ladders, the pump table (rtl/pump_table.svh) and
# the pfd_cp bench's own mirrors assume (xschem/bias.sch: 3 and 10 units of one mirror).
# Prints each current and its error; exits 1 with "pump reference current out of bounds"
# when either is outside, and with its own message when the log or a figure is missing.
#
#   python3 benches/blocks/bias_check.py build/signoff/bias_check/spec/bias_zout/tt/run.log
#
# make bias-check runs bias_zout at tt (about 30 s) and then this.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ferband_meas import MeasureError, logparse  # noqa: E402

DESIGN_UA = {"ibias_cpi_ua": 3.75, "ibias_cpp_ua": 12.5}
TOLERANCE = 0.05


def errors(figures):
    """{name: relative error} of each pump reference against its design current."""
    result = {}
    for name, design in DESIGN_UA.items():
        value = figures[name]
        if not value == value or value <= 0:
            raise MeasureError(f"{name} reads {value!r} uA")
        result[name] = value / design - 1
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: bias_check.py BIAS_ZOUT_LOG", file=sys.stderr)
        return 2
    try:
        figures = logparse.read_figures(Path(argv[1]), list(DESIGN_UA))
        found = errors(figures)
    except (MeasureError, OSError) as error:
        print(f"bias check: cannot read the pump references: {error}", file=sys.stderr)
        return 1
    outside = []
    for name, error in found.items():
        print(f"{name} = {figures[name]:.4f}")
        print(f"{name.replace('_ua', '')}_error_pct = {100 * error:.2f}")
        if abs(error) > TOLERANCE:
            outside.append(f"{name} {figures[name]:.3f} uA against {DESIGN_UA[name]} uA")
    if outside:
        print("bias check: pump reference current out of bounds (" + "; ".join(outside)
              + f", limit {100 * TOLERANCE:.0f} %)")
        return 1
    print("bias check: both pump references within 5 % of their design currents")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
