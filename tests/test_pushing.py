"""Supply pushing: the band bench's levels and slope, the oscillator deck's supply, the split core."""

import pytest

from benches import oscillator, vco_bands
from benches.blocks import pushing_split
from ferband_meas import MeasureError


class Env:
    vdd = 1.2


def test_pushing_levels_and_signed_slope(monkeypatch, capsys):
    seen = {}

    def fake(env, name, levels, hold, settle, step, warm_up):
        seen["levels"] = levels
        # VDD + 20 mV first at 967 MHz, then VDD - 20 mV settling to 981 MHz
        return [967e6, 978e6, 980.9e6, 981.3e6, 981.38e6, 981.4e6]

    monkeypatch.setattr(oscillator, "frequencies", fake)
    vco_bands.pushing(Env(), 12)
    levels = seen["levels"]
    assert [level.vdd for level in levels] == pytest.approx([1.22] + [1.18] * 5)
    assert [level.vp for level in levels] == pytest.approx([0.61] + [0.59] * 5)    # vref = VDD/2
    assert {level.vi for level in levels} == {0.6}                               # held by C_I
    assert {level.band for level in levels} == {12}
    out = capsys.readouterr().out
    assert "pushing_f_hi_mhz = 967.000" in out
    assert "pushing_f_lo_mhz = 981.400" in out
    assert "pushing_mhz_per_v = -360.00" in out        # (967 - 981.4) MHz / 40 mV, signed
    assert "pushing_settle_pct = 0.14" in out          # 0.02 of the 14.4 MHz step


def test_pushing_between_operating_points(monkeypatch, capsys):
    runs = []

    def fake(env, name, levels, hold, settle, step, warm_up):
        runs.append((name, levels))
        if name == "pushing_dc":
            return [975.4e6]
        return [967e6, 978e6, 980.9e6, 981.3e6, 981.38e6, 981.4e6]

    monkeypatch.setattr(oscillator, "frequencies", fake)
    vco_bands.pushing(Env(), 12, dc=True)
    name, levels = runs[-1]
    assert name == "pushing_dc" and len(levels) == 1        # its own run, from its own operating point
    assert levels[0].vdd == pytest.approx(1.18) and levels[0].vp == pytest.approx(0.59)
    out = capsys.readouterr().out
    assert "pushing_mhz_per_v = -360.00" in out
    assert "pushing_dc_f_lo_mhz = 975.400" in out
    assert "pushing_dc_mhz_per_v = -210.00" in out     # (967 - 975.4) MHz / 40 mV


def test_deck_moves_supply_and_bits_only_when_asked():
    fixed = [oscillator.Level(3, 0.6, 0.6), oscillator.Level(3, 0.6, 0.6)]
    body, _ = oscillator.deck(Env(), fixed, 25e-9)
    assert "vdd vdd 0 1.2\n" in body and "ven en 0 1.2\n" in body
    stepped = [oscillator.Level(3, 0.6, 0.61, 1.22), oscillator.Level(3, 0.6, 0.59, 1.18)]
    body, _ = oscillator.deck(Env(), stepped, 25e-9)
    supply = next(line for line in body.splitlines() if line.startswith("vdd vdd 0 "))
    assert "1.22000" in supply and "1.18000" in supply and "1.20000" not in supply
    bit0 = next(line for line in body.splitlines() if line.startswith("vb0 "))
    assert "1.22000" in bit0 and "1.18000" in bit0        # band 3: bit 0 is on, from the supply
    bit2 = next(line for line in body.splitlines() if line.startswith("vb2 "))
    assert "1.2" not in bit2


CORE = """* cells
.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
*.PININFO vdd:B vss:B
XMB4 pb pb vdd vdd sg13_lv_pmos w=5u l=0.26u
XMSP outp pb vdd vdd sg13_lv_pmos w=180u l=0.26u
XRD1 vdd vbva vss rppd w=1e-6 l=3.4e-6
XMI0P b0b b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI0N b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt other vdd vss
XMX a b vdd vdd sg13_lv_pmos w=1u l=1u
.ends
"""


def test_split_core_gives_each_part_its_supply():
    core, claimed = pushing_split.split_core(CORE)
    assert claimed == {"taps": 1, "plates": 1, "sources": 2, "wiring": 0}
    lines = core.splitlines()
    assert lines[0] == ".subckt vco_core_split vdd_tap vdd_bank vdd_src vdd_wire vss outp outn vp vi b0 b1 b2 b3 b4 ibias en"
    assert "XMSP outp pb vdd_src vdd_src sg13_lv_pmos w=180u l=0.26u" in lines
    assert "XRD1 vdd_tap vbva vss rppd w=1e-6 l=3.4e-6" in lines
    assert "XMI0P b0b b0 vdd_bank vdd_bank sg13_lv_pmos w=1u l=0.13u" in lines
    assert "XMI0N b0b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u" in lines
    assert "XMX" not in core and not any(" vdd " in f" {line} " for line in lines[1:])


EXTRACTED = """.subckt vco_core vdd vss outp outn vp vi b0 b1 b2 b3 b4 ibias en
X1 outn pb vdd vdd sg13_lv_pmos as=9.5e-13 ad=1.03e-12 w=5u l=0.26u pre_layout=0 m=36
X32 pbd pbd vdd vdd sg13_lv_pmos w=5u l=0.26u pre_layout=0 m=4
X17 vdd pb cap_cmim l=25u w=25u
X607 pb d2 pbd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0 m=1
X146 vdd vbva vss rppd l=3.42u w=1u
X29 b1b b1 vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0 m=1
X31 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0 m=1
C5 vdd outp 2.06e-14
C6 pb vdd 2.06e-13
.ends
"""


def test_split_core_sorts_the_extracted_core_by_its_wiring():
    core, claimed = pushing_split.split_core(EXTRACTED)
    assert claimed == {"taps": 1, "plates": 1, "sources": 4, "wiring": 2}
    lines = core.splitlines()
    assert "X1 outn pb vdd_src vdd_src sg13_lv_pmos as=9.5e-13 ad=1.03e-12 w=5u l=0.26u pre_layout=0 m=36" in lines
    assert "X17 vdd_src pb cap_cmim l=25u w=25u" in lines
    assert "X607 pb d2 pbd vdd_src sg13_lv_pmos w=2u l=0.13u pre_layout=0 m=1" in lines
    assert "X146 vdd_tap vbva vss rppd l=3.42u w=1u" in lines
    assert "X29 b1b b1 vdd_bank vdd_bank sg13_lv_pmos w=1u l=0.13u pre_layout=0 m=1" in lines
    assert "C5 vdd_wire outp 2.06e-14" in lines and "C6 pb vdd_wire 2.06e-13" in lines


def test_split_core_refuses_an_unclaimed_device_or_a_missing_core():
    with pytest.raises(MeasureError, match="XMNEW"):
        pushing_split.split_core(CORE.replace("XMI0N", "XMNEW a b vdd vdd sg13_lv_pmos\nXMI0N"))
    with pytest.raises(MeasureError, match="XMTWO"):
        pushing_split.split_core(CORE.replace("XMI0N", "XMTWO b0 pb vdd vdd sg13_lv_pmos\nXMI0N"))
    with pytest.raises(MeasureError, match="no .subckt vco_core"):
        pushing_split.split_core(CORE.replace("vco_core", "vco_core2"))
    with pytest.raises(MeasureError, match="taps"):
        pushing_split.split_core(CORE.replace("XRD1 vdd", "XRD1 vss"))


def test_parts_step_alone_and_vp_is_half():
    level = pushing_split.supplies_of(1.2, ["taps"], +1)
    assert level["taps"] == pytest.approx(1.22)
    assert all(level[part] == pytest.approx(1.2) for part in ("plates", "sources", "wiring", "bias", "load"))
    assert level["vp"] == pytest.approx(0.6)
    whole = pushing_split.supplies_of(1.2, pushing_split.PARTS, -1)
    assert whole["vp"] == pytest.approx(0.59) and whole["sources"] == pytest.approx(1.18)
