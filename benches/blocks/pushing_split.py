# Supply pushing split by cause (R15): which of the oscillator's ties to VDD moves it
#
# The band bench's pushing (vco_bands, pushing_mhz_per_v) steps the whole supply. Here a
# copy of vco_core, written into the run folder as vco_core_split, gives each group of the
# core that hangs from VDD its own supply, and the bias cell, the buffer with the divider
# and the serializer's clock input, and vp have theirs:
#   taps     the varactor gates' bias divider (XRD1's top): vbva = 0.92 VDD, vbvb = 0.70 VDD
#   plates   the bank's bit inverters (XMI*, XMJ*) and the band bits that drive them: an off
#            bit's plates sit at VDD, an on bit's switch gates at VDD
#   sources  the core's PMOS current sources and their diode (XMSP, XMSN, XMB4, XMB5), each
#            with its source and n-well together, the sources' gate filter cap (XCF*) and
#            its bypass and the inverters that time it (XMBYP, XMEP, XMD*P)
#   wiring   the extracted core's wiring capacitors on vdd (none in the schematic)
#   bias     the bias cell that feeds ibias to the sources' diode, and the enable
#   vp       the proportional control, held by vref at VDD/2
#   load     the buffer, the divider and the serializer's clock input
# The core's devices are sorted into parts by their wiring, not their names, so that the
# extracted core (devices numbered, one a side with m) splits as the schematic does: a device
# on vdd that reaches a varactor tap is a tap, one that reaches a band bit's nets is a plate,
# one that reaches the sources' gate, the diode, the bypass and its timing or the outputs is
# a source.
# One transient at the band nearest 960 MHz (the band bench's gain_band at this corner,
# BANDS): every part together (the whole), then each part alone, each at VDD + 20 mV and
# then VDD - 20 mV while the others stay at the corner's VDD; vi is held at vmid of the
# nominal supply, as C_I holds it. A supply step settles with a time constant near 15 ns
# (the varactor gates' and bank plates' bias RCs), so each level is held four times and its
# last hold is read; the change from the hold before it is printed as <part>_settle_pct, a
# share of the whole step. The parts' sum is printed beside the whole.
# The core's common mode has no supply of its own: the pair holds it against ground, so a
# step of the sources' supply is a step of their headroom over it, and moves their current
# too. Each run prints the core's current, its common mode (cm), the varactor taps, ibias,
# the differential amplitude and one source's gds and drain junction capacitance (cjd),
# averaged over whole cycles of the read window, as changes per volt of its step. The bias
# cell moves the current with the headroom unchanged, so its frequency per mA gives the
# sources' current share (sources_current_mhz_per_v), and the rest is their headroom's
# (sources_headroom_mhz_per_v): derived, not a run of its own. Since pb's filter (note 037)
# the bias cell's step no longer reaches the sources within the run (pb holds through it):
# it moves only the diode branch's current, 0.22 to 0.25 mA/V of the source supply's
# current on the extracted core (note 058), against 2.98 mA/V of the sources' before the
# filter; where it moves less than MIN_BIAS_MA_PER_V the split is not derived.
#
# Cost: one transient of 1.58 us at 20 ps on the schematic (without the part wiring): 92,981,
# 80,480 and 97,323 points at tt, ss and ff, 330, 267 and 352 s of one core (4.5 to 6
# core-minutes a corner, measured with other runs sharing the machine); 1.78 us with it on
# the extracted core: 9.1 to 11.4 minutes a corner (three corners side by side beside other
# runs, note 058).

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges  # noqa: E402
from ferband_meas.checks import trapezoid, window  # noqa: E402

BANDS = {"tt": 12, "ss": 4, "ff": 20}    # gain_band of vco_bands on the extracted re-sized core (CI)
DELTA = 0.02                             # V, as vco_bands steps the whole supply
HOLD = 25e-9                             # as vco_bands
SETTLE = 15e-9
WARM_UP = 200e-9
STEP = 20e-12
HOLDS = 4                                # each level; the last is read
MIN_BIAS_MA_PER_V = 1.0                  # the bias cell's current step that the derived split needs
PARTS = ["taps", "plates", "sources", "wiring", "bias", "vp", "load"]
# The core's devices on vdd, by part, found by the nets that they reach besides vdd and vss;
# every device of vco_core on vdd must be in exactly one. Wiring capacitors (C lines, the
# extracted core's) are the part "wiring", which the schematic leaves empty.
CORE_PARTS = {
    "taps": r"vbv[ab]",
    "plates": r"b[0-4][bd]?",
    "sources": r"pb|pbd|en|enb|dly|d[12]|byp|outp|outn",
}
OPTIONAL_PARTS = ("wiring",)
CORE_SUPPLIES = {"taps": "vdd_tap", "plates": "vdd_bank", "sources": "vdd_src", "wiring": "vdd_wire"}
AVERAGED_NODES = ["i(v_src)", "v(xvco.cm)", "v(xvco.vbva)", "v(xvco.vbvb)", "v(ibias)"]


def part_of(tokens):
    """The parts that a device line on vdd belongs to, by the nets that it reaches.

    A wiring capacitor (C line) is the part wiring. A kit device's nets are its words before
    the model's name (the first word with no "=" that is a kit model); any net that is not
    vdd or vss and matches a part's pattern claims the device for that part.
    """
    if tokens[0].upper().startswith("C"):
        return ["wiring"]
    nets = []
    for word in tokens[1:]:
        if "=" in word or word.startswith(("sg13_", "rppd", "cap_cmim", "rhigh", "rsil")):
            break
        nets.append(word)
    others = [net for net in nets if net.lower() not in ("vdd", "vss")]
    return [part for part, pattern in CORE_PARTS.items()
            if any(re.fullmatch(pattern, net, re.I) for net in others)]


def split_core(netlist_text):
    """The vco_core subcircuit of a netlist, renamed vco_core_split, each part on its own supply.

    The copy's ports are vdd_tap vdd_bank vdd_src vdd_wire in place of vdd. A device on vdd
    that no part or two parts claim, or a missing or changed vco_core, raises MeasureError.
    """
    match = re.search(r"^\.subckt vco_core (.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise MeasureError("no .subckt vco_core in the netlist")
    header, *body = match.group(1).rstrip("\n").split("\n")
    ports = header.split()
    if ports[0] != "vdd":
        raise MeasureError(f"vco_core's first port is {ports[0]}, not vdd")
    lines = [".subckt vco_core_split " + " ".join(list(CORE_SUPPLIES.values()) + ports[1:])]
    claimed = {part: 0 for part in CORE_SUPPLIES}
    for line in body:
        tokens = line.split()
        if not tokens or line.startswith(("*", "+")) or "vdd" not in tokens:
            lines.append(line)
            continue
        parts = part_of(tokens)
        if len(parts) != 1:
            raise MeasureError(f"vco_core: {tokens[0]} is on vdd and in {len(parts)} parts")
        claimed[parts[0]] += 1
        supply = CORE_SUPPLIES[parts[0]]
        lines.append(" ".join(supply if token == "vdd" else token for token in tokens))
    empty = [part for part, count in claimed.items() if not count and part not in OPTIONAL_PARTS]
    if empty:
        raise MeasureError("vco_core: no device on vdd in " + ", ".join(empty))
    lines.append(".ends vco_core_split")
    return "\n".join(lines) + "\n", claimed


def supplies_of(vdd, stepped, sign):
    """Each part's supply (or vp) in a level where the parts in stepped move by sign * DELTA."""
    level = {part: (vdd + sign * DELTA if part in stepped else vdd) for part in PARTS}
    level["vp"] = level["vp"] / 2
    return level


def deck(env, band, levels, core_file):
    """The band bench's surroundings with each part on its own supply; levels in turn."""
    vdd = env.vdd
    spans = oscillator.windows(len(levels), HOLD, WARM_UP)

    def source(part):
        return oscillator.pwl(spans, [level[part] for level in levels])

    bits = oscillator.bits(band, 5)
    band_sources = "\n".join(
        f"vb{index} b{index} 0 {oscillator.pwl(spans, [level['plates'] * bits[index] for level in levels])}"
        for index in range(5))
    return f"""
.include {core_file}
vvi vi 0 {0.5 * vdd:.5f}
vvp vp 0 {source('vp')}
{band_sources}
v_tap vdd_tap 0 {source('taps')}
v_bank vdd_bank 0 {source('plates')}
v_src vdd_src 0 {source('sources')}
v_wire vdd_wire 0 {source('wiring')}
v_bias vdd_bias 0 {source('bias')}
v_load vdd 0 {source('load')}
vload vddl 0 {source('load')}
ven en 0 {source('bias')}
xbias vdd_bias 0 en ibias ibias_cpi ibias_cpp vref vmid vlo vhi bias
* the pumps' reference inputs, as their own diodes take them
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xdiv vdd 0 clk_div fb div16
{spicerun.serializer_clock_equivalent("clk_out", "vddl")}
xvco vdd_tap vdd_bank vdd_src vdd_wire 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core_split
""", spans


def cycle_mean(time_axis, values, start, end):
    """Time average of a saved vector over [start, end], whole cycles of the oscillator."""
    times, (cut,) = window(time_axis, [values], start, end)
    return float(trapezoid(cut, times) / (end - start))


def saved(data, name):
    """A saved vector; ngspice names a device quantity in the raw file v(@...) or i(@...)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"{name} is not in the raw file")


def main():
    env = spicerun.Environment.from_signoff()
    if env.corner not in BANDS:
        raise MeasureError(f"no band for corner {env.corner}")
    band = BANDS[env.corner]
    vdd = env.vdd
    print(f"pushing_split: corner {env.corner}, band {band}, vdd {vdd} V +- {DELTA * 1e3:.0f} mV, "
          f"parts {', '.join(PARTS)}", flush=True)

    core, claimed = split_core(env.netlist.read_text())
    core_file = env.folder / "vco_core_split.spice"
    core_file.write_text(core)
    print("pushing_split: vco_core devices on vdd by part: "
          + ", ".join(f"{part} {count}" for part, count in claimed.items()), flush=True)
    # the current sources on outp, by their wiring (one device with m, or one a finger):
    # their gds and drain junction capacitance summed
    sources = [name for name, side in core_ac.current_sources(core_ac.core_subckt(env)) if side == "outp"]
    source_vectors = [f"@n.xvco.{name.lower()}.nsg13_lv_pmos" for name in sources]
    print(f"pushing_split: outp's current sources {', '.join(sources)}", flush=True)

    cases = [("whole", PARTS)] + [(part, [part]) for part in PARTS]
    levels = []
    for _, stepped in cases:
        for sign in (+1, -1):
            levels += [supplies_of(vdd, stepped, sign)] * (1 if not levels else HOLDS)
    body, spans = deck(env, band, levels, core_file)
    averaged = AVERAGED_NODES + [f"{vector}[{quantity}]" for vector in source_vectors for quantity in ("gds", "cjd")]
    saves = "v(outp) v(outn) " + " ".join(averaged)
    data = spicerun.transient(env, "pushing_split", body, spans[-1][1], STEP, saves)
    report(data, spans, cases, averaged, source_vectors)


def report(data, spans, cases, averaged, source_vectors):
    """Each case's frequencies and slope, its node changes, the parts' sum against the whole."""
    time_axis = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]

    def read(index):
        start, end = spans[index]
        begin = end - (HOLD - SETTLE)
        inside = (time_axis >= begin) & (time_axis <= end)
        frequency = edges.frequency(time_axis[inside], differential[inside], 0.0, "rise")
        # averages over whole cycles: the common mode, the current and gds ripple at 2 f
        rises = edges.crossings(time_axis[inside], differential[inside], 0.0, "rise")
        means = {name: cycle_mean(time_axis, saved(data, name), rises[0], rises[-1]) for name in averaged}
        means["amp"] = 0.5 * float(differential[inside].max() - differential[inside].min())
        for quantity in ("gds", "cjd"):
            means[quantity] = sum(means[f"{vector}[{quantity}]"] for vector in source_vectors)
        return frequency, means

    # the last hold of each level, and the hold before it
    last = []
    position = -1
    for index in range(len(cases) * 2):
        position += 1 if index == 0 else HOLDS
        last.append(position)

    slopes = {}
    currents = {}
    whole_step = None
    for number, (name, _) in enumerate(cases):
        high_at, low_at = last[2 * number], last[2 * number + 1]
        f_high, high = read(high_at)
        f_low, low = read(low_at)
        f_before, _ = read(low_at - 1)
        f_high_before = read(high_at - 1)[0] if number else f_high
        slope = (f_high - f_low) / (2 * DELTA)
        slopes[name] = slope
        if whole_step is None:
            whole_step = f_high - f_low
        settle = max(abs(f_low - f_before), abs(f_high - f_high_before)) / abs(whole_step) * 100
        print(f"{name}_f_hi_mhz = {f_high / 1e6:.3f}")
        print(f"{name}_f_lo_mhz = {f_low / 1e6:.3f}")
        print(f"{name}_mhz_per_v = {slope / 1e6:.2f}")
        print(f"{name}_settle_pct = {settle:.2f}")
        change = {key: (high[key] - low[key]) / (2 * DELTA) for key in high}
        print(f"{name}_core_ma_per_v = {-change['i(v_src)'] * 1e3:.3f}")
        print(f"{name}_cm_mv_per_v = {change['v(xvco.cm)'] * 1e3:.1f}")
        print(f"{name}_vbva_mv_per_v = {change['v(xvco.vbva)'] * 1e3:.1f}")
        print(f"{name}_vbvb_mv_per_v = {change['v(xvco.vbvb)'] * 1e3:.1f}")
        print(f"{name}_ibias_mv_per_v = {change['v(ibias)'] * 1e3:.2f}")
        print(f"{name}_amp_mv_per_v = {change['amp'] * 1e3:.1f}")
        print(f"{name}_src_gds_ms_per_v = {change['gds'] * 1e3:.3f}")
        print(f"{name}_src_cjd_ff_per_v = {change['cjd'] * 1e15:.2f}")
        currents[name] = -change["i(v_src)"]
        if name == "whole":
            print(f"core_ma = {-0.5 * (high['i(v_src)'] + low['i(v_src)']) * 1e3:.3f}")
            print(f"cm_v = {0.5 * (high['v(xvco.cm)'] + low['v(xvco.cm)']):.4f}")
            print(f"amp_mv = {0.5 * (high['amp'] + low['amp']) * 1e3:.1f}")
            print(f"src_gds_ms = {0.5 * (high['gds'] + low['gds']) * 1e3:.3f}")
            print(f"src_cjd_ff = {0.5 * (high['cjd'] + low['cjd']) * 1e15:.2f}")
    total = sum(slopes[part] for part in PARTS)
    print(f"sum_mhz_per_v = {total / 1e6:.2f}")
    print(f"sum_minus_whole_mhz_per_v = {(total - slopes['whole']) / 1e6:.2f}")
    print(f"sum_minus_whole_pct = {(total / slopes['whole'] - 1) * 100:.2f}")
    # The bias cell moves the core's current with the sources' headroom unchanged; the sources
    # move the current and their headroom over the core's common mode, which the pair holds
    # against ground. Their current's share, at the bias cell's frequency per mA, and the rest.
    if abs(currents["bias"]) * 1e3 >= MIN_BIAS_MA_PER_V:
        per_ma = slopes["bias"] / currents["bias"]
        share = per_ma * currents["sources"]
        print(f"sources_current_mhz_per_v = {share / 1e6:.2f}")
        print(f"sources_headroom_mhz_per_v = {(slopes['sources'] - share) / 1e6:.2f}")
    else:
        print(f"pushing_split: the bias cell moves the core's current by {currents['bias'] * 1e3:.3f} mA/V, "
              "too little to derive the sources' current share")
    dominant = max(PARTS, key=lambda part: abs(slopes[part]))
    print(f"dominant_share_pct = {slopes[dominant] / slopes['whole'] * 100:.1f}")
    print(f"pushing_split: largest part {dominant}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"pushing_split: failed: {error}", file=sys.stderr)
        sys.exit(1)
