"""The extracted core as the benches simulate it: fingers merged, the smallest couplings left out.

    python3 layout/sim_netlist.py build/extracted/vco_core.spice build/layout/vco_core.extracted.spice

signoff's extraction (Magic, capacitance only) writes one device a finger (266 MOS fingers
against the schematic's 63 devices) and 3,386 wiring capacitors, 2,291 of them under 0.1 fF;
a 10 ns run of the core's own bench took 46.6 s on it against 2.8 s on the schematic. Two
changes, each keeping the circuit:
- Fingers in parallel (the same gate, bulk, model, w and l, and the same two diffusion nets
  in either order) are written once with m = their count. Each keeps its own w and l, so
  the kit's model still sees finger by finger (RF devices too, rfmode); the diffusion areas
  and perimeters are the group's means, so every junction's total is Magic's.
- A wiring capacitor under SMALL_F is left out (they set sub-picosecond time constants on
  the resistor segments' joints), except at the core's out and g nodes, where it goes to
  vss at that end so that out and g keep their whole load: 47 fF of 3.10 pF in the core as
  drawn, 6.3 fF of it at out and g.
- A drawn resistor's straight segments in series (rppd of one width and bulk, each joint
  a net that only the two segments and wiring capacitors reach) are written as one rppd of
  their summed length, as LVS compares them, and each joint's wiring capacitors go to the
  chain's nearer end. The 234 segments' joints had no operating point at zero current in
  the loop bench's first-event run (singular matrix at the kit model's inner nodes), and
  they carried a quarter of the transient's time. The segments' extra heads (a few % of
  each bias resistor) are not modelled, as in the schematic.
Every other line (MIM caps, .subckt and .ends) is copied as it is. A device or capacitor
line that cannot be read stops it.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SMALL_F = 1e-16                                  # couplings under 0.1 fF
KEPT_NODES = ("outp", "outn", "gp", "gn")        # whose small couplings go to vss instead
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[munpfa]?)$", re.IGNORECASE)


class MergeError(ValueError):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"unreadable value '{text}'")
    number, unit = match.groups()
    return float(number) * (1e6 if unit.lower() == "meg" else SCALE[unit.lower()])


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS or not words[0].upper().startswith("X"):
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: unreadable parameter '{word}'")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{words[0]}: no {key}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"{words[0]}: already has m={params['m']}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def small_couplings(lines, ground="vss"):
    """The lines with wiring capacitors under SMALL_F left out or, at KEPT_NODES, sent to ground."""
    out = []
    lumped = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            out.append(line)
            continue
        if len(words) < 4:
            raise MergeError(f"unreadable capacitor line '{line}'")
        farads = value(words[3])
        if farads >= SMALL_F:
            out.append(line)
            continue
        for node in words[1:3]:
            if node in KEPT_NODES and node != ground:
                lumped[node] = lumped.get(node, 0.0) + farads
    ends = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise MergeError("no .ends")
    added = [f"Csmall_{node} {node} {ground} {farads:.6g}" for node, farads in lumped.items()]
    return out[:ends[-1]] + added + out[ends[-1]:]


def series_resistors(lines):
    """The lines with each chain of rppd segments written as one rppd (see the head)."""
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise MergeError("no .subckt")
    ports = set(header.split()[2:])
    resistors = {}
    use = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].upper().startswith("X") and len(words) >= 5 and words[4] == "rppd":
            params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "l" not in params or "w" not in params:
                raise MergeError(f"{words[0]}: rppd without l or w")
            resistors[index] = (words[1], words[2], words[3], params)
            for node in words[1:3]:
                use.setdefault(node, []).append(("r", index))
        else:
            nodes = words[1:3] if words[0].upper().startswith("C") else words[1:]
            for node in nodes:
                use.setdefault(node, []).append(("c" if words[0].upper().startswith("C") else "x", index))

    def joint(node, a, b):
        users = use.get(node, [])
        rs = [i for kind, i in users if kind == "r"]
        others = [kind for kind, _ in users if kind not in ("r", "c")]
        if node in ports or others or len(rs) != 2:
            return False
        (_, _, bulk_a, pa), (_, _, bulk_b, pb) = resistors[a], resistors[b]
        return bulk_a == bulk_b and value(pa["w"]) == value(pb["w"])

    done, moved, dropped = set(), {}, set()
    merged_lines = {}
    for start in resistors:
        if start in done:
            continue
        # walk to one end of the chain, then along it
        chain, node_at = [start], {}
        for direction in (0, 1):
            current, node = start, resistors[start][direction]
            while True:
                users = [i for kind, i in use.get(node, []) if kind == "r" and i != current]
                if len(users) != 1 or users[0] in chain or not joint(node, current, users[0]):
                    break
                nxt = users[0]
                node_at[(current, nxt)] = node
                chain = chain + [nxt] if direction else [nxt] + chain
                current = nxt
                node = resistors[nxt][0] if resistors[nxt][1] == node else resistors[nxt][1]
        done.update(chain)
        if len(chain) == 1:
            continue
        joints = []
        for a, b in zip(chain, chain[1:]):
            joints.append(node_at.get((a, b), node_at.get((b, a))))
        first, last = resistors[chain[0]], resistors[chain[-1]]
        end_a = first[0] if first[0] not in joints else first[1]
        end_b = last[0] if last[0] not in joints else last[1]
        for k, node in enumerate(joints):
            moved[node] = end_a if k < len(joints) / 2 else end_b
        total = sum(value(resistors[i][3]["l"]) for i in chain)
        name = lines[chain[0]].split()[0]
        merged_lines[chain[0]] = (f"{name} {end_a} {end_b} {first[2]} rppd l={total * 1e6:.6g}u "
                                  f"w={first[3]['w']}")
        dropped.update(chain[1:])
    out = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index in merged_lines:
            out.append(merged_lines[index])
            continue
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4 and (words[1] in moved or words[2] in moved):
            a, b = moved.get(words[1], words[1]), moved.get(words[2], words[2])
            if a == b:
                continue
            out.append(" ".join([words[0], a, b] + words[3:]))
            continue
        out.append(line)
    return out


def merge(lines):
    """The lines with parallel fingers merged; returns (lines, fingers, devices)."""
    groups = OrderedDict()
    out = []
    fingers = 0
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = device
        if d > s:                                   # one order for the two diffusions
            d, s = s, d
            params["as"], params["ad"] = params.get("ad", "0"), params.get("as", "0")
            params["ps"], params["pd"] = params.get("pd", "0"), params.get("ps", "0")
        rest = tuple((k, v) for k, v in params.items() if k not in JUNCTION)
        key = (d, g, s, b, model, rest)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for k in JUNCTION:
            group["sums"][k] += value(params.get(k, "0"))
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        d, g, s, b, model, rest = item
        group = groups[item]
        count = group["count"]
        junction = " ".join(f"{k}={group['sums'][k] / count:.6g}" for k in JUNCTION)
        params = " ".join(f"{k}={v}" for k, v in rest)
        result.append(f"{group['name']} {d} {g} {s} {b} {model} {junction} {params} m={count}")
    return result, fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: sim_netlist.py EXTRACTED.spice OUT.spice")
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"sim_netlist: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"sim_netlist: {argv[1]} holds no .subckt")
    try:
        merged, fingers, devices = merge(small_couplings(series_resistors(lines)))
    except MergeError as error:
        raise SystemExit(f"sim_netlist: {argv[1]}: {error}")
    if fingers == 0:
        raise SystemExit(f"sim_netlist: {argv[1]} holds no MOS")
    header = [f"* {argv[1]} by layout/sim_netlist.py: {fingers} MOS fingers as {devices} devices"
              f" (m), wiring capacitors under {SMALL_F * 1e15:g} fF left out or sent to vss at out and g"]
    with open(argv[2], "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(header[0][2:])


if __name__ == "__main__":
    main(sys.argv)
