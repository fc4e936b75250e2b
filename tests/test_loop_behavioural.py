"""Behavioural loop bench: tuning-curve reads and the behavioural oscillator."""

import os
import shutil
import subprocess

import numpy
import pytest

from benches.behavioural import loop_behavioural as bench
from ferband_meas import MeasureError, edges, fits, rawfile

LEVELS = [0.36, 0.48, 0.60, 0.72, 0.84]
CURVE = [909e6, 930e6, 957e6, 993e6, 1016e6]


def test_frequency_between_points():
    assert fits.value_at(LEVELS, CURVE, 0.63) == pytest.approx(957e6 + 0.25 * 36e6)
    assert fits.value_at(LEVELS, CURVE, 0.36) == pytest.approx(909e6)
    assert fits.value_at(LEVELS, CURVE, 0.84) == pytest.approx(1016e6)


def test_falling_curve():
    assert fits.value_at(LEVELS, CURVE[::-1], 0.63) == pytest.approx(957e6 - 0.25 * 27e6)


@pytest.mark.parametrize("levels, values, level", [
    (LEVELS, CURVE, 0.30),
    (LEVELS, CURVE, 0.90),
    (LEVELS, CURVE[:4], 0.60),
    ([0.6], [957e6], 0.60),
    ([0.36, 0.60, 0.48, 0.72, 0.84], CURVE, 0.60),
    (LEVELS, [909e6, 930e6, float("nan"), 993e6, 1016e6], 0.60),
    (LEVELS, ["909", "a", "c", "d", "e"], 0.60),
])
def test_garbled_curve_fails(levels, values, level):
    with pytest.raises(MeasureError):
        fits.value_at(levels, values, level)


MODEL_DECK = """behavioural oscillator alone
.include {model}
vdd vdd 0 1.2
vvp vp 0 {vp}
vvi vi 0 {vi}
xosc vdd 0 vp vi fb vco_div16_behav f0=960e6 kp=80e6 ki=300e6 vp0=0.6 vi0=0.6 tstart=45n
.control
set filetype=binary
tran 10p 400n 0 10p
write model.raw v(fb)
.endc
.end
"""


def divided_edges(folder, vp, vi):
    """Rising edges of the model's fb with vp and vi held."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found: it runs the behavioural oscillator")
    (folder / "model.sp").write_text(MODEL_DECK.format(model=bench.HERE / "vco_div16.spice", vp=vp, vi=vi))
    run = subprocess.run([ngspice, "-b", "model.sp"], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or not (folder / "model.raw").is_file():
        pytest.fail(f"ngspice failed on the behavioural oscillator:\n{run.stdout}\n{run.stderr}")
    data = rawfile.read_raw(folder / "model.raw")
    return edges.crossings(data["time"], data["v(fb)"], 0.6, "rise")


@pytest.mark.parametrize("vp, vi, frequency", [
    (0.6, 0.6, 960e6),
    (0.65, 0.6, 964e6),
    (0.6, 0.55, 945e6),
])
def test_model_divides_its_frequency_by_16(tmp_path, vp, vi, frequency):
    rising = divided_edges(tmp_path, vp, vi)
    assert rising[0] > 45e-9
    assert rising[0] == pytest.approx(48 / frequency, abs=5e-12)
    assert 16 / numpy.mean(numpy.diff(rising)) == pytest.approx(frequency, rel=1e-5)
