# Model bench: the blocks at one corner, the model's table, the loop's figures, lock from reset
#
# At its corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
# 1. The oscillator at the loop's step (20 ps, D10) at the bands that the band search counts
#    at 56.25, 60 and 62.5 MHz (R22), in rounds: each round measures what the search's next
#    three decisions may count, both ways wherever a count lies within two counts of its
#    threshold, with bands 0 and 31 in the first; one transient for each eight bands of a
#    round, side by side. Then the band each reference keeps, one transient a band, side by
#    side (as the loop bench runs its own band): five vi levels (0.3 to 0.7 VDD) at vp = vref,
#    K_P from vref -+ 50 mV at vmid, and the charge that vp and vi take (the oscillator's load
#    on the filter). Other bands are interpolated (the table's header says how).
# 2. The pumps at the table's codes of those bands (rtl/pump_table.svh): one run a code pair
#    of fifteen steady events one reference cycle apart, at zero and +-20 ps to +-2 ns, with
#    the oscillator at the pair's band and lock vi on vp and vi (model_fit.pump_fit): the
#    charge per event against the offset, which the model's pumps deliver, and R_P, C_P and
#    C_I from the same events; their DC currents from 0 V to VDD (droop); the detector's
#    reset pulse; the bias cell's levels and the filter's switches.
# 3. At each reference's band: the model's own closed-loop -3 dB from a 1 ns step over 300
#    cycles (benches/model_sim.step_run, ferband_meas/closed_loop.py), bw_mhz_<ref>; beside
#    it the sampled linear equations (ferband_meas/sampled_loop.from_charges, with g_P and
#    g_I the table's charges' slopes over +-200 ps, pumpfit.charge_slope, R_P, tau_P =
#    R_P C_P and C_I as the table has them, K_P and K_I at the lock vi, the reset pulse as
#    the charge's lag), bw_linear_mhz_<ref> and pm_linear_deg_<ref>; and a sampled fit to
#    the model's own step trace (sampled_loop.fit_trace), bw_fit_mhz_<ref>, pm_fit_deg_<ref>.
#    bw_mhz takes the model's own -3 dB nearest a limit, pm_deg the least linear margin.
# 4. lock_us: the whole chip model from reset, band search included, at each reference
#    (model_sim.lock_run), settled inside 50 ps to the run's end (ferband_meas/lock_time.py);
#    search_fail in any run fails the row (D12).
# 5. rj_ps: the random-jitter budget at 60 MHz's band (budget/run.py), an estimate: the pumps'
#    and R_P's .noise, the core's impulse sensitivity from kicks and .noise at its cycle's bias
#    points, shaped by the sampled loop fitted to the model's own step; its phase noise by source
#    goes to budget_phase_noise.csv. Its runs need only the band, the lock vi and the codes, so
#    they run beside the pumps' event runs. With FERBAND_BUDGET_FROM (make budget) the bench runs the
#    budget alone, on the loop that an earlier run's log printed; with --no-budget (bench
#    model_loop, where no row reads rj_ps) steps 1 to 4 alone, and no rj_ps.
# Cost a corner (extracted core, tt, working tree of 2026-12-25 on 999226a, beside a loop
# bench and other runs): the search's seven oscillator runs, 3,302 to 6,729 points, 39 to 97 s
# each, two rounds; the three bands' curves, about 12,200 points and 165 s each, side by side;
# two event runs of about 21,000 points beside the budget's runs (two kick transients of
# 35,649 points, 263 s each); the model's runs about 8 s; 677 s in all (bench_run_s; 1,300 s
# in the .ci/run of 38bf89f, with one transient a round and the curves and the budget after
# one another). The bench prints its points and wall time as
# oscillator_*, pump_*, model_run_s and bench_run_s.

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_fit, model_sim, pll, spicerun  # noqa: E402
from ferband_meas import MeasureError, bandsearch, closed_loop, fits, lock, lock_time, pumpfit, rows  # noqa: E402
from ferband_meas import sampled_loop  # noqa: E402
from budget import run as budget  # noqa: E402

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
        # one run for each eight bands (the same band[4:3]), side by side, each from its own
        # start: a change of those bits in one run needs 32 or 57 ns of settling and left the
        # next band read up to 0.2 % below a run of its own (docs/notes/054)
        groups = sorted({band >> 3 for band in wanted})
        calls = [(model_fit.search_frequencies, env, f"model_search{number}{'abcd'[group]}",
                  {band for band in wanted if band >> 3 == group}, vref) for group in groups]
        for found, run in spicerun.concurrently(*calls):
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


def linear_figures(reference, band, table, curve, codes):
    """The sampled linear equations at a reference's band: (Gains, g_I, g_P, vi, K_I).

    g_P and g_I: the small-signal slopes of the table's charges at the band's codes;
    R_P, tau_P = R_P C_P and C_I as the table has them; K_P and K_I at the lock vi.
    """
    vi, ki = model_fit.vi_for(curve, pll.N_DIV * reference)
    code_i, code_p = codes
    gi, _ = pumpfit.charge_slope(table.offsets, model_sim.pump_curve(table, "integral", code_i))
    gp, _ = pumpfit.charge_slope(table.offsets, model_sim.pump_curve(table, "proportional", code_p))
    gains = sampled_loop.from_charges(gp, table.rp_ohm, table.rp_ohm * table.cp_f, gi, table.ci_f, curve.kp, ki,
                                      pll.N_DIV, reference, lag_s=table.t_reset_s)
    return gains, gi, gp, vi, ki


NO_BUDGET = "--no-budget"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if any(word != NO_BUDGET for word in argv):
        raise MeasureError(f"unknown argument {next(word for word in argv if word != NO_BUDGET)!r}; "
                           f"the bench takes {NO_BUDGET} or nothing")
    with_budget = NO_BUDGET not in argv
    env = spicerun.Environment.from_signoff()
    started = time.monotonic()
    if os.environ.get("FERBAND_BUDGET_FROM"):
        return budget.alone(env, os.environ["FERBAND_BUDGET_FROM"])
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
    # the kept bands' curves, beside the pumps' droop and the detector's reset at the table's codes
    pump_started = time.monotonic()
    codes = {reference: pll.pump_codes(kept[reference]) for reference in REFERENCES}
    where = {}
    for reference in REFERENCES:
        where.setdefault(codes[reference], (kept[reference], reference))
    pairs = sorted(where)
    # each kept band's curve in its own run
    curve_bands = sorted(set(kept.values()))
    *curve_results, droop, t_reset = spicerun.concurrently(
        *[(model_fit.curve_fit, env, f"model_curves_b{band:02d}", {band}, bias.vref) for band in curve_bands],
        (model_fit.droop_fit, env, pairs),
        (model_fit.reset_fit, env))
    curves = {band: found[band] for band, (found, _) in zip(curve_bands, curve_results)}
    oscillator_runs = search_runs + [run for _, run in curve_results]

    # pumps at the table's codes of the kept bands, read once, each pair at the first reference's
    # band that takes it and at its vi there; the pairs side by side, and beside them the
    # budget's runs at its reference's band, lock vi and codes (its loop gains come later)
    calls = []
    for pair in pairs:
        band, reference = where[pair]
        vi, _ = model_fit.vi_for(curves[band], pll.N_DIV * reference)
        calls.append((model_fit.pump_fit, env, *pair, band, vi))
    if with_budget:
        budget_band = kept[budget.REFERENCE_HZ]
        budget_vi, _ = model_fit.vi_for(curves[budget_band], pll.N_DIV * budget.REFERENCE_HZ)
        calls.append((budget.simulations, env, budget.REFERENCE_HZ, budget_band, budget_vi, bias.vref,
                      *codes[budget.REFERENCE_HZ]))
        *pump_results, budget_runs = spicerun.concurrently(*calls)
    else:
        pump_results = spicerun.concurrently(*calls)
    fits_by_pair = dict(zip(pairs, pump_results))
    pump_wall = time.monotonic() - pump_started
    pump_points = sum(fit.points for fit in fits_by_pair.values())

    # the model's table
    comments = [f"Ferband model table, corner {env.corner}: benches/model.py (bench model), schematic.",
                f"Oscillator at {model_fit.STEP * 1e12:.0f} ps; pumps from steady events at codes "
                + ", ".join(f"{code_i}/{code_p}" for code_i, code_p in pairs) + " (oscillator on vp and vi)."]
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
        print(f"pump_band_{label} = {fit.band}")
        print(f"pump_vi_v_{label} = {fit.vi:.4f}")
        for offset, measured, qi, qp in zip(fit.offsets, fit.measured_offsets, fit.integral, fit.proportional):
            name = f"{label}_o{'p' if offset > 0 else 'm' if offset < 0 else 'z'}{round(abs(offset) * 1e12):04d}"
            print(f"offset_pfd_ps_{name} = {measured * 1e12:.2f}")
            print(f"qi_fc_{name} = {qi * 1e15:.4f}")
            print(f"qp_fc_{name} = {qp * 1e15:.4f}")
        print(f"gi_ua_{label} = {fit.gi_a * 1e6:.4f}")
        print(f"qi0_fc_{label} = {fit.qi0_c * 1e15:.4f}")
        print(f"gp_ua_{label} = {fit.gp_a * 1e6:.4f}")
        print(f"qp0_fc_{label} = {fit.qp0_c * 1e15:.4f}")
        for direction, current in zip(("up", "dn"), model_sim.lead_currents(table, "integral", code_i)):
            print(f"ii_{direction}_ua_{label} = {current * 1e6:.4f}")
        for direction, current in zip(("up", "dn"), model_sim.lead_currents(table, "proportional", code_p)):
            print(f"ip_{direction}_ua_{label} = {current * 1e6:.4f}")
        print(f"rp_kohm_{label} = {fit.rp_ohm / 1e3:.3f}")
        print(f"tau_p_ns_{label} = {fit.tau_p_s * 1e9:.3f}")
        print(f"ci_pf_{label} = {fit.ci_f * 1e12:.4f}")
    for level, factor in zip(droop.levels, droop.factors):
        print(f"droop_{round(level * 1000):04d}mv = {factor:.4f}")
    for band, curve in sorted(curves.items()):
        print(f"kp_mhz_per_v_b{band:02d} = {curve.kp / 1e6:.3f}")
        print(f"c_vp_ff_b{band:02d} = {curve.c_vp * 1e15:.2f}")
        print(f"c_vi_ff_b{band:02d} = {curve.c_vi * 1e15:.2f}")

    # at each reference's band: the model's own -3 dB, the sampled linear equations, a sampled fit to the model
    bandwidths, margins = {}, {}
    model_started = time.monotonic()
    for reference in REFERENCES:
        band = kept[reference]
        pair = codes[reference]
        gains, gi, gp, vi, ki = linear_figures(reference, band, table, curves[band], pair)
        bw_linear, pm_linear = sampled_loop.bandwidth_hz(gains), sampled_loop.phase_margin_deg(gains)
        margins[reference] = pm_linear
        name = tag(reference)
        print(f"band_{name} = {band}")
        print(f"code_integral_{name} = {pair[0]}")
        print(f"code_proportional_{name} = {pair[1]}")
        print(f"vi_lock_v_{name} = {vi:.4f}")
        print(f"ki_mhz_per_v_{name} = {ki / 1e6:.2f}")
        print(f"kp_mhz_per_v_{name} = {curves[band].kp / 1e6:.2f}")
        print(f"gi_ua_{name} = {gi * 1e6:.4f}")
        print(f"gp_ua_{name} = {gp * 1e6:.4f}")
        print(f"alpha_linear_{name} = {gains.alpha:.4f}")
        print(f"decay_linear_{name} = {gains.decay:.4f}")
        print(f"beta_linear_{name} = {gains.beta:.5f}")
        vi0 = fits.level_for(table.vi_level, table.f[band], pll.N_DIV * reference)
        run = model_sim.step_run(table, reference, band, pair[0], pair[1], vi0, PHASE_STEP, STEP_CYCLES,
                                 env.folder / f"model_step_{name}")
        own = closed_loop.bandwidth_hz(run.ref_edges, run.fb_edges, PHASE_STEP, reference)
        bandwidths[reference] = own
        fitted = sampled_loop.fit_trace(lock.nearest_offsets(run.ref_edges, run.fb_edges), reference,
                                        lag=table.t_reset_s * reference)
        bw_fit, pm_fit = sampled_loop.bandwidth_hz(fitted.gains), sampled_loop.phase_margin_deg(fitted.gains)
        if reference == budget.REFERENCE_HZ:
            budget_lock = budget.lock_from_model(reference, band, vi, ki, curves[band].kp, table, pair, fitted.gains)
        print(f"bw_mhz_{name} = {own / 1e6:.4f}")
        print(f"bw_linear_mhz_{name} = {bw_linear / 1e6:.4f}")
        print(f"bw_fit_mhz_{name} = {bw_fit / 1e6:.4f}")
        print(f"pm_linear_deg_{name} = {pm_linear:.2f}")
        print(f"pm_fit_deg_{name} = {pm_fit:.2f}")
        print(f"alpha_fit_{name} = {fitted.gains.alpha:.4f}")
        print(f"decay_fit_{name} = {fitted.gains.decay:.4f}")
        print(f"beta_fit_{name} = {fitted.gains.beta:.5f}")
        print(f"fit_rms_ps_{name} = {fitted.rms_s * 1e12:.3f}")
        log(f"at {reference / 1e6:g} MHz, band {band}, codes {pair[0]}/{pair[1]}: -3 dB {own / 1e6:.3f} MHz (the "
            f"model's step), {bw_linear / 1e6:.3f} MHz (sampled linear equations), {bw_fit / 1e6:.3f} MHz (sampled "
            f"fit to the model's step, rms {fitted.rms_s * 1e12:.2f} ps); phase margin {pm_linear:.1f} deg (linear), "
            f"{pm_fit:.1f} deg (fit); step run {run.wall_s:.1f} s")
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

    # random-jitter budget at the nominal reference (an estimate)
    if with_budget:
        budget.budget_and_report(env, budget_lock, budget_runs)
    else:
        log("no random-jitter budget (--no-budget)")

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
