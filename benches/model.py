# Model bench: the blocks at one corner, the model's table, the loop's figures, lock from reset
#
# At its corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
# 1. The oscillator at the loop's step (20 ps, D10) at the bands that the band search counts
#    at 56.25, 60 and 62.5 MHz (R22), in rounds: each round measures in one transient what the
#    search's next three decisions may count, both ways wherever a count lies within two
#    counts of its threshold, with bands 0 and 31 in the first. Then, in one transient, the
#    band each reference keeps: five vi levels (0.3 to 0.7 VDD) at vp = vref, K_P from
#    vref -+ 50 mV at vmid, and the charge that vp and vi take (the oscillator's load on the
#    filter). Other bands are interpolated (the table's header says how).
# 2. The pumps at the table's codes of those bands (rtl/pump_table.svh): one run of eight
#    steady events (+-0.1 to +-1 ns) a code pair, gains over +-0.1 to +-0.5 ns (the settling
#    loop's offsets after its first cycles), vp's decay from the longer events; their DC currents from 0 V to VDD
#    (droop); the detector's reset pulse; the bias cell's levels and the filter's switches.
# 3. bw_mhz and pm_deg from the loop's linear equations (ferband_meas/pll_linear.py) at
#    each reference's band, and beside them the model's own closed-loop -3 dB from a 1 ns
#    step over 300 cycles (benches/model_sim.step_run, ferband_meas/closed_loop.py).
# 4. lock_us: the whole chip model from reset, band search included, at each reference
#    (model_sim.lock_run), settled inside 50 ps to the run's end (ferband_meas/lock_time.py);
#    search_fail in any run fails the row (D12).
# Cost a corner (working tree of 2026-12-23, one core, schematic): the oscillator's three
# transients 56,975 to 69,913 points in 189 to 265 s (ss, ff, tt); two or three event runs of
# 7,347 points, 60 to 90 DC operating points and the reset run, 64 to 104 s; the model's six
# runs about 5 s; 255 to 372 s, 4.3 to 6.2 core-minutes, in all. The bench prints its points
# and wall time as oscillator_*, pump_*, model_run_s and bench_run_s.

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_fit, model_sim, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError, bandsearch, closed_loop, fits, lock_time, pll_linear, rows  # noqa: E402

REFERENCES = (56.25e6, 60e6, 62.5e6)
ROUND_DEPTH = 3              # decisions a round looks ahead
ROUNDS = 3                   # search rounds at most
END_BANDS = (0, 31)          # measured in the first round, so that every band is interpolated
STEP_CYCLES = 300
PHASE_STEP = 1e-9
LOCK_STOP = 35e-6            # search (about 760 cycles) + settling + the 512-cycle lock window + margin
RESET_RELEASE = 100e-9       # benches/model/tb_lock.sv releases reset here
BW_LIMITS = (1.5e6, 5e6)     # the specification's bandwidth row, for the figure nearest a limit


def log(message):
    print(f"model: {message}", flush=True)


def tag(reference):
    return f"{reference / 1e6:g}".replace(".", "p")


def search_rounds(env, vref):
    """The search's bands at vmid in rounds; returns {band: Hz}, the runs, and what is left unmeasured."""
    measured, runs = {}, []
    wanted = set(END_BANDS)
    for number in range(1, ROUNDS + 1):
        for reference in REFERENCES:
            wanted |= bandsearch.explore(reference, measured, depth=ROUND_DEPTH)[1]
        if not wanted:
            break
        log(f"search round {number}: bands {sorted(wanted)}")
        found, run = model_fit.search_frequencies(env, f"model_search{number}", wanted, vref)
        measured.update(found)
        runs.append(run)
        wanted = set()
    left = {}
    for reference in REFERENCES:
        missing = bandsearch.explore(reference, measured)[1]
        if missing:
            left[reference] = missing
            log(f"the search at {reference / 1e6:g} MHz could count bands {sorted(missing)}, not measured: "
                "the model would read them interpolated")
    return measured, runs, left


def linear_figures(reference, band, table, curve, fit):
    """pll_linear's bandwidth (Hz) and phase margin (deg) at a reference's band."""
    vi, ki = model_fit.vi_for(curve, pll.N_DIV * reference)
    # the oscillator's load on vp and vi: C_P and C_I as the table has them
    tau = table.rp_ohm * table.cp_f
    charge_i = fit.gi_v_per_s * fit.ci_f
    loop_model = pll_linear.Loop(ap_v=fit.ap_total_v, tau_p_s=tau, ii_a=charge_i / table.ci_f, ci_f=1.0,
                                 kp_hz_per_v=curve.kp, ki_hz_per_v=ki, n=pll.N_DIV, f_ref_hz=reference)
    return (pll_linear.bandwidth_hz(loop_model), pll_linear.phase_margin_deg(loop_model), vi, ki, tau,
            pll_linear.zero_hz(loop_model) / pll_linear.crossover_hz(loop_model))


def main():
    env = spicerun.Environment.from_signoff()
    started = time.monotonic()
    log(f"corner {env.corner}, vdd {env.vdd} V, step {model_fit.STEP * 1e12:.0f} ps, references "
        + ", ".join(f"{reference / 1e6:g}" for reference in REFERENCES) + " MHz")

    # bias levels and switches
    bias = model_fit.bias_fit(env)
    log(f"vref {bias.vref:.4f}, vmid {bias.vmid:.4f}, vlo {bias.vlo:.4f}, vhi {bias.vhi:.4f} V; switches "
        f"{bias.r_preset:.0f}, {bias.r_force_lo:.0f}, {bias.r_force_hi:.0f} ohm")

    # oscillator: the search's bands, then the kept bands' curves
    at_vmid, search_runs, left = search_rounds(env, bias.vref)
    outcomes = {reference: bandsearch.explore(reference, at_vmid)[0] for reference in REFERENCES}
    kept = {}
    for reference in REFERENCES:
        if not outcomes[reference]:
            raise MeasureError(f"the search at {reference / 1e6:g} MHz does not end on measured bands")
        nominal = bandsearch.nominal(outcomes[reference])
        kept[reference] = nominal.band
        others = sorted({outcome.band for outcome in outcomes[reference]} - {nominal.band})
        log(f"search at {reference / 1e6:g} MHz counts {nominal.visited}, keeps band {nominal.band}"
            + (f" (within two counts it may keep {others})" if others else ""))
    curves, curve_run = model_fit.curve_fit(env, "model_curves", set(kept.values()), bias.vref)
    oscillator_runs = search_runs + [curve_run]

    # pumps at the table's codes of the kept bands
    pump_started = time.monotonic()
    pairs = sorted({pll.pump_codes(band) for band in kept.values()})
    fits_by_pair = {pair: model_fit.pump_fit(env, *pair) for pair in pairs}
    droop = model_fit.droop_fit(env, pairs)
    t_reset = model_fit.reset_fit(env)
    pump_wall = time.monotonic() - pump_started
    pump_points = sum(fit.points for fit in fits_by_pair.values())

    # the model's table
    comments = [f"Ferband model table, corner {env.corner}: benches/model.py (bench model), schematic.",
                f"Oscillator at {model_fit.STEP * 1e12:.0f} ps; pumps from steady events at codes "
                + ", ".join(f"{code_i}/{code_p}" for code_i, code_p in pairs) + " (filter only)."]
    table, filled = model_fit.table_from(env.corner, env.vdd, bias, at_vmid, curves, list(fits_by_pair.values()),
                                         droop, t_reset, comments)
    table_path = model_sim.write_table(table, env.folder / f"model_table_{env.corner}.txt")
    log(f"table written to {table_path}")

    # figures of the blocks
    print(f"vref_v = {bias.vref:.5f}")
    print(f"r_switch_ohm = {bias.r_preset:.1f}")
    print(f"t_reset_ps = {t_reset * 1e12:.2f}")
    print(f"cp_pf = {table.cp_f * 1e12:.4f}")
    print(f"rp_kohm = {table.rp_ohm / 1e3:.3f}")
    print(f"ci_pf = {table.ci_f * 1e12:.4f}")
    print(f"tau_p_ns = {table.rp_ohm * table.cp_f * 1e9:.3f}")
    for (code_i, code_p), fit in fits_by_pair.items():
        label = f"i{code_i:02d}_p{code_p:02d}"
        print(f"ii_up_ua_{label} = {fit.integral[0] * 1e6:.4f}")
        print(f"ii_dn_ua_{label} = {fit.integral[1] * 1e6:.4f}")
        print(f"ip_up_ua_{label} = {fit.proportional[0] * 1e6:.4f}")
        print(f"ip_dn_ua_{label} = {fit.proportional[1] * 1e6:.4f}")
        print(f"ap_v_{label} = {fit.ap_v:.4f}")
        print(f"ap_whole_v_{label} = {fit.ap_total_v:.4f}")
        print(f"gi_v_per_us_{label} = {fit.gi_v_per_s / 1e6:.4f}")
        print(f"tau_filter_ns_{label} = {fit.tau_p_s * 1e9:.3f}")
        print(f"tau_share_ns_{label} = {fit.tau_share_s * 1e9:.3f}")
    for level, factor in zip(droop.levels, droop.factors):
        print(f"droop_{round(level * 1000):04d}mv = {factor:.4f}")
    for band, curve in sorted(curves.items()):
        print(f"kp_mhz_per_v_b{band:02d} = {curve.kp / 1e6:.3f}")
        print(f"c_vp_ff_b{band:02d} = {curve.c_vp * 1e15:.2f}")
        print(f"c_vi_ff_b{band:02d} = {curve.c_vi * 1e15:.2f}")

    # linear figures at each reference's band, and the model's own -3 dB
    bandwidths, margins = {}, {}
    model_started = time.monotonic()
    for reference in REFERENCES:
        band = kept[reference]
        pair = pll.pump_codes(band)
        bw, pm, vi, ki, tau, zero = linear_figures(reference, band, table, curves[band], fits_by_pair[pair])
        bandwidths[reference], margins[reference] = bw, pm
        name = tag(reference)
        print(f"band_{name} = {band}")
        print(f"code_integral_{name} = {pair[0]}")
        print(f"code_proportional_{name} = {pair[1]}")
        print(f"vi_lock_v_{name} = {vi:.4f}")
        print(f"ki_mhz_per_v_{name} = {ki / 1e6:.2f}")
        print(f"kp_mhz_per_v_{name} = {curves[band].kp / 1e6:.2f}")
        print(f"bw_mhz_{name} = {bw / 1e6:.4f}")
        print(f"pm_deg_{name} = {pm:.2f}")
        print(f"zero_over_crossover_{name} = {zero:.3f}")
        vi0 = fits.level_for(table.vi_level, table.f[band], pll.N_DIV * reference)
        run = model_sim.step_run(table, reference, band, pair[0], pair[1], vi0, PHASE_STEP, STEP_CYCLES,
                                 env.folder / f"model_step_{name}")
        measured = closed_loop.bandwidth_hz(run.ref_edges, run.fb_edges, PHASE_STEP, reference)
        print(f"bw_model_mhz_{name} = {measured / 1e6:.4f}")
        log(f"step run at {reference / 1e6:g} MHz: {run.wall_s:.1f} s; -3 dB {measured / 1e6:.3f} MHz "
            f"against {bw / 1e6:.3f} MHz from the linear equations")
        sys.stdout.flush()
    _, bw_worst = rows.nearest_limit(bandwidths, *BW_LIMITS)
    _, pm_least = rows.least(margins)
    print(f"bw_mhz = {bw_worst / 1e6:.4f}")
    print(f"pm_deg = {pm_least:.2f}")

    # lock from reset
    locks, failed = {}, []
    for reference in REFERENCES:
        name = tag(reference)
        run = model_sim.lock_run(table, reference, env.folder / f"model_lock_{name}", LOCK_STOP)
        log(f"lock run at {reference / 1e6:g} MHz: {run.wall_s:.1f} s, {len(run.ref_edges)} detector pairs")
        chosen = [value for time_s, event, value in run.events if event == "search_done"]
        possible = {outcome.band for outcome in outcomes[reference]}
        for band in chosen:
            if band not in possible:
                log(f"the model's search at {reference / 1e6:g} MHz kept band {band}, not among the bands "
                    f"{sorted(possible)} that the measured counts allow: it may have counted unmeasured bands")
            if band != kept[reference]:
                log(f"the model's search at {reference / 1e6:g} MHz kept band {band}, not the measured curve's "
                    f"band {kept[reference]}: its vi curve and pump codes there are interpolated")
        if any(event == "search_fail" for _, event, _ in run.events):
            print(f"search_fail_{name} = 1")
            log(f"search_fail at {reference / 1e6:g} MHz: lock_us takes the run's end, from reset's release")
            failed.append(reference)
            locks[reference] = LOCK_STOP - RESET_RELEASE
            print(f"lock_us_{name} = {locks[reference] * 1e6:.3f}")
            continue
        try:
            result = lock_time.lock_time(run.ref_edges, run.fb_edges, RESET_RELEASE, run.events)
        except lock_time.NotSettled as error:
            # a loop that has not settled by the run's end locks no sooner than that end
            log(f"not settled at {reference / 1e6:g} MHz: {error}; lock_us takes the run's end, from reset's release")
            print(f"not_settled_{name} = 1")
            locks[reference] = LOCK_STOP - RESET_RELEASE
            print(f"lock_us_{name} = {locks[reference] * 1e6:.3f}")
            continue
        locks[reference] = result.time_s
        print(f"lock_us_{name} = {result.time_s * 1e6:.3f}")
        print(f"lock_flag_us_{name} = {result.flag_s * 1e6:.3f}")
        print(f"lock_flag_latency_us_{name} = {result.latency_s * 1e6:.3f}")
        sys.stdout.flush()
    _, lock_worst = rows.most(locks)
    print(f"lock_us = {lock_worst * 1e6:.3f}")
    if failed:
        print("search_fail = 1")
    model_wall = time.monotonic() - model_started

    # cost
    oscillator_points = sum(run.points for run in oscillator_runs)
    oscillator_wall = sum(run.wall_s for run in oscillator_runs)
    print(f"oscillator_runs = {len(oscillator_runs)}")
    print(f"oscillator_points = {oscillator_points}")
    print(f"oscillator_run_s = {oscillator_wall:.0f}")
    print(f"pump_points = {pump_points}")
    print(f"pump_run_s = {pump_wall:.0f}")
    print(f"model_run_s = {model_wall:.0f}")
    print(f"bench_run_s = {time.monotonic() - started:.0f}")
    if left:
        print(f"unmeasured_search_bands = {sum(len(bands) for bands in left.values())}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
