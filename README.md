# Ferband

Ferband is a 1 GHz transmit-clock PLL for the half-rate serializer of a serial-link
transmitter on IHP SG13G2 (1.2 V ±5 %, −40 to 125 °C). It multiplies a 56.25 to
62.5 MHz reference by 16 to 900 to 1000 MHz. The oscillator is a one-stage RC
bandpass-filter oscillator: a cross-coupled NMOS pair on PMOS current sources, loaded by a
passive RC bandpass filter, after "RF oscillator Based on Passive RC Bandpass Filter"
(sections II.E and II.F). The filter holds the specification's noise-optimal ratio:
R2 = 2·R1_eff (R1_eff, the real part of everything at `out`, is 106 ohm at tt by `core_ac.filter_at`, schematic) and C1 = C2
at vmid in every band. A 5-bit bank switches C1 and C2 units together and sets the band,
and two AC-coupled MOS varactor groups take the proportional and integral paths of a
dual-path type II loop. The transconductor was chosen by the block bench `loop_gain`
(`docs/notes/017-transconductor-choice.md`); the design equations are
`ferband_meas/rcosc.py`, and `benches/core_ac.py` reads the core's filter port by port.

```
 REF ──► PFD ─up/dn─┬─► CP_I ──► C_I ─────────────── vi ─┐
          ▲         └─► CP_P ──► R_P ‖ C_P to vref ── vp ─┤
          │ fb                                           ▼
          │                        band[4:0] ──► VCO (RC bandpass, bank, varactors)
          │                                              │ outp/outn
          └─ 2 INV ◄ ÷16 (4 × TSPC) ◄ clk_div ─── BUF ───┴──► clk_out ► serializer
 bias: ibias_vco, ibias_cpi, ibias_cpp, vref (buffered), vmid, vlo, vhi
```

## Results

Figures from the schematic: transistors with junction areas and estimated wire loads; no
layout is drawn yet. They come from one `.ci/run` in a fresh clone of this revision with an
empty HOME, whose `signoff run signoff/ferband.toml` ran every bench at tt, ss and ff, with
20 mismatch samples at tt. Each row names its bench. Open rows are listed, with their
reasons, in `signoff/pending`.

| row | limit | tt | ss | ff | bench (schematic) |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | 754.4 | 665.6 | 851.2 | `vco_bands` |
| band_high | ≥ 1000 MHz | 971.3 (open) | 862.4 (open) | 1089.3 | `vco_bands` |
| band_overlap | ≥ 0.25 steps | 2.13 | 1.84 | 2.74 | `vco_bands` |
| static_phase_error | ±150 ps | −13.5 | 21.3 | −26.4 | `pfd_cp` |
| static_phase_error_mismatch | ±150 ps | −82.3 to 49.1 | | | `pfd_cp`, 20 samples at tt |
| lock_typical | ≤ 50 ps | 2.79 | | | `loop` |
| lock | ≤ 50 ps | 2.79 | no preset (open) | 5.61 | `loop` |
| det_jitter | ≤ 12 ps pp | 1.35 | no run (open) | 1.40 | `loop` |
| ref_spur | ≤ −35 dBc | −60.9 | no run (open) | −67.5 | `loop` |
| power | ≤ 16 mW | 5.93 | | | `loop` |

The closed loop locks on transistors at tt and ff. After the 1 ns phase step it settles
inside 50 ps after cycle 45 of 100 at both corners, with a largest offset of 2.79 ps (tt)
and 5.61 ps (ff) over the last 20 cycles. At ss no band reaches 960 MHz (the top band ends
at 862 MHz), so the loop bench finds no preset there and stops. The loop ran at band 0
with K_I 121.2 MHz/V and K_P 75.9 MHz/V at tt, and at band 16 with 116.4 and 73.8 MHz/V at
ff (loop bench, at the preset vi and at vref). Jitter and the spur are read in the same
run as the lock rows, at its fixed 20 ps step (about 50 points a cycle). The closed run
took 1,029 s for 116,842 points at tt, 8.8 ms a point with the corners running in
parallel (`docs/notes/014-loop-run-cost.md`). The whole `.ci/run` took 30 minutes (1,819 s)
on eight cores.

## Running it

On a fresh machine with the tools below, from the repository root:

```
make loop              # the closed loop on transistors at tt (CORNER=ss or ff for the others)
make check             # netlists from xschem, the measurement tests, the configuration check
```

`make bands`, `make pfd-cp` and `make blocks` run the oscillator bands, the detector and
pump bench and the block benches at one corner. `make bist`, `model`, `budget`, `layout`
and `datasheet` are not built yet and say so.

## Tools

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy, pytest and matplotlib
(`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the
sign-off command `signoff`. `signoff run signoff/ferband.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/ferband.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vco_core`, `vco_buf`, `tspc_div2`, `pfd`, `cp`, `loop_filter`, `bias` |
| `spice/` | levels above the leaf cells: `div16.spice`, `ferband.spice` |
| `benches/` | ngspice decks and the command bench `loop.py`; `blocks/` holds block benches, `behavioural/` the bench-only behavioural oscillator and divider |
| `ferband_meas/` | measurement code (edges, TIE, lock error, spur, power, raw files, logs, fits), tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | design review table (`design-review.md`), logic rules, design notes (`notes/`) and plots (`plots/`, drawn by the scripts beside them: `make plots`) |
