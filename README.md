# Ferband

Ferband is a 1 GHz transmit-clock PLL for the half-rate serializer of a serial-link
transmitter on IHP SG13G2 (1.2 V ±5 %, −40 to 125 °C). It multiplies a 56.25 to
62.5 MHz reference by 16 to 900 to 1000 MHz. The oscillator is a one-stage RC
bandpass-filter oscillator: a cross-coupled CMOS transconductor loaded by a passive RC
bandpass filter, after "RF oscillator Based on Passive RC Bandpass Filter" (sections II.E
and II.F). A 5-bit bank switches C1 and C2 together and sets the band, and two AC-coupled
MOS varactor groups take the proportional and integral paths of a dual-path type II loop.
The specification asks for the noise-optimal filter with R2 = 2·R1 and C1 = C2. The first
cut at that ratio did not start (`docs/notes/001-vco-core-no-start.md`), so this core runs
at R2 = 3·R1 (90 and 270 ohm) with C1 close to C2 (696 and 742 fF at code 0, tt, from the
operating point); that deviation is open in `signoff/pending`.

```
 REF ──► PFD ─up/dn─┬─► CP_I ──► C_I ─────────────── vi ─┐
          ▲         └─► CP_P ──► R_P ‖ C_P to vref ── vp ─┤
          │ fb                                           ▼
          │                        band[4:0] ──► VCO (RC bandpass, bank, varactors)
          │                                              │ outp/outn
          └── ÷16 (4 × TSPC ÷2) ◄── clk_div ── BUF ──────┴──► clk_out ► serializer
 bias: ibias_vco, ibias_cpi, ibias_cpp, vref (buffered), vmid, vlo, vhi
```

## Results

Figures from the schematic: transistors with junction areas and estimated wire loads; no
layout is drawn yet. They come from one `signoff run signoff/ferband.toml` in a fresh
clone, at tt, ss and ff with 20 mismatch samples at tt; each row names its bench. Open rows are listed, with
their reasons, in `signoff/pending`.

| row | limit | tt | ss | ff | bench (schematic) |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | 754.3 | 665.6 | 850.8 | `vco_bands` |
| band_high | ≥ 1000 MHz | 971.3 (open) | 862.4 (open) | 1089.1 | `vco_bands` |
| band_overlap | ≥ 0.25 steps | 2.28 | 1.94 | 2.98 | `vco_bands` |
| static_phase_error | ±150 ps | −13.5 | 21.3 | −26.4 | `pfd_cp` |
| static_phase_error_mismatch | ±150 ps | −82.3 to 49.1 | | | `pfd_cp`, 20 samples at tt |
| lock_typical | ≤ 50 ps | 65.13 (open) | | | `loop` |
| lock | ≤ 50 ps | 65.13 (open) | no preset (open) | 54.89 (open) | `loop` |
| det_jitter | ≤ 12 ps pp | 27.97 (open) | no run (open) | 54.21 (open) | `loop` |
| ref_spur | ≤ −35 dBc | −64.9 | no run (open) | −65.6 | `loop` |
| power | ≤ 16 mW | 5.83 | | | `loop` |

The loop does not yet meet its lock row at tt: after the 1 ns step it was still following
the oscillator's slow drift (vi rose from 0.609 to 0.710 V) and settled at cycle 43 of 60,
inside the 20 measured cycles. At ss no band reaches 960 MHz (the top band ends at
862 MHz), so the loop bench finds no preset there and stops. K_I at vmid and K_P
at vref of the band nearest 960 MHz read 135.9 and 74.0 MHz/V at tt (`vco_bands`, band 0).
At ff (band 16) the loop was still settling at the end of its 60 cycles. The loop bench
runs at a fixed 5 ps step (about 200 points a cycle) for the whole closed
run; its cost is in `docs/notes/014-loop-run-cost.md`. The whole CI run took 62 minutes on
eight cores, against an aim of 30.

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

The project needs ngspice 45, xschem, GNU make, Python 3 with numpy and pytest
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
| `docs/` | design review table (`design-review.md`), logic rules and design notes (`notes/`) |
