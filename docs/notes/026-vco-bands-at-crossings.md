# vco_bands at the crossings: no operating point when slow and cold, band_low missed with bcs passives at 125 °C

The specification asks for each block's shortest bench once, outside CI, at the crossings
that its ranges allow (slow and cold; fast and hot at low supply; passives against
transistors). For the oscillator that bench is `vco_bands`. `make crossings`
(`benches/crossings.py`) runs it unchanged, through the environment that signoff gives a
command bench, at five crossings of the locked ss and ff corners. Each crossing has a
header written from the kit's corner files (`cornerMOSlv.lib`, `cornerMOShv.lib`,
`cornerRES.lib`, `cornerCAP.lib`, `cornerHBT.lib`, `cornerDIO.lib`) and the cells from
`build/netlist/*.spice` (schematic, netlisted from xschem). None of the crossings is a
corner of the locked limits.

## Runs

All runs used the working tree of 2026-12-23 on commit ef41575, schematic. Two uncommitted
changes to other benches were in the tree. `benches/oscillator.py` gained a supply per
level, which leaves the band deck unchanged. `benches/vco_bands.py` gained a
supply-pushing transient, which runs after the band figures are printed. The last
`make crossings` ran its five crossings two at a time, with other runs sharing the eight
cores. It took 1,656 s wall and 51.0 core-minutes (exit 2). ss and ff are
`signoff sim signoff/ferband.toml vco_bands --corner ss --out build/signoff/cross_ss` (and
ff), run two at a time in the same tree after the crossings. They gave the figures of the
last CI run (README).

| run | MOS | vdd | temp | passives | fmin_mhz (≤ 900) | fmax_mhz (≥ 1000) | overlap_steps (≥ 0.25) | wall |
|---|---|---|---|---|---|---|---|---|
| ss (locked) | ss | 1.14 | 125 | wcs | 667.75 | 1151.11 | 6.145 | 11.0 min |
| ff (locked) | ff | 1.26 | −40 | bcs | 836.98 | 1418.48 | 8.432 | 15.5 min |
| slow_cold | ss | 1.14 | −40 | wcs | no figures: operating point failed | | | 20 s |
| slow_cold, 1 TΩ shunt (diagnostic) | ss | 1.14 | −40 | wcs | 633.75 | 1129.94 | 7.479 | 11.8 min |
| fast_hot | ff | 1.26 | 125 | bcs | 899.35 | 1456.74 | 6.123 | 13.5 min |
| fast_hot_low | ff | 1.14 | 125 | bcs | **910.16, missed** | 1484.46 | 7.020 | 13.2 min |
| slow_bcs | ss | 1.14 | 125 | bcs | **911.28, missed** | 1535.43 | 8.917 | 10.7 min |
| fast_wcs | ff | 1.26 | −40 | wcs | 608.78 | 1058.99 | 6.628 | 14.1 min |

fast_hot was run twice. The first run came from the first `make crossings` and used the
committed `vco_bands.py`. The second run already had the pushing transient. The band
figures of the two runs are identical.

Other figures from the same runs, which no limit reads here:

| run | vi's least half-span | largest bank step | K_I, K_P (MHz/V, band nearest 960 MHz) | R2/R1_eff | C1/C2 at vmid | design-equation loop gain | bank_c1_ratio |
|---|---|---|---|---|---|---|---|
| slow_cold, shunt | 4.99 % | 1.90 % | 395.6, 125.1 (band 4) | 1.82–1.87 | 0.85–0.92 | 1.154–1.279 | 1.698 |
| fast_hot | 3.75 % | 1.54 % | 140.0, 46.0 (band 28) | 2.12–2.19 | 1.22–1.30 | 1.283–1.458 | 1.460 |
| fast_hot_low | 4.18 % | 1.53 % | 183.7, 59.2 (band 28) | 2.14–2.21 | 1.21–1.28 | 1.197–1.357 | 1.469 |
| slow_bcs | 5.19 % | 1.57 % | 266.9, 85.8 (band 28) | 2.08–2.14 | 1.09–1.10 | 1.077–1.216 | 1.543 |
| fast_wcs | 4.43 % | 1.83 % | 327.2, 107.8 (band 0) | 1.89–1.93 | 0.96–1.00 | 1.326–1.505 | 1.620 |

## Failure 1: no operating point at ss, −40 °C

At slow_cold the bench stopped before its first transient. ngspice's operating point
failed through dynamic gmin stepping, true gmin stepping and source stepping, and then in
the transient ramp ("timestep too small", trouble reported at `xbias.enb`). It failed the
same way from each of the bench's starts for the core's common mode. Operating points
alone, on the bench's deck at this crossing:

- The whole deck fails in 31 s.
- Without the divider (`xdiv`), it converges in 0.46 s.
- Without the divider, buffer and serializer load, it converges in 0.58 s.
- The bias cell alone converges.
- The same deck at 125 °C converges by dynamic gmin stepping.
- With `.option rshunt=1e12` (1 TΩ from every node to ground), it converges in 0.77 s.
- The divider alone at ss, −40 °C, with its clock held at 0.3 V, fails the same way
  ("trouble with node xdiv.xs1.x1").

Cause. The divider's TSPC stages hold their state on dynamic nodes. At DC the buffer's
`clk_div` sits near mid-rail (0.505 V), so each stage's clocked devices are nearly off. In
the shunted solution, stage 2's n2 (0.316 V) and stage 3's qb (0.337 V) sit between
devices that are off and are held by nothing else. Slow MOS at −40 °C leak the least
of all the cases run, so at ss and −40 °C those nodes are practically floating and the
DC problem is ill-posed. This is the fault that `012-loop-no-operating-point.md` found in
the dynamic detector and that `022-pfd-static-reset-width.md` mended there. The divider
still has it. At the locked corners the margin is thin: the band bench's operating point
needed source stepping at ff (also at fast_wcs and slow_bcs), and dynamic gmin stepping
sufficed at ss, fast_hot and fast_hot_low.

Fix, not made here: give every node of the divider a DC path. One way is to build the
÷2 stages from static latches, as the detector was built. They must toggle at the top
band's 1.54 GHz (slow_bcs). The loop bench carries the same divider, so its
operating point at this crossing has to be expected to fail too (not run).

The diagnostic run of the whole bench with the 1 TΩ shunt (header plus
`.option rshunt=1e12`, `build/crossings/slow_cold_rshunt`, 707 s wall, 11.8 core-minutes)
gave the figures in the table. Its operating point converged by dynamic gmin stepping.
They are not the bench as signoff runs it.

## Failure 2: band_low missed with bcs passives at 125 °C and 1.14 V

At fast_hot_low the lowest band reaches only 910.16 MHz at vlo, and at slow_bcs only
911.28 MHz, against band_low's 900 MHz. So at the fast passives, 125 °C and low supply
the PLL cannot make 900 MHz from the 56.25 MHz reference. fast_hot, at 1.26 V, meets the
row by 0.65 MHz.

Cause. The bank was sized against the locked ff corner, where band 31 at vlo sits at
836.98 MHz. But the bands move up with temperature and down with supply. At the same
process, supply and passives, −40 → 125 °C raises fmin by 5.4 % (slow: 633.75 → 667.75)
and 7.5 % (fast: 836.98 → 899.35), and fmax by 1.9 % and 2.7 %. 1.26 → 1.14 V at ff,
125 °C and bcs raises fmin by 1.2 % and fmax by 1.9 %. The MOS corner moves them little:
ff → ss at 1.14 V, 125 °C and bcs is +0.1 % on fmin and +3.4 % on fmax. The ff corner
pairs bcs passives with −40 °C and 1.26 V, so it is the lowest of the bcs cases. The
port-by-port reading shows where the temperature acts: R2/R1_eff goes from 1.82–1.87
(slow_cold) to 2.08–2.14 (ss), and from 1.87–1.92 (ff) to 2.12–2.19 (fast_hot). R1_eff
falls about 11 % from cold to hot while R2 rises by 1.4–1.6 % (below), so the loading of
`out` by the transistors, varactors and bank grows with temperature, and that sets the
sign.

Fix, not made here: move the bottom band down with band 0 unchanged, because band_high's
margin is small (below). Moving slow_bcs's band 31 down from 911.28 to 860 MHz needs about
12 % more capacitance at band 31 (f ∝ 1/√C). With bank_c1_ratio 1.54 at slow_bcs, that
means switched bank units about 1.35 times their present size. That estimate is read
from these runs and not simulated. The steps grow by the same factor: the largest step
would be about 2.1 % against half-spans of 3.75–5.19 %, or about 2.6 steps of overlap at
fast_hot, against the row's 0.25. The bank's bias RCs (note 020) and K_I's spread across
bands would move with it.

## rppd's temperature coefficient

The kit's model card (`libs.tech/ngspice/models/resistors_mod.lib`, `.model res_rppd
r3_cmc`) gives tc1 = 170e-6 /K and tc2 = 0.4e-6 /K² for the sheet, and tc1rc = −950e-6 /K
for the end resistance rz = rzspec/w, with rzspec = 35e-6 Ω·m (8.75 Ω an end at 4 µm).
`cornerRES.lib` sets the sheet at 234 (bcs), 260 (typ) and 286 (wcs) Ω/□, and TNOM is 27 °C.
In operating points of one resistor each, 100 µA through it:

| resistor | tt 27 °C | wcs −40 °C | wcs 125 °C | bcs −40 °C | bcs 125 °C |
|---|---|---|---|---|---|
| 100 squares, w 10 µm (sheet) | 25,976 | 28,299 | 29,158 | 23,155 | 23,857 |
| R1, w 4 µm, l 2.192 µm | 159.55 | 173.37 | 175.33 | 145.24 | 146.34 |
| R2, w 4 µm, l 3.096 µm | 218.14 | 237.20 | 241.10 | 197.46 | 200.15 |

The sheet rises 3.04 % from −40 to 125 °C (184 ppm/K on average with tc2). The core's
short resistors rise much less, because their negative-coefficient ends make up about
a tenth of them: R1 rises 1.1 % (wcs) and 0.8 % (bcs), 46–68 ppm/K, and R2 rises 1.6 %
and 1.4 %, 83–99 ppm/K. The passive corners move them ±9 %.

One argument holds that hot raises R with the slow MOS at ss and cold lowers it with the
fast MOS at ff, so that the band rows' extremes are the corners that CI runs. It is right
about R but wrong about the frequency. Hot does raise R1 and R2, which alone would lower f
by 1.1 to 1.4 %. Yet the bands rise by 1.9 to 7.5 % from −40 to 125 °C, because the
loading in R1_eff grows with temperature and outweighs R. At either MOS corner cold lowers
the bands and hot raises them: slow_cold's fmax is under ss's (1129.94 against
1151.11 MHz), and fast_hot's fmin is over ff's (899.35 against 836.98 MHz).

## What this shows about the corners CI runs

The locked corners pair wcs passives with 125 °C and bcs with −40 °C. The temperature
then works against the passives, so ss and ff are not the extremes of the band rows. Each
term's direction above points to the same two worst cases, and both were run:

- band_low's worst case is bcs passives at 125 °C and 1.14 V, with either MOS corner: it
  is missed (910.16 and 911.28 MHz).
- band_high's worst case is wcs passives at −40 °C with ff MOS at 1.26 V: fast_wcs,
  1058.99 MHz. That is met, but 8 % under the 1151.11 MHz that ss reports. It keeps only
  0.9 % above the 1050 MHz target that leaves 5 % for the layout.

The crossings therefore do not follow from the locked corners, and the crossing runs keep
their reason. After a fix, `make crossings` has to run again: the five crossings, with
slow_cold running without a shunt. A crossing that a block cannot meet has to be kept as a
row or listed.

The other blocks' shortest benches (`pfd_cp`, `div_range`, `bias_zout`, `lf_switch`,
`cp_droop`) ran at the same five crossings. Their figures and faults are in
`028-blocks-at-crossings.md`.

Failure 1 is mended in the benches' start, but for the band bench's small-signal decks:
`040-divider-and-pump-start.md`.
