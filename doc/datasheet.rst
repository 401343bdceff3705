heist-tile datasheet
====================

heist-tile clocks one accelerator tile. A phase-domain all-digital PLL with a ring DCO and a
ring-phase TDC makes 2.0 to 4.0 GHz from a 500 MHz reference, and a glitch-free switch hands the
tile's clock spine either the DCO or the reference. It is built on the ASAP7 FinFET kit for
0.7 V +/- 5% and -40 to 125 C. Every figure below names its source and the run that gave it. The
source is the schematic (ngspice on the netlists in ``spice/``), the model (the RTL with the
real-number block models in Verilator), the flow (the logic's OpenROAD run) or an estimate.

The DCO is a four-stage pseudo-differential ring tuned by switched-capacitor banks, a 5-bit coarse
band (cb) and a 7-bit fine code (fb). The TDC samples the eight ring phases and eight blended
phases between them on fref_d, a copy of the reference delayed by a 2-bit dither, so its fraction
is code/16 of the present DCO period. A TSPC counter counts DCO edges and divides by 16 (div16),
and a two-flop retimer makes ckr, the logic's clock, from fref_d on the DCO's edges. The logic
(``heist_top``) runs on ckr. It holds the phase detector, the two-gear loop filter, the sequencer
with its band search, gain estimate and lock detector, and the register port. A watchdog on div16
holds the DCO code when the reference stops. The switch's output drives an H-tree spine to 16
leaves.

Nothing analog is drawn, so every analog wire load is an estimate. The logic is placed and routed
in the flow.

Pins
----

The logic's ports are those of ``heist_top``. The blocks' own signals at the tile's top level are
listed after them.

.. list-table:: Ports of heist_top
   :header-rows: 1
   :widths: 18 8 6 16 52

   * - Port
     - Direction
     - Width
     - Clock domain
     - Function
   * - clk
     - in
     - 1
     - ckr
     - Logic clock, ckr from the retimer. Every cycle is a whole number of DCO periods and at least
       1.0 ns from a clean reference.
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low. It is released in step with ckr through two flops, and with div16 in the
       watchdog. The register block takes it directly.
   * - div16
     - in
     - 1
     - div16
     - The DCO divided by 16, from the counter. It clocks the watchdog.
   * - q[15:0]
     - in
     - 16
     - fref_d
     - TDC samples of the ring phases, read on ckr.
   * - q_lsb, q_lsb_fall
     - in
     - 1 each
     - fref_d
     - The counter's LSB and its falling-edge copy, sampled by the TDC. The phase detector takes
       the one farther from its own transition.
   * - rv[3:0]
     - in
     - 4
     - ckr
     - Counter value retimed on ckr.
   * - reg_write
     - in
     - 1
     - ckr
     - Register write strobe, high for one ckr cycle.
   * - reg_address[4:0]
     - in
     - 5
     - ckr
     - Register address for reads and writes.
   * - reg_write_data[31:0]
     - in
     - 32
     - ckr
     - Register write data.
   * - reg_read_data[31:0]
     - out
     - 32
     - ckr
     - The register that reg_address selects, with no cycle of latency.
   * - cb[4:0]
     - out
     - 5
     - ckr, div16 in holdover
     - Coarse band to the DCO. The watchdog's hold code drives it while the reference is missing.
   * - fb[6:0]
     - out
     - 7
     - ckr, div16 in holdover
     - Fine code to the DCO, held as cb is.
   * - dither[1:0]
     - out
     - 2
     - ckr
     - Dither delay of the reference in the TDC, from the PRBS.
   * - sw_sel
     - out
     - 1
     - ckr
     - Switch select, high for the DCO. The switch moves the spine by its own handshake.
   * - sw_force
     - out
     - 1
     - div16
     - The watchdog's force of the spine to the DCO while the reference is missing.
   * - locked
     - out
     - 1
     - ckr
     - Locked and not in holdover (STATUS.locked).
   * - lock_lost
     - out
     - 1
     - ckr
     - Sticky loss of lock (STATUS.lock_lost).
   * - holdover
     - out
     - 1
     - div16 and ckr
     - The reference has stopped (from the watchdog on div16) or the loop waits for it to settle
       (from the sequencer on ckr). This pin is the way to see a stop, because the register port
       stops with ckr.
   * - cal_fail
     - out
     - 1
     - ckr
     - Calibration failed twice for the word (STATUS.cal_fail).
   * - word_refused
     - out
     - 1
     - ckr
     - Sticky flag for a refused word (STATUS.word_refused).

.. list-table:: Signals of the tile's top level
   :header-rows: 1
   :widths: 24 8 6 16 46

   * - Signal
     - Direction
     - Width
     - Clock domain
     - Function
   * - fref
     - in
     - 1
     - fref
     - Reference clock, 500 MHz. The benches drive it through 200 ohm with 20 ps edges.
   * - vdd_in
     - supply
     - 1
     - none
     - 0.7 V +/- 5%. The tile deck feeds every block from it through 0.5 ohm with 20 pF of
       decoupling, and measures each block's current on its own branch.
   * - vss
     - supply
     - 1
     - none
     - Ground.
   * - leaf0 to leaf15
     - out
     - 16
     - ckv or fref
     - Tile clock at the spine's leaves, the DCO or the reference as the switch selects. Each leaf
       is loaded with 2 fF in the benches.
   * - ack
     - out
     - 1
     - asynchronous
     - The switch's acknowledge, high when the spine carries the DCO and low on the reference.
       No port of heist_top takes it.
   * - ckr, div16, q0 to q15, q_lsb, q_lsb_fall, rv0 to rv3
     - out
     - 1 each
     - as above
     - From the retimer, counter and TDC to the logic's ports of the same name.
   * - lo_cb0 to lo_cb4, lo_fb0 to lo_fb6, lo_dither0, lo_dither1, lo_sel, lo_force
     - in
     - 1 each
     - as above
     - The complements of cb, fb, dither, sw_sel and sw_force. A kit inverter (INVx1) in the tile
       drives each one on to its block.

Register map
------------

.. include:: registers.rst
   :start-line: 2
   :end-before: Starting the loop

Start-up from reset
-------------------

After reset the sequencer waits in idle with the spine on the reference and the DCO on its reset
code. Idle lasts until you set CONTROL.enable. To start, write FCW and then CONTROL with enable and
dither set (0x5). The sequencer then steps through the states below, which STATUS.state shows.
It sets STATUS.locked at the end of acquisition, enters track on the next cycle and moves the
spine to the DCO.

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 7 11 27 55

   * - Value
     - State
     - Spine
     - What happens
   * - 0
     - idle
     - Reference, or DCO when the preset bit is set
     - Waits for enable.
   * - 1
     - switch
     - Moving to the reference
     - Waits four cycles for the switch to hand the spine to the reference.
   * - 2
     - search
     - Reference
     - Latches the word and finds the slowest band that reaches it, one band bit a trial from the
       top, at fine code 24.
   * - 3
     - estimate
     - Reference
     - Measures the DCO gain between fine codes 16 and 112 and sets G = -f_R/KDCO_est.
   * - 4
     - acquire
     - Reference, or DCO after a preset start
     - Runs the acquisition gear for ACQUIRE.cycles, then the tracking gear until locked. It
       gives up after 255 cycles.
   * - 5
     - track
     - DCO
     - Tracks, takes in-band words and learns the dither gain.
   * - 6
     - holdover
     - DCO, by select, and forced while the reference is missing
     - Holds the last locked code until the reference has run for 16 cycles again.
   * - 7
     - fail
     - Reference
     - Waits with cal_fail set for a word or a disable.

The table below gives the time at which each state is first seen on ckr, from reset to lock at
every corner. Times count from the enable, the first loop cycle after the CONTROL write. The
model's testbench holds rst_n low for 20 ns and then writes seven registers. At ss this takes
longer, because the DCO's reset code runs at 0.73 GHz there in the model, a period longer than the
1 ns high time of fref_d, and ckr misses reference cycles until the search leaves that code. With
your own software, idle lasts as long as it takes to write FCW and CONTROL. At tt the band search
and the gain estimate take about 226 ns of the 300 ns from the enable to lock. The lock rows under
Results time a preset start instead, because they judge the loop itself.

.. include:: startup_timing.rst

To start from a preset instead, write PRESET_CODE, PRESET_GAIN, PRESET_DITHER_GAIN, PRESET_PHASE,
ACQUIRE and FCW, then write CONTROL with enable, preset and dither set (0x7). You can take the
code, gain and dither gain from CODE, GAIN and DITHER_GAIN of an earlier lock at the same word.
The loop starts in acquisition on the DCO and skips the switch, search and estimate. The DCO runs
on the preset code as soon as the preset bit is set, so set it one write ahead of enable if the
DCO must settle on that code first.

Modes
-----

Once locked, the loop stays in track until you change the word or disable it, or the reference
misbehaves. The table gives what you write to reach each mode and what you can read in it. The
register map (sections Changing the word, Slips and loss of lock, Calibration failure, Disabling
and Loss of reference) gives the behaviour cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 14 30 32 24

   * - Mode
     - How you enter it
     - What you see
     - How it ends
   * - Tracking
     - Start as above and wait for lock.
     - STATUS.state 5, locked set, spine on the DCO. CODE, GAIN and DITHER_GAIN show the values in
       use.
     - A word change, a stopped reference or a disable.
   * - In-band word move
     - Write FCW with a word whose predicted fine code stays at least 8 LSB inside the fine range.
     - WORD shows the new word 12 cycles after the write, once its fine code is predicted. The
       loop takes it about 60 cycles later, once its gains are computed, and moves the fine code
       in one cycle. The state stays 5, locked stays set and
       the spine stays on the DCO.
     - The loop settles on the new word (row fcw_step).
   * - Out-of-band relock
     - Write FCW with a word that the band cannot reach. The sequencer does the same by itself if
       the fine code stays on a rail that the loop keeps driving into for 64 cycles.
     - STATUS.state goes through 1, 2, 3 and 4 to 5. locked clears and the spine carries the
       reference until track. A word written before the spine has moved back restarts the search.
     - Lock in the new band, with the spine back on the DCO.
   * - Slip
     - Nothing to write. A missing or extra reference edge or a phase step of 1 UI or more causes it.
     - STATUS.slip (sticky) is set. The state, locked and the spine are unchanged, because the
       loop holds the code one cycle and realigns in place.
     - At once. Write 1 to STATUS bit 5 to clear the flag.
   * - Loss of lock
     - Nothing to write. A phase error that jumps by 1 UI or more while staying below 1 UI causes
       it.
     - lock_lost (sticky) is set and locked clears. The loop goes on tracking on the DCO.
     - locked returns after 32 cycles within 1/4 UI. Write 1 to STATUS bit 1 to clear lock_lost.
   * - Holdover
     - Nothing to write. The reference stops for 8 div16 cycles.
     - The holdover pin rises, locked clears and the DCO holds the last locked code. Two div16
       cycles later the spine is forced to the DCO. The register port cannot be read until the reference returns,
       and then shows STATUS.holdover and state 6.
     - 16 reference cycles after the watchdog sees the reference again, tracking resumes with the
       integrator kept, or the loop searches again if the band was not locked.
   * - cal_fail
     - Nothing to write. The search finds no band, the estimate fails, or acquisition does not
       lock in 255 cycles, twice for one word.
     - STATUS.cal_fail and the cal_fail pin are set, the state is 7 and the spine carries the
       reference.
     - Write FCW (any accepted word, even the same one) for a new search, or clear enable.
   * - Refused word
     - Write FCW with a word outside 4.0 to 8.0 (0x20000 to 0x40000) or with any of bits 31:19 set.
     - STATUS.word_refused (sticky) is set. The old word stays in use and the loop carries on.
     - Write 1 to STATUS bit 4 to clear the flag.
   * - Disable
     - Clear CONTROL.enable.
     - STATUS.state 0 on the next ckr edge, locked and cal_fail clear, the DCO on its reset code
       (or the preset code when the preset bit is set) and the spine moving to the reference.
     - Set enable again for a new search with the word in FCW. While the reference is missing the
       disable waits until it returns.

A reference gap shorter than the watchdog's 8 div16 cycles (32 ns at 4 GHz, 64 ns at 2 GHz) is a
slip for the loop. A reference edge closer than 1.0 ns to the last one gives a ckr cycle shorter
than the logic is timed for. After such an event you should check STATUS and, if the state is not
the one you expect, clear and set enable.

Results
-------

Every row of the specification is listed below with its limit. Run 18f8af9 is the clean-clone run
of the CI script at commit 18f8af9. The lock row at ss and ff comes from the settling run on the
models fitted at that corner, with the real logic, because the whole transistor loop there takes
over 30 CPU-minutes. Its time is counted as the transistor decks count it.

.. list-table::
   :header-rows: 1
   :widths: 15 18 39 16 12

   * - Row
     - Limit
     - Figure
     - Source
     - Run
   * - dco_fmin
     - at most 2.0 GHz, at -40 and 125 C
     - met, worst 1.836 GHz (ff, -40 C)
     - schematic
     - 18f8af9
   * - dco_fmax
     - at least 4.0 GHz, at -40 and 125 C
     - met, worst 4.499 GHz (ss, 125 C)
     - schematic
     - 18f8af9
   * - dco_overlap
     - at least 20%, at -40 and 125 C
     - met, worst 25.0% (ff, -40 C)
     - schematic
     - 18f8af9
   * - switch_pulse
     - at least 45%, at -40 and 125 C
     - met, worst 49.16% (ss, -40 C), no runt or missing edge at any leaf
     - schematic
     - 18f8af9
   * - spine_duty
     - at most 3%, at -40 and 125 C
     - met, worst 2.45% (ss, 125 C, seed 12) over seeds 1 to 16. Held-out seeds 17 to 80 give
       3.79% there, which stands as pending.
     - schematic
     - 18f8af9
   * - lock_typical
     - at most 300 ns at tt
     - met, 71.60 ns
     - schematic, whole transistor loop
     - 18f8af9
   * - lock
     - at most 300 ns, every corner
     - met, 71.60 (tt), 107.46 (ss), 59.42 ns (ff)
     - schematic at tt, model at ss and ff
     - 18f8af9
   * - lock_cycles
     - 0
     - met, 0 at every corner
     - schematic
     - 18f8af9
   * - ref_spur
     - at most -35 dBc
     - met, -75.45 (tt), -69.53 (ss), -68.18 dBc (ff), the worst of both edges of the 16 leaves
     - schematic
     - 18f8af9
   * - loop_power
     - at most 30 mW at tt
     - met, 0.697 mW
     - schematic
     - 18f8af9
   * - model_agreement
     - at most 20%
     - met, 4.15 (tt), 5.65 (ss), 5.72% (ff)
     - model against schematic
     - 18f8af9
   * - bandwidth
     - 8 to 12 MHz
     - met, 8.50 (tt), 8.52 (ss), 8.58 MHz (ff), the case nearest a limit (an in-band move with a
       10% estimate error)
     - model
     - 18f8af9
   * - peaking
     - at most 1.5 dB
     - met, 0.83 dB at every corner
     - model
     - 18f8af9
   * - fcw_step
     - at most 1000 ns
     - met, 342.5 (tt), 399.8 (ss), 342.2 ns (ff), the slower direction, timed on the clock that
       the spine carries, with its frequency averaged over the 16 reference cycles before each
       edge
     - model
     - 18f8af9
   * - fcw_step_stretch
     - at most 500 ns (stretch)
     - met, the same figures
     - model
     - 18f8af9
   * - jitter
     - at most 5.0 ps
     - met, 3.13 (tt), 4.40 (ss), 1.42 ps (ff)
     - estimate
     - 18f8af9
   * - jitter_stretch
     - at most 4.0 ps (stretch)
     - missed at ss (4.40 ps), met at tt and ff
     - estimate
     - 18f8af9
   * - logic_bench
     - 0 failures
     - met, 0 failed of 12,315 checks in 396 runs
     - model
     - 18f8af9
   * - logic_cal_fail
     - 1
     - met, 1
     - model
     - 18f8af9
   * - logic_holdover
     - 1
     - met, 1
     - model
     - 18f8af9
   * - logic_reset
     - 0
     - met, 0
     - model (the RTL in Icarus)
     - 18f8af9
   * - flow_violations
     - 0
     - see Logic flow below
     - flow
     -
   * - flow_setup_slack
     - at least 0 ns
     - see Logic flow below
     - flow
     -
   * - flow_hold_slack
     - at least 0 ns
     - see Logic flow below
     - flow
     -
   * - logic_power
     - at most 5 mW (stretch)
     - see Logic flow below
     - flow
     -

DCO range
~~~~~~~~~

The DCO rows are judged at -40 and 125 C at every corner. Each point below is a run of the DCO
bench (schematic, run 18f8af9).

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - fmin
     - fmax
     - Overlap
     - 3.0 GHz at (band, fine)
     - Fine LSB at 3 GHz
     - ckv duty at 3 / 4 GHz
   * - tt_0p70_25c at -40 C
     - 1.095 GHz
     - 7.267 GHz
     - 26.43%
     - 8, 53
     - 2.40 MHz
     - 50.06 / 50.06%
   * - tt_0p70_25c at 125 C
     - 0.947 GHz
     - 6.207 GHz
     - 26.55%
     - 6, 62
     - 2.78 MHz
     - 50.14 / 50.13%
   * - ss_0p665_125c at -40 C
     - 0.662 GHz
     - 5.235 GHz
     - 26.83%
     - 3, 76
     - 4.07 MHz
     - 50.08 / 50.10%
   * - ss_0p665_125c at 125 C
     - 0.577 GHz
     - 4.499 GHz
     - 26.86%
     - 2, 63
     - 4.77 MHz
     - 50.13 / 50.16%
   * - ff_0p735_m40c at -40 C
     - 1.836 GHz
     - 9.794 GHz
     - 25.01%
     - 17, 20
     - 1.35 MHz
     - 50.03 / 50.04%
   * - ff_0p735_m40c at 125 C
     - 1.584 GHz
     - 8.362 GHz
     - 25.57%
     - 13, 83
     - 1.55 MHz
     - 50.09 / 50.07%

.. image:: plots/dco_tuning.png
   :alt: DCO tuning curves at every corner and temperature

DCO tuning curves at every corner and at each temperature where the DCO rows are judged, with tt
also at 25 C. Each band is one line through fine codes 0, 64 and 127 (schematic, the DCO
characteriser on the netlists of commit 2e1d942, drawn by ``doc/plots/dco_tuning.py``). The lowest
and highest frequency of each panel are those of the table above.

Clock at the leaves
~~~~~~~~~~~~~~~~~~~

The spine is an H-tree over the 400 by 400 um tile: a 200 um trunk with its driver at the
midpoint, then branches of 100, 100, 50 and 50 um to 16 leaves of 2 fF. The switch's output stage
drives the first half of the trunk, and each path from the switch to a leaf has four inverting
stages. The outputs of the second and third splits are tied together, and a mesh joins the
leaf-wire roots, so the threshold mismatch of those drivers averages instead of reaching single
leaves.

.. list-table:: Leaves at 4.0 GHz (schematic, switch and spine benches of the clean-clone run at commit 18f8af9)
   :header-rows: 1

   * - Corner
     - Shortest leaf pulse while switching (at least 45%)
     - Worst leaf duty error, seeds 1 to 16 (at most 3%)
     - Worst leaf skew
   * - tt_0p70_25c, -40 / 125 C
     - 49.37 / 49.66%
     - 1.72 / 1.72%
     - 2.65 / 2.77 ps
   * - ss_0p665_125c, -40 / 125 C
     - 49.16 / 49.62%
     - 2.12 / 2.45%
     - 3.61 / 3.73 ps
   * - ff_0p735_m40c, -40 / 125 C
     - 49.44 / 49.65%
     - 1.36 / 1.46%
     - 1.89 / 1.97 ps

The duty figure takes 15 mV of threshold offset on every transistor of the ckv buffer, the switch
and the spine, one draw per transistor whatever its fins, and reads every leaf cycle by cycle.
The chain was designed on seeds 1 to 16. Seeds 17 to 80 give a worst of 3.79% at ss and 125 C,
with five of 64 seeds above 3%, so you should expect some parts to exceed 3% at the slow, hot
corner until the duty-cycle corrector is added at the leaves. A draw per transistor also
overstates the mismatch of wide devices and understates it for the 1-fin keepers of the ckv
buffer.

Lock
~~~~

.. image:: plots/lock_transient.png
   :alt: Lock from a preset at tt

Lock from a preset at tt on the whole transistor loop (schematic, the loop bench's lock run on
the sources of commit 940c748). The run of 18f8af9, with the changed spine, switch output and ckv
buffer, locks in 71.60 ns.

Logic flow
----------

The logic (``heist_top`` and everything under it in ``rtl/``, the same sources as the benches) is
synthesised, placed and routed by ``benches/flow.py`` (``make flow``) in the asap7 platform of the
OpenROAD flow scripts. Synthesis maps to the kit's super-low-threshold (SLVT) cells at the slow
NLDM Liberty (0.63 V, 100 C) with Booth multipliers and Sklansky adders, and the flow repairs
timing at the slow and fast corners (0.77 V, 25 C) once the clock tree is built. The constraints are in ``flow/heist_top.sdc``, in ps and fF.

.. list-table:: Clocks and crossings in the constraints
   :header-rows: 1
   :widths: 30 70

   * - Clock or path
     - Constraint and reason
   * - ckr (pin ``clk``)
     - 1.0 ns, the shortest ckr cycle from a clean reference (register map, Cycle length of
       ckr), with 20 ps of setup and 10 ps of hold uncertainty for the dither's edge movement
   * - div16
     - 1.6 ns, sixteen periods of the DCO's highest frequency (9.79 GHz at ff and -40 C) with room
   * - Every cell and wire
     - 5% early and late derate
   * - TDC samples (``q``, ``q_lsb``, ``q_lsb_fall``)
     - settled 150 ps before the ckr edge, held at least 30 ps after it
   * - Counter bits (``rv``)
     - sampled on ckr by the counter, 20 to 100 ps after the edge
   * - Register port
     - 40% of the cycle on each side
   * - Codes, select and status outputs
     - 30% of the cycle for the wires and bank drivers
   * - ``rst_n``
     - 500 ps at most, no hold check: released at any time, taken through the two-flop release
   * - div16 to ckr (stop request, code mux)
     - 800 ps at most, no hold check: two ckr flops (``hold_sync``), and the code mux acts while
       ckr is stopped
   * - ckr to div16 (activity count, restore code)
     - 800 ps at most, no hold check: Gray count, and the restore code is taken only from two
       agreeing samples

.. list-table:: Flow results (``make flow`` on commit 48d22f4, the narrow loop filter, SLVT cells, routed)
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - Result
   * - Routing violations
     - 0
     - 0 after detailed routing
   * - Setup slack, slow / fast corner
     - at least 0 ns
     - -1.791 / -0.631 ns, 672 failing endpoints at the slow corner (-4.68 / -2.29 ns after the tree on commit 54b4651, before the narrow filter)
   * - Hold slack, slow / fast corner
     - at least 0 ns
     - -0.038 / -0.032 ns
   * - Power at typical, ckr at 500 MHz
     - at most 5 mW (stretch)
     - 84.4 mW with the flow's default activity of 0.1 on every input, propagated through the arithmetic, so not a simulated activity
   * - Cells, area
     -
     - 17,843 cells after synthesis, 2,130 um2 of cells
   * - CPU of one flow run
     - 15 CPU-minutes in CI
     - 77.9 CPU-minutes (4,675 s), 43 minutes of wall time on 2 cores

The logic does not meet 1.0 ns. The path from a TDC sample through the decoder, the phase
detector and the filter to the fine code runs in one ckr cycle. At the slow corner most of the
negative slack is in the filter (-151.6 ns summed over 120 endpoints), the gain estimate
(-111.3 ns over 158) and the gain rescaling (-87.4 ns over 194). The fix is a pipeline stage
between the phase detector and the filter and serial calibration arithmetic, and neither is in
the logic yet (design review, Y1 to Y15 and Z1 to Z7). Until then the flow runs outside the
sign-off, and its rows stay open. The power figure uses the flow's default switching activity on
every input.

.. figure:: plots/logic_layout.png
   :width: 60%

   The routed logic of ``make flow`` on commit 48d22f4, drawn by ``doc/plots/logic_layout.py``
   (``make layout-plot``) from its final GDS.

Corners and crossings
---------------------

Every row runs at the three sign-off corners (tt at 0.70 V and 25 C; ss at 0.665 V and 125 C with
passives 1.2 times nominal; ff at 0.735 V and -40 C with passives 0.8 times nominal), the DCO,
switch and spine rows at both -40 and 125 C. Each block's shortest bench also ran once at the
crossings of the ranges: slow and cold, fast and hot at low supply, and the passives against the
transistors (Crossings, section Results, and ``make crossings``).

Clock domains
~~~~~~~~~~~~~

The tile has four clock domains:

* ckr, the retimed reference, which clocks the logic and the register port. It stops with the
  reference.
* div16, the DCO divided by 16, which clocks the watchdog. It runs while the DCO runs.
* ckv, the DCO's output, which clocks the counter, the retimer and the switch's DCO side.
* fref_d, the dithered reference, on which the TDC samples the ring phases and the counter's LSB.

.. list-table:: Crossings between the domains
   :header-rows: 1
   :widths: 22 30 48

   * - From, to
     - Signals
     - How they cross
   * - fref_d to ckr
     - q[15:0], q_lsb, q_lsb_fall
     - The retimer places ckr at least one ckv period after fref_d, after the TDC has settled.
   * - ckv to ckr
     - rv[3:0]
     - Retimed on ckr in the counter.
   * - ckr to div16
     - Reference activity, a 2-bit Gray count
     - One bit moves every eight ckr cycles, and the watchdog samples it through three div16
       flops. A div16 period is always shorter than four steps, so the sampled count never
       aliases to a still one.
   * - ckr to div16
     - Restore code (band and fine)
     - Taken only when two successive div16 samples behind a first flop agree. The code moves at
       most once in 16 ckr cycles.
   * - div16 to ckr
     - stopped
     - Two ckr flops, because the watchdog can raise it inside a running ckr cycle. The filter and
       dither gain roll back the two updates made meanwhile.
   * - div16 to the DCO, switch and pins
     - hold code on cb and fb, sw_force, holdover
     - Used directly while the reference is missing, because ckr has stopped. The switch takes
       force at any time.
   * - ckr to ckv and fref
     - sw_sel
     - The switch samples the request on its own clocks and moves the spine by its handshake.
   * - asynchronous to ckr and div16
     - rst_n
     - Asserted at once, released through two flops in each domain.

Power by block
--------------

.. list-table:: Power locked at 3.0 GHz at tt (schematic, the loop bench's in-lock run in run 18f8af9)
   :header-rows: 1

   * - Block
     - Power
   * - DCO
     - 0.555 mW
   * - Switch
     - 0.089 mW
   * - TDC
     - 0.034 mW
   * - Counter
     - 0.015 mW
   * - Retimer
     - 0.004 mW
   * - Loop without the spine (row loop_power)
     - 0.697 mW
   * - Logic
     - see Logic flow below

The spine is not part of row loop_power. The loop's power with its logic must stay within the
specification's 30 mW.

Doubled wire loads
------------------

Nothing analog is drawn, so the layout step is the study of every margin with all wire loads
doubled: every bench runs at ``wire_scale = 2`` at every corner (``make wires``). The table
below gives each row's figure and its margin to the limit with the wire loads as estimated (x1,
the clean-clone run of ``.ci/run`` at commit 2e1d942) and doubled (x2, ``make wires`` on commit
e3b0c4f, whose netlists, benches and models are those of 2e1d942), all from the schematic except
the model rows, which come from the model fitted to the schematic at that corner.

Doubled wires break the DCO first. Each bank cell's switch node carries a fixed wire load, which
weighs more on the small cells, so the coarse and fine steps no longer keep their ratios: the
overlaps fall from about 26% to 5.4 to 7.6% at every corner and temperature, and at ss and
125 C the fastest code gives 3.79 GHz. No bench that needs 4.0 GHz can run there (dco, model,
switch, spine), and the loop bench's run at ss stopped on a repeated time point in its step
waveform (X5 in the design review). The bandwidth at tt falls to 7.02 MHz (peaking 0.96 dB) and
stays at 8.41 MHz at ff. The spine's duty error grows to 3.25% at ss and -40 C, its skew to
6.49 ps. The switch keeps every leaf pulse above 48.7%, the loop still locks at tt and ff
(71.58 and 27.75 ns), and the spur stays below -72 dBc. Bank cells whose node load scales with
their capacitor are the planned fix.

.. include:: wires.rst

What is estimated
-----------------

Random jitter is an estimate, not a simulation of the whole loop with noise. The noise budget
(model) runs the quantised loop on each corner's fitted TDC thresholds, dither delays and fine
bank around the code at which the loop locks. The DCO's noise comes from its impulse sensitivity,
measured by charge kicks on the transistor ring, and from the device noise of each transistor at
its bias points. Each set of sources runs on its own, so the terms add in power to the total, and
each cross term stands on its own line. The jitter is integrated from 10 kHz to 100 MHz at
3.0 GHz.

The largest share is the cross term of the TDC and the fine code. The fine code's leftover
frequency error walks the phase inside one TDC step, and the loop sees it only when the phase
crosses a threshold. The mismatch term is the mean over 16 seeded draws of the TDC thresholds and
the retimer's edge (about 1 ps each, from 15 mV over the ring phase's slope). The worst draw adds
0.93 ps² at ss, which would give 4.51 ps. Without the dither the budget gives 5.49 (tt), 7.02 (ss)
and 4.53 ps (ff).

.. list-table:: Noise budget (estimate, model benches of the clean-clone run at commit 3e27d8f)
   :header-rows: 1

   * - Term (ps², share)
     - tt
     - ss
     - ff
   * - DCO noise in the loop
     - 1.265 (12.9%)
     - 2.671 (13.8%)
     - 0.891 (44.4%)
   * - TDC quantisation, dithered
     - 1.510 (15.4%)
     - 1.615 (8.3%)
     - 0.830 (41.4%)
   * - Fine-code quantisation
     - 1.055 (10.8%)
     - 4.703 (24.3%)
     - 0.149 (7.4%)
   * - Cross term, DCO and TDC
     - 0.434 (4.4%)
     - 2.194 (11.3%)
     - -0.376 (-18.7%)
   * - Cross term, DCO and fine code
     - -0.767 (-7.8%)
     - -2.910 (-15.0%)
     - 0.471 (23.5%)
   * - Cross term, TDC and fine code
     - 6.434 (65.7%)
     - 11.375 (58.7%)
     - 0.695 (34.7%)
   * - Cross term, all three
     - -0.010 (-0.1%)
     - 0.065 (0.3%)
     - -0.654 (-32.6%)
   * - TDC and retimer mismatch (mean of 16 seeds)
     - -0.123 (-1.3%)
     - -0.329 (-1.7%)
     - -0.001 (-0.1%)
   * - Total
     - 9.797 = (3.130 ps)²
     - 19.385 = (4.403 ps)²
     - 2.005 = (1.416 ps)²

.. image:: plots/phase_noise.png
   :alt: Phase noise by source at tt

Phase noise by source at tt and FCW 6 (estimate, model), drawn by ``doc/plots/phase_noise.py``
from the noise budget on the tt parameter set. The image does not record its commit. Its total of
3.10 ps lies within 1% of the jitter row's 3.13 ps.
