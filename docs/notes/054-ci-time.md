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
