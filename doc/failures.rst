Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. The run that
showed it is named, and every figure comes from a schematic (ngspice) run unless it says model.

Logic
-----

Gear change added 64 FCW to the integrator
   The bumpless term sat in a conditional whose other branch was an unsigned zero, so the
   arithmetic shift became logical. The term now has a signed zero of its own. Found by the
   Verilator known-answer test of the loop filter.

Every negative G saturated to +2048
   The gain limit was compared with unsigned bounds. The bounds are signed now. Found by the same
   test.

An in-band word step left a 0.25 UI phase error
   RR took the new word one ckr edge before the feed-forward reached the DCO. RR now takes the
   word two edges late, and the peak error of a 0.2 step is 0.15 UI (Verilator closed-loop test,
   stand-in DCO).

Two ckr edges 4 ps apart in the cosim
   An adc_bridge with in_low below in_high passed an unknown level through the logic's clock.
   Equal thresholds at vdd/2 fixed it.

Fine code moved on the falling edge of ckr
   d_cosim's default output delay is 1 ns. The model line sets delay=10p.

Sign-sign LMS learnt the wrong dither gain
   It settled at 0.026 UI against a true 0.015 UI. LMS on phiE times (2d - 3) settles at
   0.0144 UI at FCW 6.0371 (Verilator closed-loop test). At exactly FCW 6.0 the noiseless stand-in
   still drifts to about 0.023 UI, because the dither spans less than one TDC step and the
   quantiser's output is correlated with it. The model bench with seeded DCO noise will show
   whether that costs jitter.

False slip after a realignment
   The lock detector reads the registered phiE, so it saw a 2.3 UI jump on the cycle after RR was
   realigned and flagged a slip. Its pause after an alignment is now one cycle longer (logic
   bench, model).

phiE of -5.5 UI after a preset start
   The word reached the core one cycle late while the sequencer was idle. In the idle state the
   core now takes the word straight from the register (logic bench, model).

Model dither one edge late
   In Verilator the intra-assignment delay in the TDC model used the previous edge's dither
   code, so the learned dither gain drifted to zero. The delay is now passed to a task by value.

Icarus crashed on the parameter reader
   vvp failed on string indexing in the model's parameter reader, and ``$isunknown`` flagged known
   values. The reader parses only the key's own line, and the unknown checks compare the reduced
   XOR with x.

Saturation exit restarted its count
   A count of consecutive saturated fine codes kept restarting because the code bounced off 127
   while the phase error built up. An up and down count still left tracking 36 cycles after the
   first saturation, against the logic bench's bound of 12. The loop filter now keeps a running
   mean of the phase error (weight 1/8), and a rail counts as saturation once that mean has
   pointed into the rail by over 1/32 UI for 64 cycles. A drift sets it long before the code
   reaches the rail, so the case leaves tracking one cycle after the first saturation. The
   64-cycle wait is needed because a reference step also sets the mean, for 26 to 63 cycles
   after steps of 0.25 to 0.75 UI (``tests/rtl/tb_saturation.sv``).

Holdover code at FCW 4.0
   Restoring the last instantaneous code moved the fine code by 4 LSB when the reference came
   back. The watchdog now restores the mean of the last 16 locked cycles, which gives 3 LSB.
   One TDC step through the proportional path is 3.1 fine LSB at 2 GHz, so a bound of 2 LSB on
   the fine code could not be met. The case is now judged in the loop's own terms, no loss of
   lock and \|phiE\| within 1/4 UI after the return, and passes at 16 phases on every corner's
   set.

An in-band move left up to 0.4 UI of phase error
   The feed-forward used the gain of the old word, while the code moves along the secant between
   the two words, so a move of 8% at ss missed by 7% of 46 LSB and phiE reached 0.39 UI after
   the first settle (logic bench, model, fitted ss set). The word now waits for its gains and
   moves through G_est r_old r_new, and the band-end moves stay within 0.120 UI.

Gain estimate off the locked code
   At tt and FCW 8 the estimate's secant from fine 16 to 112 was 12.5% above the slope at the
   locked code (band 3, fine 101), because the slope goes with the square of the frequency.
   The estimate now also gives its mean word, and G is scaled from it to the word (logic bench,
   model).

Integral wound up on a rail in acquisition
   A 0.75 UI reference step in acquisition at ff (fine 105, G near -370 LSB per FCW) drove the
   proportional path past the top rail, the integral grew there, and phiE stood near 0.4 UI for
   over 96 cycles. The integral no longer grows into a rail that the code sat on at the last
   update (logic bench slips, ``tb_loop_filter``).

A port default overrode the testbench in Verilator
   While ``heist_logic`` gave its slip enable a default of 0, the signal of ``tb_closed_loop``
   that drives it through ``.*`` read 0 in Verilator although the testbench set it to 1, so no
   slip was caught. The port has no default now.

Bandwidth over 12 MHz
   With the tracking alpha at 25/256 the model bench gave 12.23 MHz at tt and 12.12 MHz at ff.
   The code reaches the DCO 1.2 to 1.45 cycles after its sample, not the one cycle that the plan's
   10.2 MHz assumed, and the gain estimate, taken between fine codes 16 and 112, differs from the
   gain at the settled code by 5 to 14%. With the 10% estimate error that the bench injects, the
   loop-gain ratio spans 0.87 to 1.15. Alpha is now 23/256, which the z-domain model puts at 8.3
   to 11.7 MHz over that span.

TDC
---

Slow SR latch
   With 1-fin rvt pull-ups the falling output waited for the rising one, and the outputs took 65
   to 81 ps after fref_d at tt for a 100 mV input. Pull-ups of 2 lvt fins and series pull-downs
   of 3 lvt fins bring it to 45 to 61 ps (``benches/tdc_unit.py``, tt).

Slow regeneration near a threshold at ss
   A 10 mV input needed 129 ps at ss and 125 C. An lvt cross-coupled pair, a 6-fin lvt tail and
   a 3-fin lvt input pair bring it to 96 ps (same bench, ss).

Unequal dither steps
   Loads of 0.75 and 1.5 fF on 1- and 2-fin switches gave steps of 3.7, 5.0 and 4.2 ps at tt,
   because the delay grows faster than the load. Loads of 1.0 and 1.75 fF on 2- and 4-fin
   switches give 5.8, 5.1 and 5.8 ps.

Settling near a threshold is still over 100 ps
   Within 0.75 ps of a code threshold at tt, and 3.6 ps at ss, an output settles in up to 218 and
   226 ps. That is inside the ckv period that the retimer guarantees at 4 GHz, and ``make sweep``
   checks it against the ckr arrival. A faster sense amplifier is the next step.

Clock switch and spine
----------------------

Kit buffer would not start
   A kit BUFx2 with its input low failed its operating point (NaN in gmin stepping), because of
   its 0.03 ohm extracted resistors. The switch bench raises resistors below 1 ohm to 1 ohm in its
   run-time copy. The loop starts from initial conditions (``uic``) and uses kit inverters.

Switch and spine together would not start
   The operating point failed at some corners, and each solver option fixed one deck and broke
   another. The bench ramps every supply from 0 V over 20 ps, so the operating point is at 0 V.

Floating flop output in the switch
   The last flop stage floated while its clock was low, which left the operating point undefined
   and gave the reference side a 1 ns hold. A keeper driven from the latch output put the old
   value back when the latch opened, so the switch never changed source. Each flop output now has
   an inverter and a weak keeper inverter that the flop overrides. The keeper was first a 60 nm
   device, which the kit cannot draw, and is now three 1-fin 20 nm gates in series.

Spine mismatch
   With lvt stages of 24/30 fins the worst of 8 seeds at tt gave a 5.2% duty error and 10.4 ps of
   skew. slvt stages of about five times the fins give 1.9% and 2.8 ps with the same device count.
   At ss the worst seed still gives 3.05% (``benches/spine_unit.py``, seeds 1 to 8), so the shared
   input, trunk and first split must grow.

Switch duty distortion
   The DCO path gave +1.0% at tt and +1.76% at ss, and the reference path -0.8 to -1.05%. Output
   pull-ups of 5 and 6 fins and a 6-fin reference pull-down kept every corner within 0.5%.
   After the merge was rebuilt as three NAND2 gates, a 16-fin output pull-down gave +0.54% at ss
   and 125 C. 18 fins give -0.17 to +0.24% at every corner and temperature
   (``benches/switch_unit.py``, group dco). A 4-fin pull-up in the DCO gate overshot to -0.79%.

The reference moved every leaf edge
   The merge was one AOI22 with the fref pair stacked under the ckv pair, so with the DCO
   selected the idle fref changed the pull-up strength and loaded gate_b. Leaf0 edges moved by
   2.35 ps (rising) and 6.21 ps (falling) between the fref levels at tt and 4 GHz, a spur of
   -34.3 and -25.6 dBc. The merge is now NAND2(ckv, ack) and NAND2(fref, en_ref) into a NAND2, and
   the gated fref passes two inverters before the merge. The split is below 0.001 ps at every
   corner (``benches/switch_unit.py``). ack also had to be static with a copy of its own for the
   DCO gate, because a floating ack carried the fref flop's switching into the DCO path.

Select sweep tested one timing
   4 GHz is locked to 500 MHz, so moving only the select time always met the same ckv phase. The
   ckv phase now moves with each case.

DCO
---

Varactor range too small
   Plain 20 nm varactors changed their capacitance by only about 1.9 times between off and on.
   pfet varactors with 200 nm gates (coarse) and 100 nm gates (fine) gave the range, but the kit
   has one gate length, so those devices rested on the model's extrapolation and could not be
   drawn. Both banks are now ideal capacitors behind kit nfet switches at 20 nm, which change
   their load about 22 to 43 times, and they scale together over the corners.

Fixed gate loads stopped the ring at ff
   MOS gate loads with drain, source and bulk on a rail gave a singular matrix at their internal
   drain node and "timestep too small" at ff and -40 C. They were removed, and the top band is set
   by 3-fin coarse switches and 14-fin cross-coupled pairs instead.

Band overlap of 23.4% at tt and -40 C
   The binary steps of the switched banks gave a large step between bands 15 and 16. Coarse bits
   3 and 4 were trimmed and the fine capacitors raised by 2%, which gives 26.4%.

Duty window past the data
   The transient stop was printed to six digits and fell short of the last slot's end, so the DCO
   bench exited with an error at tt and 125 C. The window is now clipped to the last sample.

Ring latched in its common mode
   With cross-coupled pairs at half the stage strength, the latched common-mode state held at ff
   and -40 C (no oscillation in 10 ns) and took 4.3 ns to escape at tt. Pairs of 12 fins, three
   quarters of a stage, start the ring from that state at every corner, for 9% of the top
   frequency.

Slow ckv edges
   A 2-fin and 8-fin buffer gave a 17.7 ps rising edge at 4 GHz. A 3-fin and 12-fin buffer gives
   12.8 ps.

ckv duty of 48.0 to 48.7%
   The single-ended buffer on p0 gave unequal edges. The buffer is now differential (p0 and p4
   drive two halves with cross-coupled keepers, one half into a dummy load), which gives 49.85 to
   50.07% at 3 and 4 GHz at every corner and temperature (DCO bench).

Bands measured out of order
   The cb4 line (1024 fins of 200 nm varactor) takes about 0.5 ns to settle through its driver,
   and bands 16 and 17 were measured before it had. The characteriser now waits after each code
   change in proportion to the weight of the bits that changed.

Operating point at some codes
   A deck that started at cb = 13, fb = 127 failed its first time point at tt. Every deck now
   starts at code 0 and moves to its first code after 50 ps.

Counter and retimer
-------------------

No operating point
   ngspice failed gmin and source stepping once one TSPC flop fed another, because the BSIM-CMG
   model adds no conductance across its junctions and a node between off devices has no DC
   value. A 100 Mohm (times res_scale) bleed to vss on every internal net fixes it, at about
   15 mV/ns of droop on a dynamic node.

Carry chain too slow
   The first counter counted only to 6.1 GHz at tt, because the carry passed four 1-fin gates.
   Carries taken straight from the flop outputs with 2-fin first stages settle in 48 ps, and the
   counter counts to 11.6 GHz at tt, 8.1 GHz at ss and 16.6 GHz at ff (``benches/counter_unit.py``).

Glitch on a held rv bit
   An rv bit that stayed high dipped 225 mV at tt when ckr rose, from charge sharing with the
   stack node under the clocked device. The clocked device now sits at the bottom of the stack,
   and the dip is about 135 mV.

Loop
----

Loop deck found no operating point
   The whole loop failed gmin stepping on the varactors' internal nodes. The loop, the sweep and
   the characteriser start from initial conditions (``uic``) with the ring phases set to the
   differential mode.

Lock run held in the tracking gear
   With 24 cycles of acquisition gear, the tracking gear's slow integral left phiE near 0.19 UI
   for over 100 ns (transistor lock run at tt, preset 21 LSB off in the loop's own environment).
   The lock run now stays 64 cycles in the acquisition gear and locks in about 60 ns.

Parity read on its own transition
   The fref_d sweep at 4 GHz and tt found thetaV one UI low on one sample. lsb_fall changes about
   4 LSB after mid-period there, on the boundary where the logic began to read it (c = 12). The
   windows moved to q_lsb for c in 7..14, q_lsb_fall for c = 15 and its inverse for c in 0..6,
   which leaves 2 LSB or more from each copy's transition for delays of 0.05 to 0.3 UI.

Timestep too small at a 10 ps maximum step
   A loop run with a 10 ps maximum step stopped at the first fref_d edge with the sense
   amplifiers regenerating. The loop runs with a 5 ps maximum step.

Timestep too small at ff
   At ff and -40 C trap integration stops the lock run at 39 ns and the in-lock run at 47 ns, with
   the step collapsing to 1e-23 s ("cause unrecorded"). An earlier deck stopped at 7 ns. The stops
   repeat to the picosecond from run to run. The same deck without the logic's XSPICE outputs runs
   through, and slower edges on those outputs (20 ps instead of 10 ps) moved the stop but did not
   remove it. Damped trap (xmu 0.45) stops the lock run at 163 ns, after the magnitude of phiE has stayed within
   1/8 UI from 57 ns, and gear runs the in-lock run through at three times trap's CPU. Every stop
   falls 40 to 55 ps after a rising fref edge, as the TDC's sense amplifiers fire. Single-thread
   runs of the ff lock deck tried bridge delays off the logic's 1 ps grid, rshunt, KLU, a larger
   pivot threshold (pivrel), KLU with pivrel, and the kit cells' CDL view in place of their
   extracted view. Each still stopped at such an instant, between 9 and 101 ns. The cause inside
   ngspice is not found. The loop bench reruns a stopped lock run with damped trap only (gear would
   need over an hour of CPU at ff), and a stopped in-lock run with gear and then damped trap, and
   says which it used. The cause was then traced to a restart fault in ngspice 45: after a failed
   Newton step the OSDI BSIM-CMG instances restart every retry from the diverged iterate, not
   from the last accepted solution, so each retry fails down to the step floor. A smaller maximum
   step makes the first failure unlikely. Every loop deck now runs with trap and a 3 ps maximum
   step, with no retries by other methods, and the 45 ns ff slices of both decks run through.

Characteriser and tile disagree by 3.5%
   The first lock runs started 35 LSB from the lock code instead of 16, because the DCO bench's
   stand-in loads load the ring less than the real TDC, counter and switch (3.127 GHz against
   3.030 GHz at band 10, fine 32, tt). The loop bench now takes the fine code and the gain from
   two 8 ns runs of the whole tile with the logic holding a code.

Sweep lost its logic in a folder with capitals
   The first CI run of the sweep, in a folder whose name had capital letters, loaded no logic:
   ngspice lowers the case of d_cosim's ``sim_args``, so the absolute path to the compiled logic
   did not exist, the codes floated and the pre-run found no ckv edges. The sweep now gives the
   path relative to the deck's folder, as the loop bench does.

Bands out of order with kit inverters on the bank lines
   With the bank lines of the DCO bench driven by 3-fin kit inverters, as in the loop, the
   characteriser measured before the coarse lines had settled (the cb4 line carries 1024 fins of
   200 nm varactor), and bands 7 and 8 came out of order at every corner, so the bench failed.
   The bench drives its lines with kit BUFx4 buffers again and holds each code long enough for
   them. In the loop the coarse code is static and the fine lines are light, but the coarse
   lines' settling through the kit inverters is long and must be allowed for by the band search.

Sweep could not run its DCO step
   The CI run of ``make check`` stopped the sweep within a second: the DCO bench's characteriser
   drives the bank lines with kit BUFx4 buffers again, but the sweep handed it a kit-cell file
   with the inverter only, so ngspice found no BUFx4. The sweep now extracts both cells.

Sweep walk too short at 3 GHz
   In a clean-clone run of ``.ci/run`` the 3 GHz segments walked 0.81 to 0.83 ps a sample instead
   of 0.9 ps, which left 9 gaps of up to 2.36 ps between segments. The 14-cycle pre-run measured
   T from 4.7 to 12 ns (333.744 ps), while the segments, measured from 6.7 to 89 ns, saw
   333.771 ps: the ring's period was still moving, most likely with the coarse lines settling
   through the kit inverters. The sweep now measures T again in a run of a segment's length and
   window, and plans the segments from that.

Lock-run watcher crashed on an empty trace
   Icarus writes the trace header only with the first row, so the watcher that stops the lock run
   once it has settled read an empty file and left ngspice running. Incomplete lines are ignored,
   and ngspice is ended on any error.

Count compared as whole edges
   The ckv waveform's edge lags the TDC's code 0 by 30 to 50 ps, so a plain count comparison
   flagged cycles where a ckv edge sat next to fref_d (5 edges against an RVn step of 6 at tt,
   cycle 20). The check now compares the advance of the count plus the code with the advance of
   the edges plus the fraction.

Decisive sweep walked too far
   Its first clean-clone run failed 4 of 22 cases. The switched DCO banks settle over the first
   tens of nanoseconds, so the short pre-run's period (500.285 ps at 2 GHz) was longer than a wrap
   window's (500.21 ps), and the windows walked 1.12 to 1.14 ps against the 1.0 ps limit. The
   coarse walk also over-covered by 9% at 4 GHz, and a wrap seen by two segments 4.9 ps apart was
   counted twice. The windows are now planned with the coarse runs' period and sized for a 0.6 ps
   walk, and wraps closer than half a period are one wrap (``doc/sweep.rst``).

Parity sample in its own transition at ss and 4 GHz
   The whole fref_d sweep at ss (``benches/sweep.py --corner ss_0p665_125c --jobs 4``,
   schematic) failed at 4 GHz with 16 bad steps: over about 7 ps of fref_d, in two places, the
   code stayed at c = 15 and the parity sample read 0 on every sample while the count's parity
   alternated, so thetaV stepped by -1 and +1 UI in turn. At c = 15 the phase detector reads
   ``q_lsb_fall``, chosen at tt to lie far from its own transition (the windows moved from 4..11
   to 7..14 after a failure at c = 12 there). At ss and 125 C the counter's LSB copies move
   later against the ring, and at 4 GHz a period is short enough that the falling copy is still
   moving at c = 15. A fixed split of the codes between the two copies has about three codes of
   room at 4 GHz, less than the shift between tt and ss (design review, W2). In a locked loop at
   ss and 4 GHz each pass of fref_d through that window would put a false 1 UI into phiE. The
   copies' lag in codes follows the coarse band, so the split now follows it: below band 6
   ``q_lsb`` is read at c = 15, and at band 0 also at c = 0 (``doc/sweep.rst``).

Cold bank nodes in the sweep decks
   With the new split the whole ss sweep at 4 GHz still failed 2 steps of -1/16 UI, each at the
   first judged sample of a segment, which read one code late. The sweep decks started the off
   bank switch nodes at 0 V, so the ring's period drifted over the warm-up. They now start warm
   as the loop decks do, and the same sweep passes every case. Warm, the ring at ss and 3 GHz
   drifted the other way, by about 0.07% over the 390 ns long pre-run, and the pre-run's count
   of ckv edges, planned from the short pre-run's period, ran past the end of the run. Each run
   now counts edges for a ring up to 1% slower.

Preset search bounced between two bands at ff
   With the new DCO, 3.0 GHz falls at fine 110 of band 16 and fine 17 of band 17, so the preset
   search moved between them and failed. It now falls back to the band with the most room.

Model response one cycle late
   The model showed the reference step one cycle after the transistor trace did. Each response
   is now aligned at its own step.

Tile decks started with cold bank nodes
   The model's step response differed from the in-lock run at ss by 25.00% of the step (limit
   20%), with the model 1 to 2 TDC codes above the tile throughout. Every tile deck starts with
   uic, so every node but the ring's phases starts at 0 V. An off bank switch leaves its
   capacitor's node without a DC path: where the phase starts high, the node is driven below
   ground when the phase falls, the off switch conducts, and the ring pumps the node up over
   tens of nanoseconds. The DCO alone at ss and 125 C (band 2, fine 63, schematic) sped up from
   3.0044 to 3.0094 GHz between 2 and 95 ns and was still moving, while the preset runs measured
   the tile between 3 and 8 ns. Started with each off node at its phase's start level (the
   capacitor uncharged, as in a DCO that has run for a while), the same DCO moved from 3.0161 to
   3.0150 GHz over 50 ns. Every tile deck of the loop bench now starts so, and with the preset
   of the next note the figure is 8.33% at tt, ss and ff (``signoff sim ... loop --corner
   CORNER``, one run a corner, schematic against model). In the tile itself the pump still
   moves the frequency for about 100 ns after a bit turns off (design review, W1).

In-lock run started off its code
   With the warm start the ss in-lock run reached 0.14 UI one cycle before its step (bound 1/8
   UI), so it gave no cycle_errors: its preset, fine 64, lies on the line between the tile's
   frequencies at fine 32 and 96, and the tile at fine 64 ran 1.55 LSB slow (2.9926 GHz), where
   bit 6 turns on. The cold start's speed-up had hidden it. Across such a bit the gain does not
   tell the neighbour's frequency either, so the tile now runs at the chosen code and both
   neighbours, and the preset is the nearest of the three (fine 63 at ss, 3.0019 GHz).

Model bench
-----------

Model bench stopped at the first case without a figure
   Two fine-bank slips (bit 6 capacitors copied from bit 5, and bit 5 from bit 4) moved the loop
   far out of its rows at tt (a gain ratio of 2.7, and 39.6 MHz at FCW 6), but the bench raised
   an error on a later case (no lock at FCW 4, and a band change during a step response), so
   nothing was printed and the run counted as a crash. A case whose loop gives no figure is now
   listed as a miss, every other case still runs, and only the rows that the miss touches stay
   unprinted, which signoff fails as not measured. The bench exits non-zero only when a
   simulation or a model run fails.

A heavy fine MSB left holes in the band
   With every bit-6 capacitor 15% heavy (``signoff sim ... model`` at tt on the patched copy),
   the frequency falls by about 11 LSB where bit 6 turns on, so about 10 LSB of each band can't
   be reached. The loop took an in-band move as out of band, so the bench printed no bandwidth.
   In model runs on the ss fit with the bit-6 weight scaled by 1.125, the loop sat in the hole at
   FCW 6 and 8 and never settled the word step from 4 to 8. The circuit fault of the model
   bench is therefore a light bit 6 (7/8 of its capacitor), which folds the band instead of
   leaving holes. On the patched copy at tt the fit reads bit 6 as 1.71 times bit 5, every case
   locks, and the bandwidth is 12.74 MHz against the 12 MHz limit (``signoff sim ... model``).

Model started unlike the transistor runs
   The model's step response differed from the in-lock run by 24.47% of the step at ss (limit
   20%). Three differences in how the two runs started, found by comparing the traces cycle by
   cycle: the logic left reset with the dither on, so the PRBS ran 24 codes ahead through the
   register writes; the model preset its fitted dither step (9.33 ps at ss) where the loop bench
   presets 5 ps; and the step landed one cycle late. The model now leaves reset with the dither
   off, uses the loop bench's preset and steps on the cycle asked for, and the dither codes then
   match on 50 of 50 cycles. On the saved traces of the clean-clone run this gives 8.33%, 16.67%
   and 8.33% at tt, ss and ff (was 12.07%, 24.47% and 8.33%). What is left at ss comes from the
   tile: its DCO speeds up by about 0.15% over the first 30 ns, because the off coarse-bank
   switch nodes start at 0 V and pump up to about 0.2 V, which neither the preset search nor the
   fit sees.

Model lock time counted its register writes
   The settling run counted from the start of the model run, so it included about 63 ns in which
   the model writes its presets through the register port, which the transistor decks preset at
   reset. It read 134 ns at tt and 220 ns at ss against 67.65 and 119.53 ns on transistors. It
   now counts from the first loop cycle, plus the time that the in-lock run on transistors takes
   to reach its first loop cycle, which gives about 71 ns at tt and 120 ns at ss on the same fits.

Noise budget
------------

Charge kicks carried half their charge
   The triangular kick had the height of a rectangle, which understated the impulse sensitivity
   by 2 and L(f) by 6 dB. The check against injected white noise found it, and a test now checks
   each kick's charge.

Noise operating point failed on the fault
   In the clean-clone run of ``.ci/run`` at commit 7cd5d89 the model bench on the fine-bank fault
   stopped at ff, because the operating point of the pinned ring failed at two of its 64 bias
   points (gmin and source stepping both failed), so ngspice wrote no noise there. An off bank
   switch leaves its capacitor node without a DC path. The noise deck now sets rshunt to 1 TOhm,
   which moved the summed white and flicker noise of the clean tt deck by less than 1e-9 and let
   every bias point of the faulted ff deck converge. In the next clean-clone run (commit
   74798b6) the fault gave 12.70 (tt), 2.57 (ss) and 12.67 MHz (ff) and was caught.

Ring drift read as sensitivity
   The switched banks let the ring's period drift slowly, which gave an impulse sensitivity of one
   sign and -73.6 dBc/Hz. The kicked run is now compared with the same run without kicks.

Named sources left a third of the jitter unexplained
   At tt the DCO, TDC and fine-code terms added to 1.84 ps against a total of 2.82 ps (model,
   estimate). The two quantisers do not add in power: the fine code's leftover frequency error
   walks the phase inside one TDC step, and the loop sees it only when the phase crosses a
   threshold, so a wander of up to a step stays in band. Each set of sources now runs on its own
   and the cross terms are listed, which at tt gives 1.21 and 1.00 ps for the quantisers alone
   and 2.97 ps together (model bench at tt, ``signoff sim ... model``).

Settling timed on the DCO
   The word step was timed on the DCO's frequency, while the spine stays on the reference for
   about 150 cycles of a relock in another band. On the spine's clock the 4.0 to 8.0 step takes
   342.5 ns at tt against 265.4 ns on the DCO (model).

Model comparison rounded to TDC codes
   The model comparison read the logic's phiE on both sides, which share the PRBS and the
   dither, so it could only take the values 0, 8.33, 16.7 and 25% and read 8.33% at every
   corner. It now compares the DCO's own phase and fits each side's loop gain (tt 2.94%, ss
   4.99%, ff 6.58%, with the model's gain 3.7 to 8.1% below the transistors', model against
   schematic on the in-lock runs of the clean-clone run at commit 853ced1 and a loop bench run
   at ss).

Budget refused a fine bank that steps back
   The fault that makes the fine bank's bit 6 light (``tests/faults/dco_fine_msb_light.patch``)
   stopped the model bench in the noise budget, which required the fitted fine bank to fall at
   every code, so the fault gave no bandwidth figure and was counted as not caught. The budget
   now locks at the first code that steps down across 3.0 GHz, as the loop does coming from the
   low codes.

Leaf duty with mismatch at ss
   The first spine bench (the DCO at its 4.0 GHz code, the switch and the spine, 15 mV on every
   device of the ckv buffer, the switch and the spine, seeds 1 to 16) gave a worst leaf duty
   error of 3.74% at ss and 125 C (seed 1, leaf 6). The one-sigma shares over the seeds were
   0.65% in the ckv buffer, 0.55% in the switch, 1.1% in the spine's common path and 0.7% in the
   spread of the leaves. Larger devices moved little, because each slvt stage costs 0.15 to 0.3%
   per 15 mV whatever its fins. Attempts at ss and 125 C: slvt ckv buffer 3.47%, trunk driver at
   the trunk's midpoint 3.39%, a mesh at the leaf-wire roots 3.22%, every driver 1.5 to 2 times
   larger 3.37%, ties between the split outputs 3.25%, and the input stage and leaf drivers
   removed 2.85%. With the sizes settled the worst of seeds 1 to 16 is 2.45%. These seeds were
   used while the chain was designed. Seeds 17 to 80, which were not, give 3.79% (seed 53) and
   five of 64 above 3% at ss and 125 C.

Timestep too small at ss after the spine changed
   With the new spine, switch output and ckv buffer the ss in-lock run stopped at 48.25 ns with
   the step at 4e-24 s, at the logic supply's ammeter, in the clean-clone run at commit 4049ce5.
   The same deck at a 2 ps maximum step runs through that instant, so a loop run that ngspice
   stops this way now runs once more at 2 ps, and fails if that run stops too.

Sweep windows walked more than 1 ps
   In the same run the wrap windows of the ss samples at 4 GHz walked 1.03 and 1.04 ps a cycle
   against the sweep's 1 ps, although every sample decoded (no bad step). The windows had aimed
   at 0.9 ps on the coarse runs' period, and these window runs came out 0.04 ps a period faster.
   They now aim at 0.75 ps.

Stop request inside a running ckr cycle
   The watchdog's stop set the ckr-domain hold request asynchronously, so that the filter froze
   from the first ckr edge after the reference returned. A gap of 18 to 26 ns at FCW 8 returns ckr
   before the watchdog's count ends, and the request then rose 1.357 ns into a live ckr cycle
   (Icarus run of ``heist_top``), where it could split the sequencer's move from track to
   holdover. The request now passes two ckr flops. Over the two edges that run before it, the
   DCO keeps the hold code through the code mux, and the filter and the dither gain are rolled
   back to their state before those edges. Without the rollback the filter changed across
   holdover in the stop case at every set and in 8 to 22 of each set's gap runs at FCW 6 and 8
   (logic bench on a copy with the rollback unconnected, which is now the logic fault).

Restore code sampled once across the crossing
   The watchdog took the restore code from the ckr domain with a single div16 sample at the stop,
   which a change of the code from 63 to 64 could split into 0 or 127. It now follows the code
   on div16 behind a first flop and takes it only when two successive samples agree.

Disable ignored in five states
   Switch, search, estimate, acquire and track never read CONTROL.enable, and a disable in
   holdover resumed to idle with the spine still on the DCO. Every state now goes to idle when
   enable is clear (once the reference is back), and idle moves the spine to the reference.

Force cut a running reference pulse
   The switch's force cleared the reference enable at once, which a stopped reference needs. When
   the watchdog raised force just after the reference had returned, a force edge 17 ps after a
   fref rise left a runt peaking at 23% of the supply on every leaf, and one 13 ps after a rise
   lost that reference pulse (switch bench at tt and 125 C with force at 16 phases of a running
   reference, before the mend). The clear now acts only while fref is low, or once fref has
   stayed high for a delay from a chain of stacked gates (201 ps at ff and -40 C, 391 ps at ss and
   125 C), and holds itself until force falls. The shortest cut reference pulse is then 192 ps at
   ff and -40 C, and every shortest leaf pulse is again a DCO half-period.

A step met a drive still set from acquisition
   With the narrow loop filter (12-bit error, coefficient registers, 5,601 generic cells) the
   logic bench failed ``slip_track_60_step0p75`` or ``move_step0p75_12`` and ``_16`` at ff: a
   0.75 UI step in tracking put the fine code on 127 while the drive had been set for 64 cycles
   since acquisition, so the sequencer took it as saturation and searched. The old filter fails
   the same cases when the bench's start is delayed by 3 to 12 cycles, so the rule was weak
   before. Three changes were tried on the merged logic: a rail count that rises on rail cycles
   and falls on others (4), the code held on the rail for two cycles, and the drive count
   restarted on a phase error beyond 1/8 UI. The first two left the drift cases
   (``S2_saturation_leaves_band``, ``drift_*_leaves_band``) 24 to 66 cycles late against 12, the
   third never left the band in ``pinned_*_leaves_band``. The rule now also asks that the
   integral's own code lie within eight codes of the rail (the guard of the in-band prediction),
   which a drift and a pinned code meet and a proportional kick does not. With it and the narrow
   filter the logic bench passes every case, the three 0.75 UI step cases at ff among them, and
   the drift, pinned and edge cases of ``tb_saturation`` still pass (logic bench and RTL tests
   on the branch that landed the narrow filter).

A bridge rounded finer lost lock after one holdover gap
   The filter's carry-save form first rounded the gear change's bridge coefficient K_B to the
   integral step's finer LSB (2^-22 code). The integral then sat 0.006 codes away from the form
   with K_B rounded to the integrator's LSB, and the logic bench failed ``move_gap_80_80_29ns`` at
   ss (an in-band word 80 cycles before a 29 ns gap at FCW 8, lock lost after holdover). K_B is
   now rounded to the integrator's LSB, and an equivalence run of 2,000,000 random cycles against
   the filter's two-adder form gives equal codes, drive and rail flags on every cycle. That one
   case turned on so small a change, so the lock detector's margin after a gap at ss is thin.

Second estimate pair bounded by the fine MSB
   A gain estimate that counts a second pair of codes 96 apart, centred on the code that the
   first pair finds, brought the ratio of true to estimated KDCO within 3% at tt and ff, but left
   ss at 1.10 (FCW 6) and 1.15 (FCW 8), because the loop locks at fine 61 to 66 beside the fine
   MSB, whose step is 14.65 MHz against 8.5 MHz on average in that band. It also made the word
   step about 570 ns long and moved the dither-gain checks at ff past their bound (model cases on
   the committed parameter sets). The serial estimate is kept out of the logic with it (pending
   ``z7_estimate_ratio``).

Dither-gain checks moved by the start-up's length
   ``R5_phase_step_dither_gain`` and ``R5_word_step_dither_gain`` at ff read 20.6 to 22.6% when
   only the gain estimate took longer, because the learned gain dips by about 20% during the
   transient after each step. Restarting the learning pause when a word comes into use did not
   change it (21.3%).

A gap's error reached the lock detector before the hold request
   A serial gain estimate (2,281 generic cells against 7,571, every output equal to the present
   module's over 119,532 estimates in an equivalence run, results 6 cycles later) passed every
   RTL test and kept the dither-gain checks at ff, but with the narrow filter the logic bench
   failed ``move_gap_80_80_29ns`` at ss. The error of the sample taken across the 29 ns gap,
   0.96 UI against -0.06 UI on the cycle before, reached the lock detector's jump test one edge
   before the hold request, so it counted as a slip and set lock_lost. With the filter before the
   narrow one and the present estimate, a wait of 9, 11 or 15 cycles added to the start-up
   fails the same point and one of 6 passes it, so it turns on where the gap leaves the phase,
   not on the estimate's arithmetic. A lock detector that keeps its
   decisions of the last two edges and rolls them back with the filter cleared the flag after
   the request, but the flag still showed for those edges. The serial estimate is therefore not
   in the logic (pending ``logic_size``, ``lock_gap_rollback``).

The phase stage held the code a sample late
   A first build of the loop's phase stage registers the rounded 12-bit error, decides a slip by
   a bit test of it in the filter stage and aligns RR on that same cycle, learns the dither gain
   from the registered error, and takes the gears 21/256 and 2^-10 in tracking, 48/256 and 2^-8
   in acquisition. In the model cases on the committed parameter sets the bandwidth stays within
   8.61 to 11.61 MHz and the peaking at most 1.022 dB, and the model bench gives 4.709 ps of
   jitter at ss (4.403 ps with one stage) and 3.523 ps at tt (3.130 ps), with the word step at ss
   541 ns (427 ns). The logic bench failed 46 checks. Most are slip cases whose check looks for
   the held code on the cycle of the slipped sample, which the stage reaches one edge later. One
   holdover slip (``slip_holdover_60_miss1``) was not seen and moved the code by 13 LSB, and
   ``tb_closed_loop``'s ``drive_quiet_on_slow_ramp`` saw the drive set on 5 of 600 cycles of a
   7.5 kHz a cycle ramp. The stage is not in the logic (pending ``logic_loop_stage``).

Flow
----

Synthesis ran past the flow's CPU budget
   With the platform's default operator mapping (Kogge-Stone adders, array multipliers) the logic
   gave 51k generic cells, and ABC's mapping was still running after 15 CPU-minutes flat with the
   speed script, and after 7 minutes with the area script or by module, when those runs were
   stopped (flow runs on the RTL of commit 2e1d942). The filter
   now multiplies the phase error by G once and takes both paths' products from it by constants,
   exactly as before (11.8k generic cells instead of 17.8k), the TDC decoder picks the nearest run
   in a tree instead of a linear scan, and synthesis maps multipliers by Booth. The restructured
   filter was compared with the previous one over 400,000 random cycles with extreme gains and
   phase errors (Icarus, no mismatch), the decoder over all 65,536 patterns (no mismatch), and the
   logic bench and the logic's testbenches give the same results as before. Booth multipliers
   with Kogge-Stone adders and ABC's 1.0 ns delay target still held ABC for over 20 minutes, so the
   flow keeps yosys's own adder mapping and ABC's area script, and synthesis takes about 4
   CPU-minutes.

Ripple adders in the filter path
   With that mapping every wide adder ripples through full-adder cells. The path from the TDC
   sample through the decoder, the phase detector and the filter to the fine code takes 10.7 ns
   at the slow corner, a setup slack of -9.53 ns against the 1.0 ns ckr after clock tree
   synthesis (flow run with ABC's speed script) and -9.97 ns with the area script. Setup repair
   cannot close such a gap: 610 repair iterations after the tree left the slack at -9.99 ns and
   ran for over six minutes. The repair is now bounded at 100 iterations and hold is repaired in
   a step of its own. The fix belongs in the logic (the filter pipelined behind the phase
   detector, X2 in the design review), which is not done yet.

Hold repair held back by setup
   After the clock tree the fast corner keeps -52 ps of hold on an rv input into the band
   search's theta register, whose clock arrives 142 ps after the port (STA of the flow's tree
   stage with placement parasitics, Sklansky run on the sources of commit e3b0c4f and its
   configuration change). The hold repair adds no delay where setup already fails, and the same
   rv bit starts the 10.9 ns path. With ripple adders the same stage gave -55 ps, and -130 ps
   with the planted fault that leaves hold repair out, so the fault is caught only once the
   design itself meets hold.

Detailed routing ran out of memory
   Three flow runs beside the doubled-wire benches took the machine's 23 GB, and the kernel
   stopped one detailed router (8.2 GB of its own) after 30 minutes. One flow run takes over 50
   minutes of wall time on 2 cores and over 70 CPU-minutes, most of it in detailed routing of about 30k cells, so the flow
   stays outside the sign-off until it fits.


Regular-threshold cells too slow for the phase path
   With the Sklansky mapping on RVT cells the flow's tree stage gave -9.73 ns. The same
   synthesised netlist with its cells renamed to SLVT gave -5.90 ns instead of -10.38 ns in an STA
   with no wires at the slow corner, so the flow now maps to SLVT cells (``ASAP7_USE_VT``) and the
   SDC takes the port buffer of whatever threshold is loaded. The decoder now finds the window of
   eight phases with the most ones instead of the run nearest the pattern, which is the same
   choice (all 65,536 patterns compared in Icarus, no mismatch) and takes 727 ps from clock to data
   instead of 971 ps in a module STA with no wires. A flow run with both, through the clock tree on the sources of
   commit 27c6ede, gave setup slack of -4.92 ns at the slow corner and -2.43 ns at the fast one, and
   hold of -36 and -42 ps (STA of its tree stage with placement parasitics), in 17.6 minutes of
   wall time and 27.5 CPU-minutes on 2 cores. Its typical leakage is 0.36 mW. With the rescaling
   of G in carry-save form and the decoder below (commit 54b4651) the same run gave -4.68 and
   -2.29 ns, hold of -66 and -60 ps, 25,895 cells and 20.9 CPU-minutes. The loop's path still has
   to be pipelined (Y1 to Y15 in the design review).

Generic synthesis stalled on the decoder's priority scan
   The first window decoder took the lowest best code by a loop that overwrote the code from code
   15 down to code 0. On its own it synthesised in a second, but inside the loop core the lint
   step's generic synthesis (``synth -top heist_top``) spent over 24 CPU-minutes in ABC, and the
   clean-clone run of ``.ci/run`` at commit ac47bbf was stopped there. The decoder now marks the
   first best window with a prefix OR and encodes it by OR trees, which gives the same code for
   all 65,536 patterns and synthesises the loop core in under 2 minutes (1 minute 14 s with the
   previous decoder). It takes 727 ps from clock to data against 657 ps for the stalled form.

Wide adders mapped as ripple chains
   With ABC's area script the flow maps every carry-propagate add and compare to a near-ripple
   chain of 30 to 36 ps a bit at the slow corner, even where the RTL spells out a prefix tree, so a
   52-bit sum alone fills the 1.0 ns cycle. The rescaling of G (``rtl/gain_scale.sv``) now divides
   by two quotient bits a cycle, builds the squared ratio and the ratio product as the digits
   arrive and the scaled gains four bits a cycle, all in carry-save form, and resolves every sum of
   52 bits or more over two cycles with the carry held between the halves. Its outputs equal the
   previous module's on every cycle (338,004 cycles with 8,609 completed moves and rescales, words
   and preloads at every offset of a running step, no mismatch), a word move still takes 30 cycles,
   and the logic has 25,646 cells instead of 30,233 after the flow's synthesis on SLVT cells (with
   the previous decoder). The gain estimate and the
   loop's path still need the same treatment or ABC's speed script.

Verilator builds slowed by the prefix adder
   The rescaling of G first wrote its prefix adder as a 64-bit function, called twelve times, and
   Verilator then took 47 s instead of 8 s to build a testbench with the logic. The adder is now
   32 bits wide, which still holds its widest operand (28 bits), and the build takes 17 s. The
   outputs equal the previous module's on every cycle (the same 338,004 cycles and 8,609
   completions, no mismatch). The sign-off's CPU in a clean-clone run of ``.ci/run`` rose from
   256.9 CPU-minutes at commit 7def7dc to 275.4 at commit e8d6c44 with every figure the same, and
   the narrower adder brought it only to 274.1 (commit 713f0ad), so the rest of the rise, which
   came with the new decoder and rescaling, is not traced yet.
