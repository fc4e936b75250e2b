"""Extracted capacitance tests: reading, summing by net pair, the split at g and out, the Cp equation's shift."""

import math
import subprocess

import pytest

from ferband_meas import MeasureError
from ferband_meas import extracted, rcosc

from conftest import CASES

FF = 1e-15
KNOWN = rcosc.Filter(r1=250.0, r2=500.0, c1=300 * FF, c2=300 * FF, cp=150 * FF)   # 1061 MHz


def wiring(name):
    netlist = extracted.read(CASES / name)
    return netlist, extracted.pairs(netlist.of_kind("wire"))


def fF(value):
    return value / FF


def test_reads_wiring_devices_and_ports():
    print("reading extracted_core.spice")
    netlist, _ = wiring("extracted_core.spice")
    assert netlist.cell == "vco_core"
    assert netlist.ports[:4] == ["vdd", "vss", "outp", "outn"]
    wires = netlist.of_kind("wire")
    assert len(wires) == 15
    # Cw11 continues on the next line
    assert next(c for c in wires if c.name == "Cw11").farads == pytest.approx(0.75 * FF, rel=1e-12)
    # a cap_cmim of 22.42 um square at typical: 1.5 fF/um^2 * 502.66 um^2 + 40 aF/um * 89.68 um
    devices = netlist.of_kind("device")
    assert len(devices) == 3
    c2 = next(c for c in devices if c.name == "X2")
    assert c2.farads == pytest.approx(753.985 * FF + 3.587 * FF, rel=1e-4)
    assert next(c for c in devices if c.name == "X3").farads == pytest.approx(c2.farads, rel=1e-12)
    assert {"gp", "gn", "cm", "float_metal"} <= netlist.nets


def test_pairs_sum_unordered():
    _, summed = wiring("extracted_core.spice")
    # gp-vss comes as 2 fF and 3 fF with the nodes in either order
    assert fF(summed[("gp", "vss")]) == pytest.approx(5.0, rel=1e-12)
    assert fF(summed[("gn", "vss")]) == pytest.approx(6.0, rel=1e-12)
    assert ("vss", "gp") not in summed
    assert fF(extracted.split(summed, "gp")["outn"]) == pytest.approx(3.0, rel=1e-12)
    assert fF(extracted.split(summed, "outn")["gp"]) == pytest.approx(3.0, rel=1e-12)


def test_classify_known_case_side_p():
    netlist, summed = wiring("extracted_core.spice")
    gp = extracted.classify(summed, "gp", nets=netlist.nets)
    # unequal values, so a swapped cross and same-side, or a doubled share, is caught
    assert fF(gp.opposite_out) == pytest.approx(3.0, rel=1e-12)
    assert fF(gp.same_side) == pytest.approx(1.0, rel=1e-12)
    assert fF(gp.ground) == pytest.approx(5.0, rel=1e-12)
    assert fF(gp.other_side) == pytest.approx(0.5, rel=1e-12)
    assert gp.cross_g == 0.0
    assert {net: fF(value) for net, value in gp.other.items()} == pytest.approx({"cm": 0.25})
    assert fF(gp.total) == pytest.approx(9.75, rel=1e-12)

    gn = extracted.classify(summed, "gn", nets=netlist.nets)
    assert (fF(gn.opposite_out), fF(gn.same_side), fF(gn.ground)) == pytest.approx((4.0, 0.5, 6.0))

    outp = extracted.classify(summed, "outp", nets=netlist.nets)
    # outp sees its own side's gp (1 fF), the other side's gn (4 fF, that gate's Cx), outn, vss, x0p
    assert (fF(outp.same_side), fF(outp.cross_g), fF(outp.other_side), fF(outp.ground)) == pytest.approx((1.0, 4.0, 2.0, 7.0))
    assert outp.opposite_out == 0.0
    assert {net: fF(value) for net, value in outp.other.items()} == pytest.approx({"x0p": 0.75})
    outn = extracted.classify(summed, "outn", nets=netlist.nets)
    assert (fF(outn.same_side), fF(outn.cross_g), fF(outn.ground)) == pytest.approx((0.5, 3.0, 8.0))


def test_classify_mirrored_case_gives_the_other_side():
    print("the same case with p and n exchanged, nodes written in the other order")
    _, summed = wiring("extracted_core.spice")
    _, mirror = wiring("extracted_core_mirror.spice")
    for node, twin in (("gp", "gn"), ("gn", "gp"), ("outp", "outn"), ("outn", "outp")):
        one, other = extracted.classify(summed, node), extracted.classify(mirror, twin)
        assert (one.opposite_out, one.same_side, one.ground, one.other_side, one.cross_g) == pytest.approx(
            (other.opposite_out, other.same_side, other.ground, other.other_side, other.cross_g), rel=1e-12)
    gn = extracted.classify(mirror, "gn")
    assert (fF(gn.opposite_out), fF(gn.same_side), fF(gn.ground)) == pytest.approx((3.0, 1.0, 5.0))
    gp = extracted.classify(mirror, "gp")
    assert (fF(gp.opposite_out), fF(gp.same_side), fF(gp.ground)) == pytest.approx((4.0, 0.5, 6.0))


def test_half_circuit_of_the_known_case():
    _, summed = wiring("extracted_core.spice")
    change = extracted.half_circuit(summed)
    # Cp: (5 + 6)/2 to ground + 0.25/2 to cm + 2 * 0.5 from gp to gn = 6.625 fF
    assert fF(change.cp) == pytest.approx(6.625, rel=1e-12)
    # C1: (7 + 8)/2 to ground + 0.75/2 to x0p + 2 * 2 from outp to outn = 11.875 fF
    assert fF(change.c1) == pytest.approx(11.875, rel=1e-12)
    # C2: (1 + 0.5)/2; Cx: (3 + 4)/2
    assert fF(change.c2) == pytest.approx(0.75, rel=1e-12)
    assert fF(change.cross) == pytest.approx(3.5, rel=1e-12)
    moved = extracted.changed(KNOWN, summed)
    # with Cx split: Cp 150 + 6.625 + 7, C1 300 + 11.875 + 7, C2 300 + 0.75 - 3.5
    assert (fF(moved.cp), fF(moved.c1), fF(moved.c2)) == pytest.approx((163.625, 318.875, 297.25), rel=1e-12)
    _, mirror = wiring("extracted_core_mirror.spice")
    assert extracted.changed(KNOWN, mirror) == extracted.changed(KNOWN, summed)


def test_predicted_shift_10ff_at_g():
    # Cp 150 -> 160 fF at C1 = C2: f'/f = sqrt((1 + 2 * 150/300) / (1 + 2 * 160/300))
    # = sqrt(2 / 2.06667) = 0.983739, a shift of -1.6261 %
    added = {("gp", "vss"): 10 * FF, ("gn", "vss"): 10 * FF}
    shift = extracted.predicted_shift_pct(KNOWN, added)
    assert shift == pytest.approx(-1.6261, abs=1e-4)
    # 10 fF at one gate only is half of that Cp: sqrt(2 / 2.03333) = 0.991770, -0.8230 %
    assert extracted.predicted_shift_pct(KNOWN, {("gp", "vss"): 10 * FF}) == pytest.approx(-0.8230, abs=1e-4)


def test_predicted_shift_cross_against_same_side():
    # Cx = 10 fF from each g to the other side's out: Cp 170, C1 320, C2 290 fF;
    # C1C2 + CpC2 + CpC1 = 196500 against 180000 fF^2: sqrt(180000/196500) = 0.957095, -4.2905 %
    cross = {("gp", "outn"): 10 * FF, ("gn", "outp"): 10 * FF}
    assert extracted.predicted_shift_pct(KNOWN, cross) == pytest.approx(-4.2905, abs=1e-4)
    # the same 10 fF to the own side's out is C2 + 10: 184500 fF^2, -1.2270 %
    same = {("gp", "outp"): 10 * FF, ("gn", "outn"): 10 * FF}
    assert extracted.predicted_shift_pct(KNOWN, same) == pytest.approx(-1.2270, abs=1e-4)
    # 10 fF from outp to outn is C1 + 20: 320*300 + 150*300 + 150*320 = 189000, -2.4100 %
    assert extracted.predicted_shift_pct(KNOWN, {("outn", "outp"): 10 * FF}) == pytest.approx(-2.4100, abs=1e-4)


def test_estimates_replaced_by_wiring():
    print("the schematic's estimated wire loads taken out, the extracted wiring put in")
    schematic = extracted.read(CASES / "extracted_schematic.spice")
    estimates = extracted.pairs(schematic.of_kind("estimate"))
    assert {key: fF(value) for key, value in estimates.items()} == pytest.approx(
        {("outp", "vss"): 12.0, ("outn", "vss"): 10.0, ("gp", "vss"): 4.0, ("gn", "vss"): 4.0})
    assert len(schematic.of_kind("device")) == 2
    # the same capacitance in and out leaves the filter as it was
    assert extracted.predicted_shift_pct(KNOWN, estimates, estimates) == pytest.approx(0.0, abs=1e-12)
    # 10 fF at each g in place of 4 fF: Cp 156 fF, sqrt(2 / 2.04) = 0.990148, -0.9852 %
    added = {("gp", "vss"): 10 * FF, ("gn", "vss"): 10 * FF}
    removed = {("gp", "vss"): 4 * FF, ("gn", "vss"): 4 * FF}
    assert extracted.predicted_shift_pct(KNOWN, added, removed) == pytest.approx(-0.9852, abs=1e-4)
    # and the other way round it rises
    assert extracted.predicted_shift_pct(KNOWN, removed, added) > 0.9


@pytest.mark.parametrize("name, words", [
    ("extracted_garbled_value.spice", "cannot read the value"),
    ("extracted_short_line.spice", "needs a name, two nodes and a value"),
    ("extracted_mim_no_length.spice", "without l"),
])
def test_garbled_case_fails(name, words):
    with pytest.raises(MeasureError, match=words):
        extracted.read(CASES / name)


def test_missing_file_cell_and_node_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        extracted.read(tmp_path / "vco_core.spice")
    with pytest.raises(MeasureError, match="no .subckt"):
        extracted.read(CASES / "extracted_core.spice", cell="vco_buf")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt vco_core vdd vss\nR1 vdd vss 1k\n.ends\n")
    with pytest.raises(MeasureError, match="no capacitor"):
        extracted.read(empty)
    netlist, summed = wiring("extracted_core.spice")
    with pytest.raises(MeasureError, match="no net"):
        extracted.classify(summed, "gp", nets=netlist.nets - {"gp"})
    with pytest.raises(MeasureError, match="not a core node"):
        extracted.classify(summed, "cm")


@pytest.mark.parametrize("line", [
    "Cw0 gp vss -3e-15", "Cw0 gp vss nan", "Cw0 gp vss 3q", "Cw0 gp vss {c0}", "Cw0 gp vss 3f m=0",
    "X0 gp vss cap_cmim w=2u l=2u m=1.5", "X0 gp vss cap_cmim w=2u l=2u m=", "X0 gp cap_cmim w=2u l=2u", "X0 gp vss cparasitic",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt vco_core vdd vss gp\nCw9 gp vss 1f\n{line}\n.ends\n")
    with pytest.raises(MeasureError):
        extracted.read(path)


def test_multiplier(tmp_path):
    # m=16 of a 10 um square cap_cmim: 16 * (150 fF + 40 aF/um * 40 um) = 2425.6 fF; m=3 of 2 fF wiring
    path = tmp_path / "m.spice"
    path.write_text(".subckt vco_core vdd vss pb\nXCF vdd pb cap_cmim w=10u l=10u m=16\nCw0 pb vss 2f m=3\n.ends\n")
    netlist = extracted.read(path)
    assert fF(netlist.of_kind("device")[0].farads) == pytest.approx(2425.6, rel=1e-9)
    assert fF(netlist.of_kind("wire")[0].farads) == pytest.approx(6.0, rel=1e-12)


def test_shift_rejects_bad_frequencies():
    assert extracted.shift_pct(1000e6, 950e6) == pytest.approx(-5.0, rel=1e-12)
    assert extracted.shift_pct(950e6, 1000e6) == pytest.approx(100 * (1000 / 950 - 1), rel=1e-12)
    for before, after in ((0.0, 1e9), (1e9, float("nan")), (None, 1e9), (1e9, -1.0)):
        with pytest.raises(MeasureError):
            extracted.shift_pct(before, after)
    assert math.isfinite(extracted.predicted_shift_pct(KNOWN, {}))


# ---- the layout picture ----

def plot_layout():
    import importlib.util

    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("plot_layout", ROOT / "docs" / "plots" / "plot_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_gds(path):
    """A made-up cell: an active area under a gate, a Metal1 and a MIM plate, two port labels."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core_case")
    for (number, datatype), box in (((1, 0), (0, 0, 4000, 2000)), ((5, 0), (1800, -500, 2200, 2500)),
                                    ((8, 0), (0, 2600, 6000, 3000)), ((36, 0), (4500, 0, 8500, 2400))):
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("outp", db.Trans(db.Point(500, 2800))))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("gp", db.Trans(db.Point(5500, 2800))))
    layout.write(str(path))


def test_layout_picture_of_a_known_cell(tmp_path):
    from PIL import Image

    module = plot_layout()
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True, capture_output=True)
    (tmp_path / "build" / "layout").mkdir(parents=True)
    gds, png = tmp_path / "build" / "layout" / "core_case.gds", tmp_path / "layout.png"
    small_gds(gds)
    print("drawing a made-up cell")
    module.draw(gds, png)
    assert 0 < png.stat().st_size <= module.MAX_BYTES
    image = Image.open(png)
    assert abs(image.width - module.WIDTH_PX) <= 10
    assert image.text["Software"] == "docs/plots/plot_layout.py"
    assert image.text["Source"] == "build/layout/core_case.gds"     # inside its clone, no machine folder
    assert "from build/layout/core_case.gds (drawn layout)" in image.text["Description"]
    assert str(tmp_path) not in image.text["Description"]
    assert "core_case, 8.5 x 3.5 um" in image.text["Description"]
    layout, cell = module.load(gds)
    assert sorted(name for name in module.layer_paths(layout, cell)) == ["Activ", "GatPoly", "MIM", "Metal1"]
    assert [text for text, _, _ in module.port_labels(layout, cell)] == ["gp", "outp"]


def test_layout_picture_of_a_gds_in_no_clone_fails(tmp_path):
    module = plot_layout()
    gds = tmp_path / "core_case.gds"
    small_gds(gds)
    with pytest.raises(module.LayoutError, match="in no git clone"):
        module.draw(gds, tmp_path / "layout.png")
    assert not (tmp_path / "layout.png").exists()


def test_layout_picture_fails_on_bad_input(tmp_path):
    module = plot_layout()
    with pytest.raises(module.LayoutError, match="no such GDS"):
        module.draw(tmp_path / "missing.gds", tmp_path / "out.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 not a stream")
    with pytest.raises(module.LayoutError, match="cannot read"):
        module.draw(garbled, tmp_path / "out.png")
    gds = tmp_path / "core_case.gds"
    small_gds(gds)
    with pytest.raises(module.LayoutError, match="no cell"):
        module.draw(gds, tmp_path / "out.png", "vco_core")
    assert module.main([str(tmp_path / "missing.gds"), "-o", str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


# ---- the wiring core of benches/layout_shift.py ----

def test_resistor_joints_go_to_the_nearer_end():
    from benches import layout_shift

    # a drawn R2 in four segments gp - j1 - j2 - j3 - cm, and floating metal f1
    lines = ["X0 gp j1 vss rppd w=4u l=1u", "X1 j1 j2 vss rppd w=4u l=1u", "X2 j2 j3 vss rppd w=4u l=1u",
             "X3 j3 cm vss rppd w=4u l=1u", "X4 outn gp vss vss sg13_lv_nmos w=1u l=0.13u", "Rfloat0 f1 0 1e15"]
    joints = layout_shift.nearest_ends(lines, {"gp", "cm", "outn", "vss"}, {"j1", "j2", "j3", "f1"})
    assert joints == {"j1": "gp", "j2": "gp", "j3": "cm"}
    moved, kept = layout_shift.lumped(["Cw0 j1 vss 2e-15", "Cw1 j3 outn 1f", "Cw2 j1 gp 3e-15", "Cw3 f1 vss 1f"],
                                      joints)
    # 2 + 1 + 3 fF moved; j1 to gp lands on one net and goes
    assert moved == pytest.approx(6e-15, rel=1e-12)
    assert kept == ["Cw0 gp vss 2e-15", "Cw1 cm outn 1f", "Cw3 f1 vss 1f"]
