"""Capacitance of an extracted netlist by net pair, and the oscillator filter it moves.

A capacitor is a C element (`Cname a b value`, as Magic and signoff write the wiring) or
a call of one of the kit's capacitor subcircuits (cap_cmim and cap_rfcmim by w and l,
cparasitic by c, at typical values). Each has a kind: "wire" for C elements, "estimate"
for cparasitic (a schematic's estimated wire load), "device" for the MIMs.

The core's nodes are the gate nodes gp, gn and the drain nodes outp, outn. C2 joins
outp to gp and outn to gn, so (gp, outp) and (gn, outn) are the two sides; the pair drives
one side's out from the other side's g. A capacitance at g or out is split by the net at
its other end (R6) and enters the half circuit as:

    g to ground or to any other net         +C/2 in Cp (for each side's half of the pair)
    gp to gn                                +2C in Cp
    g to the same side's out                +C/2 in C2
    g to the other side's out (Cx)          Cx = C/2, split as +2Cx in Cp, +2Cx in C1, -Cx in C2
    out to ground or to any other net       +C/2 in C1
    outp to outn                            +2C in C1

A net outside the four, the bank's inner plates included, is counted as AC ground: that
bounds its effect from above, and the filter read of the netlist itself gives it exactly.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ferband_meas import rcosc
from ferband_meas.checks import MeasureError

SIDES = {"p": ("gp", "outp"), "n": ("gn", "outn")}
GROUND = ("vss", "0", "gnd", "untied_substrate")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(f|farads?)?", re.IGNORECASE)
# The kit's capacitors at typical: cap_cmim 1.5 fF/um^2 of area and 40 aF/um of edge
MIM_AREA = 1.5e-3              # F/m^2
MIM_EDGE = 40e-12              # F/m
KIT_CAPACITORS = {"cap_cmim": 2, "cap_rfcmim": 3, "cparasitic": 2}     # model: node count


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float
    kind: str          # "wire", "estimate" or "device"


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    capacitors: list
    nets: set = field(default_factory=set)

    def of_kind(self, *kinds):
        return [capacitor for capacitor in self.capacitors if capacitor.kind in kinds]


def number(text, where):
    """A SPICE number's value (1.2f, 3e-15, 0.5fF); anything else is an error."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{where}: cannot read the value {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{where}: capacitance {text!r} is not a number at or above zero")
    return value


def logical_lines(text):
    """(line number, text) of each card, continuations joined, comments dropped."""
    cards = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise MeasureError(f"line {number_}: a continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line.lstrip()[1:])
            continue
        cards.append((number_, line.strip()))
    return cards


def parameters(words, where):
    """{key: text} of the key=value words; a word without '=' after the first one is an error."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(words))
    found = {}
    for word in joined.split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MeasureError(f"{where}: cannot read the parameter {word!r}")
        found[key.lower()] = value
    return found


def multiplier(values, where):
    """A kit cell's or capacitor's m: a whole number of at least one (1 where not given)."""
    if "m" not in values:
        return 1
    count = number(values["m"], where)
    if count < 1 or count != int(count):
        raise MeasureError(f"{where}: m={values['m']} is not a whole number of at least one")
    return int(count)


def kit_capacitor(words, where):
    """(a, b, farads, kind) of a call of a kit capacitor, or None for another call."""
    models = [index for index, word in enumerate(words) if word.lower() in KIT_CAPACITORS]
    if not models:
        return None
    index = models[0]
    model = words[index].lower()
    nodes = words[1:index]
    if len(nodes) != KIT_CAPACITORS[model]:
        raise MeasureError(f"{where}: {model} with {len(nodes)} nodes, not {KIT_CAPACITORS[model]}")
    values = parameters(words[index + 1:], where)
    count = multiplier(values, where)
    if model == "cparasitic":
        if "c" not in values:
            raise MeasureError(f"{where}: cparasitic without c")
        return nodes[0], nodes[1], count * number(values["c"], where), "estimate"
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise MeasureError(f"{where}: {model} without {', '.join(missing)}")
    width, length = number(values["w"], where), number(values["l"], where)
    farads = MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)
    return nodes[0], nodes[1], count * farads, "device"


def read(path, cell=None):
    """The capacitors of a netlist: of .subckt cell (default: the only or first one), else of the top level.

    A C element needs a name, two nodes and a value; an unreadable value or parameter, a
    missing file or a netlist with no capacitor at all is an error.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    cards = logical_lines(text)
    subcircuits = [words[1] for _, line in cards if (words := line.split())[0].lower() == ".subckt" and len(words) > 1]
    if cell is None and subcircuits:
        cell = subcircuits[0]
    if cell is not None and cell.lower() not in (name.lower() for name in subcircuits):
        raise MeasureError(f"{path}: no .subckt {cell}")
    inside = cell is None
    depth = 0
    ports, capacitors, nets = [], [], set()
    for line_number, line in cards:
        words = line.split()
        first = words[0].lower()
        where = f"{path} line {line_number}"
        if first == ".subckt":
            depth += 1
            if cell is not None and len(words) > 1 and words[1].lower() == cell.lower() and depth == 1:
                inside = True
                ports = [word for word in words[2:] if "=" not in word]
                nets.update(ports)
            continue
        if first.startswith(".ends"):
            depth -= 1
            if cell is not None and depth == 0:
                inside = False
            continue
        if not inside or first.startswith(".") or (cell is not None and depth != 1) or (cell is None and depth):
            continue
        if first[0] == "c":
            if len(words) < 4:
                raise MeasureError(f"{where}: a capacitor needs a name, two nodes and a value: {line!r}")
            value = words[3]
            if "=" in value:
                key, _, value = value.partition("=")
                if key.lower() not in ("c", "cap", "capacitance") or not value:
                    raise MeasureError(f"{where}: cannot read the value {words[3]!r}")
            count = multiplier(parameters(words[4:], where), where)
            capacitors.append(Capacitor(words[0], words[1], words[2], count * number(value, where), "wire"))
            nets.update(words[1:3])
        elif first[0] == "x":
            found = kit_capacitor(words, where)
            if found:
                capacitors.append(Capacitor(words[0], *found))
                nets.update(found[:2])
            else:
                nodes = [word for word in words[1:] if "=" not in word]
                nets.update(nodes[:-1])
        elif first[0] in "rlmdqvie":
            nets.update(words[1:3])
    if not capacitors:
        raise MeasureError(f"{path}: no capacitor in {'.subckt ' + cell if cell else 'the netlist'}")
    return Netlist(path, cell or "", ports, capacitors, nets)


def pairs(capacitors):
    """{(a, b): farads} summed by unordered net pair (a < b); a capacitor on one net is left out."""
    summed = {}
    for capacitor in capacitors:
        if capacitor.a == capacitor.b:
            continue
        key = tuple(sorted((capacitor.a, capacitor.b)))
        summed[key] = summed.get(key, 0.0) + capacitor.farads
    return summed


def split(summed, net):
    """{other net: farads} of every pair at net."""
    found = {}
    for (a, b), farads in summed.items():
        if net in (a, b):
            other = b if a == net else a
            found[other] = found.get(other, 0.0) + farads
    return found


def role(net, sides=SIDES):
    """('g' or 'out', side) of a core node, or None."""
    for side, (gate, drain) in sides.items():
        if net == gate:
            return "g", side
        if net == drain:
            return "out", side
    return None


@dataclass(frozen=True)
class Split:
    """A core node's capacitance by the net at the other end (F)."""
    node: str
    opposite_out: float      # g: the other side's out (Cx); out: 0
    same_side: float         # g: its own side's out; out: its own side's g
    ground: float
    other_side: float        # g: the other g; out: the other out
    cross_g: float           # out: the other side's g (Cx seen from out); g: 0
    other: dict              # {net: farads} of the rest

    @property
    def total(self):
        return self.opposite_out + self.same_side + self.ground + self.other_side + self.cross_g + sum(self.other.values())


def classify(summed, node, sides=SIDES, ground=GROUND, nets=None):
    """The capacitance at a core node (gp, gn, outp, outn) split by the net at its other end (R6).

    nets, where given, is the netlist's set of nets: a node not in it is an error, so that a
    renamed or missing node can never read as zero.
    """
    place = role(node, sides)
    if place is None:
        raise MeasureError(f"{node} is not a core node ({', '.join(n for pair in sides.values() for n in pair)})")
    if nets is not None and node not in nets:
        raise MeasureError(f"the netlist has no net {node}")
    kind, side = place
    gate, drain = sides[side]
    other_gate, other_drain = next(pair for name, pair in sides.items() if name != side)
    at = split(summed, node)
    ground_names = {name.lower() for name in ground}
    if kind == "g":
        opposite, same, twin, cross = at.pop(other_drain, 0.0), at.pop(drain, 0.0), at.pop(other_gate, 0.0), 0.0
    else:
        opposite, same, twin, cross = 0.0, at.pop(gate, 0.0), at.pop(other_drain, 0.0), at.pop(other_gate, 0.0)
    to_ground = sum(at.pop(name) for name in list(at) if name.lower() in ground_names)
    return Split(node, opposite, same, to_ground, twin, cross, dict(sorted(at.items())))


@dataclass(frozen=True)
class Change:
    """The half circuit's capacitances added by a set of capacitors (F); cross is Cx, before its split."""
    c1: float
    c2: float
    cp: float
    cross: float


def half_circuit(summed, sides=SIDES):
    """The capacitors' change to the half circuit, each side's half of a pair averaged."""
    c1 = c2 = cp = cross = 0.0
    for (a, b), farads in summed.items():
        first, second = role(a, sides), role(b, sides)
        if first is None and second is None:
            continue
        if first is None or second is None:
            kind = (first or second)[0]
            if kind == "g":
                cp += farads / 2
            else:
                c1 += farads / 2
            continue
        (kind_a, side_a), (kind_b, side_b) = first, second
        if kind_a == kind_b:
            if kind_a == "g":
                cp += 2 * farads
            else:
                c1 += 2 * farads
        elif side_a == side_b:
            c2 += farads / 2
        else:
            cross += farads / 2
    return Change(c1, c2, cp, cross)


def changed(filter_, added, removed=None, sides=SIDES):
    """The filter with the added capacitors' pairs and without the removed ones' (R6 split)."""
    c1, c2, cp = filter_.c1, filter_.c2, filter_.cp
    for summed, sign in ((added, 1.0), (removed or {}, -1.0)):
        change = half_circuit(summed, sides)
        to_cp, to_c1, to_c2 = rcosc.split_cross(change.cross)
        c1 += sign * (change.c1 + to_c1)
        c2 += sign * (change.c2 + to_c2)
        cp += sign * (change.cp + to_cp)
    return rcosc.Filter(filter_.r1, filter_.r2, c1, c2, cp)


def shift_pct(before, after):
    """Relative change from before to after (%)."""
    if not (isinstance(before, (int, float)) and math.isfinite(before) and before > 0):
        raise MeasureError(f"the frequency before must be a positive number, not {before!r}")
    if not (isinstance(after, (int, float)) and math.isfinite(after) and after > 0):
        raise MeasureError(f"the frequency after must be a positive number, not {after!r}")
    return (after / before - 1) * 100


def predicted_shift_pct(filter_, added, removed=None, sides=SIDES):
    """The Cp equation's frequency shift (%) when the added pairs come in and the removed go."""
    return shift_pct(rcosc.frequency(filter_), rcosc.frequency(changed(filter_, added, removed, sides)))
