"""The core's PMOS current sources are found by their wiring, in the schematic and the extracted core."""
import pytest

from benches import core_ac, spicerun

SCHEMATIC = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
XMB4 pbd pbd vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 m=1
XMB5 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSP outp pb vdd vdd sg13_lv_pmos w=180u l=0.26u ng=36 m=1
XMSN outn pb vdd vdd sg13_lv_pmos w=180u l=0.26u ng=36 m=1
XMN1 outn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20
.ends"""

# one device a finger, drain and source in either order, as the extractor writes them
EXTRACTED = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X2 vdd pb outn vdd sg13_lv_pmos ad=0.95p pd=5.38u w=5u l=0.26u pre_layout=0
X5 pb d2 pbd vdd sg13_lv_pmos ad=0.68p w=2u l=0.13u pre_layout=0
X9 outp pb vdd vdd sg13_lv_pmos ad=0.95p w=5u l=0.26u pre_layout=0 m=36
X12 outn pb vdd vdd sg13_lv_pmos ad=0.95p w=5u l=0.26u pre_layout=0
X30 pb pbd vss rppd l=3502.4u w=0.5u
X443 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
Cw3052 pb vbva 3.71e-18
.ends vco_core"""


def test_schematic_sources():
    assert core_ac.current_sources(SCHEMATIC) == [("XMSP", "outp"), ("XMSN", "outn")]


def test_extracted_fingers_either_way_round():
    assert core_ac.current_sources(EXTRACTED) == [("X2", "outn"), ("X9", "outp"), ("X12", "outn")]


def test_side_without_source_fails():
    text = SCHEMATIC.replace("XMSN outn pb vdd vdd", "XMSN outn pbx vdd vdd")
    with pytest.raises(spicerun.SimulationError, match="outn"):
        core_ac.current_sources(text)


def test_pmos_on_pb_wired_otherwise_fails():
    text = EXTRACTED.replace("X12 outn pb vdd vdd", "X12 outn pb cm vdd")
    with pytest.raises(spicerun.SimulationError, match="X12"):
        core_ac.current_sources(text)


def test_garbled_text_fails():
    for text in ["", "XMSP outp pb vdd vdd sg13_lv_pmos w=180u\n.ends", "* vco_core\n"]:
        with pytest.raises(spicerun.SimulationError):
            core_ac.current_sources(text)
