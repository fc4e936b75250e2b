# Model runner
#
# The model's table (Table, write_table, read_table), compiling its benches with Icarus
# (compile), and two runs: the whole chip from reset (lock_run) and the analog model alone
# from the transistor loop bench's start with a phase step (step_run). Each run reads its
# files back strictly and raises ferband_meas.MeasureError on a failed or unfinished
# simulation. The table format and the model are described in docs/model.md.

import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ferband_meas.checks import MeasureError  # noqa: E402

MODEL = ROOT / "model"
BENCHES = ROOT / "benches" / "model"
RTL = ROOT / "rtl"
BANDS = 32
LEVELS = 5
MAX_OFFSETS = 32             # model_table.svh's TABLE_OFFSETS
CODES = range(1, 16)
BLOCKS = ["pfd_model", "charge_pump_model", "loop_filter_model", "oscillator_model", "divider_model",
          "vi_monitor_model"]
SCALARS = ("vdd", "vref", "vmid", "vlo", "vhi", "ci_f", "cp_f", "rp_ohm", "t_reset_s", "r_switch_ohm")
POSITIVE = ("vdd", "ci_f", "cp_f", "rp_ohm", "t_reset_s", "r_switch_ohm")
# A run stops at this multiple of its simulated time in wall seconds, with a floor
TIMEOUT_FLOOR_S = 120


def log(message):
    print(f"model_sim: {message}", flush=True)


@dataclass
class Table:
    """One corner's model table; charges in C, frequencies in Hz, voltages in V."""
    corner: str
    vdd: float
    vref: float
    vmid: float
    vlo: float
    vhi: float
    ci_f: float
    cp_f: float
    rp_ohm: float
    t_reset_s: float
    r_switch_ohm: float
    offsets: list                   # s, signed (fb minus ref at the detector), increasing, zero among them
    integral: dict                  # code -> charge per event (C, into the filter) at each offset, measured codes
    proportional: dict
    droop: list                     # [(V, factor)], increasing V
    vi_level: list                  # five increasing V
    f: dict                         # band -> five Hz, at the vi levels, vp = vref
    kp: dict                        # band -> Hz/V at vref
    comments: list = field(default_factory=list)   # header lines, without '#'

    def check(self):
        """Raise unless every figure is there and makes sense."""
        if not re.fullmatch(r"\S+", str(self.corner)):
            raise MeasureError(f"table: corner must be one word, not {self.corner!r}")
        for name in SCALARS:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasureError(f"table: {name} must be a number, not {value!r}")
            if name in POSITIVE and value <= 0:
                raise MeasureError(f"table: {name} must be above zero, not {value!r}")
        if not self.vlo < self.vmid < self.vhi:
            raise MeasureError(f"table: vlo {self.vlo} < vmid {self.vmid} < vhi {self.vhi} does not hold")
        self.check_offsets()
        for name in ("integral", "proportional"):
            pump = getattr(self, name)
            if not pump:
                raise MeasureError(f"table: no {name} pump charges")
            for code, charges in pump.items():
                if code not in CODES:
                    raise MeasureError(f"table: {name} code {code!r} outside 1..15")
                if len(charges) != len(self.offsets) or not all(_finite(value) for value in charges):
                    raise MeasureError(f"table: {name} code {code} needs {len(self.offsets)} charges, "
                                       f"not {charges!r}")
                up, dn = _lead_slopes(self.offsets, charges)
                if not (up > 0 and dn > 0):
                    raise MeasureError(f"table: {name} code {code}: the charge must rise with the offset over "
                                       f"each side's two largest offsets (up {up:.4g} A, dn {dn:.4g} A)")
        self.check_droop()
        if len(self.vi_level) != LEVELS or any(b <= a for a, b in zip(self.vi_level, self.vi_level[1:])):
            raise MeasureError(f"table: {LEVELS} increasing vi levels needed, not {self.vi_level!r}")
        for band in range(BANDS):
            if band not in self.f:
                raise MeasureError(f"table: no frequencies for band {band}")
            if band not in self.kp:
                raise MeasureError(f"table: no kp for band {band}")
            if len(self.f[band]) != LEVELS or not all(_positive(value) for value in self.f[band]):
                raise MeasureError(f"table: band {band} needs {LEVELS} frequencies above zero")
            if not (isinstance(self.kp[band], (int, float)) and math.isfinite(self.kp[band])):
                raise MeasureError(f"table: kp of band {band} must be a number")
        extra = set(self.f) - set(range(BANDS)) or set(self.kp) - set(range(BANDS))
        if extra:
            raise MeasureError(f"table: bands {sorted(extra)} outside 0..31")
        return self


    def check_offsets(self):
        """Raise unless the offsets increase, hold zero, have two or more either side of it, and fit the model."""
        offsets = self.offsets
        if not (isinstance(offsets, (list, tuple)) and all(_finite(value) for value in offsets)):
            raise MeasureError(f"table: offsets must be numbers, not {offsets!r}")
        if len(offsets) > MAX_OFFSETS:
            raise MeasureError(f"table: {len(offsets)} offsets, the model takes {MAX_OFFSETS} at most")
        if any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise MeasureError(f"table: offsets must increase, not {offsets!r}")
        if 0.0 not in offsets:
            raise MeasureError("table: zero offset must be among the offsets")
        if sum(value < 0 for value in offsets) < 2 or sum(value > 0 for value in offsets) < 2:
            raise MeasureError(f"table: at least two offsets either side of zero are needed, not {offsets!r}")

    def check_droop(self):
        """Raise unless the droop's levels increase inside 0..vdd from vlo or below to vhi or
        above, its factors are not negative, and its factor at vmid is above zero."""
        if len(self.droop) < 3:
            raise MeasureError(f"table: {len(self.droop)} droop points, at least 3 needed")
        if not all(len(point) == 2 and all(_finite(value) for value in point) for point in self.droop):
            raise MeasureError(f"table: droop points must be pairs of numbers, not {self.droop!r}")
        voltages = [point[0] for point in self.droop]
        if any(b <= a for a, b in zip(voltages, voltages[1:])):
            raise MeasureError(f"table: droop voltages must increase, not {voltages!r}")
        if voltages[0] < 0 or voltages[-1] > self.vdd:
            raise MeasureError(f"table: droop levels {voltages[0]} to {voltages[-1]} V outside 0..vdd {self.vdd} V")
        if voltages[0] > self.vlo or voltages[-1] < self.vhi:
            raise MeasureError(f"table: droop levels {voltages[0]} to {voltages[-1]} V do not reach vlo and vhi")
        negative = [point for point in self.droop if point[1] < 0]
        if negative:
            raise MeasureError(f"table: droop factors must not be negative: {negative!r}")
        if not droop_factor(self, self.vmid) > 0:
            raise MeasureError("table: the droop factor at vmid must be above zero")


def _lead_slopes(offsets, charges):
    """(up, dn) slopes (A) of a charge curve over its two largest positive and its two most negative offsets."""
    up = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    dn = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    return up, dn


def pump_curve(table, name, code):
    """A pump's charge per event (C) at the table's offsets at any code 0..15, as the model fills it:
    linear in code between measured codes at each offset, zero at code 0, along the last measured
    segment above the last measured code."""
    measured = getattr(table, name)
    if code not in range(16):
        raise MeasureError(f"code {code!r} outside 0..15")
    if code == 0:
        return [0.0] * len(table.offsets)
    if code in measured:
        return list(measured[code])
    codes = sorted(measured)
    points = [0] + codes
    curves = {0: [0.0] * len(table.offsets), **measured}
    if code > codes[-1]:
        low, high = points[-2], points[-1]
    else:
        high = min(value for value in codes if value > code)
        low = max(value for value in points if value < code)
    share = (code - low) / (high - low)
    return [a + (b - a) * share for a, b in zip(curves[low], curves[high])]


def pump_charge(table, name, code, offset):
    """Q_code(offset) (C): linear between the tabulated offsets, along the end segments beyond them."""
    curve = pump_curve(table, name, code)
    offsets = table.offsets
    index = 1
    while index < len(offsets) - 1 and offset > offsets[index]:
        index += 1
    low, high = index - 1, index
    return curve[low] + (curve[high] - curve[low]) * (offset - offsets[low]) / (offsets[high] - offsets[low])


def lead_currents(table, name, code):
    """(I_up, I_dn) in A at a code: the currents that flow before an event's second edge."""
    return _lead_slopes(table.offsets, pump_curve(table, name, code))


def droop_factor(table, voltage):
    """The droop factor as the model takes it: linear between the levels, zero outside them and at 0 V and vdd."""
    voltages = [point[0] for point in table.droop]
    if voltage <= 0 or voltage >= table.vdd or voltage < voltages[0] or voltage > voltages[-1]:
        return 0.0
    return float(numpy.interp(voltage, voltages, [point[1] for point in table.droop]))


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def _positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def number(value):
    """A float as the shortest text that reads back to it."""
    return repr(float(value))


def render_table(table):
    """The table's text."""
    table.check()
    lines = [f"# {line}" if line else "#" for line in table.comments]
    lines.append(f"corner {table.corner}")
    lines += [f"{name} {number(getattr(table, name))}" for name in SCALARS]
    lines.append("offsets_s " + " ".join(number(value) for value in table.offsets))
    for name in ("integral", "proportional"):
        for code in sorted(getattr(table, name)):
            lines.append(f"{name} {code} " + " ".join(number(value) for value in getattr(table, name)[code]))
    lines += [f"droop {number(voltage)} {number(factor)}" for voltage, factor in table.droop]
    lines += [f"vi_level {level} {number(voltage)}" for level, voltage in enumerate(table.vi_level)]
    for band in range(BANDS):
        lines += [f"f {band} {level} {number(hz)}" for level, hz in enumerate(table.f[band])]
    lines += [f"kp {band} {number(table.kp[band])}" for band in range(BANDS)]
    return "\n".join(lines) + "\n"


def write_table(table, path):
    """Write the table file; return its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_table(table))
    return path


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INTEGER = r"\d+"
FORMS = {
    "corner": [r"\S+"],
    "droop": [NUMBER, NUMBER],
    "vi_level": [INTEGER, NUMBER],
    "f": [INTEGER, INTEGER, NUMBER],
    "kp": [INTEGER, NUMBER],
    **{name: [NUMBER] for name in SCALARS},
}


def read_table(path):
    """The Table in a file; raise MeasureError on a missing, repeated, unknown or garbled line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the model table ({error.strerror})") from None
    comments, scalars, pumps, droop, levels, f, kp = [], {}, {"integral": {}, "proportional": {}}, [], {}, {}, {}
    offsets = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            comments.append(stripped[1:].strip())
            continue
        key, *words = stripped.split()
        where = f"{path} line {number}"
        if key == "offsets_s":
            if offsets is not None:
                raise MeasureError(f"{where}: offsets_s given twice")
            if not words or not all(re.fullmatch(NUMBER, word) for word in words):
                raise MeasureError(f"{where}: cannot read {stripped!r}")
            offsets = [float(word) for word in words]
            continue
        if key in pumps:
            if offsets is None:
                raise MeasureError(f"{where}: a pump line before offsets_s")
            if (len(words) != len(offsets) + 1 or not re.fullmatch(INTEGER, words[0])
                    or not all(re.fullmatch(NUMBER, word) for word in words[1:])):
                raise MeasureError(f"{where}: cannot read {stripped!r}: '{key} CODE' and {len(offsets)} charges "
                                   "expected")
            code = int(words[0])
            if code in pumps[key]:
                raise MeasureError(f"{where}: {key} code {code} given twice")
            pumps[key][code] = [float(word) for word in words[1:]]
            continue
        if key not in FORMS:
            raise MeasureError(f"{where}: unknown key {key!r}")
        form = FORMS[key]
        if len(words) != len(form) or not all(re.fullmatch(pattern, word) for pattern, word in zip(form, words)):
            raise MeasureError(f"{where}: cannot read {stripped!r}")
        if key == "corner" or key in SCALARS:
            if key in scalars:
                raise MeasureError(f"{where}: {key} given twice")
            scalars[key] = words[0] if key == "corner" else float(words[0])
        elif key == "droop":
            droop.append((float(words[0]), float(words[1])))
        elif key == "vi_level":
            level = int(words[0])
            if level in levels:
                raise MeasureError(f"{where}: vi_level {level} given twice")
            levels[level] = float(words[1])
        elif key == "f":
            band, level = int(words[0]), int(words[1])
            if level in f.setdefault(band, {}):
                raise MeasureError(f"{where}: f {band} {level} given twice")
            f[band][level] = float(words[2])
        elif key == "kp":
            band = int(words[0])
            if band in kp:
                raise MeasureError(f"{where}: kp {band} given twice")
            kp[band] = float(words[1])
    missing = [name for name in ("corner",) + SCALARS if name not in scalars]
    if offsets is None:
        missing.append("offsets_s")
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if sorted(levels) != list(range(LEVELS)):
        raise MeasureError(f"{path}: vi levels {sorted(levels)}, 0..{LEVELS - 1} needed")
    for band in range(BANDS):
        if band not in f:
            raise MeasureError(f"{path}: no f lines for band {band}")
        if sorted(f[band]) != list(range(LEVELS)):
            raise MeasureError(f"{path}: band {band} has f at levels {sorted(f[band])}, 0..{LEVELS - 1} needed")
        if band not in kp:
            raise MeasureError(f"{path}: no kp for band {band}")
    table = Table(corner=scalars["corner"], **{name: scalars[name] for name in SCALARS},
                  offsets=offsets, integral=pumps["integral"], proportional=pumps["proportional"], droop=droop,
                  vi_level=[levels[level] for level in range(LEVELS)],
                  f={band: [f[band][level] for level in range(LEVELS)] for band in f},
                  kp=kp, comments=comments)
    try:
        return table.check()
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# Benches and the sources each needs
SOURCES = {
    "tb_step": [MODEL / f"{block}.sv" for block in BLOCKS if block != "vi_monitor_model"],
    "tb_pump": [MODEL / f"{block}.sv" for block in ("pfd_model", "charge_pump_model", "loop_filter_model")],
    "tb_lock": None,
    "tb_bist": None,
}


def sources(tb, top=None):
    """Source files of a bench: its top, the model's blocks, and for the chip the logic.

    With `top`, a file whose module `tb` is a bench of the whole chip.
    """
    if top is None and tb not in SOURCES:
        raise MeasureError(f"unknown model bench {tb!r}; benches: {', '.join(SOURCES)}")
    chip = top is not None or SOURCES[tb] is None
    top = Path(top) if top is not None else BENCHES / f"{tb}.sv"
    if not chip:
        files = [top] + SOURCES[tb]
    else:
        logic = sorted(RTL.glob("*.sv"))
        if not (RTL / "ferband_logic.sv").is_file():
            raise MeasureError(f"missing {RTL / 'ferband_logic.sv'}: the chip model needs the logic")
        files = [top, MODEL / "ferband_model.sv"] + [MODEL / f"{block}.sv" for block in BLOCKS] + logic
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasureError("missing model sources: " + ", ".join(missing))
    return files


def icarus_pump_table(folder):
    """The logic's pump table converted for Icarus, which has no unpacked array parameters."""
    converter = ROOT / "benches" / "logic" / "pump_table_icarus.py"
    if not converter.is_file():
        raise MeasureError(f"missing {converter}: the logic's pump table cannot be read by Icarus without it")
    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([sys.executable, str(converter), str(RTL / "pump_table.svh"), str(folder / "pump_table.svh")],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"pump_table_icarus failed (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return folder


def compile(tb, out_dir, top=None):
    """Compile a bench with iverilog -g2012 into out_dir; return the .vvp path.

    With `top`, the file of a chip bench outside benches/model (module `tb`).
    """
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog not found: Icarus Verilog 13 runs the model")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{tb}.vvp"
    files = sources(tb, top)
    includes = ["-I", str(MODEL)]
    if top is not None or SOURCES[tb] is None:
        includes += ["-I", str(icarus_pump_table(out_dir / "include"))]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"] + includes + ["-s", tb, "-o", str(target)]
    command += [str(path) for path in files]
    run = subprocess.run(command, capture_output=True, text=True)
    (out_dir / f"{tb}.compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not target.is_file():
        raise MeasureError(f"iverilog failed on {tb} (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return target


@dataclass
class Run:
    """A finished model run: edge times at the detector (s), flag events, and its cost."""
    ref_edges: numpy.ndarray
    fb_edges: numpy.ndarray
    events: list                    # [(time_s, name, value)]
    wall_s: float
    log: str
    ranges: dict = field(default_factory=dict)     # node -> (least V, greatest V), where the bench prints them


def simulate(vvp, arguments, out_dir, name, timeout_s):
    """Run vvp; raise on a non-zero exit, a fatal or error line, or a time-out."""
    command = ["vvp", "-n", str(vvp)] + arguments
    started = time.monotonic()
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s, cwd=out_dir)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: vvp did not finish in {timeout_s:.0f} s") from None
    wall = time.monotonic() - started
    text = run.stdout + run.stderr
    (Path(out_dir) / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines() if re.match(r"\s*(FATAL|ERROR)\b", line)]
    if run.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or text[-2000:]
        raise MeasureError(f"{name}: the simulation failed (exit {run.returncode}):\n{detail}")
    return text, wall


def read_edges(path, expected=None):
    """Reference and feedback edge times from a bench's CSV, strictly."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the edges ({error.strerror})") from None
    if not lines or lines[0].strip() != "ref_s,fb_s":
        raise MeasureError(f"{path}: no 'ref_s,fb_s' header")
    ref, fb = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.strip().split(",")
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path} line {number}: cannot read {line.strip()!r}")
        ref.append(float(words[0]))
        fb.append(float(words[1]))
    if expected is not None and len(ref) != expected:
        raise MeasureError(f"{path}: {len(ref)} edge pairs, {expected} expected: the run did not finish")
    if not ref:
        raise MeasureError(f"{path}: no edge pairs")
    ref, fb = numpy.array(ref), numpy.array(fb)
    if numpy.any(numpy.diff(ref) <= 0) or numpy.any(numpy.diff(fb) <= 0):
        raise MeasureError(f"{path}: edge times do not increase")
    return ref, fb


EVENTS = ("search_done", "preset_released", "lock", "lock_cleared", "lost_lock", "search_fail", "end")


def read_events(path):
    """Flag events (time_s, name, value) from a bench's CSV, strictly; the last must be 'end'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the events ({error.strerror})") from None
    if not lines or lines[0].strip() != "time_s,event,value":
        raise MeasureError(f"{path}: no 'time_s,event,value' header")
    events = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.strip().split(",")
        if (len(words) != 3 or not re.fullmatch(NUMBER, words[0]) or words[1] not in EVENTS
                or not re.fullmatch(INTEGER, words[2])):
            raise MeasureError(f"{path} line {number}: cannot read {line.strip()!r}")
        events.append((float(words[0]), words[1], int(words[2])))
    if not events or events[-1][1] != "end":
        raise MeasureError(f"{path}: no 'end' event: the run did not finish")
    return events[:-1]


def step_run(table, ref_hz, band, code_i, code_p, vi0, step_s, cycles, out_dir):
    """The analog model alone from the transistor loop bench's start with a phase step.

    Returns a Run with `cycles` reference and feedback edges at the detector, from the first
    reference edge after the pumps are enabled (the step: fb − ref = step_s there).
    """
    out_dir = Path(out_dir)
    if not (isinstance(cycles, int) and cycles >= 2):
        raise MeasureError(f"cycles must be a whole number of 2 or more, not {cycles!r}")
    vvp = compile("tb_step", out_dir)
    table_path = write_table(table, out_dir / "step_table.txt")
    edges = out_dir / "step_edges.csv"
    edges.unlink(missing_ok=True)
    arguments = [f"+table={table_path}", f"+ref_mhz={ref_hz / 1e6:.12g}", f"+band={band}", f"+code_i={code_i}",
                 f"+code_p={code_p}", f"+vi0={vi0:.9g}", f"+step_ps={step_s * 1e12:.9g}", f"+cycles={cycles}",
                 f"+edges={edges}"]
    text, wall = simulate(vvp, arguments, out_dir, "step", max(TIMEOUT_FLOOR_S, cycles / ref_hz * 1e6))
    if "tb_step: done" not in text:
        raise MeasureError("step: the bench did not report its end")
    ref, fb = read_edges(edges, cycles)
    return Run(ref, fb, [], wall, text, read_ranges(text))


PUMP_EVENT = re.compile(rf"^tb_pump: event (\d+) offset ({NUMBER}) s integral ({NUMBER}) C proportional ({NUMBER}) C$",
                        re.MULTILINE)


def pump_events(table, code_i, code_p, offsets, out_dir):
    """The model's pumps alone, one event at each signed offset (s): [(offset the detector saw, q_I, q_P)] in s and C.

    The charges are each pump's current integrated over the event, vi at vmid and vp at vref.
    """
    out_dir = Path(out_dir)
    offsets = list(offsets)
    if not offsets:
        raise MeasureError("no offsets")
    vvp = compile("tb_pump", out_dir)
    table_path = write_table(table, out_dir / "pump_table.txt")
    arguments = [f"+table={table_path}", f"+code_i={code_i}", f"+code_p={code_p}", f"+events={len(offsets)}"]
    arguments += [f"+offset{index}_ps={offset * 1e12:.9g}" for index, offset in enumerate(offsets)]
    text, _ = simulate(vvp, arguments, out_dir, "pump", TIMEOUT_FLOOR_S)
    if "tb_pump: done" not in text:
        raise MeasureError("pump: the bench did not report its end")
    found = PUMP_EVENT.findall(text)
    if [int(event[0]) for event in found] != list(range(len(offsets))):
        raise MeasureError(f"pump: {len(found)} event lines, {len(offsets)} expected in order")
    return [(float(event[1]), float(event[2]), float(event[3])) for event in found]


def read_ranges(text):
    """vi's and vp's least and greatest values from tb_step's 'vi A to B V, vp C to D V' line."""
    pattern = rf"^tb_step: vi ({NUMBER}) to ({NUMBER}) V, vp ({NUMBER}) to ({NUMBER}) V$"
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"step: {len(found)} lines of vi's and vp's range, one expected")
    values = [float(value) for value in found[0]]
    if values[0] > values[1] or values[2] > values[3]:
        raise MeasureError(f"step: garbled range {found[0]!r}")
    return {"vi": (values[0], values[1]), "vp": (values[2], values[3])}


def lock_run(table, ref_hz, out_dir, stop_s):
    """The whole chip from reset at ref_hz until stop_s; edges at the detector and flag events."""
    out_dir = Path(out_dir)
    vvp = compile("tb_lock", out_dir)
    table_path = write_table(table, out_dir / "lock_table.txt")
    edges, events = out_dir / "lock_edges.csv", out_dir / "lock_events.csv"
    for path in (edges, events):
        path.unlink(missing_ok=True)
    arguments = [f"+table={table_path}", f"+ref_mhz={ref_hz / 1e6:.12g}", f"+stop_us={stop_s * 1e6:.9g}",
                 f"+edges={edges}", f"+events={events}"]
    text, wall = simulate(vvp, arguments, out_dir, "lock", max(TIMEOUT_FLOOR_S, stop_s * 2e7))
    if "tb_lock: done" not in text:
        raise MeasureError("lock: the bench did not report its end")
    flag_events = read_events(events)
    ref, fb = read_edges(edges)
    return Run(ref, fb, flag_events, wall, text)


BUILD = ROOT / "build" / "model"
CASE_TABLE = ROOT / "tests" / "cases" / "model_table_tt.txt"


def compile_all(out_dir=BUILD):
    """Compile every model bench (make model-sim)."""
    for tb in SOURCES:
        started = time.monotonic()
        target = compile(tb, out_dir)
        log(f"compiled {tb} into {target} ({time.monotonic() - started:.1f} s)")


def bist(ref_mhz, table_path=CASE_TABLE, out_dir=BUILD):
    """The self-test on the chip model at ref_mhz, printed as it runs (make bist)."""
    read_table(table_path)
    vvp = compile("tb_bist", out_dir)
    log(f"self-test at {ref_mhz} MHz on {table_path}")
    started = time.monotonic()
    process = subprocess.Popen(["vvp", "-n", str(vvp), f"+table={table_path}", f"+ref_mhz={ref_mhz}"],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=out_dir)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    process.wait()
    wall = time.monotonic() - started
    (Path(out_dir) / "bist.log").write_text("".join(lines))
    bad = [line for line in lines if re.match(r"\s*(FATAL|ERROR)\b", line)]
    if process.returncode != 0 or bad or not any(line.startswith("tb_bist: done") for line in lines):
        raise MeasureError(f"the self-test run failed (exit {process.returncode})")
    log(f"self-test run took {wall:.1f} s")


def main(arguments):
    if arguments[:1] == ["compile"] and len(arguments) <= 2:
        compile_all(Path(arguments[1]) if len(arguments) == 2 else BUILD)
    elif arguments[:1] == ["bist"] and len(arguments) == 2:
        bist(arguments[1])
    else:
        raise MeasureError("usage: model_sim.py compile [FOLDER] | model_sim.py bist REF_MHZ")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model_sim: failed: {error}", file=sys.stderr)
        sys.exit(1)
