"""The pair broken at its gates is found by its wiring, in the schematic and the extracted core."""
import pytest

from benches import core_ac, spicerun


def test_schematic_pair_broken():
    out = core_ac.broken_pair("XMN1 outn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20")
    assert out == ["XMN1 outn tp vss vss sg13_lv_nmos w=100u l=0.13u ng=20",
                   "XMN1R cpn gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20"]


def test_extracted_finger_with_ends_swapped():
    out = core_ac.broken_pair("X14 vss gn outp vss sg13_lv_nmos w=5u l=0.13u")
    assert out == ["X14 vss tn outp vss sg13_lv_nmos w=5u l=0.13u",
                   "X14R vss gn cpp vss sg13_lv_nmos w=5u l=0.13u"]


def test_other_devices_untouched():
    for line in ["X15 x3n b3d y3n vss sg13_lv_nmos w=4u l=0.13u",
                 "X5 vdd pb outn vdd sg13_lv_pmos w=5u l=0.26u",
                 "X9 outn gn cap_cmim l=22.42u w=22.42u", "Cw38 a0p outp 9.8e-16", ""]:
        assert core_ac.broken_pair(line) == [line]


def test_gate_on_g_without_the_other_out_fails():
    with pytest.raises(spicerun.SimulationError):
        core_ac.broken_pair("X3 outp gp vss vss sg13_lv_nmos w=5u l=0.13u")
