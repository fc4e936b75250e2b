# Ferband

Ferband is a 1 GHz transmit-clock PLL for the half-rate serializer of a serial-link
transmitter on IHP SG13G2 (1.2 V ±5 %, −40 to 125 °C). It multiplies a 56.25 to
62.5 MHz reference by 16 to 900 to 1000 MHz. The oscillator is a one-stage RC
bandpass-filter oscillator: a cross-coupled CMOS transconductor loaded by a passive RC
bandpass filter at the noise-optimal ratio R2 = 2·R1, C1 = C2, after "RF oscillator Based on
Passive RC Bandpass Filter" (sections II.E and II.F). A 5-bit bank sets the band, and two
AC-coupled MOS varactor groups take the proportional and integral paths of a dual-path
type II loop.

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

Figures from the schematic (transistors with junction areas and estimated wire loads;
no layout is drawn yet). Each names the bench and corner that made it; `signoff run`
prints the whole table and the list of open items.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| band_low | ≤ 900 MHz | | | | `vco_bands`, schematic |
| band_high | ≥ 1000 MHz | | | | `vco_bands`, schematic |
| band_overlap | ≥ 0.25 steps | | | | `vco_bands`, schematic |
| static_phase_error | ±150 ps | | | | `pfd_cp`, schematic |
| static_phase_error_mismatch | ±150 ps | | | | `pfd_cp`, 20 samples at tt |
| lock_typical | ≤ 50 ps | | | | `loop`, schematic |
| det_jitter | ≤ 12 ps pp | | | | `loop`, schematic |
| ref_spur | ≤ −35 dBc | | | | `loop`, schematic |
| power | ≤ 16 mW | | | | `loop`, schematic |

Rows of the model, the logic and the flow are not built yet and are listed in
`signoff/pending`.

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
| `doc/`, `docs/notes/` | design review table and design notes |
