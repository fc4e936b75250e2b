"""The core's varactors found by their wiring, in the schematic's and the extracted form."""

import pytest

from benches import core_ac, spicerun

SCHEMATIC = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
XMN1 outn gp vss vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1
XMVIPA vi vigpa vi vss sg13_lv_nmos w=56u l=0.5u ng=14 m=1 rfmode=1
XMVPPB vp vpgpb vp vss sg13_lv_nmos w=16u l=0.5u ng=4 m=1 rfmode=1
XMS0A a0p b0d a0n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCCIPA outp vigpa cap_cmim w=24.49e-6 l=24.49e-6 m=1
.ends"""

EXTRACTED = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X8 vi vigpa vi vss sg13_lv_nmos w=4u l=0.5u rfmode=1 m=7
X9 vi vigpa vi vss sg13_lv_nmos w=4u l=0.5u rfmode=1 m=7
X14 vss gn outp vss sg13_lv_nmos w=5u l=0.13u
.ends"""


def test_schematic_varactors():
    found = core_ac.varactor_gates(SCHEMATIC)
    assert sorted(found) == ["vigpa", "vpgpb"]
    assert found["vigpa"][0] == "vi" and found["vpgpb"][0] == "vp"
    assert len(found["vigpa"][1]) == 1


def test_extracted_fingers_on_one_gate():
    found = core_ac.varactor_gates(EXTRACTED)
    assert list(found) == ["vigpa"]
    assert [line.split()[0] for line in found["vigpa"][1]] == ["X8", "X9"]


def test_a_gate_on_two_controls_fails():
    mixed = EXTRACTED.replace("X9 vi vigpa vi", "X9 vp vigpa vp")
    with pytest.raises(spicerun.SimulationError):
        core_ac.varactor_gates(mixed)


def test_no_varactor_fails():
    with pytest.raises(spicerun.SimulationError):
        core_ac.varactor_gates(".subckt vco_core vdd vss\nX14 vss gn outp vss sg13_lv_nmos w=5u\n.ends")
