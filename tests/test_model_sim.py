"""Model runner"""

import importlib.util
import math
import re
import subprocess

import numpy
import pytest

from benches import model_sim
from ferband_meas import MeasureError, lock, pll_linear

F_REF = 60e6
N = 16
VDD = 1.2
LEVELS = [0.36, 0.48, 0.60, 0.72, 0.84]
KI = 300e6                 # Hz/V, the same slope in every segment
# K_P high and I_P low for the loop gain of 95 MHz/V at 80 uA, so that vp stays near vref
KP = 380e6                 # Hz/V
I_P = 20e-6                # proportional pump, every code
I_I = 6e-6                 # integral pump: small, so that the first cycle is the proportional path's
R_P = 21.4e3
TAU_P = 2e-9               # short against the 16.7 ns cycle: the whole area falls in its own cycle
C_I = 6.7e-12
STEP = 1e-9
FLAT_DROOP = [(0.0, 1.0), (0.6, 1.0), (VDD, 1.0)]
# The model bench's droop at tt (schematic), with none at the rails
RAIL_DROOP = [(0.0, 0.0), (0.024, 0.2649), (0.06, 0.5554), (0.12, 0.8251), (0.24, 0.9722), (0.36, 0.9918),
              (0.6, 1.0), (0.84, 0.9842), (0.96, 0.9256), (1.08, 0.7016), (1.14, 0.4389), (1.176, 0.1988),
              (VDD, 0.0)]


OFFSETS = [-2e-9, -1e-9, -0.5e-9, -0.1e-9, 0.0, 0.1e-9, 0.5e-9, 1e-9, 2e-9]


def linear(current):
    """Charges of a pump that carries `current` over the offset and nothing at zero offset."""
    return [current * offset for offset in OFFSETS]


def known_table(**changes):
    """One band's worth of figures, the same at every band: F(vi) = 960 MHz + K_I (vi - 0.6 V)."""
    figures = dict(
        corner="known", vdd=VDD, vref=0.6, vmid=0.6, vlo=0.36, vhi=0.84, ci_f=C_I, cp_f=TAU_P / R_P,
        rp_ohm=R_P, t_reset_s=180e-12, r_switch_ohm=2e3, offsets=list(OFFSETS),
        integral={8: linear(I_I)}, proportional={8: linear(I_P)},
        droop=list(FLAT_DROOP), vi_level=list(LEVELS),
        f={band: [N * F_REF + KI * (level - 0.6) for level in LEVELS] for band in range(32)},
        kp={band: KP for band in range(32)}, comments=["a hand-made table with known gains"])
    figures.update(changes)
    return model_sim.Table(**figures)


def test_table_round_trip(tmp_path):
    table = known_table()
    path = model_sim.write_table(table, tmp_path / "table.txt")
    assert model_sim.read_table(path) == table


@pytest.mark.parametrize("prefix", ["kp 7 ", "rp_ohm ", "f 31 4 ", "vi_level 2 ", "corner "])
def test_missing_line_fails(tmp_path, prefix):
    text = model_sim.render_table(known_table())
    lines = [line for line in text.splitlines() if not line.startswith(prefix)]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_sim.read_table(path)


@pytest.mark.parametrize("line", ["f 3 2 9.6e8x", "vdd 1.2 1.3", "kp 3", "t_reset 1e-10", "vlo 0.36 # low",
                                  "integral 16 " + " ".join(["1e-15"] * 9), "f 3 5 9e8", "kp 3 nan", "rp_ohm 21.4k",
                                  "integral 4 " + " ".join(["1e-15"] * 8), "proportional 4 " + " ".join(["1e-15"] * 10),
                                  "integral 4 " + " ".join(["1e-15"] * 8) + " 1e-15x", "offsets_s 0 1e-9"])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "table.txt"
    path.write_text(model_sim.render_table(known_table()) + line + "\n")
    with pytest.raises(MeasureError):
        model_sim.read_table(path)


def test_table_without_a_band_fails():
    table = known_table()
    del table.kp[5]
    with pytest.raises(MeasureError):
        table.check()


@pytest.mark.parametrize("line", ["vdd 1.2 extra", "kp 3 9e7x", "droop 0.5", "integral 4 " + " ".join(["1e-15"] * 8),
                                  "proportional 4 " + " ".join(["1e-15"] * 8) + " 1e-15x",
                                  "integral 4 " + " ".join(["1e-15"] * 10), "integral 8 " + " ".join(["1e-15"] * 9),
                                  "offsets_s -2e-9 -1e-9 0 1e-9 2e-9", "integral 1x " + " ".join(["1e-15"] * 9)])
def test_model_refuses_a_garbled_table(tmp_path, line):
    # the simulator's own reader is as strict as the Python one
    vvp = model_sim.compile("tb_step", tmp_path)
    path = tmp_path / "table.txt"
    path.write_text(model_sim.render_table(known_table()) + line + "\n")
    arguments = [f"+table={path}", "+ref_mhz=60", "+band=3", "+code_i=8", "+code_p=8", "+vi0=0.6",
                 "+step_ps=1000", "+cycles=10", f"+edges={tmp_path / 'edges.csv'}"]
    with pytest.raises(MeasureError, match="model table .* line"):
        model_sim.simulate(vvp, arguments, tmp_path, "garbled", 60)


# A pump with a charge at zero offset and unequal sides: into the filter at +offsets, out at
# -offsets, with a bend at 0.5 ns
SHAPED_OFFSETS = [-2e-9, -0.5e-9, -0.05e-9, 0.0, 0.05e-9, 0.5e-9, 2e-9]
SHAPED_P = [-212e-15, -60e-15, -9.5e-15, -4.8e-15, 0.9e-15, 52e-15, 190e-15]
SHAPED_I = [-30e-15, -8e-15, -0.9e-15, 0.3e-15, 1.1e-15, 7.5e-15, 27e-15]


def shaped_table():
    return known_table(offsets=list(SHAPED_OFFSETS), integral={4: [q / 2 for q in SHAPED_I], 8: list(SHAPED_I)},
                       proportional={8: list(SHAPED_P)})


def test_pump_charge_known_answers():
    table = shaped_table()
    # at, between and beyond the tabulated offsets
    assert model_sim.pump_charge(table, "proportional", 8, 0.0) == pytest.approx(-4.8e-15, rel=1e-12)
    assert model_sim.pump_charge(table, "proportional", 8, 0.275e-9) == pytest.approx(0.5 * (0.9 + 52) * 1e-15)
    assert model_sim.pump_charge(table, "proportional", 8, -1.25e-9) == pytest.approx(-136e-15)
    # 1 ns beyond +2 ns along the last segment, 138 fC over 1.5 ns
    assert model_sim.pump_charge(table, "proportional", 8, 3e-9) == pytest.approx(190e-15 + 138e-15 / 1.5)
    assert model_sim.pump_charge(table, "proportional", 8, -3e-9) == pytest.approx(-212e-15 - 152e-15 / 1.5)
    # leading currents: the slopes over each side's two largest offsets
    assert model_sim.lead_currents(table, "proportional", 8) == pytest.approx((138e-15 / 1.5e-9, 152e-15 / 1.5e-9))
    # codes: 6 halfway between 4 and 8, 2 halfway to zero, 12 along the last segment
    assert model_sim.pump_charge(table, "integral", 6, 2e-9) == pytest.approx(0.75 * 27e-15)
    assert model_sim.pump_charge(table, "integral", 2, -2e-9) == pytest.approx(-0.25 * 30e-15)
    assert model_sim.pump_charge(table, "integral", 12, 0.0) == pytest.approx(1.5 * 0.3e-15)
    assert model_sim.pump_charge(table, "integral", 0, 1e-9) == 0.0


def test_table_with_a_falling_end_fails():
    charges = list(SHAPED_P)
    charges[-1] = charges[-2] - 1e-15
    with pytest.raises(MeasureError, match="rise with the offset"):
        known_table(offsets=list(SHAPED_OFFSETS), integral={8: list(SHAPED_I)}, proportional={8: charges}).check()
    with pytest.raises(MeasureError, match="zero offset"):
        known_table(offsets=[-2e-9, -1e-9, 0.1e-9, 1e-9, 2e-9], integral={8: [1e-15] * 5},
                    proportional={8: [1e-15] * 5}).check()


def test_pump_line_before_the_offsets_fails(tmp_path):
    text = model_sim.render_table(known_table()).splitlines()
    at = next(index for index, line in enumerate(text) if line.startswith("offsets_s"))
    moved = text[:at] + [text[at + 1], text[at]] + text[at + 2:]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(moved) + "\n")
    with pytest.raises(MeasureError, match="before offsets_s"):
        model_sim.read_table(path)
    vvp = model_sim.compile("tb_pump", tmp_path)
    with pytest.raises(MeasureError, match="before offsets_s"):
        model_sim.simulate(vvp, [f"+table={path}", "+code_i=8", "+code_p=8", "+events=1", "+offset0_ps=0"],
                           tmp_path, "order", 60)


# Offsets of the known events: tabulated (+0.5 ns, -2 ns, 0), between (+0.275 ns, -0.2 ns,
# +20 ps), beyond the ends (+3 ns, -3.5 ns)
EVENT_OFFSETS = [0.5e-9, -2e-9, 0.0, 0.275e-9, -0.2e-9, 20e-12, 3e-9, -3.5e-9]


@pytest.mark.parametrize("code_i, code_p", [(8, 8), (6, 12)])
def test_model_delivers_the_tabulated_charge(tmp_path, code_i, code_p):
    # each event's charge, the pump's current integrated, equals the table's within 0.1 %
    table = shaped_table()
    print(f"test_model_sim: {len(EVENT_OFFSETS)} pump events at codes {code_i}/{code_p} on the shaped table")
    events = model_sim.pump_events(table, code_i, code_p, EVENT_OFFSETS, tmp_path)
    for offset, (seen, qi, qp) in zip(EVENT_OFFSETS, events):
        assert seen == pytest.approx(offset, abs=1e-15)
        want_i = model_sim.pump_charge(table, "integral", code_i, offset)
        want_p = model_sim.pump_charge(table, "proportional", code_p, offset)
        assert qi == pytest.approx(want_i, rel=1e-3), (offset, qi, want_i)
        assert qp == pytest.approx(want_p, rel=1e-3), (offset, qp, want_p)
    # the signs: out of the filter at -2 ns and at zero offset (proportional), into it at +0.5 ns
    assert events[1][2] < 0 and events[2][2] < 0 and events[0][2] > 0


def test_model_keeps_the_leading_current_of_a_lone_pulse(tmp_path):
    # a reference edge 9.5 ns before its feedback edge: the proportional pump's leading
    # current carries the event along the last segment
    table = shaped_table()
    [(seen, qi, qp)] = model_sim.pump_events(table, 8, 8, [9.5e-9], tmp_path)
    up, _ = model_sim.lead_currents(table, "proportional", 8)
    assert qp == pytest.approx(190e-15 + up * 7.5e-9, rel=1e-3)


def droop_lines(table, replace):
    """A table's text with droop lines replaced: {old line: new line}."""
    text = model_sim.render_table(table)
    for old, new in replace.items():
        assert old in text.splitlines(), old
        text = text.replace(old + "\n", new + "\n")
    return text


DROOP_FAULTS = {
    "negative factor": {"droop 0.3 0.5": "droop 0.3 -0.5"},
    "level below 0 V": {"droop 0.0 1.0": "droop -0.05 1.0"},
    "level above vdd": {"droop 1.2 1.0": "droop 1.25 1.0"},
    "levels short of vhi": {"droop 0.6 1.0": "droop 0.6 1.0", "droop 1.2 1.0": "droop 0.8 1.0"},
    "none at vmid": {"droop 0.6 1.0": "droop 0.6 0.0", "droop 0.3 0.5": "droop 0.3 0.0",
                     "droop 1.2 1.0": "droop 1.2 0.0"},
}


@pytest.mark.parametrize("fault", DROOP_FAULTS)
def test_table_with_a_bad_droop_fails(tmp_path, fault):
    # both readers: the Python one and the model's own
    path = tmp_path / "table.txt"
    path.write_text(droop_lines(known_table(droop=[(0.0, 1.0), (0.3, 0.5), (0.6, 1.0), (VDD, 1.0)]),
                                DROOP_FAULTS[fault]))
    with pytest.raises(MeasureError, match="droop"):
        model_sim.read_table(path)
    vvp = model_sim.compile("tb_step", tmp_path)
    arguments = [f"+table={path}", "+ref_mhz=60", "+band=3", "+code_i=8", "+code_p=8", "+vi0=0.6",
                 "+step_ps=1000", "+cycles=10", f"+edges={tmp_path / 'edges.csv'}"]
    with pytest.raises(MeasureError, match="droop"):
        model_sim.simulate(vvp, arguments, tmp_path, "droop", 60)


def test_droop_factor_as_the_model_takes_it():
    table = known_table(droop=[(0.0, 0.5), (0.3, 0.9), (0.6, 1.0), (1.1, 0.4)])
    assert model_sim.droop_factor(table, 0.15) == pytest.approx(0.7)
    assert model_sim.droop_factor(table, 0.85) == pytest.approx(0.7)
    # zero at 0 V, outside the levels and at vdd
    assert model_sim.droop_factor(table, 0.0) == 0.0
    assert model_sim.droop_factor(table, 1.15) == 0.0
    assert model_sim.droop_factor(table, VDD) == 0.0


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    """A 1 ns step (feedback edge lagging) on the known table: 300 cycles."""
    print("test_model_sim: step run of 300 cycles on the known table")
    run = model_sim.step_run(known_table(), F_REF, 3, 8, 8, 0.6, STEP, 300, tmp_path_factory.mktemp("step"))
    return run, lock.nearest_offsets(run.ref_edges, run.fb_edges)


def test_step_starts_with_its_offset(step):
    run, offsets = step
    assert len(run.ref_edges) == 300
    assert numpy.allclose(numpy.diff(run.ref_edges), 1 / F_REF, rtol=1e-9)
    # the feedback edge lags by the step, less what the first pulse takes out before it
    assert 0.95 * STEP < offsets[0] < STEP
    # vp stays on the flat droop: its rise is the pulse's charge on C_P less R_P's decay
    assert 0.6 + 0.1 < run.ranges["vp"][1] < 0.6 + I_P * STEP * 1.25 / (TAU_P / R_P)


def equilibrium(table, current, sign):
    """vp where the pump's drooped current balances R_P: D(v) I R_P = sign (v - vref)."""
    low, high = (table.vref, table.vdd) if sign > 0 else (0.0, table.vref)
    for _ in range(60):
        middle = 0.5 * (low + high)
        surplus = model_sim.droop_factor(table, middle) * current * table.rp_ohm - sign * (middle - table.vref)
        if (surplus > 0) == (sign > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("step_s", [8e-9, -8e-9])
def test_hard_step_keeps_vp_inside_the_supply(tmp_path, step_s):
    # 100 uA for about 8 ns on 0.7 pF would move vp by 1.1 V; the droop holds it where the
    # drooped current balances R_P, short of the rail
    hard = 100e-6
    table = known_table(proportional={8: linear(hard)}, cp_f=15e-9 / R_P, kp={band: 95e6 for band in range(32)},
                        droop=list(RAIL_DROOP))
    print(f"test_model_sim: step of {step_s * 1e9:+.0f} ns on a table of one band's figures, 30 cycles")
    run = model_sim.step_run(table, F_REF, 3, 8, 8, 0.6, step_s, 30, tmp_path)
    least, greatest = run.ranges["vp"]
    assert 0.0 < least and greatest < VDD
    assert 0.0 < run.ranges["vi"][0] and run.ranges["vi"][1] < VDD
    if step_s > 0:
        assert greatest == pytest.approx(equilibrium(table, hard, +1), abs=2e-3)
    else:
        assert least == pytest.approx(equilibrium(table, hard, -1), abs=2e-3)


@pytest.mark.parametrize("text", ["tb_step: done", "tb_step: vi 0.5 to 0.6 V, vp 0.7 to 0.6 V",
                                  "tb_step: vi 0.5 to 0.6 V, vp 0.4 to x V",
                                  "tb_step: vi 0.5 to 0.6 V, vp 0.4 to 0.7 V\ntb_step: vi 0.5 to 0.6 V, vp 0.4 to 0.7 V"])
def test_garbled_range_fails(text):
    with pytest.raises(MeasureError):
        model_sim.read_ranges(text)


def test_step_first_cycle_matches_the_linear_loop(step):
    _, offsets = step
    loop = pll_linear.Loop(ap_v=I_P * R_P, tau_p_s=TAU_P, ii_a=I_I, ci_f=C_I, kp_hz_per_v=KP,
                           ki_hz_per_v=KI, n=N, f_ref_hz=F_REF)
    expected = pll_linear.first_cycle_fraction(loop)
    measured = 1 - offsets[1] / offsets[0]
    assert math.isclose(measured, expected, rel_tol=0.10), (measured, expected)


def test_step_settles(step):
    _, offsets = step
    assert lock.settled_after(offsets, 50e-12) < 80
    assert numpy.all(numpy.abs(offsets[-20:]) < 0.1e-12)


@pytest.mark.parametrize("text", ["ref_s,fb_s\n1e-7,1.01e-7\n1.2e-7,x\n", "ref_s,fb_s\n1e-7\n",
                                  "ref,fb\n1e-7,1e-7\n", "", "ref_s,fb_s\n2e-7,2e-7\n1e-7,1e-7\n"])
def test_garbled_edges_fail(tmp_path, text):
    path = tmp_path / "edges.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_sim.read_edges(path)


def test_short_edges_fail(tmp_path):
    path = tmp_path / "edges.csv"
    path.write_text("ref_s,fb_s\n1e-7,1.01e-7\n1.2e-7,1.21e-7\n")
    assert len(model_sim.read_edges(path, 2)[0]) == 2
    with pytest.raises(MeasureError):
        model_sim.read_edges(path, 3)


@pytest.mark.parametrize("text", ["time_s,event,value\n1e-6,lock,1\n", "time_s,event,value\n1e-6,locked,1\n2e-6,end,0\n",
                                  "time_s,event,value\n1e-6,lock\n2e-6,end,0\n"])
def test_garbled_events_fail(tmp_path, text):
    path = tmp_path / "events.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_sim.read_events(path)


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.compile("tb_none", tmp_path)


def test_chip_locks_on_the_case_table(tmp_path, cases):
    # the whole chip from reset at 60 MHz: the search keeps one band, then the loop locks
    print("test_model_sim: chip from reset at 60 MHz on the case table, 25 us")
    run = model_sim.lock_run(model_sim.read_table(cases / "model_table_tt.txt"), F_REF, tmp_path, 25e-6)
    names = [name for _, name, _ in run.events]
    assert "search_fail" not in names
    assert names[:3] == ["search_done", "preset_released", "lock"], run.events
    released = run.events[1][0]
    after = run.ref_edges > released + 5e-6
    assert numpy.all(numpy.abs(run.fb_edges[after] - run.ref_edges[after]) < 1e-12)


def test_codes_between_measured_ones_interpolate(tmp_path, step):
    # proportional pump measured at codes 4 (half) and 8: code 6 gives three quarters
    _, offsets = step
    table = known_table(proportional={4: linear(I_P / 2), 8: linear(I_P)})
    run = model_sim.step_run(table, F_REF, 3, 8, 6, 0.6, 1e-9, 10, tmp_path)
    between = lock.nearest_offsets(run.ref_edges, run.fb_edges)
    ratio = (1 - between[1] / between[0]) / (1 - offsets[1] / offsets[0])
    assert math.isclose(ratio, 0.75, rel_tol=0.05), ratio


def made_up_logs(folder, garble=None):
    """Band and pump bench logs with known figures: f = 900 MHz − 10 MHz a band + 250 MHz/V (vi − vlo)."""
    bands = ["vco_bands: corner tt, 32 bands at vlo and vhi"]
    for band in range(32):
        bands += [f"f_lo_c{band:02d} = {900 - 10 * band:.3f}", f"f_hi_c{band:02d} = {900 - 10 * band + 120:.3f}"]
    for band in range(0, 32, 4):
        bands += [f"ki_c{band:02d} = {300 + band:.2f}", f"kp_c{band:02d} = {100 - band:.2f}",
                  f"f_mid_c{band:02d} = {900 - 10 * band + 58:.3f}"]
    pumps = ["pump_charge: corner tt, vdd 1.2 V, step 20 ps"]
    for code in (1, 2, 4, 8, 15):
        for sign, signed in (("p", 1), ("m", -1)):
            for offset in (100, 200, 500, 1000, 2000):
                delta = signed * offset * 1e-12
                tag = f"c{code:02d}_o{sign}{offset:04d}"
                pumps += [f"vpint_vns_{tag} = {0.75 * 10e-6 * code * 20e3 * delta * 1e9:.6f}",
                          f"spill_vns_{tag} = {0.25 * 10e-6 * code * 20e3 * delta * 1e9:.6f}",
                          f"dvi_mv_{tag} = {4e-6 * code * delta / 7e-12 * 1e3:.6f}"]
        pumps += [f"ii_eff_ua_c{code:02d} = {4.0 * code:.4f}", f"ip_eff_ua_c{code:02d} = {10.0 * code:.4f}"]
    model = ["model: corner tt, vdd 1.2 V, step 20 ps, references 56.25, 60, 62.5 MHz",
             "model: vref 0.5993, vmid 0.6000, vlo 0.3600, vhi 0.8400 V; switches 3500, 2500, 3000 ohm",
             "r_switch_ohm = 3500.0", "t_reset_ps = 210.50"]
    model += [f"droop_{millivolts:04d}mv = {factor:.4f}" for millivolts, factor in MADE_UP_DROOP]
    if garble:
        pumps = [line if not line.startswith(garble) else f"{garble} = 1.2.3" for line in pumps]
        model = [line if not line.startswith(garble) else f"{garble} = 1.2.3" for line in model]
    (folder / "bands.log").write_text("\n".join(bands) + "\n")
    (folder / "pumps.log").write_text("\n".join(pumps) + "\n")
    (folder / "model.log").write_text("\n".join(model) + "\n")
    return folder / "bands.log", folder / "pumps.log", folder / "model.log"


MADE_UP_DROOP = [(0, 0.0), (120, 0.8), (360, 0.98), (600, 1.0), (840, 0.97), (1080, 0.6), (1200, 0.0)]


def case_table():
    """benches/model/case_table.py, loaded by path (benches/model.py holds the name benches.model)."""
    spec = importlib.util.spec_from_file_location("case_table", model_sim.BENCHES / "case_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_case_table_from_known_logs(tmp_path):
    table = case_table().build(*made_up_logs(tmp_path))
    assert math.isclose(table.rp_ohm, 20e3, rel_tol=1e-4)
    assert math.isclose(table.ci_f, 7e-12, rel_tol=1e-4)
    assert math.isclose(table.cp_f, 15e-9 / 20e3, rel_tol=1e-4)
    assert model_sim.lead_currents(table, "proportional", 8) == pytest.approx((80e-6, 80e-6), rel=1e-9)
    assert model_sim.lead_currents(table, "integral", 15) == pytest.approx((60e-6, 60e-6), rel=1e-9)
    assert model_sim.pump_charge(table, "integral", 15, 0.0) == 0.0
    # band 4 measured: f(vmid) and f(vmid) -/+ 50 mV K_I
    assert numpy.allclose(table.f[4], [860e6, 918e6 - 0.05 * 304e6, 918e6, 918e6 + 0.05 * 304e6, 980e6])
    # band 2 between bands 0 and 4: vmid's place and K_I halfway, K_P halfway
    assert math.isclose(table.f[2][2], 880e6 + 58e6, rel_tol=1e-9)
    assert math.isclose(table.f[2][3] - table.f[2][2], 0.05 * 302e6, rel_tol=1e-6)
    assert math.isclose(table.kp[2], 98e6, rel_tol=1e-9)
    # band 30 beyond band 28: K_P along the line through bands 24 and 28
    assert math.isclose(table.kp[30], 70e6, rel_tol=1e-9)
    # droop, reset and switch from the model bench's log
    assert table.droop == [(millivolts * 1e-3, factor) for millivolts, factor in MADE_UP_DROOP]
    assert table.t_reset_s == pytest.approx(210.5e-12, rel=1e-9)
    assert table.r_switch_ohm == 3500.0


@pytest.mark.parametrize("garble", ["ip_eff_ua_c04", "t_reset_ps", "r_switch_ohm", "droop_0360mv"])
def test_case_table_refuses_a_garbled_log(tmp_path, garble):
    with pytest.raises(MeasureError):
        case_table().build(*made_up_logs(tmp_path, garble=garble))


@pytest.mark.parametrize("change", [("model: corner tt", "model: corner ss"), ("vdd 1.2 V, step", "vdd 1.3 V, step"),
                                    ("t_reset_ps = 210.50\n", ""), ("droop_1200mv = 0.0000", "droop_1300mv = 0.0000"),
                                    ("; switches 3500, 2500, 3000 ohm", "")])
def test_case_table_refuses_a_model_log_that_does_not_fit(tmp_path, change):
    bands, pumps, model = made_up_logs(tmp_path)
    text = model.read_text()
    assert change[0] in text
    model.write_text(text.replace(change[0], change[1]))
    with pytest.raises(MeasureError):
        case_table().build(bands, pumps, model)


def test_case_table_refuses_a_missing_model_log(tmp_path):
    bands, pumps, model = made_up_logs(tmp_path)
    model.unlink()
    with pytest.raises(MeasureError):
        case_table().build(bands, pumps, model)


@pytest.fixture(scope="module")
def lock_offset_bench(tmp_path_factory):
    """tests/cases/tb_lock_offset.sv compiled around the chip model."""
    folder = tmp_path_factory.mktemp("lock_offset")
    top = model_sim.ROOT / "tests" / "cases" / "tb_lock_offset.sv"
    return model_sim.compile("tb_lock_offset", folder, top=top), folder


@pytest.mark.parametrize("offset_ps, closed, near_every, expected", [
    (3000, 1, 0, 100 - 63), (-3000, 1, 0, 100 - 63), (1100, 1, 0, 100 - 63), (-1100, 1, 0, 100 - 63),
    (900, 1, 0, 0), (-900, 1, 0, 0), (3000, 0, 0, 0), (3000, 1, 50, 0), (3000, 1, 70, 69 - 63)])
def test_lock_assertion_counts_cycles_past_64_far_ones(lock_offset_bench, cases, offset_ps, closed, near_every,
                                                        expected):
    # lock forced high: from the 64th consecutive reference cycle with the nearest edges over
    # 1 ns apart, one firing a cycle, and none while the pumps' en is held low
    vvp, folder = lock_offset_bench
    print(f"test_model_sim: lock assertion, offset {offset_ps} ps, closed {closed}, near every {near_every}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+table={cases / 'model_table_tt.txt'}", f"+offset_ps={offset_ps}",
                          "+cycles=100", f"+closed={closed}", f"+near_every={near_every}"],
                         capture_output=True, text=True, timeout=60, cwd=folder)
    found = re.findall(r"^tb_lock_offset: lock_offset (\d+) vi_vp_range (\d+) x_or_z (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, run.stdout + run.stderr
    assert [int(value) for value in found[0]] == [expected, 0, 0]
    errors = [line for line in run.stdout.splitlines() if line.startswith("ERROR")]
    assert len(errors) == (1 if expected else 0), errors


def test_model_bench_refuses_an_unknown_argument():
    from benches import model
    from ferband_meas import MeasureError
    with pytest.raises(MeasureError, match="--no-budget"):
        model.main(["--nobudget"])
