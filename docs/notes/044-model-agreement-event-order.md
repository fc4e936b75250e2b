# Model against transistors: the order of the pump events

`model_agreement` (limit 20 %) is the larger of the largest cycle-by-cycle difference of the
model's and the transistors' offset traces after a 1 ns phase step and the difference of
their settling times into 50 ps, each as a share (`ferband_meas/agreement.py`; note 036).
Each attempt below changed the model's pumps; the transistor trace is the loop bench's.

| attempt | change | run | model_agreement (trace %, settling model/transistors) |
|---|---|---|---|
| 0 | pumps as two effective currents a code, filter-only events, intercept dropped | CI of 088718b, tt/ss/ff | 225.05/182.74/566.99 % (10.89/11.00/9.74 %; tt 37.20/11.44 cycles) |
| 1 | charge per event against offset, intercept kept, oscillator on vp and vi, ripple-free (note 041); events alternate in sign | tt, codes 4/11 (`lpb_loop_tt_wt`, tree of 00:30) | 30.19 % (3.29 %; 14.90/11.44) |
| 1 | the same at the re-centred table's codes 3/7 (note 043) | tt (`lpb_loop_tt_wt2`, tree of 00:55) | 46.42 % (5.91 %; 28.87/19.72) |
| 2 | the same events run in the order a settling loop meets them: each sign a run of shrinking offsets | tt, codes 3/7, same trace | 6.29 % (3.67 %; 20.96/19.72) |
| 2 | the same, in the loop bench at tt/ss/ff, codes 3/7, 3/5, 5/10 | `signoff sim ... loop --corner tt,ss,ff` on 0203d64 | 6.37/4.50/4.03 % (3.66/4.50/4.03 %; tt 20.97/19.72, ss 19.43/20.09, ff 25.99/25.64) |

Every run is schematic; the figures of attempts 1 and 2 on the same trace come from the
model's step run against the saved transistor trace of `lpb_loop_tt_wt2`, the model's table
that of the same run with its pumps replaced (build/order, working tree of 2026-12-24 on
c38c567).

## What was found

With attempt 1 the model undershot twice as far as the transistors (−114 ps against
−68 ps at codes 3/7) and came back later: its proportional path, which damps the loop, was
weak against its integral path. A sampled fit of the two traces (`sampled_loop.fit_trace`)
read the same: vp's decay per cycle 0.559 for the transistors against 0.467 for the model.

The proportional pump's charge per event depends on the sign of the event before it. One
run of the 15 events in the alternating order (0, +20, −20, +50, … ps) and one in runs of
one sign (+2000 down to +20 ps, 0, −2000 up to −20 ps), tt, codes 3/7, band 13, vi
0.609 V, the oscillator on vp and vi (ripple-free charges, `model_fit.loaded_events`):

| offset (ps) | qp alternating (fC) | qp in runs of one sign (fC) | qi alternating / runs (fC) |
|---|---|---|---|
| +200 | 13.78 | 18.23 | 3.02 / 2.80 |
| +1000 | 62.85 | 69.87 | 10.95 / 10.87 |
| −200 | −18.56 | −23.74 | −3.34 / −3.14 |
| −1000 | −67.28 | −79.39 | −11.55 / −11.14 |

An event after one of its own sign carries 11 to 32 % more proportional charge; the
integral pump's charge moves by under 8 %. Its cause inside the pump was not run apart. A
loop settling from a step meets runs of one sign, so `model_fit.pump_fit` now runs its events in that order
(`model_fit.settling_order`): that is attempt 2.

## What stays open

- The pump bench's sweep for the pump table (`pump_charge`) still alternates its events:
  near lock the events alternate in sign, and the table's predictions on those charges
  agreed with the transistors' fitted −3 dB within 5 % at tt (note 043). The model takes
  the charges of a settling loop, the table those of a locked one; a model with both, the
  charge chosen by the previous event's sign, is not built.
- The closed-loop −3 dB at the loop bench's band (same runs): the transistors' sampled fit
  3.047/3.036/3.259 MHz at tt/ss/ff (PM 61.1/56.9/59.8°), the model's own 2.986/3.073/3.182
  MHz, a fit of the model's trace 3.172/3.212/3.388 MHz. The model bench's sampled linear
  equations read 21 to 30 % higher (tt, 60 MHz: 3.68 against the model's own 2.86 MHz;
  `signoff sim ... model --corner tt,ss` on 4803461 and `--corner ff` on 0203d64): they take
  the charge's slope over ±200 ps, where the charge per event rises faster than over a
  1 ns step's offsets (note 041).
