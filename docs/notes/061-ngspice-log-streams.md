# Benches: a printed figure cut in two by ngspice's notes

**Failure.** The `.ci/run` of eca39ad failed at the model bench at ff: `model_bias` stopped
with "no 'sw_vflo_p = number' line" (`build/signoff/ferband/spec/model/ff/model_bias.log` in
that clone). The log read `sw_vflo_p`, then two lines of ngspice's notes on gmin stepping
and a singular matrix, then ` = 0.402364`. The deck, its netlist and its corner were the
same as in the `.ci/run` of 5244ffa, whose log has the same bytes in another order: there
the notes landed inside an OSDI warning instead. So the failure is not in the circuit; it
is in how the bench reads ngspice.

## Cause

`benches/spicerun.py` ran ngspice with its standard output and standard error into one
file. ngspice writes a printed line in pieces and its notes and errors to standard error at
once, so where the two land in the file changes from run to run, and a note can fall between
the words of a figure's line. Every command bench's deck goes through `run_deck`.

## Fix

`run_deck` keeps the two streams apart, each in its own file while ngspice runs (so a run
stopped by its time-out leaves both); the log is then standard output, and standard error
under the line `* ngspice standard error`. Figures are read from whole lines of standard
output; errors are looked for in standard error first (ngspice writes them there, so a
failed operating point's "op failed" stays the first error that `model_fit.with_shunt`
reads). `tests/test_spicerun_log.py` runs a stand-in ngspice that writes a note between a
figure's words, an error on either stream, and an exit code; the figure test fails on the
runner before the fix. Run after it: `model_fit.bias_fit` on the ff netlist and header of
that clone's run (scratch folder, not kept) read the same bias (vref 0.631287 V,
vmid 0.629999 V) with `sw_vflo_p = 0.402364` on a line of its own.

Not changed: `benches/crossings.py` runs plain decks as signoff runs them (one stream,
line-buffered through `stdbuf -oL`), outside CI.
