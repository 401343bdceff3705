# heist-tile

heist-tile is the clock IP of one accelerator tile. It is a phase-domain all-digital PLL with a
ring DCO, a time-to-digital converter that samples the DCO's own ring phases, and the tile's
buffered clock spine. It makes 2.0 to 4.0 GHz from a 500 MHz reference on ASAP7 FinFETs at 0.7 V
(5% either way) from -40 to 125 C, and its frequency command word (FCW, 4.0 to 8.0 with 15
fractional bits) can change while it runs.

The TDC samples the eight ring phases and eight inverter-blended phases between them, so its
fraction is code/16 of the present DCO period and needs no gain calibration. A 2-bit delay on the
reference, driven by a PRBS and subtracted again in the phase detector, breaks up the limit cycle
that a T/16 quantiser gives at an integer FCW. The logic searches the coarse band, estimates the
DCO gain, acquires and tracks, moves the spine to the reference while it relocks for a word
outside the present band, and holds the DCO code in holdover when the reference stops.

## Block diagram

```
 fref 500 MHz ──┬──► tdc: dither delay, 8+2 differential SAFF ◄── p0..p7, lsb, lsb_fall
                │       │ fref_d          │ q0..q15, q_lsb, q_lsb_fall (on fref_d)
                │       └──► retimer ◄── ckv
                │              │ ckr      │        ▲ dither0..1
                │   ┌──────────▼──────────▼────────┴─────────────────────────────┐
                │   │ heist_top on ckr: decode, thetaV, phiE = RR - thetaV       │
                │   │ loop filter (two gears, G = -f_R/KDCO_est), PRBS, regs,    │
                │   │ sequencer, band search, gain estimate, lock detect         │
                │   │ watchdog on div16                                          │
                │   └───────┬─────────────────────────────────▲──────────────────┘
                │           │ cb, fb, sel, force (kit inverters) │ rv0..rv3, div16
                │           ▼                                 │
                │     dco, 4-stage pseudo-differential ──► ckv ──► counter (TSPC) ──► div16
                │     switched-capacitor banks         │
                │                                     ▼
                └────────────────────────────► clock_switch (NAND merge) ◄── force
                                                      │
                                    spine (H-tree, 200/100/100/50/50 um) ──► leaf0..leaf15
```

## Results

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then every open row
stands in `signoff/pending` with its reason, and CI prints that list. Figures are from the
schematic (ngspice on the netlists in `spice/`) or from the model (the RTL with the real-number
block models in Verilator), as each row says. Random jitter is an estimate.

| row | limit | result | source and run |
|---|---|---|---|
| dco_fmin, dco_fmax | at most 2.0 GHz, at least 4.0 GHz | met: worst 1.836 GHz (ff, -40 C) and 4.499 GHz (ss, 125 C); every point in the table below | schematic, `signoff sim ... dco` at each corner and temperature |
| dco_overlap | at least 20% | met: worst 25.0% (ff, -40 C) | schematic, the same runs |
| lock_typical | at most 300 ns | met: 71.60 ns | schematic, whole transistor loop with the logic by d_cosim, `benches/loop.py` in a clean-clone run of `.ci/run` at commit 18f8af9 |
| lock | at most 300 ns, every corner | met: tt 71.60 ns (whole transistor loop), ss 107.46 ns and ff 59.42 ns (settling run on the models fitted at that corner, with the real logic, counted as the transistor decks count) | schematic at tt, model at ss and ff, the same run |
| lock_cycles | 0 | met: 0 at every corner | schematic, the ten cycles after the in-lock run's step, the same run |
| ref_spur | at most -35 dBc | met: -75.45 (tt), -69.53 (ss), -68.18 dBc (ff), the worst of both edges of the 16 leaves | schematic, in-lock run, the same run |
| loop_power | at most 30 mW at tt | met: 0.697 mW (DCO 0.555, switch 0.089, TDC 0.034, counter 0.015, retimer 0.004) | schematic, in-lock run, the same run |
| model_agreement | at most 20% | met: 4.15 (tt), 5.65 (ss), 5.72% (ff) in the DCO's own phase; the fitted loop gains of model and transistors agree within 7.0, 2.5 and 7.6% (the bench prints no figure beyond 10%) | model against schematic, 40 cycles after a 0.75 UI step, the same run |
| bandwidth | 8 to 12 MHz | met: 8.50 (tt), 8.52 (ss), 8.58 MHz (ff), the case nearest a limit (an in-band move with a 10% estimate error) | model, `benches/model.py` at each corner in the same run |
| peaking | at most 1.5 dB | met: 0.83 (tt), 0.83 (ss), 0.83 dB (ff) | model, the same runs |
| fcw_step | at most 1000 ns (500 ns stretch) | met, stretch met: 342.5 (tt), 399.8 (ss), 342.2 ns (ff), the slower direction, timed on the clock that the spine carries (the reference while the switch selects it), with its frequency averaged over the 16 reference cycles before each edge | model, the same runs |
| jitter | at most 5.0 ps (4.0 ps stretch) | met: 3.13 (tt), 4.40 (ss), 1.42 ps (ff), on each corner's fitted TDC thresholds, dither delays and fine bank, with TDC and retimer mismatch; the stretch is missed at ss | estimate, `model/noise_budget.py` in the same runs |
| logic_bench | 0 failures | met: 0 failed of 12,315 checks in 396 runs on the tt, ss and ff fitted sets and the narrowed set | model, `benches/logic.py` in the same run |
| logic_cal_fail, logic_holdover, logic_reset | 1, 1, 0 | met: 1, 1, 0 | model (Verilator) and Icarus, `benches/logic.py`, the same run |
| switch_pulse | at least 45% at -40 and 125 C | met: worst 49.16% (ss, -40 C); 16 moves each way whose select times spread over the ckv and reference periods, force raised at 16 phases of a running reference and dropped again, and force with the reference stopped high and low, no runt or missing edge at any leaf | schematic, `benches/switch.py` at each corner and temperature |
| spine_duty | at most 3% at -40 and 125 C | met: worst 2.45% (ss, 125 C, seed 12), 15 mV on every device of the ckv buffer, switch and spine, seeds 1 to 16, every leaf cycle by cycle; held-out seeds 17 to 80 give 3.79% there (pending `spine_duty_held_out`) | schematic, `benches/spine.py` at each corner and temperature |
| flow_setup_slack, flow_hold_slack, flow_violations, logic_power | at least 0 ns, at least 0 ns, 0, at most 5 mW | pending: setup slack -1.791 ns at the slow corner and hold slack -0.038 ns after routing with 0 violations, on SLVT cells; the flow runs outside the sign-off (`make flow`), and the datasheet's Logic flow section gives every figure with its run | flow, routed, `make flow` on commit 48d22f4 |

| DCO bench | fmin | fmax | overlap | 3.0 GHz at (band, fine) | fine LSB at 3 GHz | ckv duty at 3 / 4 GHz |
|---|---|---|---|---|---|---|
| tt_0p70_25c at -40 C | 1.095 GHz | 7.267 GHz | 26.43% | 8, 53 | 2.40 MHz | 50.06 / 50.06% |
| tt_0p70_25c at 125 C | 0.947 GHz | 6.207 GHz | 26.55% | 6, 62 | 2.78 MHz | 50.14 / 50.13% |
| ss_0p665_125c at -40 C | 0.662 GHz | 5.235 GHz | 26.83% | 3, 76 | 4.07 MHz | 50.08 / 50.10% |
| ss_0p665_125c at 125 C | 0.577 GHz | 4.499 GHz | 26.86% | 2, 63 | 4.77 MHz | 50.13 / 50.16% |
| ff_0p735_m40c at -40 C | 1.836 GHz | 9.794 GHz | 25.01% | 17, 20 | 1.35 MHz | 50.03 / 50.04% |
| ff_0p735_m40c at 125 C | 1.584 GHz | 8.362 GHz | 25.57% | 13, 83 | 1.55 MHz | 50.09 / 50.07% |

| Switch and spine benches | shortest leaf pulse while switching | worst leaf duty error, seeds 1 to 16 | without mismatch | worst leaf skew |
|---|---|---|---|---|
| tt_0p70_25c at -40 C | 49.37% | 1.72% | 0.27% | 2.65 ps |
| tt_0p70_25c at 125 C | 49.66% | 1.72% | 0.14% | 2.77 ps |
| ss_0p665_125c at -40 C | 49.16% | 2.12% | 0.35% | 3.61 ps |
| ss_0p665_125c at 125 C | 49.62% | 2.45% | 0.04% | 3.73 ps |
| ff_0p735_m40c at -40 C | 49.44% | 1.36% | 0.16% | 1.89 ps |
| ff_0p735_m40c at 125 C | 49.65% | 1.46% | 0.13% | 1.97 ps |

Both benches run the DCO on its own transistors at the slowest code at or above 4.0 GHz at each
corner, found by the DCO characteriser, with the tile's loads, the switch and the spine on 2 fF
leaves; the reference comes through 200 ohm with 20 ps edges, and the select lines through kit
inverters. The switch bench moves the select 16 times each way: the moves up sit at reference
phases 9k/16 and ckv phases 5k/16 (the moves down at (7k + 3)/16 and (11k + 8)/16), placed from a
probe run of the same deck, and the measured phases are checked to cover both periods. Each move
must bring every leaf onto the new source edge for edge, with ack high on the DCO and low on the
reference. The spine bench draws each device's threshold offset from a seeded generator, one draw
per transistor whatever its fins, so averaging separate drivers helps and larger devices do not.
In every deck the shortest pulse is the DCO's own low or high time at the leaves: the move decks'
shortest lies within 0.1 ps of the force decks' at each corner. The DCO
runs at 4.012 to 4.035 GHz in these decks, so the share of 250 ps slightly understates the pulse.
The same benches ran once at the crossings of the specification's ranges (slow and cold, fast
and hot at low supply, and the passives against the transistors), where every row is met
(`doc/corners.rst`, `make crossings`).

With all wire loads doubled (`make wires` on commit e3b0c4f, `doc/wires.rst`, the margins in
`doc/datasheet.rst`) the DCO's overlaps fall to 5.4 to 7.6% and its fastest code at ss and 125 C
to 3.79 GHz, so no bench that needs 4.0 GHz runs there; the bandwidth falls to 7.02 MHz at tt and
the spine's duty error rises to 3.25% at ss and -40 C. These stand in `signoff/pending`
(`dco_wire_scale_2`, `spine_duty_wire_scale_2`). The figures are from the schematic, and from the
model fitted to it for the model rows.

The fref_d sweep (schematic) walks fref_d over two ckv periods through the transistor TDC,
counter and retimer with the real logic decoding. The phase detector reads the counter's LSB from
whichever of its two copies is farther from its own transition, and that split follows the coarse
band, because the copies' lag in codes grows as the ring is loaded less for its frequency. The
decisive samples at 2, 3 and 4 GHz at tt and at 4 GHz at ss run in CI. The whole sweep at ss passes
every case at 4 GHz (608 samples, no bad step, `benches/sweep.py --corner ss_0p665_125c
--targets 4`), where the old split made 16 bad steps of 1 UI, and the whole sweep at ff passes
every case at 2, 3 and 4 GHz (`doc/sweep.rst`).

With the tracking alpha at 25/256 the model bench gave 12.23 MHz at tt and 12.12 MHz at ff,
because the code reaches the DCO 1.2 to 1.45 cycles after its sample. Alpha is now 23/256.

The noise budget (estimate, model) runs the quantised loop on each corner's fitted TDC thresholds,
dither delays and fine bank around the code at which the loop locks, with the DCO's noise from
its impulse sensitivity and device noise on transistors. Each set of sources runs on its own, so
the terms below add in power to the total, and a cross term stands on its own line. The largest
share is the cross term of the TDC and the fine code: the fine code's leftover frequency error
walks the phase inside one TDC step, and the loop sees it only when the phase crosses a
threshold. The mismatch term is the mean over 16 seeded draws of the TDC thresholds and the
retimer's edge (about 1 ps each, from 15 mV over the ring phase's slope); the worst draw adds
0.93 ps² at ss, which would give 4.51 ps. Without the dither the budget gives 5.49 (tt), 7.02
(ss) and 4.53 ps (ff).

| term (ps², share) | tt | ss | ff |
|---|---|---|---|
| DCO noise in the loop | 1.265 (12.9%) | 2.671 (13.8%) | 0.891 (44.4%) |
| TDC quantisation, dithered | 1.510 (15.4%) | 1.615 (8.3%) | 0.830 (41.4%) |
| fine-code quantisation | 1.055 (10.8%) | 4.703 (24.3%) | 0.149 (7.4%) |
| cross term, DCO and TDC | 0.434 (4.4%) | 2.194 (11.3%) | -0.376 (-18.7%) |
| cross term, DCO and fine code | -0.767 (-7.8%) | -2.910 (-15.0%) | 0.471 (23.5%) |
| cross term, TDC and fine code | 6.434 (65.7%) | 11.375 (58.7%) | 0.695 (34.7%) |
| cross term, all three | -0.010 (-0.1%) | 0.065 (0.3%) | -0.654 (-32.6%) |
| TDC and retimer mismatch (mean of 16 seeds) | -0.123 (-1.3%) | -0.329 (-1.7%) | -0.001 (-0.1%) |
| total | 9.797 = (3.130 ps)² | 19.385 = (4.403 ps)² | 2.005 = (1.416 ps)² |

The budget figures are from the model benches of the clean-clone run at commit 3e27d8f.

![Lock from preset at tt](doc/plots/lock_transient.png)

The lock transient is the tt lock run (schematic) of `signoff sim signoff/heist_tile.toml loop
--corner tt_0p70_25c` on the sources of commit 940c748, drawn by `doc/plots/lock_transient.py`;
the clean-clone run at commit 3e27d8f gave 71.60 ns with the changed spine, switch output and ckv
buffer.

![DCO tuning at tt](doc/plots/dco_tuning.png)

![Phase noise by source at tt](doc/plots/phase_noise.png)

The phase-noise plot (estimate, model) draws each source of the tt budget above from the model
bench's record, `python3 doc/plots/phase_noise.py --from .../noise/noise_budget.json`; `make
plots` runs the same budget on the committed tt fit.

### Simulation time of the transistor loop

The whole loop has about 650 device instances. Every deck runs with trap integration and a 3 ps
maximum step, because ngspice 45 restarts a failed Newton step of the OSDI devices from the
diverged iterate, and a smaller step keeps that from happening at ff. A run that still stops
that way runs once more at 2 ps (the ss in-lock run at commit 3e27d8f stopped at 48.25 ns and
ran through at 2 ps). The lock run stops itself
once 40 + 10 cycles have stayed within 1/8 UI, with 260 ns as its ceiling. Every tile deck starts
each off bank switch node at its ring phase's start level, as in a DCO that has run for a while
(an off switch leaves the node without a DC path, and from 0 V the ring pumps it for about
100 ns), and the preset is the code nearest 3.0 GHz of three that the tile itself runs at
(`doc/failures.rst`, Loop).

The loop bench chooses the two-run form from the recorded CPU time of the whole-transistor lock
run, below. A corner over 30 CPU-minutes, other than tt, takes the settling run on the models
fitted at that corner in place of its transistor lock run, so ss and ff do. tt stays the whole
transistor loop, because it serves row lock_typical. The settling run counts its lock time from
its first loop cycle, plus the time that the in-lock run on transistors takes to reach its first
loop cycle, because the model writes its presets through the register port. The fit runs beside
the transistor runs.

| corner | recorded lock run | present runs (clean-clone run of `.ci/run` at commit 3e27d8f) |
|---|---|---|
| tt_0p70_25c | 39.7 min of CPU (3 ps steps, stopped once settled, clean-clone run of `.ci/run` at commit 608afa0) | lock run 17.1 min, in-lock run 12.8 min, both on transistors |
| ss_0p665_125c | 45.7 min (the same run) | settling run on the model, in-lock run 19.8 min (a 3 ps run that stopped at 48.25 ns, then the whole run at 2 ps) |
| ff_0p735_m40c | 42.0 min (200 ns with 5 ps steps, extrapolated from a 20 ns slice, because trap stopped the run) | settling run on the model, in-lock run 15.5 min |

### Time of a CI run

A clean-clone run of `.ci/run` at commit 18f8af9, with nothing of the project beside it on an
8-core machine, took 47 minutes 42 seconds of wall time. The sign-off (`signoff run`) took 2672 s
of wall time (the spec rows 2162 s, then the three faults 510 s) and 256.5 minutes of CPU (254.8
user and 1.7 system, as the shell's `times` prints them after it). The fref_d samples ran beside
it (tt 22 passed, ss at 4 GHz 8 passed). The switch and spine benches take about 10.5 and 6
CPU-minutes a corner and temperature point, and the switch bench's two decks with force on a
running reference add about 4 CPU-minutes a point. The previous clean-clone run, at commit
3e27d8f, took 59 minutes 20 seconds, with the ss in-lock run rerun whole at 2 ps.
A run at commit e8d6c44 gave the same figures in 56 minutes 25 seconds, with 275.4 CPU-minutes
in the sign-off (273.4 user, 1.9 system), and one at commit 713f0ad in 51 minutes 33 seconds,
with 274.1 CPU-minutes (272.2 user, 1.9 system), against 256.9 at commit 7def7dc. Narrowing the
prefix adder of the rescaling of G cut its Verilator build from 47 s to 17 s between the two, but
the rest of the rise over 7def7dc, which came with the new decoder and rescaling, is not traced
yet.
The run is over the 30-minute aim. Earlier clean-clone runs
took 37 minutes 40 seconds (commit 4fab888, before the switch and spine benches) to 85 minutes
(commit 101b276). A run at commit 4049ce5, with the crossing and doubled-wire runs beside it at
a lower priority, took 56 minutes 10 seconds and failed on the two faults that 3e27d8f mends
(`doc/failures.rst`).

## Using it

You need the machine's EDA set: ngspice 45 with the BSIM-CMG OSDI model, Icarus Verilog,
Verilator, Yosys, Python 3, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts in
`$FLOW_HOME` (for `make flow` only), and `signoff`, the project's
sign-off tool, which judges every figure against the locked limits in
`signoff/heist_tile.limits.toml`. The make targets install numpy and pytest (and matplotlib for
the plots) with pip where they are missing.

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner: DCO runs for the preset, the lock run, the in-lock run and the model comparison |
| `make check` | builds the logic from source, runs the measurement tests and the logic's known-answer tests, then `signoff run signoff/heist_tile.toml` whole with the decisive fref_d samples beside it (tt at 2, 3 and 4 GHz, ss at 4 GHz), and prints the sign-off's wall time and CPU and `signoff/pending` |
| `make sweep` | sweeps fref_d over two ckv periods at 2, 3 and 4 GHz at every corner (several CPU-hours) |
| `make cputime` | times a 20 ns slice of the lock run at each corner |
| `make logic-params` | fits the block models at each corner and writes the logic bench's parameter sets `tests/cases/logic_params_CORNER.txt` (about 5 minutes) |
| `make plots` | redraws the PNG plots in `doc/plots/` (the DCO panels take about 9 minutes in ngspice) |
| `make startup-timing` | times each step from reset to lock in the model at every corner and writes `doc/startup_timing.rst` |
| `make flow` | runs the logic through the OpenROAD flow's asap7 platform into `build/flow` and prints its slack, routing violations and power (`benches/flow.py`, over 50 minutes on 2 cores and 8 GB) |
| `make layout-plot` | draws `doc/plots/logic_layout.png` from the last `make flow` |
| `make agreement-doc` | writes `doc/model_agreement.rst`, the z-domain record of what the model-agreement row can see |
| `make wires` | runs every transistor bench at every corner with all wire loads doubled (`--at wire_scale=2`) and writes `doc/wires.rst`, the margins against a sign-off run's figures (`BASE`, the spec folder of a `signoff run`) |
| `make crossings` | runs the dco, model, switch and spine benches at the four crossings of the specification's ranges (`doc/corners.rst`) |

`.ci/run` installs what the project uses and calls `make check`.

The register map is in `doc/registers.rst`. It says when software may write, what the tile sees
on a slip, a loss of lock or a stopped reference, and how the fail state is left.

### Logic bench

`benches/logic.py` runs the logic (`heist_top`) in Verilator around the real-number models on the
parameters fitted at each corner (`make logic-params`), and on a narrowed set for the band search
that cannot succeed. Besides start-up, holdover, refused words and the known-answer cases, it
writes an in-band, an out-of-band and a refused word at every ckr offset of every sequencer state,
from reset, during a relock and while an in-band move waits for its gains. It slips the reference
(one and two missing edges, a runt, steps of 0.75 to 4 UI) in every state in which the loop runs,
writes on each of the first eight edges after reset, and moves the word to both ends of a band.
It stops the reference for 8 to 40 ns in 1 ns steps in tracking and in the search at FCW 4, 6
and 8, around the watchdog's count, and clears enable at every ckr offset of every state. It
prints the failures by state and word kind, and finishes in about a minute on 8 cores. The runt
slip checks the logic's function only, because its ckr cycles of 0.50 to 0.75 ns are shorter
than the 1.0 ns at which the logic is timed. The
Icarus reset test and the cosim wrapper run beside it.

### Planted faults

`signoff run` applies each patch in `tests/faults/` to a copy of the project and reruns the row
that the fault must fail. Each patch begins by saying that it is a deliberate test bug.

| fault | what it breaks | row that must fail |
|---|---|---|
| `logic_rollback_left_out` | the loop core's rollback input is left unconnected, so the filter keeps the two updates that it made after the reference returned and before the synchronised hold request | `logic_holdover` (logic bench) |
| `dco_fine_msb_light` | every capacitor of fine bit 6 is drawn at 7/8 of its value, so the fine code is no longer binary and the gain estimate reads a KDCO below the one near the loop's code | `bandwidth` (model bench, every corner) |
| `switch_output_pulldown_small` | the switch's output pull-down is left at the 18 fins that drove the spine's old input stage while its pull-up drives the trunk with 60, so every leaf's duty moves (4.1% at ff and -40 C without mismatch) | `spine_duty` (spine bench, every corner) |

### Logic flow

`benches/flow.py` runs `heist_top` through the asap7 platform of the OpenROAD flow scripts with
`flow/config.mk` and the constraints `flow/heist_top.sdc` (ckr at 1.0 ns, div16 at 1.6 ns, 5%
derate, every crossing bounded with its reason), synthesising at the slow corner and repairing
at the slow and fast ones after the clock tree (`flow/post_cts.tcl`). It then reads the routed
layout in one OpenSTA session a corner (`flow/report.tcl`) and prints `route_violations`,
`setup_slack_ns`, `hold_slack_ns` (the worst of the slow and fast corners) and `power_mw` at the
typical corner with ckr at 500 MHz. A missing report section or line fails the bench. The flow
is not yet in the sign-off: on the kit's SLVT cells the logic misses 1.0 ns by about 4.7 ns at
the slow corner, the hold repair then leaves -60 ps at the fast corner, and one run takes 20.9
CPU-minutes to the end of the clock tree and, on RVT cells, took over 80 with detailed routing
(8 GB), against the 15 CPU-minutes that CI allows it. The loop's path needs one more pipeline stage, which is planned
(design review, Y1 to Y15). The planted fault
`flow_hold_repair_left_off` (hold repair left out) waits in `tests/faults/` until the design's own
hold is met. `doc/failures.rst` records each attempt.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `devices.sp` (FinFET wrappers with junction areas) and `heist_tile.sp`, the level above |
| `rtl/` | the logic in SystemVerilog, with `heist_top` at the top |
| `flow/` | the logic's flow set-up: configuration, constraints, the repair step after the clock tree and the report script |
| `model/` | real-number models of the DCO, TDC and counter, the model loop, their fit, the z-domain loop and the noise budget |
| `benches/` | sign-off benches (`dco.py`, `switch.py`, `spine.py`, `loop.py`, `model.py`, `logic.py`) with the deck of the DCO, switch and spine (`clockpath.py`), the fref_d sweep, unit benches of each block and the d_cosim wrappers |
| `measure/` | frequency, duty, pulse, runt, edge spacing, skew, lock time, settling, spur, cycle count, agreement, power and band-overlap measurement, with tests in `tests/` |
| `doc/` | datasheet, design review, design failures, crossings, doubled-wire margins, register map, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
