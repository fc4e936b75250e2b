Design review
=============

The plan was reviewed before design work by reading it against the
specification, with hand arithmetic on concrete cases. The table keeps each
fault that held, how the plan was changed, and the test or run that would fail
if the fault came back. Where the covering part is not built yet, the case is
listed in ``signoff/pending`` under its own key.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A floor search ("count > 64 keeps the bit") keeps a band up to one
       count plus one local step above target, which the integral span cannot
       pull back at ss and 56.25 MHz; a bank on C1 alone made the step uneven.
     - high
     - The bank switches C1 and C2 together; after the binary steps the codes
       c and c+1 are counted over 128 cycles and the nearer is kept; the
       integral span is sized from the worst local step.
     - Bench ``vco_bands`` (rows band_overlap, band_low, band_high). The loop
       bench runs the same floor search and then keeps the nearer of c and
       c+1. Pending: the logic's own case and the model's search at every
       corner.
   * - D2
     - A varactor DC-coupled to the filter nodes has its C-V step outside
       vlo..vhi, so K_P and K_I at the operating point are a small part of
       plan and the phase margin collapses while the band rows still pass.
     - high
     - Each varactor group is AC-coupled through cap_cmim with its gate biased
       through rppd; K_P and K_I are measured at vref and vmid.
     - Bench ``vco_bands`` prints K_P at vref and K_I at vmid for every fourth
       band; bench ``loop`` prints the K_P and K_I of its preset band.
   * - D3
     - A resistive tap as vref adds kilohms to R_P: bandwidth above 5 MHz at
       ff, pole lost, spur up, taps dragged by the pump.
     - high
     - A buffer in ``bias`` drives vref with at most 300 ohm to 20 MHz; its
       output resistance counts in R_P.
     - Block bench ``bias_zout`` prints vref's output impedance at 1 and
       20 MHz and its ripple under pump pulses.
   * - D4
     - Cp of the transconductor was taken too small, so the top band could not
       reach 1000 MHz at ss.
     - high
     - The pair is sized first and its operating-point Cp and drain
       capacitance carried into R, C and the bank.
     - Bench ``vco_bands`` at ss (row band_high).
   * - D5
     - Pump headroom at vlo/vhi at ss: a 40 % current drop gives up to 167 ps
       of static phase error.
     - high
     - vlo and vhi at 0.3 and 0.7 VDD from the pump's compliance.
     - Bench ``pfd_cp`` at vlo, vmid and vhi at every corner and over 20
       mismatch samples, with the pump droop printed.
   * - D6
     - A 64-cycle count lets ``lock`` set on a slipping loop, and a drift that
       rails vi leaves ``lock`` high.
     - high
     - Lock on two 256-cycle counts within one; ``lost_lock`` on three in 256
       or two in 64.
     - Pending: the logic bench cases (slipping loop, drift after lock).
   * - D7
     - A missing reference or feedback clock freezes the flags or hangs the
       search.
     - medium
     - Handshake time-out in the reference domain, a feedback-clocked
       watchdog, asynchronous reset of both domains.
     - Pending: the logic bench cases.
   * - D8
     - Off bank plates biased at ground turn the off switch partly on during
       negative swings.
     - medium
     - Off plates pulled to VDD and on plates to ground through rppd.
     - Block bench ``bank_bit`` (off switch current over a cycle at ss, top
       band) and ``vco_bands`` at ss.
   * - D9
     - The divider and buffer were budgeted narrower than the self-test's
       sweep, and the self-test could not see a bank short of 1000 MHz.
     - medium
     - Divider and buffer benched at 0.5 and 1.8 GHz; 12-bit counter; the
       self-test also checks the sweep reaches 900 and 1000 MHz.
     - Block bench ``div_range`` at every corner. Pending: the logic case with
       a short top band.
   * - D10
     - The transistor loop run does not fit its time budget, and a run started
       in lock drifts.
     - medium
     - One fixed step for the whole run, presets from the oscillator at the
       same step, cost per point measured on the first typical run.
     - Bench ``loop`` prints its step, points, run time and cost per point.
   * - D11
     - Locked at 960 MHz with vi near vhi, a temperature drift of 1 % rails
       vi. The proportional path alone then holds frequency as a type I loop
       with about 0.76 ns of phase error and a spur near -27 dBc, while every
       256-cycle count stays at 256 and ``lock`` stays high.
     - high
     - ``lock`` is also cleared and ``lost_lock`` raised when vi stays outside
       vlo..vhi, seen by two comparators on vi.
     - Pending (``d11_lock_integral_range``): the comparators and the logic
       bench's drift-after-lock case.
   * - D12
     - At ss with a 62.5 MHz reference, code 0 may sit at 990 MHz at vmid but
       reach 1018 MHz at vhi. The search ends at code 0 with 126 or 127 counts
       against 128, "still on the wrong side", and raises ``search_fail`` for
       a reference the loop can lock to. ff mirrors it at 56.25 MHz and code
       31.
     - medium
     - At codes 0 and 31, ``search_fail`` rises only when the error exceeds
       what vi can correct within vlo..vhi; the lock-time measurement fails
       while ``search_fail`` is high.
     - Pending (``d12_search_end_band``): the logic and the model's lock-time
       bench.
