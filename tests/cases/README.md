# Test cases

- `rc_raw.sp`: RC network written as `rc_binary.raw` and `rc_ascii.raw`; the raw files are made by the `raw_files` fixture in `tests/conftest.py` (ngspice 45, `ngspice -b rc_raw.sp`), not committed.
- `meas_rc.log`: ngspice 45 output of `ngspice -b meas_rc.sp` (stdout and stderr); `tnever` and `tmiss` fail on purpose.
- `tuning_run/`: a made-up signoff output folder for `tests/test_plot_tuning.py`, holding `spec/vco_bands/{tt,ss,ff}/command.log` and `header.spice`; written from known band tables by `case_files()` in that test, which also checks that the files still equal its output.
