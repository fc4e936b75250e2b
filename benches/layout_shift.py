# Layout report: the oscillator's frequency shift after extraction, against the Cp equation's
#
#   python3 benches/layout_shift.py [--schematic build/netlist/vco_core.spice]
#       [--extracted build/extracted/vco_core.spice] [--out build/layout_shift] [--corners tt,ss,ff]
#       [--jobs 4]
#
# At bands 0, 15 and 31, vi at vmid and vp at vref, and at the locked corners tt, ss and ff,
# the oscillator runs in the band bench's surroundings (bias block, buffer with the
# serializer clock input, divider) twice: with the schematic core and with the extracted
# one. core_ac's filter is then read at the schematic's frequency on five cores:
#   schematic    the xschem netlist, with its estimated wire loads (cparasitic)
#   extracted    Magic's netlist: its devices and its wiring capacitors
#   wiring       the schematic's devices with the extracted wiring in place of the estimates
#   bare         the schematic's devices alone (left out, and the schematic stands in, where
#                the schematic carries no estimated wire loads)
#   devices      the extracted devices alone
# On the wiring core, a capacitor at a joint between two segments of a drawn resistor, a net
# that the schematic lacks, is put on the segments' nearer end; a capacitor on any other
# net that the schematic lacks, with no path to ground, leaves the wiring core out and fails
# the run.
# The predicted shift is the Cp equation's: the schematic's filter with the extracted
# wiring added and the estimates taken out, each capacitance at g and out split by the net at
# its other end (R6). The wiring part is the equation's frequency on the wiring core against
# the schematic, the device part the devices core against the bare one (R29); the wiring is
# also read on the extracted devices (extracted against devices), which needs no core built
# here.
#
# Each corner gets a header written from the kit's corner files as signoff writes one
# (crossings.header) and runs in build/layout_shift/<corner>/. At most four ngspice runs go
# at a time (--jobs fewer, on a shared machine). Exit status: 0 when every run finished and
# every figure was read, 1 otherwise.

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import core_ac, crossings, oscillator, spicerun, vco_bands  # noqa: E402
from ferband_meas import MeasureError, extracted, rcosc  # noqa: E402

BANDS = (0, 15, 31)
CORNERS = ("tt", "ss", "ff")
PARALLEL = 4
SCHEMATIC = ROOT / "build" / "netlist" / "vco_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "vco_core.spice"
OUT = ROOT / "build" / "layout_shift"
CELL = "vco_core"
NODES = ("gp", "gn", "outp", "outn", "cm")      # the nets that core_ac and the band bench probe
VARIANTS = ("schematic", "extracted", "wiring", "bare", "devices")
RESISTORS = ("rppd", "rhigh", "rsil")
OTHERS_SHOWN = 12                                # nets named in the split's other part
# Every run of every core uses KLU. With Sparse, the extracted core's 3,386 wiring
# capacitors (a trial extraction) cost 0.7 s a time point against 20 ms with KLU (tt, 4 ns,
# 231 points: 171 s against 3.5 s, the same outputs within 71 uV), and one operating point
# and AC point of the filter read ran over 12 minutes. On the schematic core KLU and Sparse
# read C1 and Cp 0.4 fF apart (0.06 %), so the five cores are read with one solver.
SOLVER = ".option klu"


class ReportError(RuntimeError):
    """A core that cannot be built, run or read."""


@dataclass
class Cores:
    """The five cores' .subckt texts and the capacitors of the two netlists."""
    texts: dict
    wiring: dict         # extracted wiring capacitance by net pair
    estimates: dict      # the schematic's estimated wire loads by net pair
    nets: set
    problems: list       # cores that could not be built


def joined(block):
    """A .subckt block's lines with continuations joined."""
    lines = []
    for line in block.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(path):
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"^\.subckt {CELL} .*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ReportError(f"{path}: no .subckt {CELL}")
    return joined(match.group(0))


def is_estimate(line):
    words = line.split()
    return bool(words) and words[0][0] in "xX" and any(word.lower() == "cparasitic" for word in words[1:])


def is_wire(line):
    words = line.split()
    return bool(words) and words[0][0] in "cC"


def nearest_ends(lines, known, wanted):
    """{net: the schematic net nearest to it along the drawn resistors' segments} for the wanted nets.

    Segments are kit resistor calls (rppd, rhigh, rsil) between two nets; nearest is the
    fewest segments, the first found on a tie.
    """
    links = {}
    for line in lines:
        words = line.split()
        if len(words) > 4 and words[0][0] in "xX" and any(word.lower() in RESISTORS for word in words[3:5]):
            a, b = words[1], words[2]
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    found = {}
    for net in sorted(wanted):
        seen, frontier = {net}, [net]
        while frontier and net not in found:
            following = []
            for node in frontier:
                for other in links.get(node, []):
                    if other in known:
                        found[net] = other
                        break
                    if other not in seen:
                        seen.add(other)
                        following.append(other)
                if net in found:
                    break
            frontier = following
    return found


def lumped(lines, joints):
    """(farads moved, the capacitor lines with each joint renamed to its end); one that ends on one net goes."""
    moved, kept = 0.0, []
    for line in lines:
        words = line.split()
        if words[1] in joints or words[2] in joints:
            a, b = joints.get(words[1], words[1]), joints.get(words[2], words[2])
            value = extracted.number(words[3], line)
            moved += value
            if a == b:
                continue
            words[1:3] = [a, b]
            line = " ".join(words)
        kept.append(line)
    return moved, kept


def build_cores(schematic_path, extracted_path):
    """The five cores from the schematic and extracted netlists (see the head of this file)."""
    schematic_caps = extracted.read(schematic_path, CELL)
    extracted_caps = extracted.read(extracted_path, CELL)
    missing = [node for node in NODES if node not in extracted_caps.nets]
    if missing:
        raise ReportError(f"{extracted_path} has no net {', '.join(missing)}: the filter read and the band "
                          "bench probe these by name")
    if extracted_caps.ports != schematic_caps.ports:
        raise ReportError(f"{extracted_path}: ports {' '.join(extracted_caps.ports)} are not the schematic's "
                          f"{' '.join(schematic_caps.ports)}")
    schematic_lines = subckt(schematic_path)
    extracted_lines = subckt(extracted_path)
    body_s, body_e = schematic_lines[1:-1], extracted_lines[1:-1]
    bare = [line for line in body_s if not is_estimate(line)]
    wires = [line for line in body_e if is_wire(line)]
    if not wires:
        raise ReportError(f"{extracted_path}: no wiring capacitor")
    # Nets of the wiring that the schematic lacks: the joints between the segments of a drawn
    # resistor go to the segments' nearer end on a schematic net; floating metal keeps its
    # DC path to ground.
    wire_nets = {capacitor_net for capacitor in extracted_caps.of_kind("wire")
                 for capacitor_net in (capacitor.a, capacitor.b)}
    foreign = wire_nets - schematic_caps.nets - {"0"}
    joints = nearest_ends(body_e, schematic_caps.nets, foreign)
    paths = [line for line in body_e if line[:1] in "rR" and set(line.split()[1:3]) & (foreign - set(joints))]
    stranded = sorted(foreign - set(joints) - {net for line in paths for net in line.split()[1:3]})
    moved, wires = lumped(wires, joints)
    print(f"layout_shift: {len(joints)} joints of drawn resistors carry {moved * 1e15:.3f} fF of wiring, "
          "put on the nearer end of each resistor for the wiring core", flush=True)
    head, tail = schematic_lines[0], schematic_lines[-1]
    texts = {
        "schematic": "\n".join(schematic_lines),
        "extracted": "\n".join(extracted_lines),
        "wiring": "\n".join([head, *bare, "* the extracted wiring", *wires, *paths, tail]),
        "bare": "\n".join([head, *bare, tail]),
        "devices": "\n".join([extracted_lines[0], *[line for line in body_e if not is_wire(line)], extracted_lines[-1]]),
    }
    problems = []
    if not any(is_estimate(line) for line in body_s):
        del texts["bare"]             # the same as the schematic, which stands in for it
    if stranded:
        # Device nets that Magic named by place: the extraction does not match the schematic, so
        # its wiring cannot be put on the schematic's devices. The other cores still run.
        del texts["wiring"]
        problems.append(f"no wiring core: the extracted wiring reaches {len(stranded)} nets that the schematic "
                        f"lacks and that have no path to ground ({', '.join(stranded[:3])}, ...): "
                        "the extraction does not match the schematic")
    return Cores(texts, extracted.pairs(extracted_caps.of_kind("wire")),
                 extracted.pairs(schematic_caps.of_kind("estimate")), extracted_caps.nets, problems)


def print_split(cores):
    """The extracted wiring at gp, gn, outp, outn by the net at the other end (fF), and the schematic's estimates."""
    for node in ("gp", "gn", "outp", "outn"):
        split = extracted.classify(cores.wiring, node, nets=cores.nets)
        if node.startswith("g"):
            parts = [("opposite_out", split.opposite_out), ("same_out", split.same_side)]
        else:
            parts = [("cross_g", split.cross_g), ("same_g", split.same_side)]
        parts += [("ground", split.ground), ("other_side", split.other_side)]
        for label, value in parts:
            print(f"wire_{node}_{label}_ff = {value * 1e15:.3f}")
        print(f"wire_{node}_other_ff = {sum(split.other.values()) * 1e15:.3f}")
        print(f"wire_{node}_total_ff = {split.total * 1e15:.3f}")
        ranked = sorted(split.other.items(), key=lambda item: -item[1])
        others = ", ".join(f"{net} {value * 1e15:.3f}" for net, value in ranked[:OTHERS_SHOWN])
        if len(ranked) > OTHERS_SHOWN:
            rest = sum(value for _, value in ranked[OTHERS_SHOWN:])
            others += f" and {len(ranked) - OTHERS_SHOWN} more nets, {rest * 1e15:.3f} in all"
        print(f"  {node}: other nets (fF): {others or 'none'}")
        estimate = extracted.split(cores.estimates, node)
        print(f"estimate_{node}_ff = {sum(estimate.values()) * 1e15:.3f}")
    change = extracted.half_circuit(cores.wiring)
    removed = extracted.half_circuit(cores.estimates)
    for label, value in (("c1", change.c1), ("c2", change.c2), ("cp", change.cp), ("cx", change.cross)):
        print(f"wire_half_{label}_ff = {value * 1e15:.3f}")
    for label, value in (("c1", removed.c1), ("c2", removed.c2), ("cp", removed.cp), ("cx", removed.cross)):
        print(f"estimate_half_{label}_ff = {value * 1e15:.3f}")
    print(f"wire_total_ff = {sum(cores.wiring.values()) * 1e15:.3f}", flush=True)


def estimate_scale(corner):
    """cap_cpara of the corner's capacitor section: the factor on every cparasitic (estimated wire load)."""
    path = crossings.kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    section = f"cap_{corner.get('cap', 'typ')}"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    value = match and re.search(r"(?im)^\.param\s+cap_cpara\s*=\s*([\d.]+)\s*$", match.group(1))
    if not value:
        raise ReportError(f"{path}: no cap_cpara in section {section}")
    return float(value.group(1))


def scaled(summed, factor):
    return {key: value * factor for key, value in summed.items()}


def corner_settings(names):
    config, limits = crossings.load_config()
    named = {corner["name"]: corner for corner in limits.get("corner", [])}
    unknown = [name for name in names if name not in named]
    if unknown:
        raise ReportError(f"the locked limits have no corner {', '.join(unknown)}")
    return config, [named[name] for name in names]


def environments(corner, config, cores, out):
    """{variant: Environment} of one corner: its header, one cells netlist for each core, and ngspice's start-up file."""
    folder = out / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossings.header(corner))
    bench = crossings.bench_settings(config, "vco_bands")
    others = [crossings.schematic_text(config, cell) for cell in bench["cell"] if cell != CELL]
    found = {}
    for variant in cores.texts:
        netlist = folder / f"cells_{variant}.spice"
        netlist.write_text("\n".join([f"* The cells of the band bench, {CELL} as the {variant} core", *others,
                                      cores.texts[variant], SOLVER, ""]))
        found[variant] = spicerun.Environment(header, netlist, folder, corner["name"], float(corner["vdd"]))
    found["schematic"].write_spiceinit()
    return found


def levels(vdd):
    """Bands 31, 15 and 0 in turn (lowest frequency first, as the band bench), vi at vmid and vp at vref."""
    return [oscillator.Level(band, 0.5 * vdd, 0.5 * vdd) for band in sorted(BANDS, reverse=True)]


def run_transient(env, variant):
    started = time.monotonic()
    measured = vco_bands.settled_frequencies(env, f"bands_{variant}", levels(env.vdd))
    frequencies = dict(zip(sorted(BANDS, reverse=True), measured))
    print(f"{env.corner}: {variant} core: " + ", ".join(f"band {band} {frequencies[band] / 1e6:.2f} MHz"
                                                       for band in BANDS)
          + f" ({time.monotonic() - started:.0f} s)", flush=True)
    return frequencies


def read_filter(env, variant, band, frequency):
    vdd = env.vdd
    filter_, gm = core_ac.filter_at(env, f"filter_{variant}_c{band:02d}", band, 0.5 * vdd, 0.5 * vdd, frequency)
    return filter_, gm


def attempt(function, *arguments):
    """(result, None) or (None, the error's text)."""
    try:
        return function(*arguments), None
    except (MeasureError, spicerun.SimulationError, ReportError, ValueError) as error:
        return None, str(error)


def percent(before, after):
    return extracted.shift_pct(before, after)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency shift after extraction against the Cp equation's.")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=PARALLEL, help=f"ngspice runs at once (1 to {PARALLEL})")
    arguments = parser.parse_args(argv)
    jobs = min(PARALLEL, max(1, arguments.jobs))
    started = time.monotonic()
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    names = [name for name in arguments.corners.split(",") if name]
    config, corners = corner_settings(names)
    for path in (arguments.schematic, arguments.extracted):
        if not path.is_file():
            raise ReportError(f"missing {path}" + (" (make netlist)" if path == arguments.schematic else
                                                    " (signoff extract signoff/vco.toml vco_core)"))
    cores = build_cores(arguments.schematic, arguments.extracted)
    print(f"layout_shift: {arguments.extracted} against {arguments.schematic}; bands {list(BANDS)} at vmid, "
          f"corners {', '.join(names)}, {jobs} ngspice at a time", flush=True)
    print_split(cores)
    envs = {corner["name"]: environments(corner, config, cores, arguments.out.resolve()) for corner in corners}
    scales = {corner["name"]: estimate_scale(corner) for corner in corners}
    print("estimate_scale: " + ", ".join(f"{name} {value:g}" for name, value in scales.items()), flush=True)

    failures = list(cores.problems)
    for problem in cores.problems:
        print(f"layout_shift: {problem}", flush=True)
    # Transients: the schematic and the extracted core at each corner
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {(name, variant): pool.submit(attempt, run_transient, envs[name][variant], variant)
                for name in names for variant in ("schematic", "extracted")}
    measured = {}
    for key, future in runs.items():
        result, error = future.result()
        if error:
            failures.append(f"{key[0]} {key[1]} transient: {error}")
        else:
            measured[key] = result

    # Filter reads at the schematic's frequency of each band
    reads = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in names:
            if (name, "schematic") not in measured:
                continue
            for band in BANDS:
                frequency = measured[name, "schematic"][band]
                for variant in cores.texts:
                    reads[name, band, variant] = pool.submit(attempt, read_filter, envs[name][variant], variant, band,
                                                             frequency)
    filters = {}
    for key, future in reads.items():
        result, error = future.result()
        if error:
            failures.append(f"{key[0]} band {key[1]} {key[2]} filter: {error}")
        else:
            filters[key] = result[0]

    # The table
    rows = []
    for name in names:
        for band in BANDS:
            wanted = [(name, "schematic"), (name, "extracted")]
            keys = [(name, band, variant) for variant in cores.texts if variant != "wiring"]
            if not all(key in measured for key in wanted) or not all(key in filters for key in keys):
                failures.append(f"{name} band {band}: no row (a run above failed)")
                continue
            f_s, f_e = measured[name, "schematic"][band], measured[name, "extracted"][band]
            estimates = scaled(cores.estimates, scales[name])
            equation = {variant: rcosc.frequency(filters[name, band, variant]) for variant in cores.texts
                        if (name, band, variant) in filters}
            equation.setdefault("bare", equation["schematic"])
            row = {
                "corner": name, "band": band, "f_schematic": f_s / 1e6, "f_extracted": f_e / 1e6,
                "measured": percent(f_s, f_e),
                "predicted": extracted.predicted_shift_pct(filters[name, band, "schematic"], cores.wiring, estimates),
                "wiring": percent(equation["schematic"], equation["wiring"]) if "wiring" in equation else None,
                "devices": percent(equation["bare"], equation["devices"]),
                "wiring_on_extracted": percent(equation["devices"], equation["extracted"]),
                "filter": percent(equation["schematic"], equation["extracted"]),
                "equation_error": percent(f_s, equation["schematic"]),
            }
            rows.append(row)
            tag = f"{name}_c{band:02d}"
            for label, value in row.items():
                if label not in ("corner", "band") and value is not None:
                    unit = "mhz" if label.startswith("f_") else "pct"
                    print(f"{label}_{unit}_{tag} = {value:.3f}")
            schematic_filter = filters[name, band, "schematic"]
            for variant in equation:
                if variant == "bare" and "bare" not in cores.texts:
                    continue
                one = filters[name, band, variant]
                print(f"  {tag} {variant:9s}: C1 {one.c1 * 1e15:7.2f} fF, C2 {one.c2 * 1e15:7.2f} fF, "
                      f"Cp {one.cp * 1e15:7.2f} fF, R1 {one.r1:6.1f} ohm, R2 {one.r2:6.1f} ohm, "
                      f"equation {equation[variant] / 1e6:8.2f} MHz")
            predicted_filter = extracted.changed(schematic_filter, cores.wiring, estimates)
            print(f"  {tag} predicted: C1 {predicted_filter.c1 * 1e15:7.2f} fF, C2 {predicted_filter.c2 * 1e15:7.2f} fF, "
                  f"Cp {predicted_filter.cp * 1e15:7.2f} fF, equation {rcosc.frequency(predicted_filter) / 1e6:8.2f} MHz",
                  flush=True)

    print()
    print("| corner | band | f schematic (MHz) | f extracted (MHz) | measured shift (%) | predicted shift (%) "
          "| wiring part (%) | device part (%) | wiring on extracted devices (%) | filter read, extracted (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['band']} | {row['f_schematic']:.2f} | {row['f_extracted']:.2f} | "
              f"{row['measured']:+.2f} | {row['predicted']:+.2f} | "
              f"{'n/a' if row['wiring'] is None else format(row['wiring'], '+.2f')} | {row['devices']:+.2f} | "
              f"{row['wiring_on_extracted']:+.2f} | {row['filter']:+.2f} |")
    print(f"\nlayout_shift: {len(rows)} rows, {len(failures)} failures, {time.monotonic() - started:.0f} s wall", flush=True)
    if failures:
        for failure in failures:
            print(f"layout_shift: failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spicerun.SimulationError, ReportError, crossings.CrossingError) as error:
        print(f"layout_shift: failed: {error}", file=sys.stderr)
        sys.exit(1)
