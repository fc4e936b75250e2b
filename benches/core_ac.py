# Small-signal views of the oscillator core at its operating point, in its bench's
# surroundings (bias block, buffer with the serializer clock input, divider):
#   open_loop    the loop broken at the pair's gates: loop gain G at the zero-phase frequency
#   filter_at    the half-circuit filter read port by port: C1, C2, Cp, R1_eff, R2_eff, gm
# Both copy the netlist's vco_core under another name and add test elements inside it. They
# rely on the core's own nets: the pair (gate gp, drain outn; gate gn, drain outp), found by
# its wiring in the schematic or the extracted netlist, and the nodes outp, outn, gp, gn, cm.
# Either can run with a candidate transconductor (a Transconductor: a subcircuit with ports
# vdd vss outp outn gp gn pb) in place of the product's XMN1, XMN2, XMSP and XMSN, broken
# and read the same way; supply_current gives the core's supply current with either.

import math
import re
from dataclasses import dataclass
from pathlib import Path

from benches import oscillator, spicerun
from ferband_meas import rcosc

PAIR_BY_GATE = {"gp": ("tp", "outn", "cpn"), "gn": ("tn", "outp", "cpp")}    # gate: test node, drain, drain's copy
SWEEP_POINTS = 400                 # points a decade of the open-loop sweep
BIG_C = 1.0                        # F: an AC short that leaves the operating point alone
BIG_L = 1e3                        # H: a DC short that leaves the AC alone
SHUNT = "\n.option rshunt=1e12\n"   # the retry's shunt (printed)
PRODUCT_TRANSCONDUCTOR = ("XMN1", "XMN2", "XMSP", "XMSN")    # the pair and its PMOS sources


@dataclass(frozen=True)
class Transconductor:
    """A candidate in place of the product's pair and sources: .subckt CELL vdd vss outp outn gp gn pb.

    Inside, the device on outp is driven by gn and the one on outn by gp; pb is the core's
    PMOS bias node (the diode XMB4).
    """
    cell: str
    library: Path

    def include(self):
        if not self.library.is_file():
            raise spicerun.SimulationError(f"missing {self.library}")
        if not re.search(rf"^\.subckt {re.escape(self.cell)} vdd vss outp outn gp gn pb\s*$",
                         self.library.read_text(), re.MULTILINE | re.IGNORECASE):
            raise spicerun.SimulationError(f"{self.library}: no .subckt {self.cell} vdd vss outp outn gp gn pb")
        return f".include {self.library}"

    def swapped(self, subckt, name, ports, lines, broken=False):
        """The core renamed with the candidate in place of the product's transconductor.

        Broken, the candidate's gates are on the test nodes tp and tn and a replica of it, its
        drains on the copies cpp and cpn of out, keeps the load on g, as broken_pair does.
        """
        left_out = set()

        def leave_out(line):
            words = line.split()
            if words and words[0].upper() in PRODUCT_TRANSCONDUCTOR:
                left_out.add(words[0].upper())
                return []
            return [line]

        gates = "tp tn" if broken else "gp gn"
        added = [f"xgm vdd vss outp outn {gates} pb {self.cell}"]
        if broken:
            added.append(f"xgmr vdd vss cpp cpn gp gn pb {self.cell}")
        text = variant(subckt, name, ports, lines + added, leave_out)
        missing = sorted(set(PRODUCT_TRANSCONDUCTOR) - left_out)
        if missing:
            raise spicerun.SimulationError(f"vco_core: no {', '.join(missing)} to replace by {self.cell}")
        return text


def core_subckt(env, cell="vco_core"):
    """The text of .subckt vco_core ... .ends from the netlist under test."""
    text = env.netlist.read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spicerun.SimulationError(f"{env.netlist}: no .subckt {cell}")
    return match.group(0)


def variant(subckt, name, ports, lines, replace=None):
    """The subcircuit renamed, with extra ports, its lines passed through replace, and lines added."""
    body = subckt.splitlines()
    header = body[0].split()
    header[1] = name
    kept = []
    for line in body[1:-1]:
        kept += replace(line) if replace else [line]
    return "\n".join([" ".join(header + ports)] + kept + lines + [f".ends {name}"])


def broken_pair(line):
    """The pair's gates moved to the test nodes; a replica of each device keeps the load on g.

    A pair device is found by its wiring, not its name, so that the extracted core (one
    device a finger, drain and source in either order) is broken the same way: an NMOS
    whose gate is gp or gn and whose drain or source is the other side's out.
    """
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_nmos":
        return [line]
    gate = words[2]
    if gate not in PAIR_BY_GATE:
        return [line]
    test, drain, copy = PAIR_BY_GATE[gate]
    if drain not in (words[1], words[3]):
        raise spicerun.SimulationError(f"vco_core: {words[0]} has its gate on {gate} but neither end on {drain}")
    replica = [words[0] + "R"] + [copy if word == drain else word for word in words[1:4]] + words[4:]
    return [" ".join([words[0], words[1], test] + words[3:]), " ".join(replica)]


def current_sources(subckt, gate="pb", outs=("outp", "outn")):
    """The core's PMOS current sources, found by their wiring: [(instance, out), ...].

    A source is a kit PMOS whose gate is pb, one end on the core's supply (the subcircuit's
    first port) and the other on outp or outn, drain and source in either order, so that
    the schematic's XMSP and XMSN and the extracted core's devices (one a side with m, or
    one a finger) are all found. A PMOS on pb wired otherwise, or a side with none, raises.
    """
    lines = subckt.splitlines()
    header = lines[0].split() if lines else []
    if len(header) < 3 or header[0].lower() != ".subckt":
        raise spicerun.SimulationError("no .subckt line to find the current sources in")
    supply = header[2]
    found = []
    for line in lines[1:]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_pmos":
            continue
        if words[2] != gate:
            continue
        ends = [words[1], words[3]]
        if supply not in ends:
            raise spicerun.SimulationError(f"{header[1]}: {words[0]} has its gate on {gate} but neither end on {supply}")
        other = ends[1] if ends[0] == supply else ends[0]
        if other not in outs:
            raise spicerun.SimulationError(f"{header[1]}: {words[0]} has its gate on {gate} and its drain on {other}")
        found.append((words[0], other))
    missing = [out for out in outs if out not in {side for _, side in found}]
    if missing:
        raise spicerun.SimulationError(f"{header[1]}: no PMOS from {supply} to {', '.join(missing)} with its gate on {gate}")
    return found


def sources(vdd, band, vi, vp):
    bits = oscillator.bits(band, 5)
    return "\n".join([f"vvi vi 0 {vi:.5f}", f"vvp vp 0 {vp:.5f}"]
                     + [f"vb{index} b{index} 0 {vdd * bit:.4f}" for index, bit in enumerate(bits)])


def core_deck(env, cell, ports, inside, band, vi, vp, transconductor=None, broken=False):
    """The deck body: the core renamed cell with its test ports and added lines, in its surroundings.

    Broken, the pair's gates move to the test nodes tp and tn (broken_pair, or the
    candidate's own replica). With a transconductor, the candidate in place of the product's.
    """
    if transconductor is None:
        core = variant(core_subckt(env), cell, ports, inside, broken_pair if broken else None)
    else:
        core = transconductor.include() + "\n" + transconductor.swapped(
            core_subckt(env), cell, ports, inside, broken=broken)
    return f"""
{core}
{sources(env.vdd, band, vi, vp)}
{oscillator.surroundings(env.vdd)}
xvco vddcore 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en {" ".join(ports + [cell])}
vcore vdd vddcore 0
"""


def printed(env, name, body, control, names):
    """spicerun.printed, tried again with a shunt where the deck has no operating point.

    The divider's TSPC nodes have no DC path, and at slow MOS, -40 C their leakage is too
    small to hold them in an operating point; 1 Tohm from every node to ground (1 pS, nothing
    against the core's ports) gives them one. The shunt is added only after a failed
    operating point, because at tt it kept the same deck from converging (eq_c00_lo_a of
    vco_bands); each retry is printed.
    """
    try:
        return spicerun.printed(env, name, body, control, names)
    except spicerun.SimulationError as error:
        if "op failed" not in str(error) and "operating point" not in str(error):
            raise
    print(f"{name}: no operating point, again with 1 Tohm from every node to ground", flush=True)
    return spicerun.printed(env, name, body + SHUNT, control, names)


def broken_deck(env, band, vi, vp, transconductor=None):
    """The core broken at the pair's gates, the test nodes tp and tn driven differentially.

    The test nodes take their bias from cmo, a copy of cm, through an inductor (a DC short
    that leaves the AC alone) and the test signal through a capacitor (an AC short); cpp and
    cpn copy outp and outn for the drains of the replica that keeps the load on g.
    """
    inside = ["Ecpn cpn vss outn vss 1", "Ecpp cpp vss outp vss 1", "Ecmo cmo vss cm vss 1"]
    return core_deck(env, "vco_core_open", ["tp", "tn", "cmo"], inside, band, vi, vp,
                     transconductor, broken=True) + f"""
ltp tp cmo {BIG_L}
ltn tn cmo {BIG_L}
ctp tp xtp {BIG_C}
ctn tn xtn {BIG_C}
vtp xtp 0 dc 0 ac 0.5
vtn xtn 0 dc 0 ac -0.5
"""


def open_loop(env, name, band, vi, vp, f_low=0.3e9, f_high=3.0e9, transconductor=None):
    """(f0 in Hz, G) of the loop broken at the pair's gates.

    The gates are driven from test nodes biased at the common mode through an inductor and
    driven apart by an AC source through a capacitor; replicas of the pair on g carry the
    drains' copies, so g and out see the loads that they have in the closed loop. With a
    transconductor, that candidate is broken the same way in place of the product's.
    """
    body = broken_deck(env, band, vi, vp, transconductor)
    control = f"""op
ac dec {SWEEP_POINTS} {f_low:.4e} {f_high:.4e}
let loop = (v(xvco.gp) - v(xvco.gn)) / (v(tp) - v(tn))
let phase = cph(loop)
let gain = mag(loop)
meas ac f0_{name} when phase=0 cross=1
meas ac g0_{name} find gain at=f0_{name}
"""
    values = printed(env, name, body, control, [f"f0_{name}", f"g0_{name}"])
    return values[f"f0_{name}"], values[f"g0_{name}"]


def open_loop_points(env, name, points, f_low=0.3e9, f_high=3.0e9):
    """[(f0 in Hz, G)] of the broken loop at each (band, vi, vp) of points, from one deck.

    The deck of open_loop is loaded once; for each point the circuit is reset, the band and
    control sources altered, and the loop swept. On the drawn core every operating point
    fails the dynamic and the true gmin stepping before source stepping finds it, which took
    three quarters of open_loop's time. Here the first point's operating point is found by
    source stepping alone (gminsteps=0) in a deck of its own, and every node's voltage in it is
    given to the sweeps as a .nodeset, from which each point's operating point converges
    directly: 23 s against 64 s for 64 points at tt. Only the divider's nodes that no device
    holds at DC may settle elsewhere: G read 0.017 % and f0 0.002 % from open_loop's at most
    (tt, 64 points). reset drops the option and the alterations, so both are set again for
    each point. Should that deck fail, it is run again without the .nodeset lines (source
    stepping at each point), then each point by open_loop, with its own retry; each retry is
    printed.
    """
    if not points:
        raise spicerun.SimulationError(f"{name}: no points")
    band, vi, vp = points[0]
    body = broken_deck(env, band, vi, vp)
    lines = []
    names = []
    for index, (band, vi, vp) in enumerate(points):
        lines += ["reset", "option gminsteps=0", f"alter vvi dc = {vi:.5f}", f"alter vvp dc = {vp:.5f}"]
        lines += [f"alter vb{bit} dc = {env.vdd * level:.4f}" for bit, level in enumerate(oscillator.bits(band, 5))]
        lines += [f"ac dec {SWEEP_POINTS} {f_low:.4e} {f_high:.4e}",
                  "let loop = (v(xvco.gp) - v(xvco.gn)) / (v(tp) - v(tn))",
                  "let phase = cph(loop)",
                  "let gain = mag(loop)",
                  f"meas ac f0_{name}_{index} when phase=0 cross=1",
                  f"meas ac g0_{name}_{index} find gain at=f0_{name}_{index}"]
        names += [f"f0_{name}_{index}", f"g0_{name}_{index}"]
    control = "\n".join(lines)
    try:
        start = nodesets(env, f"{name}_op", body)
        values = spicerun.printed(env, name, body + start, control, names)
    except spicerun.SimulationError as error:
        print(f"{name}: {error}; again without the first point's operating point as .nodeset", flush=True)
        try:
            values = spicerun.printed(env, f"{name}_plain", body, control, names)
        except spicerun.SimulationError as error:
            print(f"{name}: {error}; each point again by open_loop", flush=True)
            return [open_loop(env, f"{name}_{index}", band, vi, vp, f_low, f_high)
                    for index, (band, vi, vp) in enumerate(points)]
    return [(values[f"f0_{name}_{index}"], values[f"g0_{name}_{index}"]) for index in range(len(points))]


NODE_VOLTAGE = re.compile(r"^\s*([^\s#()=]+)\s*=\s*([-+0-9.eE]+)\s*$")


def nodesets(env, name, body):
    """.nodeset lines holding every node at the deck's operating point (source stepping alone)."""
    listing = env.folder / f"{name}.txt"
    if listing.exists():
        listing.unlink()
    spicerun.run_deck(env, name, f"""{name}
{spicerun.includes(env)}
{body}
.control
set num_threads=1
option gminsteps=0
op
print all > {listing.name}
.endc
.end
""")
    if not listing.is_file():
        raise spicerun.SimulationError(f"{name}: no operating point written ({listing})")
    held = []
    for line in listing.read_text().splitlines():
        match = NODE_VOLTAGE.match(line)
        if match:
            held.append(f".nodeset v({match.group(1)})={float(match.group(2)):.6e}")
    if len(held) < 10:
        raise spicerun.SimulationError(f"{name}: {len(held)} node voltages in {listing}")
    return "\n" + "\n".join(held) + "\n"


def filter_at(env, name, band, vi, vp, frequency, transconductor=None):
    """The half-circuit filter at one frequency, and the pair's gm, from two AC runs.

    Run a: g held at AC ground, out driven apart: Y(out) gives 1/R1_eff and C1 + C2, the
    current into g's short gives C2. Run b: out held, g driven: Y(g) gives 1/R2_eff and
    Cp + C2, the current into the other side's out gives gm. Every capacitance at g and out
    thus enters by the net at its other end (R6), and R1_eff holds every loss at out (R7).
    With a transconductor, the candidate's in place of the product's.
    """
    omega = 2 * math.pi * frequency
    runs = {
        "a": (["vsgp gp gpx 0", f"cbgp gpx vss {BIG_C}", "vsgn gn gnx 0", f"cbgn gnx vss {BIG_C}",
               "vop xop vss dc 0 ac 0.5", f"cdp xop outp {BIG_C}", "von xon vss dc 0 ac -0.5", f"cdn xon outn {BIG_C}"],
              ["yo = -i(v.xvco.vop) / 0.5", "ig = i(v.xvco.vsgp) / 0.5"]),
        "b": (["vsop outp opx 0", f"cbop opx vss {BIG_C}", "vson outn onx 0", f"cbon onx vss {BIG_C}",
               "vgp xgp vss dc 0 ac 0.5", f"cdgp xgp gp {BIG_C}", "vgn xgn vss dc 0 ac -0.5", f"cdgn xgn gn {BIG_C}"],
              ["yg = -i(v.xvco.vgp) / 0.5", "io = i(v.xvco.vson) / 0.5"]),
    }
    read = {}
    for run, (inside, admittances) in runs.items():
        body = core_deck(env, "vco_core_ports", [], inside, band, vi, vp, transconductor)
        lines = ["op", f"ac lin 1 {frequency:.6e} {frequency:.6e}"]
        names = []
        for expression in admittances:
            label, value = (part.strip() for part in expression.split("=", 1))
            lines.append(f"let {label} = {value}")
            for part in ("real", "imag"):
                names.append(f"{label}_{part}")
                lines.append(f"let {names[-1]} = {part}({label})")
        lines.append("print " + " ".join(names))
        read.update(printed(env, f"{name}_{run}", body, "\n".join(lines), names))
    c2 = read["ig_imag"] / omega
    c1 = read["yo_imag"] / omega - c2
    cp = read["yg_imag"] / omega - c2
    gm = -read["io_real"]
    for label, value in (("Re Y(out)", read["yo_real"]), ("Re Y(g)", read["yg_real"]), ("C2", c2), ("gm", gm)):
        if not value > 0:
            raise spicerun.SimulationError(f"{name}: {label} = {value:.4g} is not positive")
    return rcosc.Filter(r1=1 / read["yo_real"], r2=1 / read["yg_real"], c1=c1, c2=c2, cp=cp), gm


def supply_current(env, name, band, vi, vp, transconductor=None):
    """The core's supply current (A) at its operating point, with the product's or a candidate transconductor."""
    body = core_deck(env, "vco_core_supply", [], [], band, vi, vp, transconductor)
    label = f"icore_{name}"
    values = printed(env, name, body, f"op\nlet {label} = i(vcore)\nprint {label}", [label])
    if not values[label] > 0:
        raise spicerun.SimulationError(f"{name}: core supply current {values[label]:.4g} A is not positive")
    return values[label]
