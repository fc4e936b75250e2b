# Design review

The plan was reviewed before design work, after the first transistor loop, after the
oscillator at the specified ratio and the loop at three corners, after the logic, the
model and the pump table, and after the drawn core, the flow, the budget and the datasheet,
by reading it against the specification with hand arithmetic on concrete cases. This table
keeps each fault that held, its severity, how the design was changed, and the test or run
that would fail if the fault came back. Where the covering part is not built yet, the case
stands in `signoff/pending` under the key given here.

## Plan review

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| D1 | A floor search ("count > 64 keeps the bit") keeps a band up to one count plus one local step above target, which the integral span cannot pull back at ss and 56.25 MHz. A bank on C1 alone made the step uneven. | high | The bank switches C1 and C2 together. After the binary steps the codes c and c+1 are counted over 128 cycles and the nearer is kept. The integral span is sized from the worst local step. | Bench `vco_bands` (rows band_overlap, band_low, band_high). The logic counts both feedback edges, so a binary step resolves 0.78 % against a bank step of 1.26 to 1.52 % (`docs/logic.md`). The logic bench's cases: the search keeps the nearer band at 56.25, 60 and 62.5 MHz, and at 61.93 MHz (`search_next_band`) the floor code's neighbour, the nearer one. The model bench's search at 56.25, 60 and 62.5 MHz at every corner (its printed bands and `lock_time`). |
| D2 | A varactor DC-coupled to the filter nodes has its C-V step outside vlo..vhi, so K_P and K_I at the operating point are a small part of plan and the phase margin collapses while the band rows still pass. | high | Each varactor group is AC-coupled through cap_cmim with its gate biased through rppd. K_P and K_I are measured at vref and vmid. | Bench `vco_bands` prints K_P at vref and K_I at vmid for every fourth band. Bench `loop` prints the K_P and K_I of its preset band. |
| D3 | A resistive tap as vref adds kilohms to R_P: bandwidth above 5 MHz at ff, the pole is lost, the spur rises and the taps are dragged by the pump. | high | A buffer in `bias` drives vref with at most 300 ohm up to 20 MHz. Its output resistance counts in R_P. | Block bench `bias_zout` prints vref's output impedance at 1 and 20 MHz and its ripple under pump pulses. |
| D4 | Cp of the transconductor was taken too small, so the top band could not reach 1000 MHz at ss. | high | The pair is sized first, and its operating-point Cp and drain capacitance are carried into R, C and the bank (`benches/core_ac.py` reads them port by port). | Bench `vco_bands` at ss (row band_high); the equation beside the transient at bands 0, 16 and 31 in the same bench. |
| D5 | Pump headroom at vlo and vhi at ss: a 40 % current drop gives up to 167 ps of static phase error. | high | vlo and vhi at 0.3 and 0.7 VDD from the pump's compliance. | Bench `pfd_cp` at vlo, vmid and vhi at every corner and over 20 mismatch samples, with the pump droop printed. |
| D6 | A 64-cycle count lets `lock` set on a slipping loop, and a drift that rails vi leaves `lock` high. | high | Lock on two 256-cycle counts within one count. `lost_lock` on three counts off in 256 cycles or two in 64. | Replaced by R18's rule. The logic bench's cases `slip_0_5_percent`, `slip_0_1_percent`, the swallowed-edge cases and `drift_relock` (`make logic-bench`, row logic_bench). |
| D7 | A missing reference or feedback clock freezes the flags or hangs the search. | medium | Handshake time-out in the reference domain, a feedback-clocked watchdog, asynchronous reset of both domains. | The logic bench's cases `feedback_stuck` (the counter's time-out raises `search_fail`) and `reference_stop` (`ref_lost` rises and `lock` clears); the Icarus reset test (row logic_reset). |
| D8 | Off bank plates biased at ground turn the off switch partly on during negative swings. | medium | Off plates pulled to VDD and on plates to ground through rppd. | Block bench `bank_bit` (off-switch current over a cycle at ss, top band) and `vco_bands` at ss. |
| D9 | The divider and buffer were budgeted narrower than the self-test's sweep, and the self-test could not see a bank short of 1000 MHz. | medium | Divider and buffer benched at 0.5 and 1.8 GHz, a 12-bit counter, and a self-test that also checks that the sweep reaches 900 and 1000 MHz. | Block bench `div_range` at every corner. The logic bench's self-test cases: a good table passes, and a table with a non-monotonic code, one with an overlap under a quarter step and one whose top band misses 1000 MHz each raise `bist_fail` with the expected first failing band and cause; `make bist REF_MHZ=57`. |
| D10 | The transistor loop run does not fit its time budget, and a run started in lock drifts. | medium | One fixed step for the whole run, presets from the oscillator at the same step, and the cost per point measured on the first typical run. | Bench `loop` prints its step, points, run time and cost per point (`docs/notes/014-loop-run-cost.md`). |
| D11 | Locked at 960 MHz with vi near vhi, a temperature drift of 1 % rails vi. The proportional path alone then holds frequency as a type I loop with about 0.76 ns of phase error and a spur near −27 dBc, while every 256-cycle count stays at 256 and `lock` stays high. | high | `lock` is also cleared, and `lost_lock` raised, when vi stays outside vlo..vhi, as seen by two comparators on vi. | The comparator cell `vi_mon` in `spice/ferband.spice` (block bench `vi_mon` at tt, ss, ff, `docs/notes/029-vi-mon.md`) and the logic bench's case `drift_relock`: vi rails, `lost_lock` rises from the comparators, a new search runs and the loop locks again. |
| D12 | At ss with a 62.5 MHz reference, code 0 may sit at 990 MHz at vmid but reach 1018 MHz at vhi. The search ends at code 0 with 126 or 127 counts against 128, "still on the wrong side", and raises `search_fail` for a reference that the loop can lock to. ff mirrors it at 56.25 MHz and code 31. | medium | At codes 0 and 31, `search_fail` rises only when the error exceeds what vi can correct within vlo..vhi. The lock-time measurement fails while `search_fail` is high. | The logic bench's unreachable references at both ends (`search_fail`, and the pumps held off with the preset). The model bench's `lock_time` fails while `search_fail` is raised at any reference. |

## Review of the first transistor loop

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R1 | The CMOS-inverter transconductor on a PMOS tail is too slow at 1.14 V: the top band reaches 862 MHz at ss, and the core runs at R2 = 3·R1 because it did not start at 2·R1. | high | An NMOS cross-coupled pair on PMOS current sources, chosen by the loop-gain bench against the first cut and a tail-less CMOS pair at the same filter (`docs/notes/017-transconductor-choice.md`). R2 = 2·R1_eff and C1 = C2 at vmid in every band. | Bench `vco_bands` at tt, ss and ff (rows band_low, band_high, band_overlap); block bench `loop_gain` (G and f0 by candidate). |
| R2 | The oscillator's frequency kept moving for several hundred ns after power-up, and the closed loop chased it (vi moved by 0.1 V during the lock run at tt). | high | The varactor bias divider in `vco_core` is stiff, 100 µA through 12 kohm of rppd with taps at 0.92 and 0.70 VDD, where the first cut's 10 µA through 120 kohm had charged the coupling capacitors with a time constant of about 80 ns (`docs/notes/013-vco-slow-settling-after-enable.md`). The loop bench now starts from its operating point (R12), where every bias node is settled. | Bench `loop` prints `free_drift_ppm`, the frequency change over the last 50 ns of its 200 ns free run from the operating point. Block bench `vco_drift` keeps the power-up case: the frequency at 300 and 600 ns after power-up with the pumps off, at every corner. With the pb filter (R32) it follows power-up through the filter's bypass to the search's first count: over that count the frequency moves −11 ppm at tt and +86 ppm at ss against the search's resolution of 3,906 ppm (`docs/notes/037-vco-pb-filter.md`; the earlier late settling at ss is `docs/notes/019-vco-drift-at-ss.md`). |
| R3 | The transistor loop run did not fit CI, and 60 reference cycles did not reach settling. | high | The loop starts from its operating point (R12): two free runs of 200 ns, then the settling run at a 20 ps step (about 50 points a cycle), sized from the model's step at the loop's band: the later of 1.5 times its settling into 50 ps and the cycle from which it stays within 5 ps of its final offset, then the 20 measured cycles that give every loop row and 4 more, 40 to 100 cycles (76 to 94 at tt/ss/ff on 0203d64); the bench fails unless 20 settled cycles end the run (`docs/notes/014-loop-run-cost.md`, `docs/notes/023-loop-from-operating-point.md`, `docs/notes/042-loop-settling-run.md`). Jitter and the spur are checked once at 200 points a cycle by `make loop-locked` (R21). | Bench `loop` logs step, points and wall time of each run and prints them for the settling run; `.ci/run` prints its wall time and the benches' summed processor time; the README records both. |
| R4 | The review table and the notes lived in two folders. | low | One `docs/` folder, with this table. | — |
| R5 | The loop-gain need was the seed paper's form, which holds only for R1 = R2. | high | The corrected equations are code, `ferband_meas/rcosc.py`. | `tests/test_rcosc.py`: 10.0 mS at 1061 MHz for R1 = 250 ohm, R2 = 500 ohm, C1 = C2 = 300 fF, Cp = 150 fF, away from the 9.0 mS of the R1 = R2 form; block bench `loop_gain`, where the equation's G from the port-by-port filter matches the broken loop's within 5 % for every candidate. |
| R6 | The pair's gate-drain capacitance also acts as a negative C2, so counting it once in Cp and once in C1 predicts the top band 3 to 4 % high. | high | `ferband_meas/rcosc.py` splits a cross capacitance (+2·Cx in Cp and C1, −Cx in C2); `benches/core_ac.py` reads C1, C2 and Cp port by port, so each capacitance enters by the net at its other end. | `tests/test_rcosc.py` checks the split against the full differential network and catches the count-once form; bench `vco_bands` prints the equation's frequency beside the transient at bands 0, 16 and 31 at vlo and vhi. |
| R7 | The drawn R1 is not the filter's R1: the varactor bias resistors and the devices' output conductance load `out`. | high | R1 is sized so that R2 = 2·R1_eff, with R1_eff the real part of the admittance at `out` (160 ohm drawn; 106.8 ohm effective at tt at the top band, block bench `loop_gain`, schematic). | Bench `vco_bands` prints R2/R1_eff at bands 0, 16 and 31; block bench `loop_gain` prints it at the top band. |
| R8 | With an NMOS pair's common mode, the bank's C2 switches starve. | medium | Each C2 unit is built like the C1 unit: two cap_cmim of twice the unit with the switch between them, both plates at ground when on. | Block bench `bank_bit` at every corner: each on-switch's least Vgs − Vth over a cycle and each bit's step against the equation; `band_overlap` at every corner. |
| R9 | The plan's bank span misses its own targets at ss and ff. | medium | The bank is sized against the schematic targets, top band at vhi ≥ 1050 MHz at ss and bottom band at vlo ≤ 860 MHz at ff. With the varactors on `out` the top band's C is about 3.4·Cp, not 2·Cp, so a capacitance ratio near 1.6 covers what 2.03 covered in the plan. | Bench `vco_bands` at ss and ff (fmax, fmin) and its `bank_c1_ratio`. |
| R10 | The detector-and-pump bench joined the two blocks through ideal switches. | medium | The detector drives both pumps directly, and each run starts from its operating point with vi held by `.ic`; the droop measurement has its own pump instance driven by kit inverters (`docs/notes/021-pfd-cp-bench-without-switches.md`). | Bench `pfd_cp` at tt, ss and ff and over 20 mismatch samples (rows static_phase_error, static_phase_error_mismatch). |
| R11 | The integral span is thin at some bands (±2.56 % at tt), and the bank's steps are uneven. | medium | The integral varactor sized for a least half-span of ±3.5 % in the running oscillator, whose swing smears the C-V step (`docs/notes/018-vco-span-under-large-signal.md`); bank units weighted for their switches' residue. | Bench `vco_bands` prints the least half-span, the largest step, the bands where they fall and their ratio, at every corner. |
| R12 | The loop had no DC operating point, because the detector's flip-flops were dynamic, so every closed-loop run started from power-up. | medium | The detector has static arm and state latches, a DC path on every node, and a reset path resized for their load (`docs/notes/022-pfd-static-reset-width.md`). The loop bench and `pfd_cp` start from their operating points. | The logs of `pfd_cp` and of the loop bench's runs at every corner: the operating points converge by gmin or source stepping, with no transient fallback. |

## Review of the oscillator at the specified ratio and the loop at three corners

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R13 | One pump code pair (integral 4, proportional 8) served all 32 bands while K_I runs 155 to 463 MHz/V and K_P 50 to 154 MHz/V at every fourth band over the bands and corners (`vco_bands`), and the bandwidth sat near the specification's upper limit at ss. | high | A pump-current table by band[4:2], the register block's reset values: `rtl/pump_table.svh`, generated by `benches/pump_table.py` (`make pump-table`) from `vco_bands`' K_I and K_P at every fourth band and `pump_charge`'s gains per event at tt, ss and ff, on the linear equations of `ferband_meas/pll_linear.py`. Each entry holds the closed-loop −3 dB in 1.8–4.2 MHz with 50° or more at both its bands at every corner, near 3 MHz at tt with the integral zero near a quarter of the crossover. The loop bench and its behavioural fallback lock with their band's entry. | The generator's printed figures (in the file's header); the loop bench prints `code_integral` and `code_proportional`; `tests/test_pumptable.py`, `tests/test_pll_linear.py`. The model bench's `bw_mhz` and `pm_deg` at the bands of 56.25, 60 and 62.5 MHz at every corner (rows bandwidth and phase_margin). |
| R14 | The design equations miss the running oscillator by up to +4.59 % at vhi (aim 2 %), and the miss was on no list. | medium | Listed, with its figure and note 018's reading (the swing smears the varactors' C-V step), until the layout report compares shifts. | `vco_bands`' equation figures at 3 bands × 3 corners; pending `r14_equation_vhi`. |
| R15 | Supply pushing was unmeasured: about −357 MHz/V at tt, larger than K_I, so 10 mV of supply noise at 10 MHz is about 58 ps of peak TIE. | medium | Measured and split by cause; reducing it is design work after the specification stands. The varactor bias taps give 83 % of it at tt, the current sources most of the rest (`docs/notes/025-vco-supply-pushing.md`). | `vco_bands` prints `pushing_mhz_per_v` at the band nearest 960 MHz at every corner; block bench `pushing_split`. |
| R16 | clk_out's duty was unmeasured; each half period is one bit of the half-rate serializer (about 49.1 % at tt, 19 ps between the halves). | medium | Measured. The error comes from the core's single-ended second harmonic, sliced on one side by the buffer, not from the buffer's thresholds or the serializer load (`docs/notes/027-vco-buf-duty.md`); a differential slicer is the fix, later work with the duty-cycle monitor. | The loop bench prints `duty_pct` and `duty_error_ps` over its window at every corner (`ferband_meas/duty.py`, `tests/test_duty.py`); block bench `buf_duty`. |
| R17 | The crossing runs stood as an unbuilt part. | medium | `make crossings` runs `vco_bands` at five crossings from the kit's corner files. The review's reading that the locked ss and ff corners are the band rows' extremes does not hold: the bands rise with temperature, so band_low is missed with bcs passives at 125 °C and 1.14 V (910.16 and 911.28 MHz), and at slow MOS, −40 °C the divider's dynamic nodes leave the bench with no operating point (`docs/notes/026-vco-bands-at-crossings.md`). The benches now hold the divider's TSPC nodes and pfd_cp's vi by `.ic` in each transient's operating point, and the small-signal decks carry 1 pS from every node to ground, so every bench runs there and the band rows are met at slow MOS, −40 °C (`docs/notes/040-divider-and-pump-start.md`). | `make crossings` (outside CI); pending `crossing_band_low_hot_bcs` and `crossing_slow_cold_buf_1g8` (the buffer drops edges from 1.4 GHz there). |
| R18 | The plan's lock rule (two 256-cycle counts within ±1) sets `lock` on a loop 0.5 % off and never clears it. | high | `docs/logic.md` takes free-running feedback and reference counters whose difference must stay within ±1 over 512 reference cycles; `lost_lock` when it moves by 2 from its value at lock; D11's comparators stay. | The logic bench's cases for every row of the table in `docs/logic.md` (row logic_bench). The swallowed-edge rows run with the loop open, where their premise holds; the closed loop wins a swallowed cycle back (`docs/notes/033-logic-fail-hold-and-swallow.md`). |
| R19 | `static_phase_error` was measured at integral code 8, while the chip runs lower codes. | medium | `pfd_cp` runs both pumps at the table's smallest codes for the rows' figures and code 8 beside them at vmid. At integral code 2 the 20 mismatch samples reached −140.2 ps of ±150 (a charge-type error at vlo), so the table keeps the integral code at 3 or more. | `pfd_cp` at tt, ss and ff and its 20 mismatch samples; `tests/test_pfd_cp_codes.py` holds its codes to the table's. |
| R20 | The loop's first cycle took out 0.256 of its step where the pumps' DC currents predict about 0.15. | high | Explained by runs (`docs/notes/024-pump-charge-and-loop-gain.md`): the first event after the pumps are enabled carries about twice the charge of a later one (a circuit fault: the steering follows up and dn while the output switches are open), K_P was under-read by the loop bench (its first level was read during start-up; now held and not read), a later event carries 0.62–0.81 of I·Δt into vp, and vp decays with 15 ns rather than 9.3 ns. vref is not a cause. The table is built on the later events' figures. | Block bench `pump_charge` at tt, ss and ff; the loop bench prints `first_cycle_correction` beside `first_cycle_predicted`. The circuit fault is mended: each pump holds its output branch at its dummy branch while disabled (`docs/notes/035-cp-charge-parked-while-disabled.md`), and the first event after enable now carries the charge of a later one. The model's pumps are fitted from events at ±0.1 to ±0.5 ns; row model_agreement (`docs/notes/036-model-against-transistors.md`). |
| R21 | A locked run at 200 points a cycle cannot start in lock from a 50-point settling run: trapezoidal integration lowers the oscillator's frequency by about 0.13 % at 50 points a cycle, so the fine run would start with a frequency step and a phase offset that decays over 12 to 19 reference cycles. | medium | `det_jitter` and `ref_spur` are read in the settling run's last 20 cycles. `make loop-locked` adds a locked run at 5 ps once: the trap shift is measured by two free runs from the same vi, one at each step, the fine run starts with vi moved by it and the reference at the settling run's last offset, and its window is kept only while the offset drifts under 1 ps. | `make loop-locked` at tt, ss and ff, recorded in `docs/notes/023-loop-from-operating-point.md`; it prints `locked_drift_ps` and `locked_kept`. |
| R22 | CI's time grows past what new benches can share, and no bench had a budget. | medium | Each new bench states its cost in points and core-minutes in its header; `.ci/run` prints each configuration's processor time, the summed core-minutes and the wall time, which the README records at each landing. | `.ci/run`'s printed times, recorded in README.md. The model bench fits only the bands that the search visits, in three oscillator transients at its corner (4 to 8 core-minutes a corner in all); the loop bench compares the model at its own band only (about 2.5 minutes); the circuit fault on the model acts on the bias cell's pump mirrors, which the model bench's pump runs measure. |

## Review of the logic, the real-number model and the pump table

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R23 | The model's pumps dropped the charge that an event carries at zero offset and missed the oscillator's load on vp, so the model settled into 50 ps in 27.7 cycles against the transistors' 12.9 at tt, band 13 (`model_agreement` 114.8 %; 225.05/182.74/566.99 % at tt/ss/ff in the CI run of 088718b). The extra charge on vi of note 036 was vi read at the reference edge's instant, which carries the oscillator's ripple. | high | The model's pumps deliver the measured charge per event (a table of charges at signed offsets from 0 to ±2 ns, intercept kept: the leading current, then the rest over the reset pulse), fitted from one run of events with the oscillator on vp and vi, ripple-free, R_P, C_P and C_I from the same events (`docs/notes/041-model-charge-per-event.md`). A proportional event carries 11 to 32 % more charge after one of its own sign, so the events run in the order a settling loop meets them (`docs/notes/044-model-agreement-event-order.md`). The loop bench traces vi and vp as means over four oscillator periods before each edge; on that trace the integral pump's charge over cycles 0 to 4 (47.6 fC over 7.35 pF, 6.47 mV) accounts for vi's mean rise of 6.10 mV (note 036, corrected). Loop bench at tt/ss/ff on 0203d64, schematic: `model_agreement` 6.37/4.50/4.03 % (trace 3.66/4.50/4.03 %). | Row model_agreement at tt, ss and ff; `tests/test_model_sim.py` (the model's charge against the table's), `tests/test_model_fit_plan.py` (the fit's offsets and order); pending `r24_event_order` for one pump model of both orders. |
| R24 | The loop's bandwidth was known three ways that disagreed by 40 % (pump table 3.2 MHz, linear equations 4.42 MHz, the model's own −3 dB 3.17 MHz at tt, 60 MHz), and a sampled fit of the transistors' step gave 4.42 MHz, near the top of the specification's range. | high | The sampled loop (`ferband_meas/sampled_loop.py`: the recursion per reference cycle, L(z), its −3 dB and phase margin, and a least-squares fit of a step trace). The model bench prints the model's own −3 dB as `bandwidth` with the sampled linear equations and a fit of its trace beside it; the loop bench prints the sampled fit of its transistor trace beside the model's own at its band. The pump table is regenerated on the sampled loop with the pumps' charges measured with the oscillator on, 1.8 to 4.0 MHz and 55° at the bands that lock at each corner (`docs/notes/043-pump-table-recentred.md`). Loop bench on 0203d64: transistors' fit 3.047/3.036/3.259 MHz, PM 61.1/56.9/59.8° at tt/ss/ff; the model's own 2.986/3.073/3.182 MHz. The linear equations read 21 to 30 % higher: they take the charge's slope over ±200 ps, where the charge rises faster than over a 1 ns step (notes 041, 044). | Rows bandwidth, phase_margin and model_agreement; the loop bench's `fit_bw_mhz` beside `model_bw_mhz`; `tests/test_sampled_loop.py` (first-order known answer, the trace's own −3 dB, the fit's recovery of known gains); the table's header, where entry 0 now holds 55.1° at ss (note 060). |
| R25 | The proportional pump's up and down differed by 11 % in its events (model bench, tt, codes 4/11: 97.9 against 109.3 µA), over the plan's 5 %: each event at zero offset left −4.8 fC in vp, vp sat 6.2 mV under vref in lock, and the spur rose from −61 to −57 dBc. | high | The DC currents were matched; the events were not, because the up cascodes ran in triode as cp followed vp and the dummy followers could not hold the dummy node (`docs/notes/038-cp-up-down-match.md`). PMOS cascodes twice as wide with vbpc higher, wider up steering switches, transmission-gate enable switches, the dummy node on 1.2 pF (held now by a folded cascode, R41), and the reference at 0.95 of ibias a unit. The model bench now fits 89.85/93.19 µA at tt (−3.6 %) and 78.44/81.55 µA at ss (−3.9 %). At ss, code 15, vref + 0.2 V the DC match is still −5.63 %. With the folded-cascode dummy buffer (R41) and the V/R pump references (R42) the events part by −1.5 to +4.2 % at tt, ss and ff and −7.6 % at codes 3/14 at fast MOS, 1.14 V, 125 °C (note 060). | Block bench `pump_charge` prints each pump's DC match at every code and its zero-offset charge (`cpp_match_pct`, `cpi_match_pct`, `zero_qp_fc`) at tt, ss and ff; the model bench's pump fit; rows static_phase_error, static_phase_error_mismatch and ref_spur; pending `r25_cp_match_ss` and `r25_event_match`. |
| R26 | A reference or feedback gap during the band search parked the PLL for good: at 60 MHz a 0.2 µs reference gap in the final pair's count ended the search at band 12 with `search_fail`, and the preset was still held with the pumps off 150 µs later on a clean reference; the same for a 2 µs reference gap in the first binary step and a 1 µs feedback gap, and the oscillator dead for 5 µs while locked ended on band 2. Only `clear_flags` recovered. | high | A count whose window saw `ref_lost`, a feedback gap or a time-out is discarded and taken again, up to three times (four takes in all); the watchdog raises `ref_lost` after 8 feedback cycles, and a feedback count that stands still for 4 reference cycles is a feedback gap. Only a search that failed on clean counts holds; otherwise, and after a loss with `relock`, the sequencer waits with the pumps off and takes probe counts until one is clean and non-zero, then searches (`docs/logic.md`, Clock gaps; `docs/notes/039-logic-clock-gaps-and-narrow-lock.md`). | The logic bench's cases `gap_reference_binary`, `gap_reference_final`, `gap_reference_end_band`, `gap_feedback_binary`, `gap_feedback_final`, `gap_feedback_end_band`, `gap_reference_lock` and `gap_oscillator_lock`, each ending locked on the right band with no register write, and `feedback_stuck` (row logic_bench). |
| R27 | `lock` stood on a railed loop when a vi comparator was wrong: with the comparators held inactive and the reference 16 % high, vi railed, the proportional path held the frequency with up to 14.6 ns of static offset, and `lock` set again and stayed; `lost_lock` fell when `lock` set again, so a status read missed the loss. | high | `lock` also needs every `up` pulse sampled at the reference edge delayed by four of the kit's delay cells, and every `dn` pulse at the delayed feedback edge, to be low over the whole window (a pulse under 0.93 ns always passes and one over 2.23 ns is always seen, over the kit's fast, typical and slow libraries); `lost_lock` holds until `clear_flags`. | The logic bench's cases `vi_stuck_far` (`lock` never sets again, `lost_lock` holds) and `drift_relock` (`lost_lock` still high after the relock, cleared by `clear_flags`) (row logic_bench); `make logic-synth` counts the eight delay cells. |
| R28 | Capacitance-only extraction lowers every band, so the layout's margin belongs at the top band, not the bottom: the tightest band_high is the crossing fast MOS, 1.26 V, −40 °C with wcs passives (1058.99 MHz, schematic, about 1006 MHz after 5 %), and growing the switched units 1.35 times for band_low at hot bcs would take that top band to about 989 MHz. | high | Drawn and extracted (docs/layout.md). Extraction took 19 to 24 % off the top band as first drawn, four times the 5 % kept; four layout trims and R1, R2 6 % shorter recovered most of it (note 047). No band_low repair is needed: the extracted core's bottom band at hot_bcs is 837.69 MHz. The core was re-sized on its extracted netlist in f13a8b0 (note 051) and `make crossings` rerun on it (note 052). | `signoff/vco.toml` on the extracted core alone, re-sized in f13a8b0: both rows met at all five corners, 1022.97 MHz at cold_wcs and 867.26 MHz at hot_bcs (note 051). `make crossings` on it (note 052): band rows met where the band bench finishes; at slow_bcs bands 0 to 9 stop with vi at vlo, so no band row is read there (pending `r28_layout_margin`, `crossing_slow_bcs_start`). |
| R29 | The layout report's frequency shift cannot tell wiring from device changes: the extracted netlist simulates RF devices finger by finger with more gate capacitance, and the rfmode=1 varactors alone could move band 0 by up to −3 %. | medium | `benches/layout_shift.py` (`make layout-report`) reads core_ac's filter on the schematic, the extracted core, the schematic's devices with the extracted wiring and the extracted devices alone. On the re-sized drawing (clone at f13a8b0, `build/layout_shift`) the device part is −0.13 to +0.59 %, the wiring part −9.84 to −17.08 %, every cell read. R14's own run of the varactors' cycle-averaged capacitance is not built. | `docs/layout.md`'s table at three bands and three corners, complete; pending `r6_layout_prediction` (the split at g and out still predicts 0.7 to 6.1 points less) and `r14_equation_vhi`. |
| R30 | Kicks at one node weight the RC filter's noise sources wrongly: the phase sensitivity at g is 2.83 times that at out, 45° apart, for the known-answer filter, so a budget that kicks only out reads the resistors 4.1 dB low. | medium | Open until the budget is built. Kick outp/outn and gp/gn differentially and single-ended, apply each source's own node's sensitivity, and test the code on the linear known answer (2.83, −45°). | The budget's known-answer test and row random_jitter, not built yet: pending `budget`, `r30_isf_kicks` and `ferband:spec:random_jitter`. |
| R31 | The flow would time the feedback clock at the wrong period or fail on two unrelated clocks: the search and self-test run the feedback clock from band 0 at vhi (88.7 MHz at ff, 96 MHz at the slow bcs 125 °C crossing). | medium | Open until the flow is built. The constraints name the feedback clock at the fastest band over the crossings plus margin (10 ns or less), the two clocks asynchronous, the Gray and held-count buses bounded by one feedback period, and false paths from the reset and the comparators. | The flow bench's `setup_slack_ns` and `hold_slack_ns` at slow and fast, not built yet: pending `flow` and `r31_flow_clocks`. |
| R32 | The PMOS sources' shared gate pb was the bias diode's node with no filter: 191 nV/√Hz at 100 kHz from the bias cell's and the core's mirrors, and −282 MHz/V (tt) and −838 MHz/V (ss) from pb to the frequency, so pb's share of L(f) was −94.3 dBc/Hz at 1 MHz at tt and −85.2 at ss, 21.6 and 31.0 dB over the line of −110 dBc/Hz at 1 MHz at 100 kHz. | high | pb reaches the diode through 1.8 MΩ of rppd and is held to vdd by 60 pF of cap_cmim (corner about 1.5 kHz); the diode branch carries four times the current on four times the area; a switch across the resistor, timed from `en` inside the core, bypasses it for 0.55 to 0.95 µs after each enable (`docs/notes/037-vco-pb-filter.md`). pb's share now lies 15.99, 4.60 and 38.44 dB under that line from 100 kHz up at tt, ss and ff (schematic), and 7.85, 4.43 and 10.53 dB on the extracted core before the re-size (the core of 551348f; note 037); on the re-sized core 5.27, 3.33 and 14.52 dB (clone at f13a8b0, `build/signoff/pbn_tt`, `pbn_ss`, `pbn_ff`; pending `r32_pb_margin`). Supply pushing above the corner rose with it (−422.00/−552.28/−245.22 MHz/V on the extracted core); with a quarter of CF on vss since 23f5d5a pb follows three quarters of a supply step and the pushing is −248.68/−275.68/−167.85 MHz/V, under the figures before the filter (`.ci/run` of 6e21acd; `docs/notes/058-supply-pushing-with-pb-filter.md`). | Block bench `pb_noise` at tt, ss and ff (pb's noise density, `k_pb_mhz_per_v`, pb's share of L(f) and `pb_margin_db`; `ferband_meas/phase_noise.py`, `tests/test_phase_noise.py`); block bench `vco_drift` follows the bypass and the first count (R2); rows band_low, band_high and band_overlap; later row random_jitter. |

## Review of the drawn core, the flow, the budget and the datasheet

| id | failing case | severity | fix | covered by |
|---|---|---|---|---|
| R33 | The drawn core's range sits about 6 % low: on the extracted core alone (`signoff/vco.toml`) the top band reaches 948.19 MHz at vhi at cold_wcs (limit 1000) and 1000.32 MHz at ss, and the bottom band 834.60 MHz at vlo at hot_bcs (limit 900). The range at one corner is 1.54 (hot_bcs) to 1.61, so a shift alone leaves the bottom band at hot_bcs within 0.2 % of its limit. Magic's own extraction reads 0.6 % above the simulated netlist (953.91 MHz at cold_wcs), so the miss holds. At ss the search keeps band 0 (938.4 MHz at vmid) and the loop locks at vi 0.647 V. | high | Open, in progress: the core is re-sized on its extracted netlist for a top band of at least 1020 MHz at cold_wcs and a bottom band of at most 880 MHz at hot_bcs, the range widened by taking fixed capacitance off out and g before R is lowered; R2 = 2·R1_eff and C1 = C2 kept. | Met for the range (note 051): the core re-sized on its extracted netlist (pair 120 um, core current 5.5:1 of ibias, R1 and R2 about 13 % shorter, the bank's MIMs 30 % larger); top band 1022.97 MHz at cold_wcs and bottom band 867.26 MHz at hot_bcs, R2 = 2·R1_eff and C1 = C2 kept. The bank's MIMs, not R alone, widened the range: the fixed capacitance at out and g is mostly devices, and the varactors are K_I's span. | core_top_band and core_bottom_band met at five corners (`signoff run signoff/vco.toml` in the `.ci/run` of d45dd10, `build/signoff/vco`, extracted); band_low, band_high, band_overlap met at tt, ss and ff (722.36/659.15/811.34, 1219.74/1120.39/1344.84 MHz, 4.48/4.83/5.20 steps, `.ci/run` on the re-sized core); `make crossings` on the extracted core recorded in note 052 (slow_bcs: `crossing_slow_bcs_start`, R36). At ss the search now keeps band 6 and lock is met there (38.89 ps). 
| R34 | The integral pump's charge at zero offset sets a static offset above the lock bound at ss: on the extracted core at band 0, codes 3/4, vi 0.647 V it carries −1.37 fC against 18.4 µA, and the model settles to 59.8 ps, outside the 50 ps bound, so the transistor run is not made and lock, ref_spur, det_jitter and model_agreement have no figure at ss. At band 3 and vi 0.565 V the same pump carries −0.78 fC; the charge does not scale with the current, so the table's smallest integral codes carry the largest offset. `static_phase_error` at ss is 136.87 of 150 ps. | high | Open. The dummy node is now held by a complementary folded cascode in unity gain (`docs/notes/059-static-phase-error-at-vhi.md`), within 4 mV of the output over vlo..vhi at every corner with the pump idle. The pump bench's static offset −q_I(0)/g_I at codes 3/5 spans −22.12 to 15.33 ps at tt, 3.70 to 36.07 ps at ss and −42.99 to 9.74 ps at ff (`pump_charge` in the clone at eca2233, `build/signoff/pump_zero`), against −52.53 to 96.38, −33.22 to 143.84 and −72.00 to 75.03 ps with the two followers before it (`docs/notes/055-pump-charge-at-zero-offset.md`), so the 25 ps aim is still missed at ss and ff. | The loop at every corner: bench `pfd_cp` at tt, ss and ff with its samples (rows static_phase_error, static_phase_error_mismatch); the pump bench's charge at zero offset against vi; row lock at ss. Pending `r34_zero_offset_charge`, `model_pump_vi` and `r25_cp_match_ss`. |
| R35 | CI has no room left for the ss loop and a second mode: the `.ci/run` of e615b4f took 5,367 s (89 minutes) on 8 cores, the three corners' loop benches being the long pole (20 to 27 ms a point on the extracted core against 13 on the schematic), and the ss loop did not run its transistor settling run. The faults stage took 54 minutes in a whole run, the pump-mirror fault rerunning the whole model bench, budget included, at every corner. A second mode adds three loop runs and its own pump fits, against CI's limit of 120 minutes. | medium | Met for the ÷16 mode: the `.ci/run` of 6e3caf3 took 3,602 s (60 minutes) in a fresh clone with an empty HOME on an otherwise idle machine, 437 core-minutes; spec 3,006 s, faults 365 s, `signoff/vco.toml` 555 s beside the faults; that of 6e21acd 4,437 s with two or three simulations of other work beside it for its first half hour, the band bench at nice 10 ending its spec stage (3,818 s). `pfd_cp` reads 2 cycles after 2 settling ones, the model bench runs its search, curves and budget side by side, the loop bench's first-cycle prediction runs beside its settling run, the pump-mirror fault is caught by `make bias-check` (the model bench reruns only at a release), `signoff/vco.toml` starts beside the faults, and the benches beside the loop bench start at nice 10 (its settling runs 14.1 to 14.9 ms a point against 24 to 26 under load). Each bench's wall time is in `docs/bench-times.md` (`make bench-times`) and the README's cost table. A second mode's three loop benches would add about 14 minutes of eight cores (`docs/notes/054-ci-time.md`). | The loop at every corner, with the `.ci/run`'s printed times: `.ci/run` of 6e3caf3, `docs/bench-times.md`. |
| R36 | A start-up or swing target over every band would fight the range target: the hot_bcs top band runs at 1287 MHz with 163 mV of swing, raising the cold_wcs top band to 1020 MHz takes it to about 1385 to 1450 MHz, where the loop gain falls further, and more gm adds the capacitance that the range needs removed. Those bands sit 38 to 45 % above 1000 MHz and never lock. | high | Open, in progress with R33: every band starts (small-signal loop gain at least 1.5 at all five corners, since the search and the self-test visit every band); 300 mV of swing only at the bands that can lock at that corner and one either side; elsewhere the buffer and divider count correctly at the swing found. | Open: every band starts only where the small-signal loop gain allows; after the re-size G is 1.13 to 1.27 at tt, ss, ff and cold_wcs (limit 1.5) and 0.95 at hot_bcs (band 0, vi at vlo), where the top bands stop with vi at vlo. A faster transconductor is needed (note 051). | `vco_start` at five corners (`signoff/vco.toml`, rows start_loop_gain and start_swing_lock, pending with figures; note 053); vi's preset place at the band the search keeps printed by the loop bench (`vi_preset_share`: 0.475/0.582/0.471 of vlo..vhi at tt/ss/ff on the re-sized core (bands 11, 6 and 19), inside the middle 60 %); `make crossings` (note 052, pending `crossing_slow_bcs_start`). 
| R37 | A 47 to 53 % duty window breaks the deterministic-jitter budget, and a monitor with swapped inputs can read an out-of-range duty as in range: for the half-rate serializer 3 % of duty is 30 ps between alternate bits at 1 GHz, 2.5 times the 12 ps row; with taps at 46.25 to 53.75 % and 36 mV of comparator offset a 55 % clock reads 53.75 % in one order and 52 % in the other, and their mean, 52.9 %, does not flag. | high | Open, the duty-cycle monitor is not built: row duty_cycle at 49 to 51 %; monitor taps 42 to 57.75 % in 0.25 % steps; a search ending on an end code in either order reads out of range and flags; `duty_monitor_error` at most 0.5 %; the offset spread read at slow MOS, 1.14 V, −40 °C. | Rows duty_cycle and duty_monitor_error at every corner with 20 samples; the monitor bench's clocks of known duty (45, 49, 50, 51 and 55 %). Pending `duty_cycle_monitor`, `ferband:spec:duty_monitor_error`, `ferband:spec:duty_monitor_error_mismatch` and `ferband:spec:duty_cycle`. |
| R38 | A ÷8 mode with the logic kept at the ÷16 rates breaks the register bus and the self-test: at a 120 MHz reference with the logic clocked at ref/2, the self-test expects 480 counts for 900 MHz where the true count is 960, so every band reads above 1000 MHz and `bist_fail` rises on a good part, and a host strobe held for one 120 MHz cycle is missed on one phase of the ÷2. Running the logic at the full reference instead times it at 8 ns with the feedback clock at 6.2 ns. | high | Open, the second ratio is not built: it is ÷20 (a 45 to 50 MHz reference), so that in lock the feedback clock equals the reference, every count is unchanged and both clocks run slower than at ÷16; the mode is a pin latched while the oscillator is stopped; the self-test scales by N; `config_fail` rises when the reference register times N leaves 900 to 1000 MHz. | The logic bench at ÷20 (search, lock, self-test, both wrong straps); row lock_div20 and the other ÷20 rows at every corner. Pending `second_divide_ratio` and the ÷20 rows (`ferband:spec:*_div20`). |
| R39 | A reference gap shorter than the watchdog's threshold during the search still parks the PLL: in Icarus around the model at 60 MHz, a 0.05, 0.10 or 0.12 µs reference gap at cycle 650 of the search spoils the final count (261 to 269 against 256) without the watchdog's flag; the search ends with `search_fail` on clean counts and holds, there is no lock 150 µs later, and only a register write recovers. A 0.15 µs gap is caught and retaken. | high | Open, with the second ratio (not built): a search whose final check fails is run again once before the hold; only two failures in a row hold. | The logic bench: gaps of 0.05 to 0.12 µs at each phase of the search end locked on the right band with no register write (row logic_bench). Pending `second_divide_ratio`. |
| R40 | Just past an end band the search passes, the loop never locks and no flag rises: with references 0.1 and 0.2 % above band 0 at vhi (78.94 and 79.02 MHz in the model's tt table) or 0.1 % below band 31 at vlo, the end band's count reads within its quantum, `search_fail` stays low, vi rails (0.86 or 0.12 V), and `lock` never sets, so `lost_lock` and the relock never act. | medium | Open, with the second ratio (not built): after the release, a loop that has not set `lock` within a time-out, or whose vi leaves vlo..vhi before lock, raises `search_fail`. | The logic bench: references 0.1 to 0.3 % beyond each end band raise `search_fail` (row logic_bench). Pending `second_divide_ratio`. |
| R41 | `pfd_cp` read zeros on a line through two offsets on one side: 157.96 ps at ss, vhi; four of 20 tt samples over 150 ps | high | Zero enclosed, chip's input drive, folded-cascode dummy buffer (note 059) | `pfd_cp` |
| R42 | Pump current from constant-gm: I_P·R_P 2.19× over crossings; model 5.033 MHz at fast MOS, 1.14 V, 125 °C, bcs | high | V/R pump references (vmid over rppd), table regenerated (note 060) | `bandwidth_fast_hot_low`, `phase_margin_fast_hot_low`; `make loop-crossings` |
| R43 | The logic's `up` and `dn` have no source on the analog top `ferband`; the pulse-width condition never acts on the chip | medium | Stated in `docs/logic.md`, README, datasheet: tie low; `lock` rests on the counts and vi comparators | `tests/test_datasheet.py` |
