# Datasheet test case

A made-up project tree for `tests/test_datasheet.py`: two configurations (`signoff/ferband.toml`
with its vco_core drawn in a `[[cell]]`, and `signoff/vco.toml` with the drawn core in its
`[library]`), their limits, a pending list, a detector deck (`benches/pfd_cp.sp`), and one run
folder of each in `runs/` as `signoff run` leaves them (`report.json`, `spec/values.csv`, the
loop bench's log at tt). The values give a known table: band_high outside its limit at ss,
band_overlap with a value at tt only, lock pending with no figure at ss, three mismatch
samples in no order, and the drawn core's top band outside its limit at cold_wcs. The test
copies the tree into a git tree of its own, so that the run's commit and date are known.
