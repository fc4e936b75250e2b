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
