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
       than one LSB fails. CI runs the samples that decide it at 2, 3 and 4 GHz at tt and at
       4 GHz at ss (``--decisive``). The whole sweeps at ss and ff are ``make sweep``: with the
       split that follows the band (W2) ss passes every case at 4 GHz, and ff passes every
       case (``doc/sweep.rst``).
   * - D2
     - At FCW 6.0 the T/16 quantiser is not white and the loop limit-cycles (about 22 ps peak to
       peak without noise, 5 to 6.5 ps rms against the 5 ps row).
     - high
     - Subtractive 2-bit dither of the sampling instant, learnt gain (sign-LMS), fine LSB at most
       2.5 MHz.
     - ``model/noise_budget.py`` in the model bench at FCW 6.000: 2.81 ps with dither and
       6.57 ps without at tt, 4.13 and 8.02 ps at ss, 1.89 and 5.95 ps at ff (estimate, clean-clone
       run of ``.ci/run``).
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
     - Logic bench: the reference stops for 1 us at FCW 4.0 and 8.0 and returns at 16 phases.
       Every case holds the fine code within 2 LSB over the next 32 cycles with no loss of lock
       (model).
   * - D6
     - Losing fref during a band search left a trial band above 4 GHz on the spine.
     - high
     - The watchdog restores the last locked code, or the reset code, before forcing the switch.
       The reset code stays below 4 GHz at ff.
     - Logic bench: the reference stops in each of the five search steps and at both estimate
       codes, and the held frequency equals the last locked one (model).
   * - D7
     - A ckr cycle is 2 ns give or take one ckv period, down to 1.46 ns during a search, while the
       flow timed 2 ns less 5%.
     - medium
     - The logic is timed at 1.0 ns (T13, V3).
     - The model bench logs the shortest ckr cycle with its state and code: 1.500 ns at tt and
       1.508 ns at ff (tracking at FCW 4), 1.371 ns at ss (the first search cycle at FCW 4 from
       reset, the DCO leaving the reset code at 0.73 GHz), model runs at each corner on this
       commit's logic. Pending ``d7_ckr_period`` until the flow is built.
   * - D8
     - The 0.1% settling band is finer than one TDC step through the filter, so a per-cycle
       measure never settles, and two directions need two full sequences.
     - high
     - Frequency averaged over 16 reference cycles, the larger of the two directions, each timed
       from its own word change.
     - ``measure/settle.py`` with its known-answer tests, and ``step_settle_ns`` from the model
       bench at every corner, both directions printed.
   * - D9
     - KDCO grows with f squared, so after an in-band move to a band edge the bandwidth reaches
       12.3 to 13.8 MHz or falls to 7.5 MHz.
     - medium
     - G is scaled by (FCW_est/FCW)^2 on every in-band change.
     - Logic bench (G scaled by (6/6.2)^2 on an in-band step), and the model bench's bandwidth
       after in-band moves to fine 20 and 107 with a 10% estimate error.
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
     - Logic bench at FCW 4 with a fast-corner parameter set over 8 start phases: the estimate
       is within -1.9 to -4.6% (model).
   * - D12
     - The transistor loop had no CPU budget, and ten in-lock cycles could not give the model
       agreement over 40 cycles.
     - medium
     - A 400 ns lock run from preset and a 100 ns in-lock run with the phase step.
     - ``make cputime`` times a 20 ns slice of the lock run at each corner (203, 161 and 251 s
       at tt, ss and ff, so about 34, 27 and 42 min for the 200 ns run), recorded in the README.
       The lock run now stops once it has settled, and ff uses the two-run form (R7).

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
     - Logic bench: dropouts in each search step and estimate code, after which the loop relocks
       at the new word (model).
   * - S2
     - Supply or temperature drift at a constant word saturates the fine code, and only a word
       outside the band starts a search, so the spine stays on an off-frequency DCO.
     - high
     - A saturated fine code in tracking counts as leaving the band. A rail counts once the mean
       phase error has driven into it for 64 cycles, so that noise and reference steps near a
       band edge do not start a search.
     - Logic bench: the DCO model drifts by 5000 ppm per us at FCW 6, and the loop leaves
       tracking one cycle after the fine code first saturates (bound 12) and relocks.
       ``tests/rtl/tb_saturation.sv``: drift both ways, and loops held half an LSB inside either
       rail stay in band.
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
     - Logic bench: a write in each of the eight sequencer states relocks at the new word (model).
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
   * - V1
     - The decode assumed rv = RVn + 1 or RVn + 2, but a retimer that takes fref_d one edge early
       gives rv = RVn. With fref_d 5 ps after a ring edge at 3 GHz (c = 0) the rule picks rv - 2
       and thetaV comes out 2 UI low, which the dither turns into about 83 ps rms.
     - high
     - RVn = rv - 1 when its parity matches. Otherwise RVn = rv - 2 when c is 8 or more and
       RVn = rv when c is below 8. The fref_d sweep then showed the parity windows too close to
       lsb_fall's transition at 4 GHz, so they moved to 7..14 for q_lsb.
     - Verilator cases over every code with both retimer outcomes and copy delays of 0.05, 0.15
       and 0.3 UI, and ``make sweep`` across every ckv edge.
   * - V2
     - A lock run held in the tracking gear from a 16 LSB and 0.5 UI start stays outside 1/8 UI
       until 364 to 390 ns, so the 400 ns run prints no figure.
     - high
     - The lock run starts in the acquisition gear and changes to tracking after 64 cycles,
       bumplessly. It locks in 67.7 ns at tt and 71.7 ns at ss, so the run is 200 ns long.
     - ``benches/loop.py`` lock run (the gear and its cycle count are in the trace).
   * - V3
     - The switch's 45% pulse and the spine's 3% duty error add up. A 112.5 ps switch pulse less
       7.5 ps in the spine is 42% at a leaf, and 1% plus 3% in steady state exceeds 50 +/- 3%.
     - medium
     - The duty error is budgeted as a chain (ckv 1%, switch 0.5%, spine 1.5%, with ckv's share
       cut to 0.5% by C3), and the switch's shortest pulse at clk_out must exceed 45% by the
       spine's share and a margin.
     - ``switch_pulse`` and ``spine_duty``, both measured at the 16 leaves at both temperatures
       of every corner (``benches/switch.py``, ``benches/spine.py``).
   * - V4
     - With a 0.75 UI step one TDC code is 8.3% of the step, so two code disagreements use most of
       the 20% agreement limit and the last 23 of 40 cycles compare quantisation thresholds.
     - low
     - The agreement compares the filter's tuning word per reference cycle, with the one-code
       floor stated beside the figure.
     - ``model_error_pct`` compares phiE, the row's own figure, per reference cycle: 12.1% at tt
       (model against schematic).
   * - V5
     - At 20 minutes a lock run and 5 minutes an in-lock run, three corners take 75 minutes in
       series, and trap's step control cuts below 5 ps at fast edges.
     - low
     - The corners run as parallel jobs, and the CPU figure comes from a measured slice with its
       step count.
     - ``make cputime`` and the README's CPU table.
   * - V6
     - Acquisition from a fine code 96 LSB from the target takes 144 to 184 ns, over the 120 ns
       budgeted for it.
     - low
     - The sequencer loads the fine code computed from the two readings and KDCO_est before
       acquiring.
     - The model bench's ``step_settle_ns``: 334.5 ns at tt, 311.7 ns at ss, 340.2 ns at ff (model, clean-clone run of ``.ci/run``).

Review of the first landed loop
-------------------------------

The first landed loop, with all six blocks as transistors and locked at tt and ss, was read block
by block with its benches and logic, and run again from a clean clone. Each finding was checked
against the netlist and a run. The ids R1 to R8 below belong to this review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DCO's varactors had 200 nm and 100 nm gates and the switch's keepers 60 nm, but the
       kit has one gate length, so the range rested on the model's extrapolation.
     - high
     - Both DCO banks are ideal capacitors (scaled by ``cap_scale``) behind kit nfet switches at
       20 nm, and the keepers are stacks of 20 nm gates.
     - ``tests/test_device_lengths.py`` in ``make check`` fails on any other length. The DCO bench
       at both temperatures of every corner: fmin 0.577 to 1.836 GHz, fmax 4.499 to 9.796 GHz,
       overlap 25.0 to 27.0% (schematic).
   * - R2
     - The switch's merge stacked the fref pair under the ckv pair, so the idle reference moved
       every leaf edge (-36.4 dBc rising, -27.5 dBc falling at leaf0, tt).
     - high
     - NAND2(ckv, ack) and NAND2(fref, en_ref) into a NAND2, with the gated fref behind two
       inverters and a static ack with a copy of its own for the DCO gate.
     - ``benches/switch_unit.py``: the leaf0 edge split by the idle source's level is below
       0.001 ps at every corner and temperature. The loop bench's leaf spur: -71.87 (tt), -68.47
       (ss) and -70.57 dBc (ff) in a clean-clone run of ``.ci/run`` at commit 940c748.
   * - R3
     - The spur was measured on ckv, and the unit bench's duty against its input.
     - high
     - The loop bench measures the spur on both edges of every leaf and prints the worst, and logs
       each leaf's duty cycle by cycle against 50%.
     - ``benches/loop.py`` in-lock run (``tests/test_measure_leaves.py`` for the measures). The
       spine duty row itself belongs to the spine bench (pending).
   * - R4
     - ckv's duty was 48.0 to 48.7% and the switch took up to 1.3% more before any mismatch.
     - medium
     - A differential ckv buffer, and an 18-fin output pull-down in the switch.
     - The DCO bench prints ckv's duty at 3 and 4 GHz (49.85 to 50.07%). ``benches/switch_unit.py``
       gives -0.17 to +0.24% of distortion at every corner. With 15 mV of mismatch the switch
       alone spreads by 0.25% (one sigma, four seeds at tt), so the share with mismatch waits for
       the spine bench (pending ``duty_chain``).
   * - R5
     - The dither gain learnt from transients (0.035 UI against a true 0.017 UI after the step),
       and the in-lock run's step came on the first aligned cycle.
     - medium
     - Learning runs only in lock with \|phiE\| below 1/8 UI, pauses 64 cycles after an alignment
       or a word step, and steps by 2^-10. The step comes after at least 8 traced cycles in lock.
     - Logic bench case with a phase step and a word step (the learned gain stays within 12%), the
       in-lock run's trace, and the model, which runs the same RTL.
   * - R6
     - At ff one 5 ps trap step ended in a singular matrix, and ngspice's retries failed down to
       the step floor because the OSDI devices restart from the diverged iterate.
     - high
     - Every loop deck runs with trap and a 3 ps maximum step, with no retries by other methods.
     - ``lock_cycles`` and ``ref_spur`` at ff in ``signoff run``: the ff in-lock run ran through
       (35.5 CPU-minutes at commit 940c748), with 0 cycle errors and -70.57 dBc.
   * - R7
     - CI took 67 to 96 minutes against its 30-minute aim.
     - high
     - The lock run stops once 50 cycles have stayed within 1/8 UI. ss and ff, whose lock runs
       took over 30 CPU-minutes (45.7 and 42.0), use the two-run form (the settling run on the
       models fitted at that corner, and the ten transistor cycles). The fit runs beside the
       transistor runs, and the fit and the noise budget run their independent decks side by
       side, which brought the model bench from 24 to 9.4 minutes of wall time at tt. The sweep
       in CI keeps the samples that decide it.
     - CI's wall time, printed by ``.ci/run``: 66.6 minutes in a clean-clone run at commit
       74798b6 and 84.5 minutes at commit 940c748 with two whole sweeps beside it at the lowest
       priority, against the 30-minute aim, with the tt lock run (33.7 and 41.2 CPU-minutes) the
       longest run.
   * - R8
     - The plan's budgets after these changes, found by one more review (C1 to C5 below).
     - high
     - As in C1 to C5.
     - As in C1 to C5.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Ideal bank capacitors follow ``cap_scale``, so a bank sized for 1.55 GHz at tt leaves FCW
       4.0 without a band at ff.
     - high
     - Banks sized for at most 1.8 GHz at ff and at least 4.4 GHz at ss.
     - ``dco_fmin`` and ``dco_fmax`` at both temperatures of every corner: ff at -40 C 1.836 GHz,
       ss at 125 C 4.499 GHz (schematic). Both rows are met, and the plan's 1.8 GHz is missed by
       36 MHz at ff.
   * - C2
     - A fine span of 1.25 coarse steps gives 4% of overlap at ss, where ideal coarse capacitors
       grow and gate loads do not.
     - high
     - Both banks are switched capacitors of one kind, so they scale together.
     - ``dco_overlap``: 25.0 to 27.0% at every point. The fine LSB at 3 GHz is 2.62 MHz at tt
       against the plan's 2.5 MHz, because the range and the overlap leave no room for a smaller
       one (4.77 MHz at ss and 125 C). The noise budget carries the figure of each corner.
   * - C3
     - The leaf duty budget added up to 4% against the 3% row.
     - high
     - Shares of 0.5% (ckv), 0.5% (switch) and 1.5% (spine), each with mismatch.
     - ``spine_duty``: 15 mV on every device of the ckv buffer, the switch and the spine, seeds
       1 to 16, worst 2.45% at ss and 125 C. The one-sigma shares over the seeds there are
       0.42% (ckv), 0.52% (switch), 0.54% (the spine's common path) and 0.27% (the spread of
       the leaves), so the switch sits just above its share. Held-out seeds: L5.
   * - C4
     - ``lock_cycles`` had no figure at corners that kept the whole lock run, and a count compared
       with the nominal FCW reads 7 for 6 where the fraction wraps.
     - high
     - Ten cycles after the in-lock run's step at every corner, counted against the ckv edges in
       the waveform, with the fraction carried.
     - ``cycle_errors`` from ``benches/loop.py`` (0 at every corner), ``tests/test_measure_cycles.py``.
   * - C5
     - The decisive sweep samples were kept at 3 and 4 GHz only, and the TDC model was not fitted
       at 2 GHz, where the blend paths span the widest gap.
     - medium
     - Decisive samples at 2, 3 and 4 GHz in CI, and the TDC fitted at all three.
     - ``benches/sweep.py --decisive`` in ``make check``. The model bench's fit checks its
       thresholds against a walk at 2, 3 and 4 GHz (24 of 24 codes at every corner).

Review of the logic, model and corners landing
----------------------------------------------

The landing with the whole logic, the real-number models and the loop at every corner was run
again from a clean clone, read across its parts, and driven through about 1,400 cases of its
own at the top level of the logic (``heist_top`` in Verilator and Icarus around the project's
models). The logic bench now covers each class of case that it found, on the fitted parameter
sets of all three corners (``tests/cases/logic_params_*.txt``, made by ``make logic-params``):
3,763 writes (an in-band, an out-of-band and a refused word at every ckr offset of every
sequencer state, from reset and during a relock), 252 slips, 24 early writes and 18 band-end
moves, besides the earlier cases. Figures in this table come from the logic bench (model) run
at commit 324ac3c.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A word captured on the last edge of a band search restarted the search, but the sequencer
       took the old search's done on the next cycle and entered the gain estimate while the band
       still moved. The estimate failed and the loop stayed in the fail state (44 of 44 words).
     - high
     - A search or estimate that the sequencer leaves is aborted, and the done of the cycle that
       issues a restart is never taken. A failed calibration searches once more before the fail
       state, and any accepted word leaves the fail state.
     - Logic bench write sweeps: 0 failures in 3,763 sub-cases on the tt, ss and ff sets, every
       one ending locked at the last accepted word with G within 10% of the DCO's slope. Run
       before this landing on the RTL of commit 101b276, the same write cases failed 90 times,
       17 by ending in the fail state.
       ``tb_calibration`` checks that an aborted run never reports done.
   * - T2
     - A word captured 7 edges into a gain estimate left the abandoned estimate running, and its
       done was taken when the sequencer came back to the estimate (9 of 44 words in the fail
       state, two more locked with KDCO 9% high and 95% low).
     - high
     - As T1.
     - As T1, with the gain in use checked against the model DCO's slope at the locked code after
       every relock.
   * - T3
     - One missing reference edge in tracking gave phiE of about -FCW UI, which the sequencer took
       as an out-of-band word: the fine code hit a rail for a cycle and the spine ran on the
       reference for 300 ns of search. Phase steps of 1.25, 2 and 4 UI did the same.
     - high
     - In acquisition and tracking a phase error of 1 UI or more holds the code on that cycle and
       sets RR to thetaV on the next, in the same state with the integrator kept, and sets the
       sticky STATUS.slip. Only a fine code held on a rail that the loop keeps driving into
       starts a search.
     - Logic bench slips: one and two missing edges, a runt, and steps of 0.75, 1.25, 2 and
       4 UI at FCW 4, 6 and 8 in tracking, acquisition after a search or a preset, and the
       holdover wait, on each set: 0 of 252 fail. ``tb_closed_loop`` checks the held code and
       the realignment.
   * - T4
     - A write on the first or second ckr edge after reset release was dropped without a flag.
     - medium
     - The register block takes ``rst_n`` itself, so writes are taken from the first ckr edge
       after release. The register map says so.
     - Logic bench writes on each of the first eight edges after release (24 of 24 met),
       ``tb_lock_detect`` at the register block.
   * - T5
     - The rescaled G arrived about 35 cycles after an in-band word and multiplied the whole
       control word, so the code stepped again (117 to 124) and phiE climbed to 0.24 UI.
     - medium
     - The integral is kept in fine LSB, which is the FCW-unit integral rescaled by
       G_old/G_new on every change of G. An in-band word waits about 30 cycles for its gains
       and then moves the code through the secant gain G_est r_old r_new, with the new G on the
       same cycle.
     - Logic bench band-end moves at FCW 4, 6 and 8 on each set: G changes once, on the cycle
       that the word is taken, and \|phiE\| after the first settle stays within 0.120 UI
       against 1/8 UI (18 of 18). ``tb_loop_filter`` checks that a change of G leaves the code.
   * - T6
     - ``model_agreement`` compares the digital phiE, in which both sides share the PRBS and the
       dither, so it moves in steps of 8.33% and passes gain errors of 50% and a cycle of
       latency.
     - high
     - Both sides are compared in the DCO's own phase at the sampled fref_d edges (ckv edges of
       the in-lock run, the ring phase of ``model/dco.sv``). Each side's 40-cycle response is
       fitted with the z-domain loop, and the bench prints no figure when the fitted gains
       differ by more than 10%. ``doc/model_agreement.rst`` records what the figure and the
       gain check can see.
     - ``model_agreement`` at every corner, with both fitted gains and delays in the loop
       bench's log. ``tests/test_loop_bench.py`` (half and double gain withhold the figure, a
       cycle of latency moves it by 8 to 10%), ``make agreement-doc``.
   * - T7
     - The logic bench ran its mode-change cases on typed parameters, which at tt and ff moved
       the fine code 3 LSB after a return from holdover against a bound of 2, and the activity
       comment in ``heist_top`` was wrong at ss and 125 C.
     - medium
     - Every case runs on each corner's fitted set. The return after holdover is judged in the
       loop's terms (no loss of lock, \|phiE\| within 1/4 UI). The reference activity is a
       2-bit Gray count, which a div16 period of up to 28 ns can never alias to a still count.
     - Logic bench on the tt, ss and ff sets (0 failures), D5 returns at 16 phases at FCW 4 and
       8 on each.
   * - T8
     - ``step_settle_ns`` is timed on the DCO while the spine carries the reference.
     - medium
     - Settling is timed on the clock that the spine carries: the reference while the switch
       selects it and for three reference cycles of handover after it, the DCO otherwise.
     - ``fcw_step`` at every corner (``measure.settle.spine_frequency`` and its tests).
   * - T9
     - The noise budget's named sources add to 1.84 ps against its 2.82 ps total at tt, and it
       runs without the fitted thresholds, dither steps and fine weights.
     - medium
     - The budget takes each corner's fitted TDC thresholds, dither delays and fine bank at the
       code the model loop locks at, and a seeded TDC and retimer mismatch term. Each set of
       sources runs on its own, so every term and cross term is listed and the lines add in
       power to the total. The missing share was the cross term of the TDC and fine-code
       quantisers (66% of the power at tt).
     - ``jitter`` at every corner with the budget in the model bench's log, the phase-noise
       plot by source, ``tests/test_noise_budget.py``.
   * - T10
     - At ss, 125 C and 4 GHz the parity sample read at c = 15 is still moving (W2 below).
     - high
     - As W2: the split of the codes between the two LSB copies follows the coarse band.
     - As W2.
   * - T11
     - CI takes 85 minutes on a clean clone before the switch, spine and flow benches.
     - high
     - The fit runs beside the transistor runs, ss and ff take the two-run form, the model and
       noise decks run side by side, and the lock run stops once settled. The preset search
       keeps its three tile runs (6 minutes of the longest chain), because the DCO alone and
       the tile differ by about one fine LSB.
     - The clean-clone run of ``.ci/run`` at commit 0a2ff48: 38 minutes 30 seconds of wall
       time. With the switch and spine benches and their fault, the run at commit 3e27d8f took
       59 minutes 20 seconds and 300.8 CPU-minutes in the sign-off (README).
   * - T12
     - With wire loads doubled the DCO gives fmax 3.79 GHz at ss and 125 C and overlaps of 5 to
       8%.
     - high
     - None yet. Unit-cell coarse bits, or bank cells whose node load scales with their
       capacitor, are the fix. The doubled-wire study (``doc/wires.rst``) finds the same:
       fmax 3.79 GHz at ss and 125 C, overlaps of 5.8 to 7.7% at every corner and temperature,
       and the bandwidth moved by the fine bank's uneven steps (W6).
     - ``make wires``; pending ``dco_wire_scale_2``.
   * - T13
     - A ckr cycle during a band search can be just over 1 ns, shorter than the 1.1 ns that the
       logic was to be timed at.
     - medium
     - The flow times the logic at 1.0 ns.
     - Pending ``d7_ckr_period`` until the flow is built.

Review of the spine change
--------------------------

The first spine bench gave 3.74% at ss and 125 C against the 3% row, so the spine lost its input
stage and its leaf drivers, its trunk driver moved to the trunk's midpoint, ties and a mesh join
the outputs of the second and third splits, the switch's output stage drives the trunk, and the
ckv buffer's later stages became slvt. A reader who had only the specification and the changed
plan reviewed the change.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ties about double the spine's wire and the last split has no driver, so with wire
       loads doubled the leaf edges slow further and the duty and pulse margins may close.
     - high
     - Every added wire is a pi section of 0.2 fF/um scaled by ``cap_scale*wire_scale``, as the
       tree's own. With wire loads doubled the spine misses at ss and -40 C (3.25%, skew
       6.49 ps) and cannot run at ss and 125 C, where the DCO no longer reaches 4.0 GHz (T12).
       Pending ``spine_duty_wire_scale_2``.
     - ``make wires``: the spine and switch benches at ``wire_scale = 2`` at every corner.
   * - L2
     - The shortest leaf pulse during a move was not measured on the changed chain, and the
       merge gate now drives a predriver 2.5 times larger.
     - high
     - None needed. The shortest leaf pulse is 49.17% (ss, -40 C) at the corners and 49.17 to
       49.70% at the crossings, the DCO's own low time in every deck, and 48.70% with wire
       loads doubled.
     - ``switch_pulse`` at both temperatures of every corner, and the switch bench at the four
       crossings (``doc/corners.rst``).
   * - L3
     - The ckv buffer's faster stages move the counter's LSB transitions against the TDC codes,
       the ckv duty over the corners and the fitted model.
     - medium
     - None in the circuit. The preset, the fit and the decode are measured again.
     - The dco bench's ckv duty at every corner, the decisive fref_d samples in CI,
       ``lock_cycles`` and ``model_agreement`` in the clean-clone run.
   * - L4
     - The slower, wire-loaded last stages and the larger switch output may turn the tile
       supply's reference-rate ripple into a larger leaf spur.
     - medium
     - None in advance.
     - ``ref_spur`` on both edges of the 16 leaves at every corner in the clean-clone run.
   * - L5
     - The seeds draw their offsets in netlist order, so an edit reshuffles which device gets
       which offset, and the worst of 16 seeds is about a 2 sigma point.
     - medium
     - None yet. The row's run is seeds 1 to 16, on which the chain was designed, and it gives
       2.45%. A held-out set misses the limit, so the held-out margin stands in
       ``signoff/pending`` (``spine_duty_held_out``).
     - Seeds 17 to 80 at ss and 125 C, never tuned on (``benches/spine.py --seeds 17:80`` on
       that corner's header and cells): worst 3.79% (seed 53, leaf 6), five of 64 seeds above
       3%, median of the seeds' worst 1.02% (schematic).
   * - L6
     - Slow leaf edges make the duty depend on the threshold at which it is read and on a real
       receiver's offset.
     - medium
     - Duty is read at half the corner's supply, which the bench's leaves see. The 2 fF leaf
       load is the specification's. A receiver stage and a leaf slew limit are left to the
       duty-cycle corrector that follows the specification.
     - ``tests/test_measure_frequency.py`` and ``tests/test_measure_leaves.py`` (known-answer
       duty). The receiver offset is not run.
   * - L7
     - The spine bench runs on an ideal supply, while the tile's 0.5 ohm and 20 pF supply sags
       on each rising leaf edge.
     - medium
     - Not run in the spine bench. The loop bench carries the spine on the tile supply.
     - ``ref_spur`` and the leaf figures of the loop bench only. The spine bench on the tile
       supply is not run.
   * - L8
     - The changed chain was run at four points, not at every corner and crossing.
     - low
     - None needed.
     - ``switch_pulse`` and ``spine_duty`` at both temperatures of every corner, and the four
       crossings in ``doc/corners.rst``.
   * - L9
     - Some ties would run on the tracks of their drivers' own inputs, and the wires carry
       capacitance to ground only, so the coupling is missing.
     - low
     - None: nothing is drawn. A layout would route the ties on another layer or track.
     - The doubled-wire runs bound it.
   * - L10
     - One offset per instance whatever its fins rewards averaging drivers and does not penalise
       the ckv buffer's 1-fin keepers as silicon would.
     - low
     - None for the row, which follows the specification's per-device draw. The datasheet
       states this property beside the duty figure.
     - Not run with offsets scaled by fin count.

Found while building the tile
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - An off bank switch leaves its capacitor's node without a DC path, so the ring pumps the
       node for about 100 ns after its bit turns off: the DCO alone at ss and 125 C sped up by
       0.16% over 90 ns from a cold start (schematic), and a tile deck that starts its nodes at
       0 V misleads the preset and the model comparison.
     - low
     - None in the circuit yet: the loop tracks a drift of this size (about one fine LSB at ss),
       and a DC path (a bias resistor or device on each node) costs range through the added
       load. The loop bench starts every off node at its phase, as in a DCO that has run, and
       picks the preset from the tile's own runs at three codes, and the sweep decks start
       them the same way.
     - ``model_agreement`` and ``lock_cycles`` (0 at every corner) in the loop bench. The fref_d
       sweep decks start the nodes the same way: started cold, the first judged samples of two
       segments at ss and 4 GHz read one code late. The frequency's history after a band
       change is not a row of the model.
   * - W2
     - At ss and 125 C and 4 GHz the parity sample that the phase detector reads at c = 15
       (``q_lsb_fall``) is still moving when it is sampled, over about 7 ps of fref_d, so thetaV
       steps by -1 and +1 UI in turn there (16 bad steps in the whole ss sweep, schematic). A
       locked loop at ss and 4 GHz would see a false 1 UI in phiE at each pass.
     - high
     - Each copy lags the ring by a delay that scales with the ring's stage delay, so its lag in
       codes follows the coarse band (measured at nine corner and frequency points,
       ``doc/sweep.rst``). The phase detector reads ``q_lsb`` up to c = 15 below band 6 and
       into c = 0 at band 0. At ss and 4 GHz the sample read at c = 15 is now 35 ps from its
       edge. Code 7 still reads ``q_lsb`` 7.8 ps after its edge there, because the block models
       place ``lsb_fall`` at exactly mid-period; modelling the lag of the copies would let
       code 7 move too.
     - ``tb_phase_detector`` (every band, code, count and retimer outcome), the whole ss sweep
       at 4 GHz (608 samples, no bad step) and the decisive ss samples at 4 GHz in CI, which
       fail with 34 bad steps on the old split. The sweep decks now start the bank nodes warm,
       as W1 below.
   * - W3
     - The gain estimate measures the secant from fine 16 to 112 at its mean frequency, while the
       loop locks where the word lies in the band. At tt and FCW 8 the loop locked at band 3,
       fine 101, where the DCO's slope is 12.5% below the estimate (logic bench, fitted tt set).
     - medium
     - The estimate also gives its mean word, and G is scaled from it to the word by the square
       of the ratio, as for an in-band move.
     - Logic bench write sweeps and D11: the gain in use within 10% of the slope at the locked
       code after every lock, on each set.
   * - W4
     - The band search's register reset to band 0, so the first search cycle after reset ran the
       DCO at its fastest code (9.77 GHz at ff).
     - low
     - The band resets to the first trial band (16).
     - ``tb_calibration`` and the logic bench start-ups on each set.
   * - W5
     - After a 0.75 UI step in acquisition at ff and FCW 6 (fine 105), the proportional path
       held the code on the top rail, the integral wound up and phiE stood near 0.4 UI for over
       96 cycles.
     - medium
     - The integral does not grow into a rail that the code sat on at the last update.
     - Logic bench slips in acquisition on each set, ``tb_loop_filter`` (no wind-up at a rail).
   * - W6
     - With wire loads doubled the fine bank's steps are no longer even, because the fixed load
       on each switch node weighs more on the small cells. At tt the gain estimate then lies 4
       to 17% from the slope at the lock code (FCW 4, 6 and 8), and the bandwidth falls to
       7.64 MHz (an in-band move with a 10% high estimate) and 7.90 MHz at FCW 8 (model bench
       at ``wire_scale = 2``).
     - high
     - None yet. The fix is T12's: bank cells whose node load scales with their capacitor.
     - ``make wires`` (``doc/wires.rst``); pending ``dco_wire_scale_2``.
   * - W7
     - At ff with wire loads doubled the noise budget's operating point at one of its 64 bias
       points does not converge (gmin stepping, source stepping and the transient operating
       point all fail, also for that point alone), so the model bench gives no jitter figure
       there.
     - low
     - None needed on the present netlists: ``make wires`` on commit e3b0c4f, after the ckv
       buffer change, gives every operating point and 3.06 ps at ff. The bench still fails
       rather than leave a point out.
     - ``make wires``.

Review of the switch and spine landing
--------------------------------------

A clean-clone run of ``.ci/run`` on the landing gave every README figure again. The findings below
were worked through the logic's crossings and the CI's CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The sign-off takes about 247 CPU-minutes and the fref_d samples 50 more, about 150
       minutes on a two-core machine against CI's 120-minute limit.
     - high
     - None yet. At most 180 CPU-minutes for the whole of ``.ci/run`` with no check eased.
     - CI's CPU time in the README.
   * - U2
     - The logic parameter sets were fitted with a model bench that was not committed, before
       the ckv buffer change.
     - medium
     - Fitted again with ``make logic-params`` on a clean clone of commit 2e1d942; the DCO
       weights moved by at most 2.3% (the fine LSB weight at tt) and the logic bench gives the same tally (0 failed, cal_fail 1,
       holdover 1, reset 0).
     - The sets' first line names the commit. Logic bench on the refitted sets.
   * - U3
     - ``doc/wires.rst`` mixes runs on two commits.
     - low
     - Every doubled-wire bench ran once on commit e3b0c4f, against the clean-clone run at
       2e1d942, whose netlists, benches and models are the same. The switch point at ff and
       -40 C, which timed out beside three flow runs, ran again alone on the same commit.
     - ``doc/wires.rst``.
   * - U4
     - Jitter at ss is 4.40 ps against 5.0 ps, with the TDC and fine-code cross term at 59 to 66%
       of the power.
     - medium
     - None yet. A sigma-delta modulator on the fine word.
     - ``jitter`` at every corner.
   * - V1
     - A reference gap of 18 to 26 ns at FCW 8 lets the watchdog raise stopped 1.357 ns into a
       running ckr cycle. The asynchronous hold request can then split the move from track to
       holdover, the restore code is sampled unsynchronised, and force cuts a live reference
       pulse.
     - high
     - Stopped reaches the sequencer, filter and lock detector through two ckr flops, and the
       filter and dither gain roll back the two edges before the request. The hold code is taken
       from two agreeing div16 samples. Holdover keeps the spine on the DCO by the select, and
       the switch's force no longer cuts a running reference pulse.
     - Logic bench gaps of 8 to 40 ns in 1 ns steps at FCW 4, 6 and 8, in tracking and in the
       search, on each set: 0 of 594 fail, with the hold code checked against the restore code
       on every div16 edge and the filter checked across every holdover. Fault
       ``logic_rollback_left_out``. Switch bench: force raised at 16 phases of a running reference and dropped again, in ``switch_pulse`` at every corner and temperature (49.16 to 49.66%, schematic, switch bench runs on this change; before the mend a runt on every leaf at tt and 125 C).
   * - V2
     - Switch, search, estimate, acquire and track never read enable, and a disable in holdover
       leaves a free-running DCO on the spine.
     - high
     - Every state goes to idle when enable is clear and the reference is there, and idle moves
       the spine to the reference.
     - Logic bench: enable cleared at every offset of every state on each set and in fail on
       the narrow set, judged by idle within 40 cycles, the spine on the reference, the flags
       clear and a new lock after enable: 0 of 1,263 fail.
   * - V3
     - The runt slip makes ckr cycles of 0.50 to 0.75 ns, shorter than the 1.0 ns at which the
       flow times the logic, yet it counts among the slips that pass. The D7 figure of 1.02 ns
       was not what the logs print.
     - medium
     - The runt case is kept as a check of the logic's function only, and the register map says
       what a reference edge closer than 1.0 ns does. From a clean reference every ckr cycle is
       at least 1.0 ns for any DCO code, because it is a whole number of DCO periods. D7 holds
       the model's figures.
     - Model bench's shortest ckr cycle at each corner (D7). Logic bench tally names the runt
       cases as untimed.

Review of the flow's first runs
-------------------------------

The logic's OpenROAD flow and a start-up timing run of the model gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss the DCO's reset code runs at 0.73 GHz in the model, a period longer than the 1 ns
       high time of fref_d, so the retimer's ckv flops miss reference edges and ckr skips
       reference cycles until the band search leaves that code. The transistor retimer was not
       run there.
     - low
     - None yet. The search's first trial reads a count that is low either way, and the logic
       bench passes at ss. A retimer run at the reset code at ss is planned.
     - Start-up timing table (model) in the datasheet.
   * - X2
     - The path from the TDC sample through the decoder, the phase detector and the filter to the
       fine code holds about 250 cells in one ckr cycle, 10.9 ns at the slow Liberty corner
       against the 1.0 ns ckr, with every adder mapping tried (ripple, Sklansky).
     - high
     - The filter's products are shared and the decoder is a tree (exact), which cut the cells
       but not the path. One pipeline stage behind the phase detector costs a cycle of loop
       latency and needs ALPHA_TRACK of about 21/256 to keep 8 to 12 MHz (z-domain model). Its
       flow run was stopped in synthesis, and from the path's cells the filter's part alone
       would still take several ns. The loop's path needs narrower arithmetic for the
       proportional term and a pipelined integral term, a change of the plan that is not made
       yet.
     - ``flow_setup_slack`` (pending), ``make flow``.
   * - X3
     - One flow run takes over 50 minutes of wall time on 2 cores and over 70 CPU-minutes, most of it in detailed routing, against the
       15 CPU-minutes that the flow may take in CI.
     - medium
     - None yet. The flow runs outside the sign-off (``make flow``), and its rows and the layout
       fault stay open until the logic meets 1.0 ns and the run fits.
     - ``signoff/pending``.
   * - X4
     - Hold at the fast corner stays at -52 ps after the tree (an rv input to the band search's
       theta register, against 142 ps of clock latency), because the hold repair adds no delay
       on a path whose setup already fails, and rv also starts the long path. The planted fault
       that leaves hold repair out (-130 ps) can then not be told apart from the design.
     - high
     - None yet. Hold repair with setup violations allowed, or the setup fix first; the layout
       fault joins the sign-off once the design's hold is met.
     - ``flow_hold_slack`` (pending), STA of the flow's tree stage at the fast corner.
   * - X5
     - With wire loads doubled, the loop bench at ss stopped on its step run's waveform, in
       which ngspice wrote one time point twice (32 ns). The reader rightly refuses it, so the
       corner gives no figure, but a legitimate repeated point must not stop the bench.
     - low
     - None yet. Merge exactly repeated time points where the deck's output is read.
     - ``make wires`` (doubled-wire table).


Review of the logic timing plan
-------------------------------

The flow's runs showed that the loop's path can't fit one 1.0 ns ckr cycle at the slow corner, so
the plan was changed before design work: the logic is mapped to SLVT cells, the loop's path is
split into three stages (decode, phase detector, filter), the filter's proportional term becomes
alpha*G (a register) times phiE rounded to 2^-8 UI with the integral one edge behind it, the gears
become alpha = 21/256 and rho = 2^-11 in tracking and 32/256 and 2^-9 in acquisition, and the wide
arithmetic behind the loop runs over several cycles. A reader who had only the specification and
the changed plan gave the findings below. After Y1 and Y12 the pipeline adds one stage, not two:
the decoder and the phase detector share the first cycle after the capture, and the filter takes
the next. Three parts of the change are built: the SLVT mapping, the rescaling of G in carry-save
form over several cycles (outputs equal to the previous module's on every cycle, a word move still
30 cycles), and an exact decoder that takes
727 ps from clock to data instead of 971 ps at the slow corner (module STA with no wires, an
exploratory run outside the repository). A gain estimate of the same kind meets 1.0 ns in an STA with no wires but costs
about 10,000 cells, so it is not built in. The pipeline itself is not built yet, so every row is
open unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With alpha = 21/256 and rho = 2^-11 the z-domain loop stays within 12 MHz only for gain
       errors of -18 to +1% (11.8 MHz with an exact estimate at FCW 4), so a 10% high gain gives
       12.4 to 13.9 MHz.
     - high
     - The model bench's bandwidth is the z-domain loop at the ratio of true to estimated KDCO
       that it measures: 0.94 to 1.13 after the estimate and 0.885 to 1.116 with the estimate
       forced 10% either way, which give 8.50 to 11.14 MHz today (bench logs at tt, ss and ff
       whose bandwidth rows equal the clean-clone run at 7def7dc). At those ratios and delays
       one added stage with alpha = 21/256 and rho = 2^-10 gives 8.63 to 11.70 MHz and at most
       1.02 dB, while two added stages leave at best 8.62 to 11.99 MHz (19/256, 2^-10). The
       pipeline therefore adds one stage only.
     - ``bandwidth`` and ``peaking`` rows (model), which already force the estimate 10% either
       way.
   * - Y2
     - The latency of 3.2 to 3.45 cycles holds at 3 GHz. At FCW 4 the retimer's edge comes up to
       1.5 ckv periods of 0.5 ns later, so the code reaches the DCO 3.3 to 3.8 cycles after its
       sample.
     - medium
     - Open. The model bench's delay already follows the ckv period (``loop_delay``); the gears
       are judged at FCW 4, 6 and 8.
     - ``tests/test_model_bench.py`` (delay against the ckv period), ``bandwidth`` row.
   * - Y3
     - A filter stage that holds a 12 by 16 product, the integral's add, the saturation and the
       rounding is about 27 cells even as a Booth tree, which is near one cycle at the slow
       corner, and the plan does not place the rho product of the integral.
     - high
     - Open. The integral's rho*G and gear-bridge products are precomputed gains that multiply the
       same rounded phiE in a carry-save tree of their own beside the control's. Exploratory
       module runs outside the repository (SLVT, slow corner, buffered and sized, no wires) give
       +1 ps for such a filter stage and +5 ps for the phase stage with the decoder in it, so
       wires need more room: the fine code's carry-propagate add and saturation can move behind
       the register into the 70% of the cycle that the bank outputs have, and the phase stage
       can select among per-code differences instead of encoding the code first.
     - Module STA per stage, ``flow_setup_slack``.
   * - Y4
     - SLVT leakage is not budgeted, and the flow's power must come from the typical corner.
     - medium
     - The bench reports power at the typical corner (``power_mw``). The typical SLVT library
       gives about 5 nW for an INVx1 against 49 pW for RVT, and the 30,320 cells of the flow run
       on commit 27c6ede leak 0.36 mW at typical (its tree stage), and the 25,895 cells of commit
       54b4651 leak 0.28 mW. The switching power still
       needs an activity from a logic run instead of the flow's default.
     - ``flow`` bench ``power_mw`` (once the flow is in the sign-off).
   * - Y5
     - RR's alignment and the release of a freeze can fall on one edge, so the filter takes the
       proportional step of a sample compared with the old RR (up to 8 UI, a saturated code for
       a cycle).
     - high
     - Open. Every sample carries a valid bit from the phase detector's own update enable to the
       filter, and the filter updates only on valid samples.
     - Logic bench: holdover exit, reacquisition and realignment at every offset of the
       pipeline (planned).
   * - Y6
     - The rollback of the last two updates on a hold request no longer fits a pipeline whose
       bad samples reach the filter later.
     - high
     - Open. The rollback depth follows the stage that each state sits in, and the freeze
       squashes the samples in flight.
     - Logic bench gap and stop cases (``holdover_frozen``), every offset.
   * - Y7
     - The plan's integral is in fine LSB but it still speaks of adding dFCW in units of FCW and
       rescaling the integral by G_old/G_new.
     - medium
     - The built filter keeps the integral in fine LSB with the step through the secant gain and
       no rescale; the plan text is to say so.
     - ``tests/rtl/tb_loop_filter.sv``, ``tests/rtl/tb_closed_loop.sv`` (word moves).
   * - Y8
     - RR takes a new FCW a fixed number of edges after the word, while the feed-forward goes
       through the pipeline and the multicycle rescale; an error of one edge leaves dFCW of
       phase error per cycle.
     - medium
     - Open. RR switches on the edge on which the feed-forward's code first acts in a compared
       phase, counted through the pipeline, and the multicycle units latch their operands.
     - ``D3_step_up_lock_held`` and ``D3_step_down_lock_held`` (0.25 UI), word writes at every
       offset of a rescale (planned).
   * - Y9
     - The dither code must reach the subtraction and the LMS with its own sample, or the
       correlation is lost and the gain wanders.
     - medium
     - Open. The dither code travels with the sample through every stage.
     - ``dither_gain_learns`` (tb_closed_loop), ``jitter`` row.
   * - Y10
     - The decode stage's register list holds the code and the parity samples but not the
       counter sample rv, so thetaV would pair rv of the next sample with this code.
     - medium
     - Open. rv is registered with the code.
     - Decisive fref_d samples at 2, 3 and 4 GHz (CI), ``D1_retimer_offset`` cases.
   * - Y11
     - After a band or fine code change, a sample that spans the change reaches the band search
       and the gain estimate later, so a counting window can take one stale cycle (a wrong band
       near an edge, or an estimate about 6% low).
     - high
     - Open. Each counting window starts only after the pipeline's depth plus one sample.
     - ``tests/rtl/tb_calibration.sv``, logic bench (``cal_fail_flagged`` and search cases).
   * - Y12
     - The slower acquisition gear at this latency roughly triples the lock time from preset
       (182 to 230 ns in a linear model against 67.7 ns), and the transistor lock run's CPU time
       grows with it.
     - medium
     - Open. With one added stage the acquisition gear needs only alpha = 48/256 and rho = 2^-8
       (27 to 41 MHz, at most 1.33 dB in the z-domain at a delay of 2.2 cycles). The phase
       stage with the decoder in it misses 1.0 ns by 17 ps in module STA with no wires, so it
       needs work at the gate level before the pipeline is built.
     - ``lock`` and ``lock_typical`` rows, ``fcw_step`` (model).
   * - Y13
     - The watchdog, disable and runt repairs were landed before the pipeline that rewrites their
       stages, and the met rows are checked again only after the RTL is done.
     - medium
     - The logic bench and the model bench run after each stage of the change.
     - Logic bench, model bench.
   * - Y14
     - At the added latency the acquisition gear peaks by 1.5 to 1.8 dB at FCW 4 with a 10 to 15%
       gain error, and a gear bridge one edge after the new alpha steps the code by 2 LSB.
     - low
     - Open. The bridge acts on the edge on which the new alpha first acts.
     - ``tests/rtl/tb_loop_filter.sv`` gear change cases (planned).
   * - Y15
     - A trial of the added stage in the RTL alone (filter one edge behind the phase detector, gears
       21/256 with 2^-10 and 48/256 with 2^-8, not built in) raised the closed-loop testbench's
       largest phase error after a 4 UI slip from 0.096 to 0.142 UI and after a 0.75 UI move from
       0.098 to 0.122 UI, against the 0.125 UI that the tests hold, and the drive flag rose on 20
       of 600 cycles of a 7.5 kHz a cycle ramp where it must stay quiet. The quantised loop wanders
       further with the extra cycle, which also reaches the jitter budget: the noise budget's loop
       on the fitted parameters and ring noise of the model bench runs at tt and ss (whose jitter
       rows equal the clean-clone run at 7def7dc) gives 3.47 and 4.72 ps with the stage against
       3.13 and 4.40 ps without it (estimates), the fine bank's term growing most.
     - high
     - Open. The noise budget and the model bench are to be run with the stage at every corner
       before the stage is built in, and the fine bank's sigma-delta (U4) and the drive's average
       are the levers.
     - ``tests/rtl/tb_closed_loop.sv`` (slip, no-slip and drive checks), ``jitter`` row.

Review of the flow attempts
---------------------------

The logic's timing plan and the landed RTL were read again after the flow attempts on commit
0461b96, by a reader with no part in the design, with a generic synthesis of the RTL and the
model logs of the clean-clone run beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - In TRACK a write of 6.1 at FCW 6.0 formed ``word_in_band`` in one cycle (a 20-bit
       subtract, a 24 x 20 product with G, two 45-bit adds and compares) into ``state`` and
       ``fcw_active``. The lock detector and the band search had shorter paths of the same kind.
       The flow printed one path a group, which hid them.
     - high
     - The sequencer latches the word and G and forms the product two bits a cycle as
       registered Booth digits, adding the live fine code only in the last of 11 cycles (the
       decision lands 12 edges after the write, 400,000 trials against the old decision with no
       mismatch). Lock, loss, slip and ``error_small`` are bit tests of registered values (the
       slip to 1/64 UI). The band search registers the theta advance. The flow's report lists
       every failing setup endpoint and the total negative slack by module.
     - ``tests/rtl/tb_sequencer.sv`` (a newer, an out-of-band and a written-back word on every
       cycle of a prediction, holdover, disable and saturation during one), the logic bench's
       writes at every offset, ``benches/flow.py``.
   * - Z2
     - The valid bit of the added stage took ``slip`` (a 24-bit negate and compare) into the
       phase stage, with about 200 enables behind it.
     - high
     - Open with the stage itself (``logic_loop_stage`` in ``signoff/pending``).
     - The logic bench's slip cases, once the stage is built.
   * - Z3
     - On a commit of an in-band move ``step_gain * fcw_step`` (24 x 20) entered the integral's
       add inside the filter's one-cycle path.
     - high
     - ``gain_scale`` forms the feed-forward during its scaling cycles (step_gain times the word
       step, rounded to 16 fraction bits) and holds it with ``commit`` and the coming gain. The
       narrow filter adds that register or zero, and forms its coefficients from the coming gain,
       so no product with the word step is left in the filter.
     - Equivalence run of the new ``gain_scale`` against the old one: 1,217,754 cycles, ``fcw_now``
       and ``commit`` equal on every cycle, the feed-forward equal to the product on all 9,424
       commits. ``D3_step_up_lock_held``, ``D3_step_down_lock_held``, and ``tb_loop_filter``'s
       ``feed_forward_needs_commit`` and ``feed_forward_added``.
   * - Z4
     - A ckr cycle can be 0.75 to 0.99 ns at ss on the cycle after the code moves from a slow to a
       fast one (an enable after a disable, a preset start from IDLE).
     - medium
     - Open (``z4_short_ckr_cycle``).
     - None yet.
   * - Z5
     - The holdover rollback restored the filter and the dither gain but not a word move that
       committed on a rolled-back edge.
     - medium
     - A commit in ``gain_scale`` keeps the old gain, word and ratio for two edges, and a
       rollback in those edges restores them and takes the move again on the next update.
       ``fcw_applied`` takes the restored word on a rollback.
     - Logic bench ``move_stop``: an in-band word at every offset of the move's wait before a
       1 us stop at FCW 4, 6 and 8, and before gaps of 18 to 40 ns at FCW 8, on each set (1,008
       points, 24 of them undo a commit); every point relocks at the new word without a search.
   * - Z6
     - Generic synthesis gave 34,615 cells, with the calibration arithmetic as large as the loop.
     - high
     - ``gain_scale`` (6,961 to 3,123 cells) and the sequencer (4,062 to 1,178) are serial. The
       loop filter is narrow (12-bit error, coefficient registers, a 26-bit integral with 16
       fraction bits, two carry-save trees of Booth rows), 11,818 to 5,094 cells. The flow's
       synthesis gives 17,843 cells on that logic (``make flow`` on commit 48d22f4) against
       21,580 before it, so the part is still open (``logic_size``).
     - The flow's synthesis report (``make flow``), generic counts by module in Yosys.
   * - Z7
     - After the estimate the ratio of true to estimated KDCO reached 1.131 at ss and FCW 8.
     - medium
     - Open. A second pair of counts 96 codes apart, centred on the code found, brings tt and
       ff within 3% but leaves ss at 1.10 and 1.15, because the loop locks beside the fine MSB,
       whose single step (14.65 MHz) is far above the band's mean step (8.5 MHz). No chord 96
       codes wide can show that slope (``z7_estimate_ratio``).
     - The model bench's ratio at FCW 4, 6 and 8 at every corner, and the ``bandwidth`` row with
       the estimate forced 10% either way.
