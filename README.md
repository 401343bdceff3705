# heist-tile

heist-tile is the clock IP of one accelerator tile. It is a phase-domain all-digital PLL with a
ring DCO, a time-to-digital converter that samples the DCO's own ring phases, and the tile's
buffered clock spine. It makes 2.0 to 4.0 GHz from a 500 MHz reference on ASAP7 FinFETs at 0.7 V
(5% either way) from -40 to 125 C, and its frequency command word (FCW, 4.0 to 8.0 with 15
fractional bits) can change while it runs.

The TDC samples the eight ring phases and eight inverter-blended phases between them, so its
fraction is code/16 of the present DCO period and needs no gain calibration. A 2-bit delay on the
reference, driven by a PRBS and subtracted again in the phase detector, breaks up the limit cycle
that a T/16 quantiser gives at an integer FCW.

## Block diagram

```
 fref 500 MHz ──┬──► tdc: dither delay, 8+2 differential SAFF ◄── p0..p7, lsb, lsb_fall
                │       │ fref_d          │ q0..q15, q_lsb, q_lsb_fall (on fref_d)
                │       └──► retimer ◄── ckv
                │              │ ckr      │        ▲ dither0..1
                │   ┌──────────▼──────────▼────────┴─────────────────────────────┐
                │   │ logic on ckr: decode, thetaV, phiE = RR - thetaV (mod 16)  │
                │   │ loop filter (two gears, G = -f_R/KDCO_est), PRBS, preset   │
                │   └───────┬─────────────────────────────────▲──────────────────┘
                │           │ cb, fb, sel (kit inverters)     │ rv0..rv3 (falling-edge copies,
                │           ▼                                 │ sampled on ckr)
                │     dco, 4-stage pseudo-differential ──► ckv ──► counter (TSPC) ──► div16
                │                                     │
                │                                     ▼
                └────────────────────────────► clock_switch ◄── force
                                                      │
                                    spine (H-tree, 200/100/100/50/50 um) ──► leaf0..leaf15
```

## Results

Figures come from the schematic (ngspice on the transistor netlists in `spice/`) unless the
source says model. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; until
then the open rows stand in `signoff/pending`.

| row | limit | result | source and run |
|---|---|---|---|
| lock_typical: lock from preset at tt | at most 300 ns | 67.7 ns, met | schematic, whole transistor loop with the logic by d_cosim: `benches/loop.py` 200 ns lock run at tt_0p70_25c, in a clean-clone run of `.ci/run` |
| lock: lock at every corner | at most 300 ns | tt 67.7 ns, ss 71.7 ns, met; ff open: ngspice stops the lock run with "timestep too small" at 39 ns (trap) and at 163 ns (damped trap), after \|phiE\| had stayed within 1/8 UI from 57 ns, so the bench prints no figure | schematic, `benches/loop.py` lock run at each corner, the same clean-clone run |
| ref_spur at 3.0 GHz | at most -35 dBc | -62.3 dBc tt, -66.0 dBc ss | schematic, `benches/loop.py` in-lock run, ckv edges from 50 to 100 ns, the same run |
| loop_power at 3.0 GHz, tt | at most 30 mW | 0.58 mW (DCO 0.50, TDC 0.03, switch 0.02, counter 0.015, retimer 0.004) | schematic, `benches/loop.py` in-lock run at tt, block supplies from 20 to 100 ns |
| dco_fmin, dco_fmax | at most 2.0 GHz, at least 4.0 GHz | worst 1.59 GHz (ff, -40 C) and 4.71 GHz (ss, 125 C); every corner and temperature in the table below | schematic, `benches/dco.py` through `signoff sim ... dco` at each corner |
| dco_overlap | at least 20% | worst 42.5% (ff, 125 C) | schematic, the same runs |
| model_agreement, bandwidth, peaking, fcw_step, jitter | see `signoff/heist_tile.limits.toml` | pending | the model is not built yet |
| switch_pulse, spine_duty | at least 45%, at most 3% | pending | the switch and spine benches are not built yet |
| logic and flow rows | see the limits | pending | the logic bench and the flow are not built yet |

| DCO bench | fmin | fmax | overlap |
|---|---|---|---|
| tt_0p70_25c at -40 C / 125 C | 1.568 / 1.192 GHz | 7.281 / 6.224 GHz | 45.2 / 44.3% |
| ss_0p665_125c at -40 C / 125 C | 1.450 / 1.091 GHz | 5.481 / 4.714 GHz | 46.6 / 45.8% |
| ff_0p735_m40c at -40 C / 125 C | 1.586 / 1.225 GHz | 9.423 / 8.047 GHz | 43.3 / 42.5% |

![Lock from preset at tt](doc/plots/lock_transient.png)

![DCO tuning at tt](doc/plots/dco_tuning.png)

### Simulation time of the transistor loop

The whole loop has about 650 device instances and runs with trap integration and a 5 ps
maximum step. ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, so
the average step is about 3.3 ps. The 20 ns slices come from `make cputime` (each corner's own
preset, lock run cut at 20 ns), and the full runs from `benches/loop.py` in a clean-clone run of
`.ci/run`. Every figure was taken on an 8-core machine with 10 to 20 runs in parallel, which
inflates CPU time.

| corner | 20 ns slice | lock run (200 ns) from the slice | full runs |
|---|---|---|---|
| tt_0p70_25c | 203 s | 34 min | lock run (200 ns) 34.2 min of CPU, in-lock run (100 ns) 16.1 min |
| ss_0p665_125c | 161 s | 27 min | lock run 25.6 min of CPU, in-lock run 12.0 min |
| ff_0p735_m40c | 251 s | 42 min | trap stopped both runs with "timestep too small" (39 and 47 ns); damped trap (xmu 0.45) stopped the lock run at 163 ns, and gear ran the in-lock run through in 41.4 min of CPU |

The tt and ff lock runs take over 30 minutes. The specification's two-run form (a settling run
with behavioural oscillator and dividers, and ten in-lock cycles on transistors) comes with the
model and the corners, and stands in `signoff/pending` as `d12_cpu_record`. A clean-clone run
of `.ci/run` took 88 minutes of wall time on an 8-core machine that was running other
simulations too. The sign-off took 83 minutes of that, most of it the ff loop bench and its
reruns, so CI is well over its 30-minute aim until the two-run form comes.

Every open row stands in `signoff/pending` with its reason. The design review and its tests
are in `doc/design_review.rst`, the design failures met on the way in `doc/failures.rst`, and
the fref_d sweep in `doc/sweep.rst`.

## Using it

You need the machine's EDA set: ngspice 45 with the BSIM-CMG OSDI model, Icarus Verilog,
Verilator, Yosys, Python 3 with numpy and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool, which judges every figure against the locked limits in
`signoff/heist_tile.limits.toml`.

| command | what it does |
|---|---|
| `make` | runs the loop bench at the typical corner: DCO runs for the preset, the lock run and the in-lock run, and prints `lock_ns`, `spur_dbc` and `power_mw` |
| `make check` | builds the logic from source, runs the measurement tests and the logic's known-answer tests, then `signoff run signoff/heist_tile.toml` whole with the fref_d sweep at 3 and 4 GHz beside it, and prints `signoff/pending` |
| `make sweep` | sweeps fref_d at 2, 3 and 4 GHz (about five CPU-hours) |
| `make cputime` | times a 20 ns slice of the lock run at each corner |
| `make plots` | redraws the PNG plots in `doc/plots/` |

`.ci/run` installs what the project uses and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `devices.sp` (FinFET wrappers with junction areas) and `heist_tile.sp`, the level above |
| `rtl/` | the loop's logic in SystemVerilog |
| `benches/` | sign-off benches (`dco.py`, `loop.py`), the fref_d sweep, unit benches of each block and the d_cosim wrappers |
| `measure/` | frequency, duty, lock time, spur, power and band-overlap measurement, with tests in `tests/` |
| `doc/` | design review, design failures, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
