# Start-up bench of the drawn core: every band starts, the bands that can lock swing, and the
# divider counts at the end bands (R36)
#
# The extracted core among its neighbours' schematics (bias, buffer with the serializer
# clock input, divider), vp at 0.5 VDD, vi on an ideal source:
#   1. the loop broken at the pair's gates (core_ac.open_loop_points, one deck): G and f0 at
#      all 32 bands with vi at vlo and at vhi; g_min is the least G, with its band and vi;
#   2. one transient stepping through bands and vi levels (oscillator.deck) at 20 ps: the
#      ratio of the running frequency to f0 is read at bands 0 and 31 with vi at vlo and at
#      vhi, and each band's f0 is scaled by the straight line through the two ratios of its
#      vi (the ratio moves with vi, 0.978 to 1.016 over tt and cold_wcs, far less with the
#      band); the scaled table gives the bands that can lock (vlo..vhi touching
#      900-1000 MHz), and the bands either side of each end of that set are run at vlo and
#      vhi as the check of the scaling (moved to the nearest band with G of at least G_RUN
#      where the core would not start there);
#   3. the swing (half the peak-to-peak of outp - outn, as vco_core.py reads it) at band 0
#      with vi at vhi, band 31 at vlo, and every band that can lock and one either side with
#      vi at vmid;
#   4. at those two end levels, the divider's output fb against the oscillator / 16: the
#      oscillator's cycles between fb's first and last rising edge, less 16 per fb period.
# The transient's bands are chosen before the ratios are known: from f0 with the lock window
# widened by MARGIN, and the bench fails if a band that can lock, or its neighbour, was left
# out. The levels run nearly in falling loop gain, so that a level where the core does not
# start follows the levels that do, and each end band is entered from a level that runs
# strongly (plan).
# A target missed is printed on a line of its own ("missed: ..."); the bench fails only where
# a figure cannot be read.

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun, vco_bands, vco_core  # noqa: E402
from ferband_meas import MeasureError, edges  # noqa: E402
from ferband_meas import start as meas  # noqa: E402

CODES = range(32)
SHARES = {"vlo": 0.3, "vmid": 0.5, "vhi": 0.7}
G_TARGET = 1.5                   # small-signal loop gain at every band (R36)
SWING_TARGET = 300.0             # mV, at the bands that can lock and one either side (R36)
DIVIDE = 16
# The ratio of running to small-signal frequency lay within 0.9906-1.0168 at tt (bands 0, 8,
# 16, 31 at vlo, vmid, vhi); the transient's bands are picked with a margin beyond it.
MARGIN = 0.025
STEP = 20e-12                    # 50 points a cycle at 1 GHz, 39 at the hot_bcs top band
WARM_UP = 60e-9                  # start-up from the operating point: within 0.03 % by 50 ns (tt, cold_wcs)
HOLD = 15e-9
READ = 6e-9                      # each level is read over the last 6 ns of its last hold
END_HOLDS = 7                    # the end levels: 111 ns, the divider counted over the last 88
COUNT_SPAN = 88e-9               # (three fb periods down to 545 MHz), after the swing has moved
G_RUN = 1.02                     # a check band needs this much loop gain to be sure to run
MIN_SWING = 0.010                # V: less is read as a core that has not started
MIN_PERIODS = 2                  # periods in READ (three cycles at 500 MHz)
LONG_READ = 20e-9                # a level of three holds or more (the first, the ends) is read over 20 ns


def cells_netlist(env):
    """The signoff netlist (the core) with the neighbours' schematics, as one file in the run folder."""
    parts = [env.netlist, *vco_core.neighbour_netlists()]
    path = env.folder / "cells_start.spice"
    path.write_text("\n".join(f"* {part}\n{part.read_text()}" for part in parts))
    env.netlist = path


def bracket(table, limit, above):
    """The two bands either side of where table ({band: f}, falling with code) crosses limit.

    above: the last band at or above limit and the one after it; else the first band at or
    under limit and the one before it. One band where the crossing lies beyond the table.
    """
    if above:
        inside = [band for band in CODES if table[band] >= limit]
        edge = max(inside) if inside else None
        pair = [edge, None if edge is None else edge + 1] if inside else [0]
    else:
        inside = [band for band in CODES if table[band] <= limit]
        edge = min(inside) if inside else None
        pair = [edge - 1, edge] if inside else [CODES[-1]]
    return sorted(band for band in pair if band is not None and band in CODES)


def running_check(bands, gains):
    """The check bands, each one whose loop gain is under G_RUN moved to the nearest band
    (not an end band) that has G_RUN; dropped where none has."""
    able = [band for band in CODES if gains[band] >= G_RUN and band not in (0, CODES[-1])]
    result = set()
    for band in bands:
        if gains[band] >= G_RUN or band in (0, CODES[-1]):
            result.add(band)
        elif able:
            result.add(min(able, key=lambda other: (abs(other - band), other)))
    return sorted(result)


def plan(f_lo0, f_hi0, g_lo, g_hi):
    """[(band, vi name, role)] of the transient, in running order, from the small-signal f0 and G."""
    candidates = meas.lockable([f_lo0[band] for band in CODES], [f_hi0[band] for band in CODES],
                               meas.LOCK_LOW / (1 + MARGIN), meas.LOCK_HIGH * (1 + MARGIN))
    middle = meas.with_neighbours(candidates, len(CODES))
    checks = {"vhi": running_check(bracket(f_hi0, meas.LOCK_LOW, above=True), g_hi),
              "vlo": running_check(bracket(f_lo0, meas.LOCK_HIGH, above=False), g_lo)}
    groups = {"vmid": {band: "swing" for band in middle}}
    for level in ("vhi", "vlo"):
        groups[level] = {band: "check" for band in checks[level]} | {0: "calibration", CODES[-1]: "calibration"}
    # Band 31 at vhi (the most gain), vi down to vlo on the same band (the bottom end) and
    # the vlo checks; band 31 at vhi again, not read, then the vhi checks and band 0 (the top
    # end); vmid; band 0 at vlo last; each group in falling code. A change of band and vi
    # together into a level of little gain nearly stops the core (hot_bcs, band 0 at vhi to
    # band 31 at vlo: 172 mV to 15 mV, 85 ns to recover), so each end is entered from a
    # level that runs strongly, and its divider is counted at its own swing.
    vlo_rest = sorted((band for band in groups["vlo"] if band not in (0, CODES[-1])), reverse=True)
    vhi_rest = sorted((band for band in groups["vhi"] if band != CODES[-1]), reverse=True)
    steps = [(CODES[-1], "vhi", "calibration"), (CODES[-1], "vlo", "calibration")]
    steps += [(band, "vlo", groups["vlo"][band]) for band in vlo_rest]
    steps.append((CODES[-1], "vhi", "warm"))
    steps += [(band, "vhi", groups["vhi"][band]) for band in vhi_rest]
    steps += [(band, "vmid", "swing") for band in sorted(middle, reverse=True)]
    steps.append((0, "vlo", "calibration"))
    return steps, middle


def expand(steps, vdd):
    """oscillator.Level list with each step's holds, and each step's (first, last) hold index."""
    levels, spans = [], []
    before = None
    for band, level, _ in steps:
        holds = 1
        if before is not None:
            holds += vco_bands.extra_holds(before[0], band) + (1 if before[1] != level else 0)
        if (band, level) in ((0, "vhi"), (CODES[-1], "vlo")):
            holds = max(holds, END_HOLDS)
        first = len(levels)
        levels += [oscillator.Level(band, SHARES[level] * vdd, SHARES["vmid"] * vdd)] * holds
        spans.append((first, len(levels) - 1))
        before = (band, level)
    return levels, spans


def run_transient(env, levels):
    """The stepped transient's time, differential output and fb (with oscillator.frequencies' retries)."""
    for attempt, cm_start in enumerate(oscillator.CM_STARTS):
        body, stop = oscillator.deck(env, levels, HOLD, WARM_UP, cm_start)
        try:
            return spicerun.transient(env, "start", body, stop, STEP, "v(outp) v(outn) v(fb)")
        except spicerun.SimulationError as error:
            if "op failed" not in str(error) or attempt == len(oscillator.CM_STARTS) - 1:
                raise
            print("start: operating point failed, again with another start for the common mode", flush=True)


def main():
    began = time.monotonic()
    env = spicerun.Environment.from_signoff()
    cells_netlist(env)
    vdd = env.vdd
    volts = {name: share * vdd for name, share in SHARES.items()}
    print(f"vco_start: corner {env.corner}, 32 bands at vlo and vhi (vp {volts['vmid']:.3f} V), "
          f"netlist {env.netlist}", flush=True)
    failures = []

    # 1. small-signal loop gain at every band
    points = [(band, volts[level], volts["vmid"]) for level in ("vlo", "vhi") for band in CODES]
    clock = time.monotonic()
    read = core_ac.open_loop_points(env, "open", points)
    ac_s = time.monotonic() - clock
    small = {(band, level): result
             for (band, level), result in zip([(b, lv) for lv in ("vlo", "vhi") for b in CODES], read)}
    for (band, level), (f0, gain) in small.items():
        if not (f0 > 0 and gain > 0):
            raise MeasureError(f"band {band}, vi at {level}: broken loop gives G = {gain} at f0 = {f0}")
    for level in ("vlo", "vhi"):
        for band in CODES:
            print(f"g_{level}_b{band:02d} = {small[(band, level)][1]:.4f}")
    (g_band, g_level), g_min = meas.least({key: value[1] for key, value in small.items()})
    print(f"g_min = {g_min:.4f}")
    print(f"g_min_band = {g_band}")
    print(f"g_min_vi_v = {volts[g_level]:.4f}")
    print(f"no_start_points = {sum(1 for _, gain in small.values() if gain < 1)}")
    print(f"ac_points = {len(points)}")
    print(f"ac_s = {ac_s:.1f}", flush=True)

    # 2. the transient
    f_lo0 = {band: small[(band, "vlo")][0] for band in CODES}
    f_hi0 = {band: small[(band, "vhi")][0] for band in CODES}
    steps, middle = plan(f_lo0, f_hi0, {band: small[(band, "vlo")][1] for band in CODES},
                         {band: small[(band, "vhi")][1] for band in CODES})
    levels, spans = expand(steps, vdd)
    print("transient levels: " + ", ".join(f"{band}@{level}" for band, level, _ in steps), flush=True)
    clock = time.monotonic()
    data = run_transient(env, levels)
    tran_s = time.monotonic() - clock
    t = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    windows = oscillator.windows(len(levels), HOLD, WARM_UP)
    print(f"tran_points = {len(t)}")
    print(f"tran_ns = {t[-1] * 1e9:.1f}")
    print(f"tran_s = {tran_s:.1f}", flush=True)

    running = {}                  # (band, level): frequency in Hz, where the core runs
    swing = {}                    # (band, level): swing in mV
    settle = {}
    for (band, level, role), (first, last) in zip(steps, spans):
        if role == "warm":
            continue
        end = windows[last][1]
        span = LONG_READ if last - first >= 2 or first == 0 else READ
        swing[(band, level)] = vco_core.amplitude(t, differential, end - READ, end) * 1e3
        settle[(band, level)] = vco_core.amplitude(t, differential, end - 2 * READ, end - READ) * 1e3
        if meas.oscillating(t, differential, end - READ, end, MIN_SWING, MIN_PERIODS):
            inside = (t >= end - span) & (t <= end)
            running[(band, level)] = edges.frequency(t[inside], differential[inside], 0.0, "rise")
        else:
            print(f"missed: band {band}, vi at {level}: the core does not run "
                  f"({swing[(band, level)]:.1f} mV of swing)")

    # scaling of f0 by the running frequency at bands 0 and 31
    ratios = {}
    for level, table in (("vlo", f_lo0), ("vhi", f_hi0)):
        measured = {band: running[(band, level)] / table[band] for band in (0, CODES[-1]) if (band, level) in running}
        for band in (0, CODES[-1]):
            if band in measured:
                print(f"ratio_{level}_b{band:02d} = {measured[band]:.5f}")
        if not measured:
            raise MeasureError(f"no end band runs with vi at {level}: no ratio to scale f0 by")
        ratios[level] = measured
    f_lo = meas.scaled(f_lo0, ratios["vlo"])
    f_hi = meas.scaled(f_hi0, ratios["vhi"])
    for band in CODES:
        print(f"f_lo_mhz_b{band:02d} = {f_lo[band] / 1e6:.2f}")
        print(f"f_hi_mhz_b{band:02d} = {f_hi[band] / 1e6:.2f}")
    errors = []
    for band, level, role in steps:
        if role != "check" or (band, level) not in running:
            continue
        table = f_lo if level == "vlo" else f_hi
        error = meas.percent(table[band], running[(band, level)])
        errors.append(abs(error))
        print(f"scale_check_{level}_b{band:02d}_pct = {error:.3f}")
        limit, above = (meas.LOCK_LOW, True) if level == "vhi" else (meas.LOCK_HIGH, False)
        by_scale = table[band] >= limit if above else table[band] <= limit
        by_run = running[(band, level)] >= limit if above else running[(band, level)] <= limit
        if by_scale != by_run:
            failures.append(f"band {band} at {level}: the scaled table and the transient disagree on "
                            f"{limit / 1e6:.0f} MHz ({table[band] / 1e6:.2f} against "
                            f"{running[(band, level)] / 1e6:.2f} MHz)")
    print(f"scale_checks = {len(errors)}")
    if errors:
        print(f"scale_check_max_pct = {max(errors):.3f}")
    else:
        failures.append("no check band runs: the scaling is not checked")

    # the bands that can lock
    lock = meas.lockable([f_lo[band] for band in CODES], [f_hi[band] for band in CODES])
    neighbours = meas.with_neighbours(lock, len(CODES))
    print("lockable bands: " + (" ".join(str(band) for band in lock) if lock else "none"))
    print(f"lock_count = {len(lock)}")
    quiet = [band for band in lock if min(small[(band, "vlo")][1], small[(band, "vhi")][1]) < 1]
    print(f"lock_no_start_count = {len(quiet)}")
    if quiet:
        print("missed: bands that can lock but whose loop gain is under 1 at vlo or vhi: "
              + " ".join(str(band) for band in quiet))
    if lock:
        print(f"lock_first = {lock[0]}")
        print(f"lock_last = {lock[-1]}")
    left_out = sorted(set(neighbours) - set(middle))
    if left_out:
        failures.append(f"bands {left_out} can lock or lie beside one that can, but were not run at vmid "
                        f"(MARGIN {MARGIN} too small)")

    # 3. swing
    for band, level, role in steps:
        if role == "warm":
            continue
        print(f"swing_mv_{level}_b{band:02d} = {swing[(band, level)]:.1f}")
        if (band, level) in running:
            print(f"f_mhz_{level}_b{band:02d} = {running[(band, level)] / 1e6:.2f}")
    ends = {(0, "vhi"): swing[(0, "vhi")], (CODES[-1], "vlo"): swing[(CODES[-1], "vlo")]}
    end_key, end_min = meas.least(ends)
    print(f"swing_end_min_mv = {end_min:.1f}")
    print(f"swing_end_min_band = {end_key[0]}")
    kept = {band: swing[(band, "vmid")] for band in neighbours if (band, "vmid") in swing}
    if kept:
        lock_band, lock_min = meas.least(kept)
        print(f"swing_lock_min_mv = {lock_min:.1f}")
        print(f"swing_lock_min_band = {lock_band}")
        moved = [abs(swing[(band, "vmid")] - settle[(band, "vmid")]) / max(swing[(band, "vmid")], 1e-3) * 100
                 for band in kept]
        print(f"swing_lock_settle_max_pct = {max(moved):.2f}")
        if lock_min < SWING_TARGET:
            print(f"missed: swing_lock_min_mv {lock_min:.1f} < {SWING_TARGET:.0f} mV (band {lock_band}, vi at vmid)")
    else:
        failures.append("no band can lock: no swing at the locking bands")
    if g_min < G_TARGET:
        print(f"missed: g_min {g_min:.4f} < {G_TARGET} (band {g_band}, vi at {g_level})")

    # 4. the divider at the end bands
    for name, key in (("top", (0, "vhi")), ("bottom", (CODES[-1], "vlo"))):
        end = windows[spans[steps.index((*key, "calibration"))][1]][1]
        if key not in running:
            failures.append(f"{name} band does not run: its divider count is not read")
            continue
        error, periods, f_fb, f_divided = meas.count_error(t, differential, data["v(fb)"], end - COUNT_SPAN, end,
                                                          DIVIDE, 0.5 * vdd)
        print(f"div_count_error_{name} = {error}")
        print(f"div_periods_{name} = {periods}")
        print(f"fb_mhz_{name} = {f_fb / 1e6:.4f}")
        print(f"f_over_16_mhz_{name} = {f_divided / 1e6:.4f}")
        if error != 0:
            print(f"missed: the divider miscounts at the {name} band ({error:+d} cycles in {periods} periods)")

    print(f"wall_s = {time.monotonic() - began:.1f}", flush=True)
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_start: failed: {error}", file=sys.stderr)
        sys.exit(1)
