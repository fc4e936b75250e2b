"""The crossing runs' set-up and their judgement of the band rows."""

import pytest

from benches import crossings

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ss", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff", "process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]
ROWS = [("band_low", "fmin_mhz", None, 900, "MHz"), ("band_high", "fmax_mhz", 1000, None, "MHz"),
        ("band_overlap", "overlap_steps", 0.25, None, "steps")]


def fake_kit(tmp_path, drop=None):
    """A kit folder whose corner files hold every section but drop."""
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for file, kind in crossings.MODEL_FILES:
        names = {"mos": ("tt", "ss", "ff"), "dio": ("tt", "ss", "ff")}.get(kind, ("typ", "bcs", "wcs"))
        text = "".join(f".LIB {kind}_{name}\n.ENDL {kind}_{name}\n" for name in names
                       if f"{kind}_{name}" != drop)
        (models / f"corner{file}.lib").write_text(text)
    (models / "sg13g2_bondpad.lib").write_text("* pads\n")
    return tmp_path


def test_crossings_swap_the_temperatures():
    chosen = crossings.crossings(CORNERS)
    cold, hot = chosen["slow_cold"], chosen["fast_hot"]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"], cold["cap"]) == ("ss", 1.14, -40, "wcs", "wcs")
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"], hot["cap"]) == ("ff", 1.26, 125, "bcs", "bcs")
    low = chosen["fast_hot_low"]
    assert (low["process"], low["vdd"], low["temp"], low["res"]) == ("ff", 1.14, 125, "bcs")
    slow, fast = chosen["slow_bcs"], chosen["fast_wcs"]
    assert (slow["process"], slow["vdd"], slow["temp"], slow["res"], slow["cap"], slow["hbt"]) == \
        ("ss", 1.14, 125, "bcs", "bcs", "bcs")
    assert (fast["process"], fast["vdd"], fast["temp"], fast["res"], fast["cap"], fast["hbt"]) == \
        ("ff", 1.26, -40, "wcs", "wcs", "wcs")
    assert list(chosen) == list(crossings.CROSSINGS)
    # the locked corners themselves are left as they are
    assert CORNERS[1]["temp"] == 125 and CORNERS[2]["temp"] == -40


def test_crossings_refuse_a_cold_slow_corner_or_a_missing_one():
    swapped = [dict(CORNERS[1], temp=-40), dict(CORNERS[2], temp=125)]
    with pytest.raises(crossings.CrossingError):
        crossings.crossings(swapped)
    with pytest.raises(crossings.CrossingError):
        crossings.crossings([CORNERS[0], dict(CORNERS[1], vdd=1.26), dict(CORNERS[2], vdd=1.14)])
    with pytest.raises(crossings.CrossingError):
        crossings.crossings(CORNERS[:2])


def test_header_names_the_crossing_sections(tmp_path):
    kit = fake_kit(tmp_path)
    text = crossings.header(crossings.crossings(CORNERS)["fast_hot"], kit)
    lines = text.splitlines()
    assert lines[0] == "* fast_hot"
    assert [line.split()[-1] for line in lines[1:7]] == ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]
    assert ".temp 125" in lines and ".param vdd=1.26" in lines and ".option seed=1" in lines
    cold = crossings.header(crossings.crossings(CORNERS)["slow_cold"], kit).splitlines()
    assert [line.split()[-1] for line in cold[1:7]] == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert ".temp -40" in cold and ".param vdd=1.14" in cold


def test_header_fails_on_a_missing_section(tmp_path):
    kit = fake_kit(tmp_path, drop="res_wcs")
    with pytest.raises(crossings.CrossingError, match="res_wcs"):
        crossings.header(crossings.crossings(CORNERS)["slow_cold"], kit)


def test_judge_reads_each_limit_on_its_side():
    met = crossings.judge({"fmin_mhz": 899.0, "fmax_mhz": 1001.0, "overlap_steps": 0.26}, ROWS)
    assert [verdict[-1] for verdict in met] == [True, True, True]
    missed = crossings.judge({"fmin_mhz": 1001.0, "fmax_mhz": 899.0, "overlap_steps": 0.125}, ROWS)
    assert [verdict[-1] for verdict in missed] == [False, False, False]
    assert missed[0][3] == "<= 900 MHz" and missed[1][3] == ">= 1000 MHz"


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(crossings.CrossingError, match="overlap_steps"):
        crossings.judge({"fmin_mhz": 700.0, "fmax_mhz": 1200.0}, ROWS)


def test_read_run_fails_on_a_garbled_or_missing_log(tmp_path):
    (tmp_path / "command.log").write_text("fmin_mhz = 700.00\nfmax_mhz = nan\noverlap_steps = 6.1\n")
    with pytest.raises(crossings.CrossingError, match="fmax_mhz"):
        crossings.read_run(tmp_path, ROWS)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path / "absent", ROWS)
    (tmp_path / "command.log").write_text("vco_bands: failed: bands: op failed\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path, ROWS)


def test_read_run_returns_the_printed_figures(tmp_path):
    (tmp_path / "command.log").write_text("f_lo_c00 = 1.0\nfmin_mhz = 667.75\nfmax_mhz = 1151.11\n"
                                          "overlap_steps = 6.145\n")
    assert crossings.read_run(tmp_path, ROWS) == {"fmin_mhz": 667.75, "fmax_mhz": 1151.11, "overlap_steps": 6.145}


def test_rows_come_from_the_locked_limits():
    _, limits = crossings.load_config()
    assert crossings.rows(limits) == ROWS


def test_cells_netlist_fails_on_a_missing_schematic(tmp_path):
    config = {"library": {"schematic": "netlist/{cell}.spice"}}
    bench = {"name": "vco_bands", "cell": ["vco_core"]}
    with pytest.raises(crossings.CrossingError, match="make netlist"):
        crossings.cells_netlist(config, bench, tmp_path)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "vco_core.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(crossings.CrossingError, match=".subckt vco_core"):
        crossings.cells_netlist(config, bench, tmp_path)
    (tmp_path / "netlist" / "vco_core.spice").write_text(".subckt vco_core a b\n.ends\n")
    assert crossings.cells_netlist(config, bench, tmp_path).startswith("* The cells of bench vco_bands\n.subckt vco_core")


# ---- plain-deck benches ----

DECK = """mybench: a title line that is no card
* a comment
.include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/sub.spice
.param a=1 ; a trailing comment
vdd vdd 0 {vdd}
xi1 y a vdd 0 sg13g2_inv_1
xd vdd 0 a y twice
xm1 y a 0 0 sg13_lv_nmos w=1u
+ l=0.13u
.subckt pfd vdd vss a
m1 a a vss vss nch
.ends pfd
.control
set num_threads=1
echo "gain_db = $&g"
echo "droop_{$tag}_pct = $&d"
.endc
.end
"""
SUB = """* an included file
.subckt twice vdd vss clk q
x1 vdd vss clk m pfd
x2 vdd vss m q pfd
.ends twice
"""


def write_deck(tmp_path, text=DECK, sub=SUB):
    (tmp_path / "bench.sp").write_text(text)
    if sub is not None:
        (tmp_path / "sub.spice").write_text(sub)
    return tmp_path / "bench.sp"


def test_read_deck_keeps_what_signoff_keeps(tmp_path):
    body, cells = crossings.read_deck(write_deck(tmp_path), ["pfd", "cp"], tmp_path)
    lines = body.split("\n")
    assert not any("title" in line or line.startswith("*") or "stdcell" in line for line in lines)
    assert lines[0] == ".subckt twice vdd vss clk q"           # the project's include read in, in place
    assert ".param a=1" in lines and "xm1 y a 0 0 sg13_lv_nmos w=1u  l=0.13u" in lines
    assert not any(line.startswith(".subckt pfd") or line.startswith("m1 ") for line in lines)   # own copy out
    assert lines[-1] == ".endc" and ".end" not in lines
    # reached in signoff's order: top-level instances first, then what the deck's subcircuits use
    assert cells == ["sg13g2_inv_1", "pfd"]


def test_read_deck_fails_on_a_missing_include_or_a_lib_of_its_own(tmp_path):
    with pytest.raises(crossings.CrossingError, match="sub.spice"):
        crossings.read_deck(write_deck(tmp_path, sub=None), ["pfd"], tmp_path)
    deck = write_deck(tmp_path, DECK.replace(".include $ROOT/sub.spice", ".lib $ROOT/sub.spice tt"))
    with pytest.raises(crossings.CrossingError, match="no .lib"):
        crossings.read_deck(deck, ["pfd"], tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.read_deck(tmp_path / "absent.sp", ["pfd"], tmp_path)


def test_deck_text_puts_the_crossing_first_and_its_vdd_last(tmp_path):
    kit = fake_kit(tmp_path)
    cold = crossings.crossings(CORNERS)["slow_cold"]
    lines = crossings.deck_text(cold, "vdd vdd 0 {vdd}\n.param vdd=1.2", kit).splitlines()
    assert lines[0] == "* slow_cold" and ".temp -40" in lines
    body = lines.index(".include cells.spice")
    assert lines[body + 1:body + 3] == ["vdd vdd 0 {vdd}", ".param vdd=1.2"]
    assert lines[-3] == ".param vdd=1.14" and lines[-2].startswith(".param signoff_spare0=0") and lines[-1] == ".end"


def test_deck_cells_come_from_the_schematics_and_the_kit(tmp_path):
    kit = fake_kit(tmp_path)
    stdcells = kit / crossings.STDCELLS
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n"
                        ".subckt sg13g2_inv_2 Y A VDD VSS\nXN0 Y A VSS VSS n m=2\n.ends\n")
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "pfd.spice").write_text(".subckt pfd vdd vss a\n.ends\n")
    config = {"library": {"cells": ["pfd"], "schematic": "netlist/{cell}.spice"}}
    text = crossings.deck_cells_netlist(config, "mybench", ["sg13g2_inv_1", "pfd"], tmp_path, kit)
    assert text.startswith("* The cells of bench mybench\n* sg13g2_inv_1\n.subckt sg13g2_inv_1 Y A VDD VSS\n")
    assert "m=2" not in text and ".subckt pfd vdd vss a" in text
    with pytest.raises(crossings.CrossingError, match="sg13g2_nand2_1"):
        crossings.deck_cells_netlist(config, "mybench", ["sg13g2_nand2_1"], tmp_path, kit)
    with pytest.raises(crossings.CrossingError, match="make netlist"):
        crossings.deck_cells_netlist(config, "mybench", ["pfd"], tmp_path / "elsewhere", kit)


def test_echoed_figures_and_their_values():
    body = 'echo "gain_db = $&g"\necho "droop_{$tag}_pct = $&d"\necho "level $&il: dv = $&dv"\n'
    patterns = crossings.echoed(body)
    assert len(patterns) == 2
    log = ("gain_db = -3.5\nga = 1\ndroop_i_pct = 0.25\ndroop_p_pct = -1.5e-1\nz20 = 5\n"
           "droop_x_pct = garbled\n")
    figures = crossings.deck_figures(log, patterns)
    assert list(figures) == ["gain_db", "droop_i_pct", "droop_p_pct", "droop_x_pct"]
    assert figures["gain_db"] == [-3.5] and figures["droop_p_pct"] == [-0.15]
    assert figures["droop_x_pct"][0] != figures["droop_x_pct"][0]          # nan
    with pytest.raises(crossings.CrossingError):
        crossings.echoed("let x = 1\n")


CLEAN = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"


def test_deck_fault_reads_the_log_as_signoff_does():
    body = "meas tran va find v(vi) at=1n\nlet x = va\n"
    assert crossings.deck_fault(CLEAN + "x = 1\n", body, -40) is None
    assert "Timestep too small" in crossings.deck_fault(CLEAN + "Error: Timestep too small\n", body, -40)
    assert "gmin" in crossings.deck_fault(CLEAN + "Error: gmin stepping failed\n", body, -40)
    assert crossings.deck_fault("x = 1\n", body, -40) == "the deck ran no analysis"
    # the temperature of the crossing, both ways round
    assert "125" in crossings.deck_fault(CLEAN.replace("-40.0", "125.0"), body, -40)
    assert "-40" in crossings.deck_fault(CLEAN, body, 125)
    # a failed measure that other lines use voids the run
    assert "va" in crossings.deck_fault(CLEAN + "meas tran va find v(vi) at=1n failed!\n", body, -40)
    assert "IC on non-existent node" in crossings.deck_fault(
        CLEAN + "Warning : IC on non-existent node xpfd.yu\n", body, -40)


PFD_ROW = [("static_phase_error", "phase_error_ps", -150, 150, "ps")]


def test_bench_rows_of_the_deck_benches():
    _, limits = crossings.load_config()
    assert crossings.bench_rows(limits, "pfd_cp") == PFD_ROW      # the mismatch row runs only with samples
    assert crossings.bench_rows(limits, "vco_bands") == ROWS
    assert crossings.bench_rows(limits, "div_range") == []


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_read_deck_run_judges_the_phase_error_on_both_sides(tmp_path):
    patterns = crossings.echoed('echo "phase_error_ps = $&pw"\necho "reset_width_ps = $&r"\n')
    for value, met in ((-151.0, False), (151.0, False), (-149.0, True), (149.0, True)):
        folder = write_log(tmp_path / str(value), CLEAN + f"phase_error_ps = {value}\nreset_width_ps = 182\n")
        figures, verdicts, faults, notes = crossings.read_deck_run(folder, "", -40, patterns, PFD_ROW)
        assert faults == [] and notes == [] and [verdict[-1] for verdict in verdicts] == [met]
        assert figures["reset_width_ps"] == [182.0]


def test_read_deck_run_fails_on_a_missing_garbled_or_void_run(tmp_path):
    patterns = crossings.echoed('echo "phase_error_ps = $&pw"\necho "reset_width_ps = $&r"\n')
    with pytest.raises(crossings.CrossingError, match="run.log"):
        crossings.read_deck_run(tmp_path / "absent", "", -40, patterns, PFD_ROW)
    folder = write_log(tmp_path / "a", CLEAN + "failed measurements: 2\nreset_width_ps = 182\n")
    _, verdicts, faults, _ = crossings.read_deck_run(folder, "", -40, patterns, PFD_ROW)
    assert verdicts == [] and any("phase_error_ps" in fault for fault in faults)
    folder = write_log(tmp_path / "b", CLEAN + "phase_error_ps = 10\nreset_width_ps = nan\n")
    _, _, faults, _ = crossings.read_deck_run(folder, "", -40, patterns, PFD_ROW)
    assert faults == ["reset_width_ps is not a number"]
    folder = write_log(tmp_path / "c", CLEAN + "Error: Timestep too small; time = 1e-9\n")
    _, _, faults, _ = crossings.read_deck_run(folder, "", -40, patterns, PFD_ROW)
    assert faults == ["ngspice: Error: Timestep too small; time = 1e-9", "no figure reset_width_ps",
                      "no figure phase_error_ps for row static_phase_error"]


def test_bench_list_chooses_and_refuses():
    assert crossings.bench_list(None) == list(crossings.BENCHES)
    assert crossings.bench_list(["cp_droop,pfd_cp"]) == ["pfd_cp", "cp_droop"]
    assert crossings.bench_list(["div_range", "vco_bands"]) == ["vco_bands", "div_range"]
    with pytest.raises(crossings.CrossingError, match="loop"):
        crossings.bench_list(["pfd_cp,loop"])
    with pytest.raises(crossings.CrossingError):
        crossings.bench_list([","])


def test_the_deck_benches_are_decks_of_the_configuration():
    config, _ = crossings.load_config()
    for name in crossings.DECK_BENCHES:
        assert crossings.deck_settings(config, name)["deck"].endswith(".sp")
    with pytest.raises(crossings.CrossingError, match="no deck"):
        crossings.deck_settings(config, "vco_bands")


def test_read_deck_run_judges_every_printed_value_in_either_order(tmp_path):
    patterns = crossings.echoed('echo "phase_error_ps = $&pw"\n')
    for first, second in ((10.0, -200.0), (-200.0, 10.0)):
        folder = write_log(tmp_path / f"{first}", CLEAN + f"phase_error_ps = {first}\nphase_error_ps = {second}\n")
        _, verdicts, faults, _ = crossings.read_deck_run(folder, "", -40, patterns, PFD_ROW)
        assert faults == [] and sorted(verdict[-1] for verdict in verdicts) == [False, True]


def test_the_project_decks_read_as_signoff_reads_them():
    config, _ = crossings.load_config()
    cells = config["library"]["cells"]
    body, found = crossings.read_deck(crossings.ROOT / "benches" / "pfd_cp.sp", cells)
    assert found == ["sg13g2_inv_1", "pfd", "bias", "cp", "loop_filter", "vi_mon"]
    assert r"phase_error_ps" in crossings.echoed(body)
    body, found = crossings.read_deck(crossings.ROOT / "benches" / "blocks" / "div_range.sp", cells)
    assert ".subckt div16 vdd vss clk fb" in body.split("\n") and "tspc_div2" in found and "vco_buf" in found


def test_read_deck_run_notes_the_transient_fallback(tmp_path):
    patterns = crossings.echoed('echo "ibias_off_ua = $&i"\n')
    folder = write_log(tmp_path, CLEAN + "Note: Transient op finished successfully\nibias_off_ua = 62.3\n")
    figures, _, faults, notes = crossings.read_deck_run(folder, "", -40, patterns, [])
    assert faults == [] and figures == {"ibias_off_ua": [62.3]} and "transient fallback" in notes[0]


def test_cells_netlist_takes_a_drawn_cells_extracted_netlist(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "a.spice").write_text(".subckt a x\n.ends\n")
    (tmp_path / "build" / "b.spice").write_text(".subckt b x\nR1 x 0 1\n.ends\n")
    (tmp_path / "b_ext.spice").write_text(".subckt b x\nCw1 x 0 1f\n.ends\n")
    config = {"library": {"schematic": "build/{cell}.spice"},
              "cell": [{"name": "b", "extracted": "b_ext.spice"}]}
    text = crossings.cells_netlist(config, {"name": "t", "cell": ["a", "b"]}, root=tmp_path)
    assert "Cw1 x 0 1f" in text and "R1 x 0 1" not in text and ".subckt a x" in text
    (tmp_path / "b_ext.spice").unlink()
    with pytest.raises(crossings.CrossingError):
        crossings.cells_netlist(config, {"name": "t", "cell": ["a", "b"]}, root=tmp_path)


LOOP_ROWS = [("bandwidth", "bw_mhz", 1.5, 5, "MHz"), ("phase_margin", "pm_deg", 50, None, "deg")]


def test_loop_rows_come_from_the_locked_limits():
    _, limits = crossings.load_config()
    found = crossings.rows(limits, "model")
    assert [row[:2] for row in found] == [("bandwidth", "bw_mhz"), ("phase_margin", "pm_deg"),
                                          ("lock_time", "lock_us"), ("random_jitter", "rj_ps")]
    assert found[0][2:4] == (1.5, 5)


def test_loop_rows_refuse_a_row_of_another_bench():
    limits = {"spec": [{"name": name, "figure": f"model.{name}"} for name in crossings.LOOP_ROWS]}
    limits["spec"][1]["figure"] = "loop.pm_deg"
    with pytest.raises(crossings.CrossingError, match="phase_margin"):
        crossings.rows(limits, "model")


def test_model_runs_have_their_own_folder(tmp_path):
    assert crossings.command_folder("vco_bands", "slow_bcs", tmp_path) == tmp_path / "slow_bcs"
    assert crossings.command_folder("model", "slow_bcs", tmp_path) == tmp_path / "model" / "slow_bcs"


def test_read_run_of_the_model_judges_both_sides_in_either_order(tmp_path):
    (tmp_path / "command.log").write_text("model: band 22\npm_deg = 50.2\nbw_mhz = 6.39\n")
    verdicts = crossings.judge(crossings.read_run(tmp_path, LOOP_ROWS, "model"), LOOP_ROWS)
    assert [(row, value, met) for row, _, value, _, met in verdicts] == [("bandwidth", 6.39, False),
                                                                         ("phase_margin", 50.2, True)]
    (tmp_path / "command.log").write_text("bw_mhz = 1.49\npm_deg = 49.9\n")
    verdicts = crossings.judge(crossings.read_run(tmp_path, LOOP_ROWS, "model"), LOOP_ROWS)
    assert [met for *_, met in verdicts] == [False, False]
    (tmp_path / "command.log").write_text("bw_mhz = 3.4\npm_deg = 57.0\n")
    verdicts = crossings.judge(crossings.read_run(tmp_path, LOOP_ROWS, "model"), LOOP_ROWS)
    assert [met for *_, met in verdicts] == [True, True]


def test_read_run_of_the_model_fails_on_its_own_failure_or_a_missing_figure(tmp_path):
    (tmp_path / "command.log").write_text("bw_mhz = 3.4\npm_deg = 57.0\nmodel: failed: search_fail at 60 MHz\n")
    with pytest.raises(crossings.CrossingError, match="search_fail"):
        crossings.read_run(tmp_path, LOOP_ROWS, "model")
    (tmp_path / "command.log").write_text("bw_mhz = 3.4\n")
    with pytest.raises(crossings.CrossingError, match="pm_deg"):
        crossings.read_run(tmp_path, LOOP_ROWS, "model")
