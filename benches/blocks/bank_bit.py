# Bank bit bench: each bank bit of the oscillator core, on and off
#   on   code 31, vi and vp at vmid, running: each on-switch's least Vgs - Vth over the cycles
#   step each bit's frequency step, 1 - f(2^k) / f(0), from one transient, beside the design
#        equation's step from the half-circuit filter read at each code's own frequency
#   off  code 0 (D8): the largest bit's off switches' peak current, amplitude and frequency

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import core_ac, oscillator, spicerun  # noqa: E402
from ferband_meas import MeasureError, edges, rcosc  # noqa: E402

BITS = range(5)
TOP, BOTTOM = 0, 31              # code up is more capacitance: code 0 is the top band
STEP = 20e-12                    # 50 points a cycle at 1 GHz
# On and off runs from the operating point: the plates' bias settles through 40 kohm, and
# at tt bit 4's C2 switches lose another 8 mV of overdrive between 20 and 100 ns.
RUN = 100e-9
WINDOW = 20e-9                   # the last 20 ns, 15 or more cycles, are read
# Step run. A bit's plates are biased through 40 kohm rppd, so a band change settles
# slowly: bit 4's C2 plates (2 x 40 kohm against 2 x 0.48 pF, 19 ns) pull its switch's Ron
# down as they fall to ground when it turns on, and move its junction capacitance as they
# rise to vdd when it turns off. The codes go from 16 (bit 4 from the operating point) down
# to 0, so the slowest level is code 8 after bit 4 has turned off: at tt its frequency is
# within about 0.02 % of its end value 65 ns after the change.
HOLD = 80e-9                     # each level
SETTLE = 65e-9                   # then the last 15 ns of it are measured
STEP_CODES = [1 << bit for bit in reversed(BITS)] + [TOP]
MIN_AMPLITUDE = 0.05             # V: below this differential peak the core is taken as stopped
SIMULATIONS = 2                  # ngspice runs at a time

# The bank's switches, as vco_core names them: the C1 unit's switch between the plates akp
# and akn, and the C2 units' switches between xkp and ykp (and xkn, ykn).
SWITCHES = [(f"s{bit}{side}", f"xms{bit}{side}") for bit in BITS for side in ("a", "p", "n")]


def device(instance, quantity):
    """An operating-point quantity of a kit NMOS inside the core, as ngspice saves it."""
    return f"@n.xvco.{instance}.nsg13_lv_nmos[{quantity}]"


def saved(data, name):
    """A saved vector; ngspice names a device quantity in the raw file v(@...) or i(@...)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"{name} is not in the raw file")


def running(env, name, code, saves):
    """A RUN-long transient at one code from the operating point; the saved vectors in its last WINDOW."""
    half = 0.5 * env.vdd
    body = oscillator.deck(env, [oscillator.Level(code, half, half)], RUN - oscillator.START_TIME)[0]
    data = spicerun.transient(env, name, body, RUN, STEP, "v(outp) v(outn) " + " ".join(saves))
    inside = data["time"] >= RUN - WINDOW
    window = {key: values[inside] for key, values in data.items()}
    differential = saved(window, "v(outp)") - saved(window, "v(outn)")
    amplitude = 0.5 * (differential.max() - differential.min())
    if not amplitude > MIN_AMPLITUDE:
        raise MeasureError(f"{name}: the core is not running at code {code} "
                           f"({amplitude * 1e3:.1f} mV differential peak over the last {WINDOW * 1e9:.0f} ns)")
    frequency = edges.frequency(window["time"], differential, 0.0, "rise")
    return window, amplitude, frequency


def on_switches(env):
    """Least Vgs - Vth of each on-switch over the window at the bottom band.

    PSP103 gives vgs and vth as operating-point outputs at each time point; both are taken
    from the channel end that the model uses as source at that instant (it interchanges
    source and drain when Vds < 0), and vth holds the back bias (Vsb) and drain bias
    (DIBL) of that instant, so vgs - vth is the switch's overdrive as the plates move.
    """
    saves = [device(instance, quantity) for _, instance in SWITCHES for quantity in ("vgs", "vth")]
    window, amplitude, frequency = running(env, "bank_on", BOTTOM, saves)
    least = {}
    for label, instance in SWITCHES:
        overdrive = saved(window, device(instance, "vgs")) - saved(window, device(instance, "vth"))
        least[label] = float(overdrive.min())
    return least, amplitude, frequency


def off_switches(env):
    """At the top band: the largest bit's off switches' peak |Ids|, its off plates' lowest voltage."""
    bit = max(BITS)
    instances = {"c1": f"xms{bit}a", "c2p": f"xms{bit}p", "c2n": f"xms{bit}n"}
    plates = [f"v(xvco.a{bit}p)", f"v(xvco.a{bit}n)", f"v(xvco.x{bit}p)", f"v(xvco.y{bit}p)",
              f"v(xvco.x{bit}n)", f"v(xvco.y{bit}n)"]
    saves = [device(instance, "ids") for instance in instances.values()] + plates
    window, amplitude, frequency = running(env, "bank_off", TOP, saves)
    peaks = {label: float(abs(saved(window, device(instance, "ids"))).max()) for label, instance in instances.items()}
    plate_min = min(float(saved(window, plate).min()) for plate in plates)
    return peaks, plate_min, amplitude, frequency


def stepped(env):
    """Transient frequency at each code 2^k and at code 0, from one run in that order."""
    half = 0.5 * env.vdd
    levels = [oscillator.Level(code, half, half) for code in STEP_CODES]
    measured = oscillator.frequencies(env, "bank_steps", levels, HOLD, SETTLE, STEP)
    return dict(zip(STEP_CODES, measured))


def equation(env, code, frequency):
    """The design equation's frequency (Hz) for the filter read at this code and frequency."""
    half = 0.5 * env.vdd
    read, _ = core_ac.filter_at(env, f"bankc{code:02d}", code, half, half, frequency)
    return rcosc.frequency(read)


def main():
    env = spicerun.Environment.from_signoff()
    print(f"bank_bit: corner {env.corner}, vdd {env.vdd} V, step {STEP * 1e12:.0f} ps", flush=True)

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        steps_run = pool.submit(stepped, env)
        on_run = pool.submit(on_switches, env)
        least, on_amplitude, on_frequency = on_run.result()
        off_run = pool.submit(off_switches, env)
        simulated = steps_run.result()
        peaks, plate_min, off_amplitude, off_frequency = off_run.result()
        equations = dict(zip(STEP_CODES, pool.map(lambda code: equation(env, code, simulated[code]),
                                                 STEP_CODES)))

    # on-switches at the bottom band
    print(f"on_f_mhz = {on_frequency / 1e6:.3f}")
    print(f"on_amp_mv = {on_amplitude * 1e3:.1f}")
    for label, _ in SWITCHES:
        print(f"vov_min_{label}_mv = {least[label] * 1e3:.1f}")
    weakest = min(least, key=least.get)
    print(f"vov_min_mv = {least[weakest] * 1e3:.1f}")
    print(f"bank_bit: least overdrive at {dict(SWITCHES)[weakest].upper()}")

    # each bit's step, transient against the equation
    for code in sorted(STEP_CODES):
        print(f"f_tran_c{code:02d}_mhz = {simulated[code] / 1e6:.3f}")
        print(f"f_eq_c{code:02d}_mhz = {equations[code] / 1e6:.3f}")
    worst = 0.0
    for bit in BITS:
        code = 1 << bit
        transient = (1 - simulated[code] / simulated[TOP]) * 100
        designed = (1 - equations[code] / equations[TOP]) * 100
        if not (transient > 0 and designed > 0):
            raise MeasureError(f"bit {bit}: the step is not down in frequency "
                               f"(transient {transient:.3f} %, equation {designed:.3f} %)")
        print(f"step_tran_b{bit}_pct = {transient:.3f}")
        print(f"step_eq_b{bit}_pct = {designed:.3f}")
        print(f"step_diff_b{bit}_pct = {transient - designed:.3f}")
        print(f"step_err_b{bit}_pct = {(transient / designed - 1) * 100:.1f}")
        worst = max(worst, abs(transient / designed - 1) * 100)
    print(f"step_err_max_pct = {worst:.1f}")

    # off switches at the top band (D8)
    print(f"f_mhz = {off_frequency / 1e6:.3f}")
    print(f"amp_mv = {off_amplitude * 1e3:.1f}")
    print(f"ioff_c1_peak_a = {peaks['c1']:.3e}")
    print(f"ioff_c2_peak_a = {max(peaks['c2p'], peaks['c2n']):.3e}")
    print(f"plate_min_v = {plate_min:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicerun.SimulationError) as error:
        print(f"bank_bit: failed: {error}", file=sys.stderr)
        sys.exit(1)
