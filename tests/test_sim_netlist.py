"""The extracted core made ready for the benches: fingers merged, small couplings left out."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("sim_netlist", Path(__file__).parents[1] / "layout" / "sim_netlist.py")
sim_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sim_netlist)

CORE = """.subckt vco_core vdd vss outp outn
X1 outp gn vss vss sg13_lv_nmos ad=1p pd=5u as=3p ps=9u w=5u l=0.13u pre_layout=0
X2 vss gn outp vss sg13_lv_nmos ad=2p pd=6u as=0 ps=0 w=5u l=0.13u pre_layout=0
X3 outn gp vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X4 outp a0p cap_cmim l=4u w=4u
Cw1 outp gn 2e-15
Cw2 outp a0n 5e-17
Cw3 gp outp 3e-17
Cw4 a0n b0b 9e-17
.ends
""".splitlines()


def test_parallel_fingers_in_either_order_merge_with_mean_junctions():
    lines, fingers, devices = sim_netlist.merge(CORE)
    assert (fingers, devices) == (3, 2)
    pair = [line for line in lines if line.startswith("X1 ")]
    assert len(pair) == 1 and pair[0].endswith("m=2")
    # X2's ends swapped: its as (0) goes with X1's ad side; the means keep the totals
    words = dict(word.split("=") for word in pair[0].split()[6:])
    assert float(words["as"]) + float(words["ad"]) == pytest.approx((1e-12 + 3e-12 + 2e-12 + 0) / 2)
    assert words["w"] == "5u" and words["l"] == "0.13u"
    assert any(line.startswith("X3 ") and line.endswith("m=1") for line in lines)


def test_small_couplings_dropped_or_sent_to_vss_at_out_and_g():
    lines = sim_netlist.small_couplings(CORE)
    kept = [line.split()[0] for line in lines if line.startswith("C")]
    assert "Cw1" in kept and "Cw2" not in kept and "Cw3" not in kept and "Cw4" not in kept
    added = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Csmall")}
    assert added["outp"] == pytest.approx(8e-17)      # Cw2 and Cw3, both at outp
    assert added["gp"] == pytest.approx(3e-17)        # Cw3 at gp as well
    assert "a0n" not in added
    assert lines[-1] == ".ends" and lines.index(".ends") > max(lines.index(l) for l in lines if l.startswith("Csmall"))


@pytest.mark.parametrize("bad", ["X9 outp gn vss vss sg13_lv_nmos w=5u l=0.13u as=3q",
                                 "X9 outp gn vss vss sg13_lv_nmos w=5u foo",
                                 "X9 outp gn vss vss sg13_lv_nmos l=0.13u"])
def test_garbled_device_fails(bad):
    with pytest.raises(sim_netlist.MergeError):
        sim_netlist.merge([".subckt c a", bad, ".ends"])


def test_garbled_capacitor_fails():
    with pytest.raises(sim_netlist.MergeError):
        sim_netlist.small_couplings([".subckt c a", "Cw1 a b 3x", ".ends"])
    with pytest.raises(sim_netlist.MergeError):
        sim_netlist.small_couplings([".subckt c a", "Cw1 a b", ".ends"])


def test_series_segments_become_one_resistor_with_joint_caps_at_the_nearer_end():
    lines = """.subckt c a b vss
X1 a j1 vss rppd l=10u w=0.5u
X2 j1 j2 vss rppd l=10u w=0.5u
X3 j3 j2 vss rppd l=10u w=0.5u
X4 j3 b vss rppd l=20u w=0.5u
X5 a m vss rppd l=5u w=1u
X6 m b vss rppd l=5u w=0.5u
X7 m vss vss vss sg13_lv_nmos w=1u l=0.13u
Cw1 j1 vss 2e-16
Cw2 j3 vss 3e-16
Cw3 j1 j3 1e-16
.ends""".splitlines()
    out = sim_netlist.series_resistors(lines)
    resistors = [line for line in out if " rppd " in line]
    assert len(resistors) == 3                          # X1-X4 as one; X5, X6 kept (m has a MOS)
    chain = [line for line in resistors if line.startswith("X1 ")][0].split()
    assert {chain[1], chain[2]} == {"a", "b"} and chain[5] == "l=50u"
    caps = {line.split()[0]: line.split()[1:3] for line in out if line.startswith("C")}
    assert caps["Cw1"] == ["a", "vss"] and caps["Cw2"] == ["b", "vss"]
    assert caps["Cw3"] == ["a", "b"]


def test_resistor_without_length_fails():
    with pytest.raises(sim_netlist.MergeError):
        sim_netlist.series_resistors([".subckt c a", "X1 a b vss rppd w=1u", ".ends"])
