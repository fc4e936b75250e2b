# CI over its 75 minutes on the drawn core (R35)

**Failure.** `.ci/run` takes 6,079 s on eight otherwise idle cores (run of 38bf89f, fresh
clone, empty HOME; 6,423 s for d45dd10 with another run beside it), against the 75 minutes
that CI is to keep. Stages of the 38bf89f run: `signoff/ferband.toml` spec 3,421 s, its
faults 1,990 s, `signoff/vco.toml` 591 s.

**Causes, as read from the run folders' start and end times (build/signoff/ferband of both
clones).**
- The spec stage is bound by its work and its queue: the sign-off tool starts the jobs in
  the order of the rows in the locked limits file, so `pfd_cp`'s 20 mismatch samples
  (188 to 424 s each) run before the model bench, which starts 32 to 40 minutes in and ends
  the stage. The loop bench (2,241 to 3,297 s a corner) is the longest single job; its
  settling run alone is 88,595 to 101,029 points.
- The faults run side by side, each on a share of the cores: the pump-mirror fault's model
  bench at ff waits for its tt or ss run to end, so the stage lasts about two model benches.

**Fix so far (d45dd10).** A bench's runs that do not wait on each other run side by side
(`spicerun.concurrently`): the model bench fell from 1,434-1,483 s to 1,012-1,235 s a corner
and the faults stage from 2,651 to 1,990-2,044 s, every figure unchanged. KLU, which
note 047 named as a saving, is already ngspice 45's default here. Still open: the model
bench shorter still or started sooner, the loop bench's settling run, and `pfd_cp`'s
transients per sample; none of the rows' figures may move.

**Fix, second part (commits 9ee5381 to ba846b3).** Work cut where
it did not change a figure, or changed one only inside what the measurement itself resolves:
- `pfd_cp` reads its net charge over 2 cycles after its 2 settling ones, not 4: the phase
  errors agree with the 4-cycle run within 0.2 ps at tt, ss and ff (84.715 against 84.536,
  136.977 against 136.873, 55.265 against 55.260 ps; working tree on 999226a, folders
  build/signoff/pfd_x and pfd_y of the main checkout, against the `.ci/run` of 38bf89f). Its
  73 ns transients take 121 s a run at tt against 183 s, and its 20 samples, which the
  sign-off tool queues before the model bench, end about 15 minutes sooner.
- The model bench's search runs one transient for each eight bands of a round, side by side,
  and each kept band's curve in a run of its own, as the loop bench runs its band. In one run
  a band read just after a change of band[4:3] stood up to 0.2 % below the same band read
  from its own start (band 16 at tt: 896.64 against 898.61 MHz, and 899.71 in the loop
  bench's own run of that band alone), and the curve of a band swept downwards after another
  band read 0.1 to 0.3 % high (band 11 at tt: 965.83 against 963.22 MHz at vmid), which put
  the 60 MHz lock vi at 0.5732 V where the transistor loop settles at 0.5911 V; from their
  own starts the model reads 0.5850 V. The search at 62.5 MHz now keeps band 9 at tt (band 8
  before; the search could keep either within two counts). These runs hold about 10 % fewer
  points in the search and 5 % more in the curves.
- The budget's runs (two kick transients, pb's and the pumps' `.noise`, the bias points)
  need only the band, the lock vi and the codes, so they run beside the pumps' event runs;
  the loop gains that shape them come after. The model bench at tt took 677 s against 1,300
  in the `.ci/run` of 38bf89f (build/signoff/model_x of the main checkout, on 9ee5381's
  sources, beside a loop bench and other runs).
- The loop bench's first-cycle prediction runs beside its settling run, at the nominal 1 ns
  step rather than the step the detector saw (943.9 ps at tt): it read 0.0693 against
  0.0699. Running the model's blocks beside both free runs as well, with the pumps fitted at
  the preset vi (1.9 mV from the trimmed one), was tried and not kept: q_I(0) read -0.16
  against -0.07 fC, the model settled 3.3 cycles later, model_agreement rose from 7.07 to
  10.80 % at tt and the settling run grew from 86 to 95 cycles (build/signoff/loop_x).
- The pump-mirror fault is caught in CI by the bias cell's own check of its pump references
  (`make bias-check`: bias_zout at tt, about 35 s, both references within 5 % of 3.75 and
  12.5 uA; the fault reads 11.61 and 3.81 uA), and by `phase_margin` at release
  (`release = true`), where the model bench reruns at every corner: that rerun was two
  model benches end to end of the faults stage, the sign-off tool giving each of the three
  faults two of the eight cores.
- `.ci/run` starts `signoff/vco.toml` when `signoff/ferband.toml` prints its spec line, beside
  the faults stage, whose copies leave cores idle.

**Result of the second part, and a third (6e3caf3).** The `.ci/run` of ba846b3 (fresh clone,
empty HOME, idle machine; its folders were lost with the machine afterwards, the figures
were read from its log and `build/signoff/ferband`) had the spec stage at 3,838 s and the
faults at 466 s: the loop bench's settling runs were the long pole at 24 to 26 ms a point,
under a load of 13 to 18 on the eight cores, since the model bench's and the band bench's
runs side by side outnumbered the cores. In 6e3caf3 the benches that run beside the loop
bench (`vco_bands`, `model`, `logic`, `flow`) start at nice 10, so the loop's three
corners keep a core each: their settling runs took 14.1 to 14.9 ms a point (1,295 to
1,671 s for 91,980 to 111,962 points) and the loop benches 1,934 to 2,417 s. The work moved
to the idle shares: `vco_bands` now ends the spec stage (2,560 to 3,004 s). The `.ci/run`
of 6e3caf3 (fresh clone, empty HOME, idle machine; `build/signoff/ferband`,
`build/signoff/vco`, `docs/bench-times.md`): exit 0, 3,602 s, 437 core-minutes; spec
3,006 s, faults 365 s, `signoff/vco.toml` 555 s beside the faults. Every row's figure is
the same as in the run of ba846b3. A second mode's three loop benches would add about
6,600 core-seconds (the ÷16 loop benches' own), about 14 minutes of eight cores, which
fits under the 75.

The `.ci/run` of 6e21acd (fresh clone, empty HOME) took 4,437 s, 453 core-minutes: spec
3,820 s, faults 377 s. Two or three simulations of other work ran beside it for its first
half hour, and at nice 10 the band bench took the loss: it ended the spec stage at 3,818 s
(ff), where the loop benches took 2,454 to 2,885 s. The band bench is now the pole whenever
the machine is shared; a second mode's loop benches at nice 0 would take cores from it.
