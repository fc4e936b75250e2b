# Oscillator core bench

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges, rawfile  # noqa: E402
from ferband_meas.checks import increasing, number, same_length, trapezoid, vector, window  # noqa: E402

NEIGHBOURS = ("bias", "loop_filter", "vco_buf", "tspc_div2")
# The start-up drifts for some tens of ns as the varactor gates' and bank plates' bias RCs
# settle (notes 013 and 020); the frequency is read over the last WINDOW and checked
# against the window before it.
STOP = 240e-9
WINDOW = 40e-9
SETTLED_PPM = 500            # largest change between the two last windows
MIN_PERIODS = 20             # in each window, 40 ns: 500 MHz (the bottom band runs at 605 MHz at cold_wcs)


@dataclass(frozen=True)
class End:
    name: str
    band: int
    force: str               # the loop filter's switch that holds vi: force_hi on vhi, force_lo on vlo
    step: float              # 50 points a cycle at the band's highest frequency over the corners


ENDS = {
    "top": End("top", 0, "force_hi", 12.5e-12),        # up to 1.54 GHz (slow MOS, bcs, 125 C)
    "bottom": End("bottom", 31, "force_lo", 20e-12),   # under 1 GHz at every corner
}


def settled_frequency(t, v, stop, span, minimum):
    """Frequency (Hz) over [stop - span, stop], the one over the span before, and the count.

    Rising zero crossings of the differential output are read; each window needs at least
    minimum whole periods.
    """
    t = vector("t", t, minimum=2)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    increasing("t", t, strict=False)
    stop = number("stop", stop, positive=True)
    span = number("span", span, positive=True)
    if not t[0] <= stop - 2 * span or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"two windows of {span:.3e} s before {stop:.3e} s do not fit the record "
                           f"[{t[0]:.3e}, {t[-1]:.3e}] s")
    result = []
    for begin, end in ((stop - span, stop), (stop - 2 * span, stop - span)):
        inside = (t >= begin) & (t <= end)
        times = edges.crossings(t[inside], v[inside], 0.0, "rise")
        if times.size - 1 < minimum:
            raise MeasureError(f"{max(times.size - 1, 0)} periods in [{begin:.3e}, {end:.3e}] s, "
                               f"at least {minimum} needed")
        result.append(((times.size - 1) / (times[-1] - times[0]), times.size - 1))
    (last, periods), (before, _) = result
    return last, before, periods


def drift_ppm(last, before):
    """Change from the window before to the last one, in ppm of the last."""
    last = number("last", last, positive=True)
    before = number("before", before, positive=True)
    return (last - before) / last * 1e6


def mean_over(t, y, start, stop):
    """Time average of y over [start, stop]."""
    t = vector("t", t, minimum=2)
    y = vector("y", y, minimum=2)
    same_length(t=t, y=y)
    increasing("t", t, strict=False)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window [{start:.3e}, {stop:.3e}] s not inside the record [{t[0]:.3e}, {t[-1]:.3e}] s")
    times, (values,) = window(t, [y], start, stop)
    return float(trapezoid(values, times) / (stop - start))


def amplitude(t, v, start, stop):
    """Half the peak-to-peak of v over [start, stop]: the differential output's amplitude."""
    t = vector("t", t, minimum=2)
    v = vector("v", v, minimum=2)
    same_length(t=t, v=v)
    inside = (t >= start) & (t <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points in [{start:.3e}, {stop:.3e}] s")
    return float((v[inside].max() - v[inside].min()) / 2)


def neighbour_netlists():
    """The blocks around the core, which are not cells of signoff/vco.toml: by path."""
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in NEIGHBOURS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise spicerun.SimulationError("missing " + ", ".join(missing) + " (make netlist)")
    return paths


def includes(env):
    stdcells = spicerun.kit_path() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    paths = [env.header, env.netlist, *neighbour_netlists(), ROOT / "spice" / "div16.spice", stdcells]
    return "\n".join(f".include {path}" for path in paths)


def logic(net, level, vdd):
    """A control line from two kit inverters, as a register output drives it."""
    return (f"v{net}_s {net}_s 0 {vdd * level}\n"
            f"x{net}_a {net}_m {net}_s vdd 0 sg13g2_inv_1\n"
            f"x{net}_b {net} {net}_m vdd 0 sg13g2_inv_1")


def deck(env, end):
    """The core among its neighbours' schematics, held as the band self-test holds it.

    The pumps, which rest during the self-test, and the vi comparators are left out: they
    add a few fF and some nA on vi and vp, which the switch and the filter hold.
    """
    vdd = env.vdd
    controls = {f"b{index}": bit for index, bit in enumerate(oscillator.bits(end.band, 5))}
    controls |= {"en": 1, "preset": 0, "force_lo": int(end.force == "force_lo"),
                 "force_hi": int(end.force == "force_hi")}
    return f"""vco_core_{end.name}
{includes(env)}

* supplies: the core on its own source, for its current
vdd vdd 0 {vdd}
vcore vddc 0 {vdd}
vload vddl 0 {vdd}

* register outputs
{chr(10).join(logic(net, level, vdd) for net, level in controls.items())}

* bias, with the pumps' reference inputs as their own diodes take them
xbias vdd 0 en ibias ibias_cpi ibias_cpp vref vmid vlo vhi bias
xdcpi ibias_cpi ibias_cpi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcpp ibias_cpp ibias_cpp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* vi on the ladder through the self-test switch, vp on vref through R_P and C_P
xlf vdd 0 vi vp vref vmid vlo vhi preset force_lo force_hi loop_filter

xvco vddc 0 outp outn vp vi b0 b1 b2 b3 b4 ibias en vco_core

* buffer, divider and the serializer clock input
xbuf vdd 0 outp outn clk_out clk_div vco_buf
xdiv vdd 0 clk_div fb div16
{oscillator.divider_start(vdd)}
{spicerun.serializer_clock_equivalent("clk_out", "vddl")}

* wire loads between the blocks, as the top level has them
xw_vi vi 0 cparasitic C=10f
xw_vp vp 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f
xw_vmid vmid 0 cparasitic C=20f
xw_vlo vlo 0 cparasitic C=20f
xw_vhi vhi 0 cparasitic C=20f
xw_ivco ibias 0 cparasitic C=20f
xw_icpi ibias_cpi 0 cparasitic C=20f
xw_icpp ibias_cpp 0 cparasitic C=20f
xw_outp outp 0 cparasitic C=5f
xw_outn outn 0 cparasitic C=5f
xw_clkdiv clk_div 0 cparasitic C=5f

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(vi) v(vp) v(vref) i(vcore)
tran {end.step:.4e} {STOP:.5e} 0 {end.step:.4e}
write vco_core_{end.name}.raw v(outp) v(outn) v(vi) v(vp) v(vref) i(vcore)
.endc
.end
"""


def run(env, end):
    name = f"vco_core_{end.name}"
    raw_path = env.folder / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()
    _, log_path = spicerun.run_deck(env, name, deck(env, end))
    if not raw_path.exists():
        raise spicerun.SimulationError(f"{name}: no raw file written (see {log_path})")
    data = rawfile.read_raw(raw_path)
    if data["time"][-1] < (1 - 1e-6) * STOP:
        raise spicerun.SimulationError(f"{name}: stopped at {data['time'][-1]:.3e} s of {STOP:.3e} s")
    return data


def main(argv):
    if len(argv) != 1 or argv[0] not in ENDS:
        raise SystemExit(f"usage: vco_core.py {{{'|'.join(ENDS)}}}")
    end = ENDS[argv[0]]
    env = spicerun.Environment.from_signoff()
    print(f"vco_core: corner {env.corner}, {end.name} band {end.band}, vi on "
          f"{'vhi' if end.force == 'force_hi' else 'vlo'}, netlist {env.netlist}", flush=True)
    data = run(env, end)

    t = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    last, before, periods = settled_frequency(t, differential, STOP, WINDOW, MIN_PERIODS)
    drift = drift_ppm(last, before)
    start = STOP - WINDOW
    print(f"f_mhz = {last / 1e6:.3f}")
    print(f"f_before_mhz = {before / 1e6:.3f}")
    print(f"drift_ppm = {drift:.1f}")
    print(f"periods = {periods}")
    print(f"core_ma = {-mean_over(t, data['i(vcore)'], start, STOP) * 1e3:.4f}")
    print(f"amp_diff_mv = {amplitude(t, differential, start, STOP) * 1e3:.1f}")
    vi = mean_over(t, data["v(vi)"], start, STOP)
    print(f"vi_v = {vi:.4f}")
    print(f"vi_share = {vi / env.vdd:.4f}")
    print(f"vp_v = {mean_over(t, data['v(vp)'], start, STOP):.4f}")
    print(f"vref_v = {mean_over(t, data['v(vref)'], start, STOP):.4f}")
    if abs(drift) > SETTLED_PPM:
        raise MeasureError(f"the frequency moved {drift:.0f} ppm between the last two {WINDOW * 1e9:.0f} ns "
                           f"windows (at most {SETTLED_PPM})")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"vco_core: failed: {error}", file=sys.stderr)
        sys.exit(1)
