# Model: the pumps drove vi and vp through the rails

The chip model let a pump that stayed on drive its node beyond the supply. In the logic
bench's first run (note 030; working tree of 2026-12-23 on 742064f, the case table, model)
vp reached 1.9 V after a swallowed feedback edge, vi reached −1.94 V while the reference was
stopped, and vp reached −0.30 V after the drift case's second release. The model bench at
tt (note 032, fault 1; schematic blocks, model loop) stopped at its lock run at 56.25 MHz:
vp fell to −0.30 V at 13.49 µs and `vi_vp_range` fired 8 times.

Cause: the pump model took its droop factor when a pulse started and held it to the
pulse's end, and held the table's end factors beyond its levels. The case table had
factor 1 at vlo, vmid and vhi and no other point. A pump that stays on for long (a pulse of
several ns after a release or a slip, or dn held by a stopped reference) therefore drove
its node through the rail at its full current, and on vi, which has no return, without
end. On transistors the current falls to none as the output reaches the rail (model bench,
tt, DC, both pumps at its codes: the sink keeps 0.26 of its current at 24 mV, the source
0.20 at 1.176 V).

Fix:

- `model/charge_pump_model.sv`: the droop factor follows the output voltage. It is taken at
  each switching moment, at each oscillator half cycle while `up` or `dn` is on (the pump's
  new `sample` input, the oscillator's clock), and where the output reaches the first or
  last droop level, where the direction driving it there stops. It scales only the
  direction towards the nearer rail, which is what the model bench measures; the other
  keeps its current at vmid, so a node at a rail is not held there. It is zero outside the
  levels and at 0 V and VDD. The current is constant between these moments, so the
  filter's exact solution still holds.
- The table readers (`model/model_table.svh`, `benches/model_sim.py`) refuse a droop with
  a negative factor, a level outside 0..VDD, levels that do not reach vlo and vhi, or no
  factor at vmid.
- `benches/model/case_table.py` takes the model bench's run log for the droop (15 levels
  from 0 V to VDD), the reset pulse (230.08 ps, where the table had 182.1 ps from `pfd_cp`)
  and the preset switch (3772.4 Ω, where it had 2 kΩ); `tests/cases/model_table_tt.txt` is
  regenerated from it.

After the fix (model, working tree of 2026-12-23):

- The model bench's own tt table (`build/signoff/mbench_tt/spec/model/tt/model_table_tt.txt`),
  `tb_lock` for 35 µs at 56.25 MHz: vp's least is 20.6 mV, where the drooped sink at code 13
  (111.7 µA) balances R_P (20.6 mV from the table), `lock` rises at 22.578 µs and no
  assertion fires; at 60 and 62.5 MHz none fires either.
- A step of ±8 ns on a hand-made table (100 µA into 0.70 pF, τ_P 15 ns, the model bench's
  droop with none at the rails; `tests/test_model_sim.py`): vp peaks at 1.16603 V against
  the balance of 1.16614 V and falls to 24.50 mV against 24.50 mV.

## The lock assertion

In the same logic bench run, with the loop opened by the bench (both pumps' `en` forced
low), 6,168 detector pairs more than 1 ns apart found `lock` high, and `lock_offset` fired
at each: it fired at every such pair whether or not the loop was closed, and it read the
detector's pair, whose edges lie a cycle apart after a slip. It now fires, once a reference cycle,
while both pumps' `en` are high as the pumps see them and `lock` is high once the nearest
reference and feedback edges have stayed over 1 ns apart for 64 consecutive reference
cycles. `tests/cases/tb_lock_offset.sv` checks it with `lock` and the feedback forced: 37
firings in 100 cycles at ±1.1 and ±3 ns, none at ±0.9 ns, none with the pumps' `en` low,
none with a near cycle every 50.

Not run on the fixed model: the logic bench, the model bench (`make model`), and any
corner other than tt.
