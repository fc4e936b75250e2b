"""Self-checking logic bench"""
# Runs the Icarus reset test, then each case of benches/logic/tb_logic.sv around the chip
# model with the committed table, and prints one line a case, what a case records, the
# count of failed checks (failures) and the reset test's unknown bits (unknown_outputs). It
# exits 0 when every run finished, whatever the cases found, and non-zero when a run could
# not start, crashed, timed out or printed something it could not read; then it prints no
# figures.
#
#   python3 benches/logic/logic_bench.py --reset build/logic/tb_reset.vvp \
#       --bench build/logic/tb_logic.vvp [--table tests/cases/model_table_tt.txt] [--only NAME]

import argparse
import copy
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import model_sim  # noqa: E402
from ferband_meas.checks import MeasureError  # noqa: E402

DIVIDE = 16
STEP_CYCLES = 64
FINAL_CYCLES = 128
SEARCH_EDGES = 2             # the search counts both feedback edges
TEST_CYCLES = 1024
ACCEPTED_HZ = (56.25e6, 62.5e6)
REF_FREQ_UNIT_HZ = 0.25e6
RUN_TIMEOUT_S = 900
MARGIN_COUNTS = 3.0          # least distance of a self-test decision from its threshold


def log(message):
    print(f"logic_bench: {message}", flush=True)


# ---- Table figures ----

def frequency(table, band, vi):
    """The oscillator model's F(band, vi): linear between the vi levels, ends extended."""
    levels, values = table.vi_level, table.f[band]
    segment = 0
    while segment < len(levels) - 2 and vi > levels[segment + 1]:
        segment += 1
    slope = (values[segment + 1] - values[segment]) / (levels[segment + 1] - levels[segment])
    return values[segment] + slope * (vi - levels[segment])


def nearest_band(table, ref_hz):
    """The band whose frequency at vmid is nearest 16·f_ref."""
    target = DIVIDE * ref_hz
    return min(range(32), key=lambda band: abs(frequency(table, band, table.vmid) - target))


def search_count(table, band, ref_hz, cycles):
    """Edges the search expects from a band at vmid over `cycles` reference cycles."""
    return SEARCH_EDGES * cycles * frequency(table, band, table.vmid) / (DIVIDE * ref_hz)


def next_band_case(table, low_hz=ACCEPTED_HZ[0], high_hz=ACCEPTED_HZ[1]):
    """A reference in low_hz..high_hz whose floor code c is certain and whose neighbour c + 1 is nearer.

    A count reads the floor or the ceiling of its expected value. Over 64 cycles, c keeps its
    bit for certain when it expects 129 or more, and c + 1 drops its bit for certain at 128 or
    less; over 128 cycles c + 1 is kept for certain when, read one high, it still lies nearer
    256 than c read one low: n(c) + n(c + 1) >= 514. Each of the three margins is linear in
    1/f_ref, so the least of them is largest at an end of the range or where two of them
    cross; the pair and reference of the largest least margin are taken.
    """
    best = None
    for floor in range(31):
        high, low = frequency(table, floor, table.vmid), frequency(table, floor + 1, table.vmid)
        # margins as a + b·u, u = 1 / (16 f_ref)
        lines = [(-129.0, SEARCH_EDGES * STEP_CYCLES * high),
                 (128.0, -SEARCH_EDGES * STEP_CYCLES * low),
                 (-514.0, SEARCH_EDGES * FINAL_CYCLES * (high + low))]
        u_low, u_high = 1.0 / (DIVIDE * high_hz), 1.0 / (DIVIDE * low_hz)
        candidates = [u_low, u_high]
        for index, (a1, b1) in enumerate(lines):
            for a2, b2 in lines[index + 1:]:
                if b1 != b2:
                    u = (a2 - a1) / (b1 - b2)
                    if u_low <= u <= u_high:
                        candidates.append(u)
        for u in candidates:
            margin = min(a + b * u for a, b in lines)
            if best is None or margin > best[0]:
                best = (margin, floor, 1.0 / (DIVIDE * u))
    margin, floor, ref_hz = best
    if margin <= 0:
        raise MeasureError(f"no band pair has a certain floor code and a nearer neighbour between "
                           f"{low_hz / 1e6:g} and {high_hz / 1e6:g} MHz (best margin {margin:.3f} counts)")
    steps = [search_count(table, band, ref_hz, STEP_CYCLES) for band in (floor, floor + 1)]
    finals = [search_count(table, band, ref_hz, FINAL_CYCLES) for band in (floor, floor + 1)]
    return ref_hz, floor, margin, steps, finals


# ---- Self-test tables and their expected flags ----

def scaled(table, bands, factor):
    changed = copy.deepcopy(table)
    for band in bands:
        changed.f[band] = [value * factor for value in table.f[band]]
    return changed


def non_monotonic_table(table, band=20):
    """Band `band` takes the frequencies of band - 2: higher than its neighbour below."""
    changed = copy.deepcopy(table)
    changed.f[band] = list(table.f[band - 2])
    return changed, band, 0b00001


def overlap_table(table, band=10, fraction=0.1):
    """Bands from `band` on lowered so band's top overlaps the band before by `fraction` of a step."""
    low_before = frequency(table, band - 1, table.vlo)
    high, low = frequency(table, band, table.vhi), frequency(table, band, table.vlo)
    # overlap = fraction · step: g·high − low_before = fraction · (low_before − g·low)
    factor = (1.0 + fraction) * low_before / (high + fraction * low)
    return scaled(table, range(band, 32), factor), band, 0b00010


def top_band_table(table, top_hz=990e6):
    """Every band lowered so band 0 reaches only top_hz at vhi."""
    factor = top_hz / frequency(table, 0, table.vhi)
    return scaled(table, range(32), factor), 0, 0b01000


def self_test_expectation(table, ref_hz, ref_freq):
    """The self-test's flags on expected counts: (fail, first band, causes); raises on a close call."""
    low = [TEST_CYCLES * frequency(table, band, table.vlo) / (DIVIDE * ref_hz) for band in range(32)]
    high = [TEST_CYCLES * frequency(table, band, table.vhi) / (DIVIDE * ref_hz) for band in range(32)]
    close = []

    def below(value, threshold, what):
        if abs(value - threshold) < MARGIN_COUNTS:
            close.append(what)
        return value < threshold

    for band in range(32):
        causes = 0
        if band > 0:
            if (not below(low[band], low[band - 1], f"lo {band}")
                    or not below(high[band], high[band - 1], f"hi {band}")):
                causes |= 0b00001
            if below(4 * (high[band] - low[band - 1]), low[band - 1] - low[band], f"overlap {band}"):
                causes |= 0b00010
        # in counts: n·ref_freq against 230400 and 256000
        if band == 31 and not below(low[31], 230400 / ref_freq + 1e-9, "900 MHz"):
            causes |= 0b00100
        if band == 0 and below(high[0], 256000 / ref_freq, "1000 MHz"):
            causes |= 0b01000
        if close:
            raise MeasureError(f"self-test case too close to call at {', '.join(close)}")
        if causes:
            return 1, band, causes
    return 0, 0, 0


# ---- Runs ----

class RunFailed(Exception):
    pass


def run_vvp(vvp, arguments, log_path, done_line):
    """Run vvp; return its text and wall time; raise RunFailed on any failure to finish."""
    command = ["vvp", "-n", str(Path(vvp).resolve())] + arguments
    started = time.monotonic()
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=log_path.parent)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"vvp did not finish in {RUN_TIMEOUT_S} s") from None
    except OSError as error:
        raise RunFailed(f"vvp could not start: {error}") from None
    wall = time.monotonic() - started
    text = run.stdout + run.stderr
    log_path.write_text(text)
    fatal = [line for line in text.splitlines() if line.startswith("FATAL") or "VVP ERROR" in line]
    if run.returncode != 0 or fatal or done_line not in text.splitlines():
        detail = "\n".join(fatal[:5]) or text[-1500:]
        raise RunFailed(f"exit {run.returncode}, see {log_path}:\n{detail}")
    return text, wall


def figure(text, name, log_path):
    """One 'name = integer' line of a run, exactly once."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RunFailed(f"{log_path}: {len(found)} '{name} = N' lines, one expected")
    return int(found[0])


def cases(table):
    """(name, what, arguments, limit_us) for every case."""
    ref = 60e6
    open_band = nearest_band(table, ref)
    open_hz = frequency(table, open_band, table.vmid) / DIVIDE
    next_hz, floor, margin, steps, finals = next_band_case(table)
    listed = []
    for mhz in (56.25, 60.0, 62.5):
        band = nearest_band(table, mhz * 1e6)
        error = frequency(table, band, table.vmid) / (DIVIDE * mhz * 1e6) - 1.0
        listed.append((f"search_{mhz:g}MHz".replace(".", "_"),
                       f"search at {mhz:g} MHz lands on band {band} ({error * 100:+.2f} % at vmid, "
                       f"{search_count(table, band, mhz * 1e6, FINAL_CYCLES):.2f} expected over 128 cycles)",
                       ["+case=search", f"+ref_mhz={mhz:.12g}", f"+expect_band={band}"], 100))
    listed.append(("search_next_band",
                   f"reference {next_hz / 1e6:.6f} MHz: floor code {floor} certain ({steps[0]:.2f} and "
                   f"{steps[1]:.2f} expected over 64 cycles), band {floor + 1} nearer ({finals[0]:.2f} and "
                   f"{finals[1]:.2f} over 128); least margin {margin:.3f} counts",
                   ["+case=search", f"+ref_mhz={next_hz / 1e6:.12g}", f"+expect_band={floor + 1}",
                    f"+expect_floor={floor}"], 100))
    high_hz = 1.02 * frequency(table, 0, table.vhi) / DIVIDE
    low_hz = 0.98 * frequency(table, 31, table.vlo) / DIVIDE
    listed.append(("unreachable_high", f"reference {high_hz / 1e6:.4f} MHz, 2 % above band 0 at vhi; the hold",
                   ["+case=search_fail", f"+ref_mhz={high_hz / 1e6:.12g}", "+expect_band=0"], 200))
    listed.append(("unreachable_low", f"reference {low_hz / 1e6:.4f} MHz, 2 % below band 31 at vlo; the hold",
                   ["+case=search_fail", f"+ref_mhz={low_hz / 1e6:.12g}", "+expect_band=31"], 200))
    band_60 = nearest_band(table, ref)
    listed.append(("feedback_stuck", "feedback held low through the search and 2,000 cycles of the wait; "
                   f"then running: a new search, lock on band {band_60}",
                   ["+case=feedback_stuck", "+ref_mhz=60", f"+expect_band={band_60}"], 200))
    for slip, cycles in ((0.005, 8000), (0.001, 8000)):
        listed.append((f"slip_{slip * 100:g}_percent".replace(".", "_"),
                       f"loop open at band {open_band}, reference {slip * 100:g} % above {open_hz / 1e6:.4f} MHz",
                       ["+case=open_loop", f"+ref_mhz={open_hz * (1 + slip) / 1e6:.12g}", f"+band={open_band}",
                        f"+cycles={cycles}", f"+slip={slip}"], 400))
    listed.append(("swallow_two_open", "locked, pumps held off, two feedback edges swallowed 300 cycles apart",
                   ["+case=swallow", "+ref_mhz=60", "+edges=2", "+loop=open"], 300))
    listed.append(("swallow_one_open", "locked, pumps held off, one feedback edge swallowed",
                   ["+case=swallow", "+ref_mhz=60", "+edges=1", "+loop=open"], 300))
    listed.append(("swallow_one_closed", "locked, loop closed, one feedback edge swallowed",
                   ["+case=swallow", "+ref_mhz=60", "+edges=1", "+loop=closed"], 300))
    listed.append(("locked_20000", "locked for 20,000 reference cycles, counters wrapping",
                   ["+case=locked_long", "+ref_mhz=60", "+cycles=20000"], 600))
    listed.append(("drift_relock", "oscillator table ramped by -6 % over 60 us after lock, relock set",
                   ["+case=drift", "+ref_mhz=60", "+drift_percent=-6", "+ramp_us=60"], 400))
    listed.append(("reference_stop", "reference stopped after lock",
                   ["+case=reference_stop", "+ref_mhz=60"], 200))
    # Clock gaps at each phase of the search and in lock, each ending locked on its band
    # with no register write; the end band at a reference that band 0 reaches only with vi
    # above vmid (halfway from vmid to vhi)
    end_hz = (frequency(table, 0, table.vmid) + frequency(table, 0, table.vhi)) / (2 * DIVIDE)
    gaps = [("gap_reference_binary", "reference stopped 2 us, 20 cycles into the first binary step",
             60e6, band_60, "reference", "binary", 2000, 20),
            ("gap_reference_final", "reference stopped 0.2 us, 40 cycles into the final pair's floor count",
             60e6, band_60, "reference", "final", 200, 40),
            ("gap_feedback_binary", "feedback held low 1 us from 50 cycles into the first binary step, "
             "over its window's close", 60e6, band_60, "feedback", "binary", 1000, 50),
            ("gap_feedback_final", "feedback held low 1 us, 40 cycles into the final pair's floor count",
             60e6, band_60, "feedback", "final", 1000, 40),
            ("gap_reference_end_band", f"reference {end_hz / 1e6:.4f} MHz (band 0 at vmid..vhi): reference "
             "stopped 0.2 us, 40 cycles into the end-band count", end_hz, 0, "reference", "end_band", 200, 40),
            ("gap_feedback_end_band", f"reference {end_hz / 1e6:.4f} MHz: feedback held low 1 us, 40 cycles "
             "into the end-band count", end_hz, 0, "feedback", "end_band", 1000, 40),
            ("gap_reference_lock", "reference stopped 2 us while locked", 60e6, band_60, "reference", "lock", 2000, 0),
            ("gap_oscillator_lock", "oscillator output held low 5 us while locked", 60e6, band_60, "oscillator",
             "lock", 5000, 0)]
    for name, what, hz, band, clock, phase, gap_ns, into in gaps:
        listed.append((name, what, ["+case=gap", f"+ref_mhz={hz / 1e6:.12g}", f"+expect_band={band}",
                                    f"+clock={clock}", f"+phase={phase}", f"+gap_ns={gap_ns}", f"+into={into}"],
                       300))
    listed.append(("vi_stuck_far", "locked, vi comparators held inactive, relock cleared, reference +16 %: "
                   "vi rails, lock never again, lost_lock stays",
                   ["+case=vi_stuck", "+ref_mhz=60", "+step_percent=16", "+cycles=8000"], 400))
    return listed


def self_test_cases(table, folder):
    """(name, what, arguments, limit_us) for the self-test, each with its own table file."""
    ref_hz = 60e6
    ref_freq = 240
    if abs(ref_freq * REF_FREQ_UNIT_HZ - ref_hz) > 1:
        raise MeasureError("the self-test cases need ref_freq's reset value at their reference")
    listed = []
    variants = [("bist_good", "good table", table, None, None)]
    for name, what, maker in (("bist_non_monotonic", "band 20 at band 18's frequencies", non_monotonic_table),
                              ("bist_overlap", "bands 10 on lowered to a tenth of a step's overlap", overlap_table),
                              ("bist_top_band", "every band lowered so band 0 reaches 990 MHz", top_band_table)):
        changed, band, cause = maker(table)
        variants.append((name, what, changed, band, cause))
    for name, what, changed, band, cause in variants:
        fail, first, causes = self_test_expectation(changed, ref_hz, ref_freq)
        if band is not None and (fail, first, causes) != (1, band, cause):
            raise MeasureError(f"{name}: the table gives fail {fail}, band {first}, cause {causes:05b}, "
                               f"not band {band} cause {cause:05b}")
        path = Path(model_sim.write_table(changed, folder / f"{name}.txt")).resolve()
        listed.append((name, f"{what}: expect fail {fail}, band {first}, cause {causes:05b}",
                       ["+case=bist", "+ref_mhz=60", f"+expect_fail={fail}", f"+expect_band={first}",
                        f"+expect_cause={causes}"], 2000, path))
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset", required=True, help="compiled reset test (tb_reset.vvp)")
    parser.add_argument("--bench", required=True, help="compiled logic bench (tb_logic.vvp)")
    parser.add_argument("--table", default=str(ROOT / "tests" / "cases" / "model_table_tt.txt"))
    parser.add_argument("--out", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--only", action="append", help="run only these cases (no figures printed)")
    options = parser.parse_args()
    out = Path(options.out)
    (out / "tables").mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        for path in (options.reset, options.bench, options.table):
            if not Path(path).is_file():
                raise RunFailed(f"missing {path}")
        table = model_sim.read_table(options.table)
        table_path = Path(model_sim.write_table(table, out / "tables" / "table.txt")).resolve()
        listed = [entry + (table_path,) for entry in cases(table)]
        listed += self_test_cases(table, out / "tables")
    except (MeasureError, RunFailed) as error:
        log(f"cannot set up the cases: {error}")
        return 1
    if options.only:
        unknown = set(options.only) - {entry[0] for entry in listed}
        if unknown:
            log(f"no case {', '.join(sorted(unknown))}")
            return 2
        listed = [entry for entry in listed if entry[0] in options.only]

    # Reset test
    failed_runs = []
    unknown_outputs = None
    try:
        text, wall = run_vvp(options.reset, [], out / "reset.log", "reset test done")
        unknown_outputs = figure(text, "unknown_outputs", out / "reset.log")
        log(f"reset test: {unknown_outputs} unknown bits, {wall:.1f} s")
    except RunFailed as error:
        log(f"reset test: {error}")
        failed_runs.append("reset")

    # Cases, one run each
    failures = 0
    lines = []
    for index, (name, what, arguments, limit_us, path) in enumerate(listed, start=1):
        log(f"case {index} of {len(listed)}: {name}: {what}")
        log_path = out / f"{name}.log"
        try:
            text, wall = run_vvp(options.bench, [f"+table={path}", f"+name={name}", f"+limit_us={limit_us}"]
                                 + arguments, log_path, "tb_logic done")
            found = figure(text, "failures", log_path)
            simulated = re.findall(r"^simulated_us = ([0-9.]+)$", text, re.MULTILINE)
            verdict = re.findall(rf"^case {re.escape(name)}: (pass|FAIL \(.*\))$", text, re.MULTILINE)
            missed = re.findall(r"^check (\w+): FAIL \((.*)\)$", text, re.MULTILINE)
            if len(simulated) != 1 or len(verdict) != 1:
                raise RunFailed(f"{log_path}: no single 'simulated_us' and 'case {name}' line")
            if (found == 0) != (verdict[0] == "pass") or (found == 0) != (not missed):
                raise RunFailed(f"{log_path}: failures = {found} disagrees with its check lines")
        except RunFailed as error:
            log(f"case {name}: the run did not finish: {error}")
            failed_runs.append(name)
            continue
        failures += found
        log(f"case {name}: {float(simulated[0]):.1f} us simulated, {wall:.1f} s wall, {found} failed checks")
        for record in re.findall(r"^record: (.*)$", text, re.MULTILINE):
            log(f"case {name}: {record}")
        if missed:
            line = f"case {name}: FAIL ({'; '.join(f'{check}: {seen}' for check, seen in missed)})"
        else:
            line = f"case {name}: pass"
        lines.append(line)
        print(line, flush=True)

    log(f"{len(lines)} cases in {time.monotonic() - started:.0f} s")
    if failed_runs:
        log(f"runs that did not finish: {', '.join(failed_runs)}; no figures")
        return 1
    if options.only:
        log("a partial run prints no figures")
        return 0
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
