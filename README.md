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
| lock_typical | at most 300 ns | met: 71.61 ns | schematic, whole transistor loop with the logic by d_cosim, `benches/loop.py` in a clean-clone run of `.ci/run` at commit 0a2ff48 |
| lock | at most 300 ns, every corner | met: tt 71.61 ns (whole transistor loop), ss 109.82 ns and ff 31.75 ns (settling run on the models fitted at that corner, with the real logic, counted as the transistor decks count) | schematic at tt, model at ss and ff, the same run |
| lock_cycles | 0 | met: 0 at every corner | schematic, the ten cycles after the in-lock run's step, the same run |
| ref_spur | at most -35 dBc | met: -71.87 (tt), -68.47 (ss), -70.57 dBc (ff), the worst of both edges of the 16 leaves | schematic, in-lock run, the same run |
| loop_power | at most 30 mW at tt | met: 0.630 mW (DCO 0.551, TDC 0.034, switch 0.025, counter 0.015, retimer 0.004, in the run at commit 940c748) | schematic, in-lock run, the same run |
| model_agreement | at most 20% | met: 2.94 (tt), 4.99 (ss), 6.58% (ff) in the DCO's own phase; the fitted loop gains of model and transistors agree within 3.7, 7.5 and 8.1% (the bench prints no figure beyond 10%) | model against schematic, 40 cycles after a 0.75 UI step, the same run |
| bandwidth | 8 to 12 MHz | met: 8.51 (tt), 8.50 (ss), 8.60 MHz (ff), the case nearest a limit (an in-band move with a 10% estimate error) | model, `benches/model.py` at each corner in the same run |
| peaking | at most 1.5 dB | met: 0.83 (tt), 0.84 (ss), 0.82 dB (ff) | model, the same runs |
| fcw_step | at most 1000 ns (500 ns stretch) | met, stretch met: 342.5 (tt), 394.0 (ss), 342.3 ns (ff), the slower direction, timed on the clock that the spine carries (the reference while the switch selects it) | model, the same runs |
| jitter | at most 5.0 ps (4.0 ps stretch) | met: 3.10 (tt), 4.08 (ss), 1.40 ps (ff), on each corner's fitted TDC thresholds, dither delays and fine bank, with TDC and retimer mismatch; the stretch is missed at ss | estimate, `model/noise_budget.py` in the same runs |
| logic_bench | 0 failures | met: 0 failed of 10,341 checks in 341 runs on the tt, ss and ff fitted sets and the narrowed set | model, `benches/logic.py` in the same run |
| logic_cal_fail, logic_holdover, logic_reset | 1, 1, 0 | met: 1, 1, 0 | model (Verilator) and Icarus, `benches/logic.py`, the same run |
| switch_pulse, spine_duty | at least 45%, at most 3% | pending: the switch and spine benches are not built yet | |
| flow rows | see the limits | pending: the flow is not built yet | |

| DCO bench | fmin | fmax | overlap | 3.0 GHz at (band, fine) | fine LSB at 3 GHz | ckv duty at 3 / 4 GHz |
|---|---|---|---|---|---|---|
| tt_0p70_25c at -40 C | 1.095 GHz | 7.267 GHz | 26.41% | 8, 53 | 2.40 MHz | 49.98 / 50.00% |
| tt_0p70_25c at 125 C | 0.947 GHz | 6.208 GHz | 26.55% | 6, 62 | 2.78 MHz | 50.04 / 50.03% |
| ss_0p665_125c at -40 C | 0.662 GHz | 5.236 GHz | 26.99% | 3, 76 | 4.07 MHz | 49.94 / 49.89% |
| ss_0p665_125c at 125 C | 0.577 GHz | 4.499 GHz | 26.89% | 2, 63 | 4.77 MHz | 49.89 / 49.85% |
| ff_0p735_m40c at -40 C | 1.836 GHz | 9.796 GHz | 25.01% | 17, 20 | 1.35 MHz | 49.89 / 50.02% |
| ff_0p735_m40c at 125 C | 1.584 GHz | 8.363 GHz | 25.48% | 13, 83 | 1.55 MHz | 50.06 / 50.07% |

The clock switch's unit bench (`benches/switch_unit.py`, schematic) shows no reference on the
DCO-selected leaves: the leaf0 edges move by less than 0.001 ps between the reference's levels at
every corner and temperature, and its duty distortion at 4 GHz is -0.17 to +0.24%.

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
0.66 ps² at ss, which would give 4.16 ps. Without the dither the budget gives 5.45 (tt), 6.84
(ss) and 4.41 ps (ff).

| term (ps², share) | tt | ss | ff |
|---|---|---|---|
| DCO noise in the loop | 1.291 (13.4%) | 3.203 (19.2%) | 0.888 (45.2%) |
| TDC quantisation, dithered | 1.474 (15.3%) | 1.130 (6.8%) | 0.814 (41.5%) |
| fine-code quantisation | 1.008 (10.5%) | 3.185 (19.1%) | 0.149 (7.6%) |
| cross term, DCO and TDC | 0.420 (4.4%) | 2.525 (15.1%) | -0.342 (-17.4%) |
| cross term, DCO and fine code | -0.796 (-8.3%) | -3.000 (-18.0%) | 0.457 (23.3%) |
| cross term, TDC and fine code | 6.347 (66.1%) | 10.270 (61.6%) | 0.678 (34.5%) |
| cross term, all three | -0.021 (-0.2%) | -0.704 (-4.2%) | -0.681 (-34.7%) |
| TDC and retimer mismatch (mean of 16 seeds) | -0.114 (-1.2%) | 0.059 (0.4%) | 0.001 (0.0%) |
| total | 9.610 = (3.100 ps)² | 16.669 = (4.083 ps)² | 1.964 = (1.401 ps)² |

![Lock from preset at tt](doc/plots/lock_transient.png)

The lock transient is the tt lock run (schematic) of `signoff sim signoff/heist_tile.toml loop
--corner tt_0p70_25c` on the sources of commit 940c748, drawn by `doc/plots/lock_transient.py`;
the clean-clone run gave the same 71.61 ns.

![DCO tuning at tt](doc/plots/dco_tuning.png)

![Phase noise by source at tt](doc/plots/phase_noise.png)

The phase-noise plot (estimate, model) draws each source of the tt budget above from the model
bench's record, `python3 doc/plots/phase_noise.py --from .../noise/noise_budget.json`; `make
plots` runs the same budget on the committed tt fit.

### Simulation time of the transistor loop

The whole loop has about 650 device instances. Every deck runs with trap integration and a 3 ps
maximum step, because ngspice 45 restarts a failed Newton step of the OSDI devices from the
diverged iterate, and a smaller step keeps that from happening at ff. The lock run stops itself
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

| corner | recorded lock run | present runs (clean-clone run of `.ci/run` at commit 0a2ff48) |
|---|---|---|
| tt_0p70_25c | 39.7 min of CPU (3 ps steps, stopped once settled, clean-clone run of `.ci/run` at commit 608afa0) | lock run 18.2 min, in-lock run 12.6 min, both on transistors |
| ss_0p665_125c | 45.7 min (the same run) | settling run on the model, in-lock run 11.0 min |
| ff_0p735_m40c | 42.0 min (200 ns with 5 ps steps, extrapolated from a 20 ns slice, because trap stopped the run) | settling run on the model, in-lock run 14.3 min |

### Time of a CI run

A clean-clone run of `.ci/run` at commit 0a2ff48, with nothing beside it on an 8-core machine,
took 38 minutes 30 seconds of wall time. The sign-off (`signoff run`) took 2086 s of wall time
(the spec rows 1704 s, then both faults 382 s) and 165.9 minutes of CPU (164.6 user and 1.3
system, as the shell's `times` prints them after it). The fref_d samples beside it took 1231 s
and 2326 s of CPU at tt, then 326 s and 635 s of CPU at ss and 4 GHz. The longest chain is the
loop bench at tt, 28.4 minutes of wall time: 6.0 minutes to find the preset (DCO runs alone, then
three tile runs at the chosen band), then the whole-transistor lock run (18.2 minutes of CPU,
stopped at 171.6 ns once settled) beside the in-lock run and the fit, then the model comparison.
The faults follow the spec rows. The tile runs of the preset search stay, because the DCO alone
and the tile differ by about 0.1% (3 MHz at 3 GHz, more than one fine LSB at tt), and an in-lock
run whose preset is 1.5 LSB off loses its cycles in lock before the step (`doc/failures.rst`,
Loop). Earlier clean-clone runs took 48 minutes 55 seconds (commit 853ced1) to 85 minutes
(commit 101b276, before the fit ran beside the transistor runs). CPU times grow with the
machine's load: the same tt lock run took 41.2 minutes of CPU in the run at commit 940c748.

## Using it

You need the machine's EDA set: ngspice 45 with the BSIM-CMG OSDI model, Icarus Verilog,
Verilator, Yosys, Python 3, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's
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
| `make plots` | redraws the PNG plots in `doc/plots/` |
| `make agreement-doc` | writes `doc/model_agreement.rst`, the z-domain record of what the model-agreement row can see |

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
It prints the failures by state and word kind, and finishes in about a minute on 8 cores. The
Icarus reset test and the cosim wrapper run beside it.

### Planted faults

`signoff run` applies each patch in `tests/faults/` to a copy of the project and reruns the row
that the fault must fail. Each patch begins by saying that it is a deliberate test bug.

| fault | what it breaks | row that must fail |
|---|---|---|
| `logic_freeze_misses_filter` | the filter freeze leaves out the watchdog's hold request, so the filter updates once after the reference returns | `logic_holdover` (logic bench) |
| `dco_fine_msb_light` | every capacitor of fine bit 6 is drawn at 7/8 of its value, so the fine code is no longer binary and the gain estimate reads a KDCO below the one near the loop's code | `bandwidth` (model bench, every corner) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `devices.sp` (FinFET wrappers with junction areas) and `heist_tile.sp`, the level above |
| `rtl/` | the logic in SystemVerilog, with `heist_top` at the top |
| `model/` | real-number models of the DCO, TDC and counter, the model loop, their fit, the z-domain loop and the noise budget |
| `benches/` | sign-off benches (`dco.py`, `loop.py`, `model.py`, `logic.py`), the fref_d sweep, unit benches of each block and the d_cosim wrappers |
| `measure/` | frequency, duty, lock time, settling, spur, cycle count, agreement, power and band-overlap measurement, with tests in `tests/` |
| `doc/` | design review, design failures, register map, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
