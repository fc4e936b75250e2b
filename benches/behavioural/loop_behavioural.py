# Loop settling run on a behavioural oscillator and divider

import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError  # noqa: E402
from ferband_meas import edges, fits, lock  # noqa: E402

SETTLE_BOUND = loop.SETTLE_BOUND
# The divider's output and the reference start three feedback periods in. In that time vi
# moves by under 20 uV after its .ic is released (at ss, by leakage) and vp not at all, so
# the wait is margin, and it costs 2 % of the run.
QUIET_PERIODS = 3


def log(message):
    print(f"loop_behavioural: {message}", flush=True)


def settling_deck(env, f0, kp, ki, vi, vref, reference_edges, quiet_until, codes):
    vdd = env.vdd
    # Pumps enabled from the operating point: their bias has settled there, and the detector
    # gets no edge until the reference starts.
    body = f"""
.include {HERE / 'vco_div16.spice'}
.include {HERE / 'ferband_behav.spice'}
{pll.controls(env, reference_edges, f"vcpen cp_en 0 {vdd}", codes)}
* The divider's output is held low until a quarter period before its first edge: a lone
* feedback edge would leave dn on until the first reference edge.
xpll vdd 0 ref fb ci0 ci1 ci2 ci3 cpp0 cpp1 cpp2 cpp3 cp_en preset force_lo force_hi en vi_low vi_high
+ ferband_behav f0={f0:.6e} kp={kp:.6e} ki={ki:.6e} vp0={vref:.5f} vi0={vi:.5f} tstart={quiet_until:.5e}
* vi_low and vi_high into a kit inverter each, for the logic's flip-flop D inputs
xlowld lowld vi_low vddb 0 sg13g2_inv_1
xhighld highld vi_high vddb 0 sg13g2_inv_1
* Presets, held through the operating point and released at t = 0: vi and the inner plate
* of C_I (after the kit's 55 mohm) at the preset, the detector's state latches cleared.
* vp needs none, as it sits at vref through R_P there.
.ic v(xpll.vi)={vi:.5f} v(xpll.xlf.xci.1)={vi:.5f}
+ v(xpll.xpfd.qu)=0 v(xpll.xpfd.qd)=0
"""
    saves = "v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vref) v(xpll.up) v(xpll.dn)"
    return body, saves


def main():
    env = spicerun.Environment.from_signoff()
    vref = 0.5 * env.vdd
    log(f"corner {env.corner}, vdd {env.vdd} V, step {pll.STEP * 1e12:.1f} ps")

    # measure the oscillator: band, preset vi and K_I by the search, K_P at vref
    band, vi, ki, (levels, values) = pll.find_presets(env)
    kp = pll.proportional_gain(env, band, vi)
    codes = pll.pump_codes(band)
    log(f"K_P {kp / 1e6:.1f} MHz/V at vref; pump codes I {codes[0]}, P {codes[1]} (entry {band >> 2})")

    # read f0 off the vi curve that set the preset
    f0 = fits.value_at(levels, values, vi)
    log(f"f0 {f0 / 1e6:.3f} MHz at vi {vi:.4f} V and vref (band {band} vi curve)")

    # place the first feedback edge QUIET_PERIODS in and the reference PHASE_STEP ahead of it
    feedback_period = pll.N_DIV / f0
    quiet_until = (QUIET_PERIODS - 0.25) * feedback_period
    first_edge = QUIET_PERIODS * feedback_period - loop.PHASE_STEP
    # the transistor run's longest length: this run has no model to size it
    cycles = loop.MOST_CYCLES
    stop = first_edge + (cycles + 0.5) / pll.F_REF
    reference_edges = [first_edge + index / pll.F_REF for index in range(cycles + 1)]
    log(f"reference: first edge {first_edge * 1e9:.2f} ns, {cycles} cycles to {stop * 1e9:.0f} ns")

    # run the loop from its operating point with the 1 ns phase step
    body, saves = settling_deck(env, f0, kp, ki, vi, vref, reference_edges, quiet_until, codes)
    started = time.monotonic()
    data = spicerun.transient(env, "loop_behavioural", body, stop, pll.STEP, saves)
    wall = time.monotonic() - started
    points = len(data["time"])
    log(f"settling run: {points} points in {wall:.0f} s")

    # check that the detector starts idle
    half = 0.5 * env.vdd
    if max(data["v(xpll.up)"][0], data["v(xpll.dn)"][0]) > half:
        raise MeasureError("the detector does not start idle: up or dn is high at the operating point")

    # read the offsets at the detector's inputs
    time_axis = data["time"]
    reference_at_pfd = edges.crossings(time_axis, data["v(ref)"], half, "rise")
    feedback_at_pfd = edges.crossings(time_axis, data["v(fb)"], half, "rise")
    reference_at_pfd = reference_at_pfd[reference_at_pfd > first_edge - 0.5e-9]
    offsets = lock.nearest_offsets(reference_at_pfd, feedback_at_pfd)
    lock_error = lock.lock_error(reference_at_pfd, feedback_at_pfd, loop.MEASURED_CYCLES)
    settle_cycle = lock.settled_after(offsets, SETTLE_BOUND)
    spicerun.save_trace(env, "lock_trace.csv", reference_at_pfd, offsets)

    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"kp_mhz_per_v = {kp / 1e6:.2f}")
    print(f"ki_mhz_per_v = {ki / 1e6:.2f}")
    print(f"band = {band}")
    print(f"code_integral = {codes[0]}")
    print(f"code_proportional = {codes[1]}")
    print(f"vi_preset_v = {vi:.4f}")
    print(f"vref_v = {data['v(xpll.vref)'][0]:.4f}")
    print(f"initial_error_ps = {offsets[0] * 1e12:.1f}")
    print(f"settle_cycles = {settle_cycle}")
    print(f"lock_error_ps = {abs(lock_error) * 1e12:.2f}")
    print(f"lock_offset_ps = {lock_error * 1e12:.2f}")
    print(f"vi_final_v = {data['v(xpll.vi)'][-1]:.4f}")
    print(f"step_ps = {pll.STEP * 1e12:.2f}")
    print(f"points = {points}")
    print(f"run_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"loop_behavioural: failed: {error}", file=sys.stderr)
        sys.exit(1)
