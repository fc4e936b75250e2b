# pb's noise and its share of the oscillator's phase noise (R32)
#
# pb is the gate of the core's PMOS current sources, fed from the diode XMB4 (pbd) through
# the filter RF, CF. At the band nearest 960 MHz, with vi and vp at VDD/2 and the core
# enabled from its operating point (the band bench's surroundings): .noise at the operating
# point gives pb's noise density at 10 kHz, 100 kHz, 1 MHz and 10 MHz; two oscillator
# transients, each from its own operating point with a small current drawn from pb by the
# bench (about +2 and -2 mV of pb), give the frequency's gain from pb as the change of
# frequency over the change of pb's mean, read over the same window. pb's share of L(f) is
# (gain * density)^2 / (2 f^2) (ferband_meas.phase_noise), and its least margin under the
# line -110 dBc/Hz at 1 MHz, -20 dB a decade (the core's white floor less 10 dB), from 100 kHz
# up is pb_margin_db. The current is sized from pb's impedance, read by an AC point at 1 Hz.
#
# Cost: two transients of 300 ns at 20 ps from the operating point (about 15,000 to 18,000
# points, 60 to 80 s each), one .noise sweep and one AC point: about 3 core-minutes a corner.

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges, phase_noise  # noqa: E402
from ferband_meas.checks import trapezoid  # noqa: E402

BANDS = {"tt": 12, "ss": 8, "ff": 24}    # gain_band of vco_bands (README, CI run of e30b6c8)
OFFSETS = {"10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7}
SWEEP_START = 1e3                        # .noise from 1 kHz, 10 points a decade: 10 kHz is point 10
POINTS_PER_DECADE = 10
SWEEP_STOP = 1e8
MARGIN_FROM = 1e5
PB_MOVE = 2e-3                           # V, each way
PB_MOVE_RANGE = (0.5e-3, 8e-3)           # a move outside this is a failed injection
WARM_UP = 200e-9
HOLD = 100e-9
STEP = 20e-12
PB = "xvco.pb"
DIODE = "xvco.pbd"


def core_deck(env, band, injection):
    """The band bench's deck at one level, a current source drawing from pb, and a noise input."""
    vdd = env.vdd
    body, stop = oscillator.deck(env, [oscillator.Level(band, 0.5 * vdd, 0.5 * vdd)], HOLD, WARM_UP)
    body += f"""
* the bench's draw on pb (positive lowers pb)
iinj {PB} 0 dc {injection:.6e} ac 1
* .noise needs an input source; it is not connected to the circuit
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
"""
    if "klu" in body.lower():
        raise MeasureError("the deck selects KLU, which breaks .noise")
    return body, stop


def sweep_index(offset):
    """Point of the .noise sweep that falls on an offset (a whole decade from its start)."""
    index = POINTS_PER_DECADE * math.log10(offset / SWEEP_START)
    if abs(index - round(index)) > 1e-9:
        raise MeasureError(f"{offset:g} Hz is not a point of the .noise sweep")
    return round(index)


def source_currents(env):
    """The core's PMOS current sources' drain currents, found by their wiring in the netlist.

    The schematic names them XMSP and XMSN; the extracted core names its devices by number,
    one a side with m (or one a finger). PSP's ids holds m and reads the same whichever end
    is written first.
    """
    found = core_ac.current_sources(core_ac.core_subckt(env))
    sides = {out: sum(1 for _, side in found if side == out) for out in ("outp", "outn")}
    print(f"pb_noise: current sources {', '.join(name for name, _ in found)} "
          f"({sides['outp']} on outp, {sides['outn']} on outn)", flush=True)
    return [f"@n.xvco.{name.lower()}.nsg13_lv_pmos[ids]" for name, _ in found]


def noise_and_operating_point(env, band):
    """pb's noise density at each offset (V/sqrt(Hz)), pb's impedance, and the operating point."""
    body, _ = core_deck(env, band, 0.0)
    sources = source_currents(env)
    picks = []
    for label, offset in OFFSETS.items():
        index = sweep_index(offset)
        picks.append(f"let pb_noise_{label} = onoise_spectrum[{index}]")
        picks.append(f"let noise_f_{label} = frequency[{index}]")
    names = [f"pb_noise_{label}" for label in OFFSETS] + [f"noise_f_{label}" for label in OFFSETS]
    control = f"""op
let core_current = {" + ".join(sources)}
let pb_v = v({PB})
let pb_drop = v({PB}) - v({DIODE})
print core_current pb_v pb_drop
* pb against a draw from it, at 1 Hz
ac lin 1 1 1
let pb_impedance = -real(v({PB}))
print pb_impedance
noise v({PB}) vnoise dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}
setplot noise1
{chr(10).join(picks)}
print {" ".join(names)}"""
    values = spicerun.printed(env, "pb_noise_op", body, control,
                              ["core_current", "pb_v", "pb_drop", "pb_impedance"] + names)
    for label, offset in OFFSETS.items():
        if abs(values[f"noise_f_{label}"] / offset - 1) > 1e-6:
            raise MeasureError(f".noise point for {label} is at {values[f'noise_f_{label}']:g} Hz")
    return values


def window_mean(time_axis, values, start, end):
    inside = (time_axis >= start) & (time_axis <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    span = time_axis[inside][-1] - time_axis[inside][0]
    return float(trapezoid(values[inside], time_axis[inside]) / span)


def pushed_run(env, name, band, injection):
    """Frequency and pb's mean over the read window with a draw on pb."""
    body, stop = core_deck(env, band, injection)
    data = spicerun.transient(env, name, body, stop, STEP, f"v(outp) v(outn) v({PB})")
    time_axis = data["time"]
    start = stop - HOLD
    window = time_axis >= start
    frequency = edges.frequency(time_axis[window], data["v(outp)"][window] - data["v(outn)"][window], 0.0, "rise")
    pb_mean = window_mean(time_axis, data[f"v({PB})"], start, stop)
    print(f"pb_noise: {name}: draw {injection * 1e9:+.3f} nA, {frequency / 1e6:.4f} MHz, "
          f"pb {pb_mean:.5f} V, {len(time_axis)} points", flush=True)
    return frequency, pb_mean


def main():
    env = spicerun.Environment.from_signoff()
    band = BANDS.get(env.corner)
    if band is None:
        raise MeasureError(f"no band for corner {env.corner}")
    print(f"pb_noise: corner {env.corner}, band {band}, vi and vp {0.5 * env.vdd:.3f} V", flush=True)

    point = noise_and_operating_point(env, band)
    print(f"core_current_ma = {point['core_current'] * 1e3:.4f}")
    print(f"pb_v = {point['pb_v']:.5f}")
    print(f"pb_drop_mv = {point['pb_drop'] * 1e3:.4f}")
    print(f"pb_impedance_kohm = {point['pb_impedance'] / 1e3:.2f}")
    densities = {}
    for label, offset in OFFSETS.items():
        densities[offset] = point[f"pb_noise_{label}"]
        print(f"pb_noise_{label}_nv = {densities[offset] * 1e9:.4f}")

    # gain: pb moved both ways by a draw sized from its impedance
    impedance = point["pb_impedance"]
    if not (math.isfinite(impedance) and impedance > 0):
        raise MeasureError(f"pb's impedance reads {impedance} ohm")
    draw = PB_MOVE / impedance
    up_frequency, up_pb = pushed_run(env, "pb_push_low", band, draw)
    down_frequency, down_pb = pushed_run(env, "pb_push_high", band, -draw)
    move = down_pb - up_pb
    if not PB_MOVE_RANGE[0] <= move / 2 <= PB_MOVE_RANGE[1]:
        raise MeasureError(f"pb moved {move * 1e3:.3f} mV between the draws, "
                           f"not about {2 * PB_MOVE * 1e3:.1f} mV")
    gain = (down_frequency - up_frequency) / move
    print(f"pb_draw_na = {draw * 1e9:.4f}")
    print(f"pb_move_mv = {move * 1e3:.4f}")
    print(f"f_mhz = {0.5 * (up_frequency + down_frequency) / 1e6:.4f}")
    print(f"k_pb_mhz_per_v = {gain / 1e6:.2f}")

    levels = phase_noise.shares(densities, gain)
    for label, offset in OFFSETS.items():
        print(f"l_pb_{label}_dbc = {levels[offset]:.2f}")
        print(f"line_{label}_dbc = {phase_noise.line_dbc(offset):.2f}")
    margin, at = phase_noise.least_margin(levels, MARGIN_FROM)
    print(f"pb_margin_db = {margin:.2f}")
    print(f"pb_margin_offset_khz = {at / 1e3:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"pb_noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
