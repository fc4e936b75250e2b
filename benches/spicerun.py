# ngspice runs for the command benches

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ferband_meas import MeasureError, logparse, rawfile

ROOT = Path(__file__).resolve().parents[1]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
STDERR_HEADING = "* ngspice standard error"


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def kit_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float

    @classmethod
    def from_signoff(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing) + " (run through signoff)")
        environment = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                          Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                          float(os.environ["SIGNOFF_VDD"]))
        for path in (environment.header, environment.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        environment.write_spiceinit()
        return environment

    def write_spiceinit(self):
        osdi = kit_path() / "libs.tech" / "ngspice" / "osdi"
        lines = [f"osdi '{osdi / model}'" for model in OSDI_MODELS]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def includes(env):
    stdcells = kit_path() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return "\n".join([
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {ROOT / 'spice' / 'div16.spice'}",
        f".include {ROOT / 'spice' / 'ferband.spice'}",
        f".include {stdcells}",
    ])


def run_deck(env, name, deck):
    """Write NAME.sp in the run folder, run ngspice on it; return its log text and path.

    The log is ngspice's standard output, then its standard error (NAME.stderr while it
    runs) under a line of its own.
    The two are kept apart because ngspice's notes on standard error (gmin stepping, singular
    matrix) land between the words of a printed line when both go to one file, which cut
    "sw_vflo_p = 0.402364" in two in one run of model_bias at ff. ngspice writes its errors to
    standard error, so a run's first error is looked for there first.
    """
    deck_path = env.folder / f"{name}.sp"
    log_path = env.folder / f"{name}.log"
    errors_path = env.folder / f"{name}.stderr"
    deck_path.write_text(deck)
    # Both streams go to files as the run goes, so a run stopped by its time-out leaves them
    with open(log_path, "wb") as log_file, open(errors_path, "wb") as errors_file:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=env.folder,
                                stdout=log_file, stderr=errors_file)
    output = log_path.read_text(errors="replace")
    errors = errors_path.read_text(errors="replace")
    text = output + (f"\n{STDERR_HEADING}\n{errors}" if errors else "")
    log_path.write_text(text)
    errors_path.unlink()
    problems = [line for line in (errors + "\n" + output).splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
                or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log_path})")
    return text, log_path


def transient(env, name, body, stop, step, saves, power_up=False):
    """Run one transient at a fixed maximum step and return its saved vectors.

    With power_up the run starts from the .ic values and 0 V elsewhere (uic), as at power-up.
    """
    deck = f"""{name}
{includes(env)}
{body}
.control
set num_threads=1
set filetype=binary
save {saves}
tran {step:.4e} {stop:.5e} 0 {step:.4e}{" uic" if power_up else ""}
write {name}.raw {saves}
.endc
.end
"""
    raw_path = env.folder / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()
    log_path = run_deck(env, name, deck)[1]
    if not raw_path.exists():
        raise SimulationError(f"{name}: no raw file written (see {log_path})")
    data = rawfile.read_raw(raw_path)
    if data["time"][-1] < 0.999 * stop:
        raise SimulationError(f"{name}: stopped at {data['time'][-1]:.3e} s of {stop:.3e} s")
    return data


def printed(env, name, body, control, names):
    """Run a deck whose control lines print `name = value` lines; return those values."""
    deck = f"""{name}
{includes(env)}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""
    text, log_path = run_deck(env, name, deck)
    try:
        return logparse.read_figures(text, names)
    except MeasureError as error:
        raise SimulationError(f"{name}: {error} (see {log_path})") from None


def serializer_load(node, supply):
    """Eight kit flip-flop clock pins and 50 fF of wire: the serializer clock input."""
    lines = [f"xser{index} ser_q{index} ser_qn{index} {node} {supply} {supply} {supply} 0 sg13g2_dfrbp_1"
             for index in range(8)]
    lines.append(f"xser_wire {node} 0 cparasitic C=50f")
    return "\n".join(lines)


def serializer_clock_equivalent(node, supply):
    """The serializer clock input for long runs: the clock stages of eight sg13g2_dfrbp_1.

    Eight flip-flops clocked together switch alike, so their clock inverters and the gates
    that those drive are kept (m=8, the kit cell's sizes) and the 256 transistors that hold
    data are left out. The block benches use the whole cells.
    """
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    return "\n".join([
        "* clock inverters of the kit cell: clkneg, then clkpos",
        f"xserp1 ser_clkneg {node} {supply} {supply} {pmos} w=1.12u l=0.13u ng=1 m=8",
        f"xsern1 ser_clkneg {node} 0 0 {nmos} w=0.74u l=0.13u ng=1 m=8",
        f"xserp2 ser_clkpos ser_clkneg {supply} {supply} {pmos} w=1.12u l=0.13u ng=1 m=8",
        f"xsern2 ser_clkpos ser_clkneg 0 0 {nmos} w=0.74u l=0.13u ng=1 m=8",
        "* gates of the clocked pass devices on clkneg and clkpos, held off-state at the rails",
        f"xsergn1 0 ser_clkneg 0 0 {nmos} w=0.84u l=0.13u ng=1 m=8",
        f"xsergp1 {supply} ser_clkneg {supply} {supply} {pmos} w=1.42u l=0.13u ng=1 m=8",
        f"xsergn2 0 ser_clkpos 0 0 {nmos} w=1.16u l=0.13u ng=1 m=8",
        f"xsergp2 {supply} ser_clkpos {supply} {supply} {pmos} w=0.84u l=0.13u ng=1 m=8",
        f"xser_wire {node} 0 cparasitic C=50f",
    ])


def clock_pwl(rising_edges, vdd, frequency, edge=100e-12):
    """A PWL clock with 100 ps edges rising at the given times, high for half a period."""
    if not len(rising_edges):
        return "0"
    half = 0.5 / frequency
    points = [(0.0, 0.0)]
    for index, rise in enumerate(rising_edges):
        following = rising_edges[index + 1] if index + 1 < len(rising_edges) else rise + 2 * half
        fall = rise + min(half, 0.5 * (following - rise))
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def save_trace(env, filename, reference_edges, offsets, **columns):
    """Write each reference edge's time, its feedback offset and any further columns, for plots."""
    names = list(columns)
    lines = [",".join(["time_s", "offset_s"] + [f"{name}_v" for name in names])]
    for index, (edge, offset) in enumerate(zip(reference_edges, offsets)):
        values = [f"{edge:.6e}", f"{offset:.6e}"] + [f"{columns[name][index]:.6f}" for name in names]
        lines.append(",".join(values))
    (env.folder / filename).write_text("\n".join(lines) + "\n")


def concurrently(*calls):
    """Run independent simulations side by side and return their results in the order given.

    Each call is (function, arguments...); each runs its own ngspice (one thread each) in
    its own files, so a bench's runs that do not wait on each other share the wall time
    instead of adding to it. Every call runs to its end; the first failure is then raised.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        outcomes = []
        for future in futures:
            try:
                outcomes.append((future.result(), None))
            except BaseException as error:  # noqa: BLE001 (raised below, after every call has ended)
                outcomes.append((None, error))
    for _, error in outcomes:
        if error is not None:
            raise error
    return [result for result, _ in outcomes]
