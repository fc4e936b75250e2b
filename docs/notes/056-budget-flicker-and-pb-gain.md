# Budget: the ISF's mean at out off by 2.1 times at tt and 37 % at ss, and a node's flicker summed as one source

**Failure.** The budget turns a slow source into frequency through the ISF's mean times
the source's transconductance into each filter node (`oscillator_noise.frequency_gain`).
At tt on the extracted core (model bench log of the `.ci/run` of 38bf89f, band 11, vi
0.5732 V, vp 0.5993 V) it gave `k_pb_mhz_per_v` −1026.5. The pushing bench `pb_noise` reads
−643.95 MHz/V (band 12, vi = vp = VDD/2, clone at f13a8b0, note 037), but at another bias,
so the check below steps each source at DC at the budget's own bias.

**The known answer.** Block bench `budget_gains` (`benches/blocks/budget_gains.py`): at the
budget's band, vi and vp, two transients alike but for the steps (so that the core's drift
after its start cancels, as in note 050). It makes four steps:
- pb, held by a source at its operating point, ±4 mV;
- the gate of outp's current source alone (X6, moved onto a node of its own), ±4 mV. This is
  the budget's flicker term for that device: its gate noise through its gm;
- DC currents of ±40 µA into outp, then into gp: the ISF's mean at out and at g.

Each level is held 60 ns and its last 25 ns are read. The budget's side is its own run's
ISF and transconductances: the outp half of `frequency_gain` for the gate, and the ISF's
mean Γ̄ as Γ̄/2π per ampere for the currents.

| source | tt: budget at 999226a | tt: budget of f50f7e4 | tt: DC step | ss: budget at 38bf89f | ss: budget of f50f7e4 | ss: DC step |
|---|---|---|---|---|---|---|
| pb (MHz/V) | −1023.9 | −696.5 | −666.2 | −905.3 | −1086.2 | −1032.6 |
| X6's gate alone (MHz/V) | −512.1 | −348.2 | −333.0 | −452.8 | −543.1 | −514.1 |
| current into outp (MHz/mA) | +16.20 | +7.83 (the steps) | +7.83 | +12.33 | +18.06 (the steps) | +18.11 |
| current into gp (MHz/mA) | −13.33 | −17.69 (the steps) | −16.7 | −17.07 | −27.28 (the steps) | −25.3 |

The before columns at 999226a and 38bf89f are those runs' own ISF and transconductances, read
from their kick and bias-point files with the budget's functions (the tt one is this clone's
`build/signoff/budget_before_tt`, the ss one the `.ci/run`'s model folder).

The DC steps' last two reads agree within 0.7–1.8 % of the step, except gp's (34 % at tt,
35 % at ss). A current into gp settles with a tail near 14 ns, so the bench's 60 ns reads it
short; the budget's steps, held 80 ns, settle within 7.8 % at tt and 9.0 % at ss (gp's). The gate step
reads half the pb step at both corners, so no node is missed and no factor 2 comes from the
two outputs. The gains' fault was all in the ISF's mean at out. At tt, of the gate's −512.1 MHz/V,
Γ̄ times X6's mean gm (19.5 mS) gave −316. The rest came from gm's swing over the cycle
beating with the ISF's harmonics (−196). The step's −333 holds 7.83 MHz/mA × 19.5 mS =
−153 of mean, so its harmonic part (−180) was about right. With the mean from the steps,
the budget reads the gate and pb 4.6 % high at tt and 5.2–5.6 % high at ss: its harmonic part, from
the transconductance at held bias points, is a few percent generous.

**Cause 1: the kicks' schedule (tt).** The kicks were spaced (6 + 1/n) periods apart at
16 times the reference, 960 MHz. At the model's lock vi the core runs at 958.59 MHz in the
budget's deck (period 1043.21 ps over the kicks). Over a family the error walks the phases
short: the 16 differential kicks at out covered only 0.909 to 0.711 of the cycle (steps
0.0535, not 0.0625), and the 8 single-ended ones stepped 0.116 of a cycle. The ISF's mean at
out is about 3 % of its first harmonic and a twelfth of its common part's second harmonic.
Two single-ended points fell where the differential fit had no kick, and on 8 bunched
points the fit traded the mean against the second harmonic. Fitted with its mean alone, the
same data read 8.2 MHz/mA; with the second harmonic, 16.2. The kicks' size is not the cause:
on the same deck −4 fC read 14.7 MHz/mA, +2 fC 15.7 and +4 fC 16.2 (`build/scratch/neg_tt`,
`half_tt`, `build/signoff/budget_before_tt`). The same +4 fC kicks spaced at 958.57 MHz read
7.73 MHz/mA (`build/scratch/per_tt`). At ss the core ran at 960.06 MHz (kick period
1041.67 ps), so the schedule happened to be right there.

**Cause 2: eight kicks for a mean of a few percent (ss).** With the schedule right, the
single-ended kicks still read the mean at out at 11.35 MHz/mA at ss against the step's
18.11 MHz/mA (kick fit 17.9 fs rms). Each kick's Γ carries about 4 MHz/mA of the fit's
noise at 4 fC. Eight points pin a mean of a few percent of the harmonics only to a few
MHz/mA, and at ss they missed by 6.8.

**Cause 3: a node's flicker as one source (ss).** The flicker term took the node's whole
flicker density at each bias point as one slow source that the cycle modulates:
F = mean(Γ·√S_fl)². At outp two independent devices carry it. The current source X6 holds
85 % of the node's flicker at phase 0 at tt and stays nearly constant over the cycle. The pair
device X18 is gated on and off by the cycle. Taken as one amplitude, the two mix. At ss,
X18's term has the opposite sign to X6's: at 10 kHz, mean(Γ·√S) is −24 against +150. In the
single amplitude it cancelled part of X6's. On the same ISF at ss, the node taken as one
source gives 0.368 ps at out and the devices taken apart give 0.553 ps. At tt the two terms
have the same sign (0.417 against 0.446 ps).

**Fix.** In b4513ed, the kicks are spaced at the core's own period. A family whose phases
leave a gap over 1.6/n of the cycle is refused (`isf.phase_gap`; the old tt schedule leaves
3.16/16). The budget prints `kick_f_core_mhz` and `kick_phase_gap`. The bias points'
`.noise` also prints the share of each MOS with a channel end on the node (ngspice's
per-device vectors, kept with a summary point). Each such device is a flicker source of its
own, and what is left of the node is one more: F = Σ_k mean(Γ·√S_fl,k)²
(`oscillator_noise.node_rates`).

In f50f7e4, the ISF's mean at out and at g is the frequency's gain from DC current steps
(`simulate.baseband_run`, `run.baseband_means`). Two 423 ns runs, alike but for ±40 µA into
outp and then gp, each level held 80 ns, give Γ̄ = 2π·Δf/ΔI. The kicks keep the harmonics
(`isf.with_mean`). The steps' reference run gives the core's period over 60–100 ns for the
kicks' schedule. The budget prints the kicks' own mean (`isf_kick_mean_*`) beside the one it
uses, and `baseband_settle_pct`. Its runs now go in three rounds: pb's and the pumps'
`.noise`, the two step runs, the two kick runs. `budget_run_s` is 440 and 500 s at tt and
ss against 220–251 s before, and the model bench carries that at every corner and in its
faults (note 054's CI time).

Tests (`tests/test_budget_gains.py`):
- two devices on a node against their known squares; the node's flicker summed as one
  source reads over 20 % off;
- the gains bench's reading and the budget's baseband means on sinusoids with known gains of
  both signs through a drift; half the gain reads half;
- the schedule's phases uniform at the core's period, and the 960 MHz schedule on a core
  0.15 % slow refused;
- the mean set and the harmonics kept;
- garbled or mismatched runs, a device with more flicker than its node and an unmoved gate
  all fail.

## Results

Extracted core, the model's loop, the 60 MHz band. Before: the model bench logs of the
`.ci/run` of 38bf89f (its clone's `build/signoff/ferband/spec/model/C/command.log`, copied
into this clone's `build/signoff/model_C/spec/model/C/`). The budget alone
(`FERBAND_BUDGET_FROM`) on the tt log in this clone at 999226a reads the same
(`build/signoff/budget_before_tt`: rj_ps 2.5850, out flicker 0.7141, k_pb −1023.9). After:
the budget alone on the same logs, working tree on b4513ed holding the budget of f50f7e4
(`build/signoff/budget_dc_tt`, `build/signoff/budget_dc_ss`). The DC steps: `budget_gains` on
the same logs (`build/signoff/gains_tt`, `gains_ss`, the bench of b4513ed). With b4513ed alone
(kick means), `build/signoff/budget_after_tt` and `budget_after_ss` read rj_ps 2.5325 and
2.8713, out flicker 0.4464 and 0.5534 ps.

| figure (ps unless named) | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| `rj_ps` (limit 10) | 2.5859 | 2.5315 | 2.8457 | 2.9075 |
| oscillator at out, white / flicker | 1.8014 / 0.7167 | 1.8028 / 0.4398 | 2.0518 / 0.4008 | 2.0546 / 0.7083 |
| oscillator at g, white / flicker | 1.4926 / 0.0231 | 1.5072 / 0.0265 | 1.6536 / 0.0222 | 1.6540 / 0.0264 |
| pumps, integral / proportional; R_P and vref | 0.5329 / 0.3423; 0.5341 | 0.5330 / 0.3423; 0.5342 | 0.6299 / 0.4130; 0.6490 | 0.6299 / 0.4130; 0.6490 |
| pb | 0.1153 | 0.0782 | 0.0622 | 0.0746 |
| `k_pb_mhz_per_v` | −1026.5 | −696.5 | −905.3 | −1086.2 |
| `isf_mean_out_rad_per_fc` (× 10⁻⁵), the one used | 10.22 (kicks) | 4.92 (steps) | 7.75 (kicks) | 11.35 (steps) |
| `kick_f_core_mhz`, `kick_phase_gap` | (960 MHz schedule) | 958.592, 1.30 | (960 MHz schedule) | 960.058, 1.11 |
| `budget_run_s` | 251 | 440 | 240 | 500 |

The out flicker falls from 0.72 to 0.44 ps at tt (the schedule) and rises from 0.40 to
0.71 ps at ss (the mean from the steps, 1.6 times the kicks', and the devices taken apart).
`rj_ps` moves from 2.586 to 2.532 ps at tt and from 2.846 to 2.908 ps at ss, against the
row's 10 ps limit. At 10 kHz X6's own term is 97 % of out's flicker at tt and 99 % at ss, so
the gate step is the check that matters: the budget now reads it within 6 %, on the high side.

At ff (band 19, vi 0.5988 V, vp 0.6313 V; the core at 959.09 MHz, so the old schedule was
0.095 % off) the same runs (`build/signoff/budget_dc_ff`, `build/signoff/gains_ff`) give:
- `k_pb_mhz_per_v`: −553.2 before, −307.6 after, against −293.2 for the pb step;
- X6's gate: −153.8 against the step's −146.5 MHz/V;
- the mean at out: 1.96 MHz/mA from the steps, where the kicks' own mean reads −1.66 (with the
  960 MHz schedule, +7.33);
- `rj_ps` from 2.2486 to 2.2280, out flicker from 0.3079 to 0.1630 ps.

At ff the mean at g is a small number (−2.0 MHz/mA) and its step does not settle (32.8 % in
the budget's 80 ns levels, 251 % in the bench's 60 ns). g's flicker term is 0.015 ps, so
that error does not reach `rj_ps`.

