# vco_core: the supply pushes the oscillator harder than vi tunes it

`vco_bands` now prints the supply pushing at its gain band, the band nearest 960 MHz. The
bench steps the chip's supply from VDD + 20 mV to VDD − 20 mV. The core, the bias cell and
its taps, the buffer, the divider, the serializer's clock input, the enable and the band
bits all move with it. vi stays at vmid of the nominal supply, as C_I holds it against
ground, and vp sits at VDD/2 of each supply, as vref holds it. The runs were
`signoff sim signoff/ferband.toml vco_bands --corner C` on the working tree of 2026-12-23
(commit ef41575 with this change), on the schematic:

| corner | band | f at VDD − 20 mV | f at VDD + 20 mV | pushing | K_I | (Δf/f)/(ΔV/V) |
|---|---|---|---|---|---|---|
| tt | 12 | 981.418 MHz | 967.144 MHz | −356.86 MHz/V | 281.17 MHz/V | −0.44 |
| ss | 8 | 948.184 | 932.757 | −385.68 | 282.77 | −0.47 |
| ff | 24 | 951.386 | 942.311 | −226.90 | 231.52 | −0.30 |

The same runs printed the band rows and gains unchanged from the README (CI run of
45cb541). At tt and ss a supply step moves the frequency more than the same step of vi
does. The loop cannot correct supply noise above its bandwidth. At tt, 10 mV at 10 MHz
gives about 58 ps of peak TIE.

## Split by cause

A new block bench, `pushing_split` (`benches/blocks/pushing_split.py`, no row), splits the
pushing. It writes a copy of vco_core into the run folder, and in the copy each group that
hangs from VDD gets its own supply. It then steps the whole by ±20 mV, then each part alone
with the others at the corner's VDD, at the same bands. Runs:
`signoff sim signoff/ferband.toml pushing_split --corner C` on the same tree, schematic.
In MHz/V:

| part | what sees the step | tt | ss | ff |
|---|---|---|---|---|
| taps | the varactor gates' bias divider: vbva = 0.92, vbvb = 0.70 of VDD | −297.10 | −285.37 | −226.69 |
| sources | the core's PMOS current sources and their diode, source and well | −138.05 | −243.51 | −50.90 |
| vp | vref = VDD/2 | +50.84 | +48.00 | +41.23 |
| bias | the bias cell that feeds ibias, and the enable | +25.17 | +93.63 | +6.02 |
| plates | the bank's bit inverters and the band bits (off plates at VDD, on switch gates at VDD) | +7.83 | +8.94 | +5.50 |
| load | the buffer, the divider, the serializer's clock input | −2.45 | −2.37 | −1.80 |
| sum of the parts | | −353.76 | −380.70 | −226.64 |
| whole, same deck | | −356.39 | −384.23 | −226.55 |

The parts add up to the whole within 1 %: 2.63, 3.54 and 0.08 MHz/V (0.74, 0.92 and
0.04 %). The whole in the split deck agrees with `vco_bands` within 0.4 %. Each level is
held four times and read on the last hold. The last hold moved at most 0.58 % (tt), 0.97 %
(ss) and 0.35 % (ff) of the whole step from the hold before it.

- **Taps (the dominant cause, 83 % at tt).** The varactors' capacitance follows their gate
  bias against vi. The gates are biased from a divider on VDD, while vi is held against
  ground. A supply step therefore acts like a step of vi and vp in the opposite direction.
  At tt the taps' part equals (K_I + K_P)·0.79 = (281.2 + 93.4)·0.79. The factor 0.79 lies
  between the two taps' 0.92 and 0.70 (the run reads them as 919.7 and 699.2 mV/V).
- **Sources (second).** The pair holds the core's common mode against ground (cm 0.586 V at
  tt, +30 mV/V), and the sources hang from VDD. Their headroom over the common mode
  therefore takes nearly the whole step. Their output conductance falls, so R1_eff rises and
  the frequency falls: ω0 = 1/√(R1·R2·C1·C2) gives Δf/f = ΔG/(2G). At tt, one source's
  cycle-averaged gds (0.79 mS) falls 2.50 mS/V. With R1_eff near 107 ohm (the top band's
  figure; the band 12 figure was not read), that estimate is −130 MHz/V, against −138
  measured. The well junction barely moves (cjd −7.9 fF/V of 28.7 fF). The core's current
  rises 3.03 mA/V and its differential amplitude 382 mV/V. The part is largest at ss
  (−243.51), where the sources sit nearest the triode edge (gds 1.62 mS, falling
  4.92 mS/V).
- **Current (bias cell).** The bias cell moves the core's current (6.58 mA at tt) by
  2.98 mA/V, about 45 % per volt. This raises gds and lowers R1_eff, so it pushes the other
  way from the sources' headroom. At tt the bench reads the sources' own current rise as
  +25.60 MHz/V, from the bias cell's frequency per mA, which leaves −163.64 MHz/V for their
  headroom. That figure assumes the current acts linearly. It is derived, not run.
- **vp** moves 0.5 V/V: 0.5·K_P = 46.7 MHz/V at tt, against 50.84 measured (K_P was read
  over ±50 mV). The **plates** and the **load** are each under 3 % of the whole.

## Not fixed

The figures come from the schematic only, at three corners, on the gain band. No crossing
corner and no other band was run.

Reducing the taps' part means biasing the varactor gates against what vi is held against:
ground, not VDD. The taps would come from a supply-independent reference (the bias cell's,
buffered to drive the 100 µA divider, whose settling note 013 needs), or the divider would
hang from a regulated supply for the oscillator. The part then scales with that
reference's or regulator's rejection at the noise frequency.

With the taps gone, the remainder at tt is −59 MHz/V, and the sources' headroom becomes
the largest part (−138 at tt, −244 at ss). Taking it out needs sources with a higher
output resistance (a cascode) or the same regulated supply. At ss the sources already have
only about 0.5 V of Vsd (the schematic's sizing comment). With both gone, the rest (vp, the bias cell, the plates and the
load) leaves about +81 MHz/V at tt, unless vref and the bias current also come from the
reference.

Each of these is a design change, left for later. The circuit is unchanged.
