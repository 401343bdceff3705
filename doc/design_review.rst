Design review
=============

The plan was reviewed before design work by readers who had no part in it and got only the
specification and the plan. Each finding below gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Where the covering test waits for a part
that is not built yet, the row says so and the part stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Where fref_d meets a ckv edge the retimer can take the next edge while the TDC gives a
       definite code, so phiE jumps by exactly 1 UI (every 32 cycles at FCW 6 + 1/32, false slips).
       The sign of the retimer correction was open.
     - high
     - The TDC samples the counter LSB and its falling-edge copy. The phase detector takes the
       parity from the sample far from its own transition, which fixes RVn, and
       thetaV = RVn + c/16.
     - ``make sweep`` (``benches/sweep.py``): fref_d walks two ckv periods in 1 ps steps at 2, 3
       and 4 GHz through the transistor counter, retimer and TDC, and any step of thetaV other
       than one LSB fails. Typical corner now, ss and ff pending (``d1_every_corner``).
   * - D2
     - At FCW 6.0 the T/16 quantiser is not white and the loop limit-cycles (about 22 ps peak to
       peak without noise, 5 to 6.5 ps rms against the 5 ps row).
     - high
     - Subtractive 2-bit dither of the sampling instant, learnt gain (sign-LMS), fine LSB at most
       2.5 MHz.
     - Dither and its subtraction run in the transistor loop now. The jitter with and without
       dither waits for the model bench (pending ``model``).
   * - D3
     - Feed-forward was scaled by G twice, so a 3.0 to 3.1 GHz in-band step pinned the fine bank
       for about 6 us. G also lacked the bank's sign.
     - high
     - dFCW enters the integrator in FCW units, and G = -f_R/KDCO_est.
     - Verilator known-answer test: steps of +0.2 and -0.2 at FCW 6 move the fine code by G*dFCW
       the right way within one cycle, and lock holds.
   * - D4
     - With ckr on the first ckv edge the logic could read the TDC 25 ps after fref, before its
       100 ps settling.
     - high
     - Two-flop retimer, so ckr comes at least one ckv period after fref_d.
     - ``make sweep`` reports TDC settling against the ckr arrival at each step.
   * - D5
     - Holdover ended with RR out of alignment, so the first update kicked the DCO by up to
       0.77 FCW.
     - high
     - Holdover is a sequencer state, left after 16 reference cycles through RR := thetaV with the
       integrator kept.
     - Waits for the watchdog, sequencer and logic bench (pending).
   * - D6
     - Losing fref during a band search left a trial band above 4 GHz on the spine.
     - high
     - The watchdog restores the last locked code, or the reset code, before forcing the switch.
       The reset code stays below 4 GHz at ff.
     - The DCO bench reports the reset code's frequency. The logic-bench cases wait for the
       watchdog (pending).
   * - D7
     - A ckr cycle is 2 ns give or take one ckv period, down to 1.46 ns during a search, while the
       flow timed 2 ns less 5%.
     - medium
     - The logic is timed at 1.1 ns.
     - Waits for the flow and the model bench's shortest-cycle log (pending).
   * - D8
     - The 0.1% settling band is finer than one TDC step through the filter, so a per-cycle
       measure never settles, and two directions need two full sequences.
     - high
     - Frequency averaged over 16 reference cycles, the larger of the two directions, each timed
       from its own word change.
     - Waits for the model bench and its settling measure (pending).
   * - D9
     - KDCO grows with f squared, so after an in-band move to a band edge the bandwidth reaches
       12.3 to 13.8 MHz or falls to 7.5 MHz.
     - medium
     - G is scaled by (FCW_est/FCW)^2 on every in-band change.
     - The loop filter carries the scaling now. The bandwidth at both band ends waits for the
       model bench (pending).
   * - D10
     - RR re-aligned as RV + eps leaves phiE = 2 eps, up to 1.9 UI, which trips loss of lock.
     - medium
     - RR := thetaV.
     - Verilator known-answer test: RVn = 3 and c = 12 give thetaV = 3.75 and phiE = 0 on the
       first cycle.
   * - D11
     - The gain estimate misses 10% at FCW 4 on ff with codes 64 apart.
     - medium
     - Codes at least 96 apart.
     - Waits for the gain estimate and logic bench (pending).
   * - D12
     - The transistor loop had no CPU budget, and ten in-lock cycles could not give the model
       agreement over 40 cycles.
     - medium
     - A 400 ns lock run from preset and a 100 ns in-lock run with the phase step.
     - ``make cputime`` times a 20 ns slice of the lock run at each corner (203, 161 and 251 s
       at tt, ss and ff, so about 34, 27 and 42 min for the 200 ns run), recorded in the README.
       The two-run form for tt and ff waits for the model (pending ``d12_cpu_record``).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reference dropout during the search that follows an out-of-band word restores the last
       locked code, for the old word. Tracking then resumes in a band that cannot reach the new
       word, and nothing starts a new search. A dropout during the first search after reset is
       similar.
     - high
     - Holdover resumes tracking only when the restored code was locked for the present word.
       Otherwise the spine moves to fref and the loop searches, estimates and acquires.
     - Logic-bench dropouts in a search and in the first search after reset, waiting for the
       sequencer and watchdog (pending ``holdover_band_match``).
   * - S2
     - Supply or temperature drift at a constant word saturates the fine code, and only a word
       outside the band starts a search, so the spine stays on an off-frequency DCO.
     - high
     - A saturated fine code in tracking counts as leaving the band.
     - Logic-bench case that drifts the DCO model at constant FCW, waiting for the sequencer
       (pending ``drift_out_of_band``).
   * - S3
     - A 2 UI step trips loss of lock after four cycles, and reacquisition erases the remaining
       error, so only about five cycles of the response are compared with the model. Acquisition
       at the start of the lock run erases its 0.5 UI error the same way.
     - high
     - The in-lock run steps by 0.75 UI. The lock run loads RR := thetaV + 0.5 UI on its first
       cycle, and the bench prints no figure if RR is loaded again.
     - ``benches/loop.py`` (both transistor runs) and ``tests/test_loop_trace.py``, which
       checks that a second load of RR gives no figure.
   * - S4
     - A word written during a band search either steers the remaining bits from the wrong word
       or leaves the loop acquiring in the old word's band.
     - medium
     - The word is latched when a search starts, and a write before the spine has moved back
       restarts the search.
     - Logic-bench write in every sequencer state, waiting for the registers, sequencer and band
       search (pending ``fcw_write_in_search``).
   * - S5
     - Branches of 100, 50, 25 and 12.5 um cover only 250 by 125 um of the 400 by 400 um tile.
     - medium
     - Branches of 100, 100, 50 and 50 um, so the leaves sit at +/-50 and +/-150 um.
     - ``spice/spine.sp`` carries those segments and their loads. The spine and switch benches
       are pending.

Review of the revised plan
--------------------------

The project revised the plan in five places before design work: eight differential sense-amplifier
flops in the TDC, spine branches of 100, 100, 50 and 50 um, MOS varactor banks, falling-edge copies
of the count sampled on ckr, and the preset and step of the two transistor runs. A fresh reader,
given only the specification and the revised plan, found the faults below by arithmetic and a
z-domain calculation, without circuit simulation, and found the five changes otherwise sound.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The decode assumed rv = RVn + 1 or RVn + 2, but a retimer that takes fref_d one edge early
       gives rv = RVn. With fref_d 5 ps after a ring edge at 3 GHz (c = 0) the rule picks rv - 2
       and thetaV comes out 2 UI low, which the dither turns into about 83 ps rms.
     - high
     - RVn = rv - 1 when its parity matches. Otherwise RVn = rv - 2 when c is 8 or more and
       RVn = rv when c is below 8. The fref_d sweep then showed the parity windows too close to
       lsb_fall's transition at 4 GHz, so they moved to 7..14 for q_lsb.
     - Verilator cases over every code with both retimer outcomes and copy delays of 0.05, 0.15
       and 0.3 UI, and ``make sweep`` across every ckv edge.
   * - R2
     - A lock run held in the tracking gear from a 16 LSB and 0.5 UI start stays outside 1/8 UI
       until 364 to 390 ns, so the 400 ns run prints no figure.
     - high
     - The lock run starts in the acquisition gear and changes to tracking after 64 cycles,
       bumplessly. It locks in 67.7 ns at tt and 71.7 ns at ss, so the run is 200 ns long.
     - ``benches/loop.py`` lock run (the gear and its cycle count are in the trace).
   * - R3
     - The switch's 45% pulse and the spine's 3% duty error add up. A 112.5 ps switch pulse less
       7.5 ps in the spine is 42% at a leaf, and 1% plus 3% in steady state exceeds 50 +/- 3%.
     - medium
     - The duty error is budgeted as a chain (ckv 1%, switch 0.5%, spine 1.5%), and the switch's
       shortest pulse at clk_out must exceed 45% by the spine's share and a margin.
     - The switch and spine benches, measured at the leaves at every corner (pending).
   * - R4
     - With a 0.75 UI step one TDC code is 8.3% of the step, so two code disagreements use most of
       the 20% agreement limit and the last 23 of 40 cycles compare quantisation thresholds.
     - low
     - The agreement compares the filter's tuning word per reference cycle, with the one-code
       floor stated beside the figure.
     - The in-lock run against the model (pending ``model``).
   * - R5
     - At 20 minutes a lock run and 5 minutes an in-lock run, three corners take 75 minutes in
       series, and trap's step control cuts below 5 ps at fast edges.
     - low
     - The corners run as parallel jobs, and the CPU figure comes from a measured slice with its
       step count.
     - ``make cputime`` and the README's CPU table.
   * - R6
     - Acquisition from a fine code 96 LSB from the target takes 144 to 184 ns, over the 120 ns
       budgeted for it.
     - low
     - The sequencer loads the fine code computed from the two readings and KDCO_est before
       acquiring.
     - The model bench's step_settle_ns (pending ``model`` and ``sequencer``).
