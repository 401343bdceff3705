fref_d sweep
============

The sweep checks the loop's variable phase, thetaV = RVn + c/16, at every relative timing of
fref_d and the ckv edges. The transistor DCO, TDC, counter and retimer run with the level above's
wire loads and kit inverters, and the real logic (``rtl/heist_logic.sv`` through d_cosim, with
the code held and the dither off) decodes every sample. fref runs at a period of 3T plus 0.9 ps,
so fref_d walks forward against the ring by about 0.9 ps a sample, over two ckv periods at about
2, 3 and 4 GHz. Each frequency is split into segments that run as parallel ngspice processes.
T comes from two pre-runs: a short one of 14 cycles, and then one of a segment's length, because
the ring's period still moves by some 10 to 30 fs over the first tens of nanoseconds.

A sample fails if thetaV, less 3 UI, moves by anything but 0 or +1/16 UI from the sample before.
The sweep also checks that all 16 codes and both retimer outcomes occur, and that every TDC
output has settled before ckr rises (the margin must be positive). Its own checks are tested at
the start of every run against known answers, both orders of a worst value, and garbled, short,
headless and missing traces.

Parity sample
-------------

RVn is recovered from rv and one parity sample of the counter LSB, which the TDC takes at the
fref_d edge from one of two copies: ``lsb``, which toggles after the ckv rising edge, and
``lsb_fall``, retimed on the falling edge (``q_lsb`` and ``q_lsb_fall``). For each code the phase
detector reads the copy whose transition is farther away. Below code 7 neither copy has toggled yet
for the ckv edge that starts the fraction, so the sample read there is inverted. Each copy lags the
ring edge that starts code 0 by a delay that scales with the ring's own stage delay, so its lag in
codes follows the coarse band much more than the corner or the frequency. A low band is a ring
loaded little for its frequency, and its copies lag by more codes. The split therefore follows the
band that the loop core drives:

.. list-table::
   :header-rows: 1

   * - Band
     - q_lsb
     - Inverted q_lsb
     - q_lsb_fall
     - Inverted q_lsb_fall
   * - 0
     - 7 to 15
     - 0
     - none
     - 1 to 6
   * - 1 to 5
     - 7 to 15
     - none
     - none
     - 0 to 6
   * - 6 to 31
     - 7 to 14
     - none
     - 15
     - 0 to 6

The transitions below were measured in the sweep deck (schematic) at the band and fine code of the
last sweeps, and at band 1 and band 5 with fine codes 64 and 59, with fref_d walked over one ckv
period in steps of T/64 and a cosim wrapper that also traces both samples. Because the count moves
by 3 from one sample to the next, each sample alternates, and a copy's transition shows as a step
that keeps its value. At ss the transition of ``lsb_fall`` is spread over up to 1.1 codes, where
its sample steps more than once, so that column gives the span. A margin is the shortest distance
in fref_d from a sample read from a copy to that copy's own transition, less half a walk step.

.. list-table::
   :header-rows: 1

   * - Corner
     - GHz
     - Band
     - lsb (code)
     - lsb_fall (code)
     - Margin with 7 to 14 in every band, lsb / lsb_fall (ps)
     - Margin now, lsb / lsb_fall (ps)
   * - tt
     - 2
     - 13
     - 2.0
     - 10.5
     - 109.4 / 109.4
     - 109.4 / 109.4
   * - tt
     - 3
     - 7
     - 3.3
     - 11.6
     - 83.4 / 62.6
     - 83.4 / 62.6
   * - tt
     - 3.51
     - 5
     - 3.8
     - 11.7 to 12.0
     - 44.5 / 40.1
     - 44.5 / 62.3
   * - tt
     - 4
     - 4
     - 4.5
     - 12.5 to 13.2
     - 35.2 / 23.5
     - 35.2 / 58.6
   * - ss
     - 2
     - 6
     - 3.4
     - 11.5
     - 109.4 / 101.6
     - 109.4 / 101.6
   * - ss
     - 3
     - 2
     - 5.0
     - 12.7 to 13.6
     - 46.8 / 26.0
     - 46.8 / 57.2
   * - ss
     - 3.43
     - 1
     - 5.4
     - 13.6 to 14.0
     - 22.8 / 9.1
     - 22.8 / 27.4
   * - ss
     - 4
     - 0
     - 6.3
     - 14.0 to 15.1
     - 7.8 / 0 (read at c = 15)
     - 7.8 / 35.0
   * - ff
     - 2
     - 28
     - 1.8
     - 9.8
     - 93.8 / 93.8
     - 93.8 / 93.8
   * - ff
     - 3
     - 17
     - 2.5
     - 10.5
     - 78.1 / 83.3
     - 78.1 / 83.3
   * - ff
     - 4
     - 11
     - 3.2
     - 11.3
     - 58.5 / 42.9
     - 58.5 / 42.9

At 4 GHz the lag of ``lsb`` runs from 3.2 codes at ff (band 11) to 6.3 codes at ss (band 0), while
band 6 at ss and 2 GHz and band 7 at tt and 3 GHz put both transitions within 0.1 code of each
other. Code 7 stays with ``q_lsb`` in every band, because the block models (``model/counter.sv``)
toggle ``lsb_fall`` at exactly mid-period, the start of code 8, and ``lsb`` only the counter delay
after code 0. For the same reason the models read ``q_lsb`` in code 0 safely only in band 0, where
every parameter set puts lsb at least 1.03 codes late. At ss and 4 GHz this leaves ``q_lsb`` read
7.8 ps after its transition at code 7, the smallest margin in the table.

Every deck starts each off bank switch node of the DCO at its ring phase's start level, as the
loop bench's decks do, because an off switch leaves the node without a DC path. Started at 0 V,
the ring pumps the node for tens of nanoseconds and the period drifts, so the first judged samples
of a segment sit a little off their planned place. Runs marked "cold start" below were made
before the warm start.

You run the whole sweep at 2, 3 and 4 GHz at every corner with ``make sweep``. ``make check``
runs only the samples that decide it (``--decisive``), at 2, 3 and 4 GHz at tt and at 4 GHz at
ss, where the parity split has the least room. A coarse walk of
T/48 a sample crosses every code threshold over both periods, and then a walk of at most 1 ps
covers each count wrap and retimer flip that the coarse walk found, with 3 ps either side. The
coarse walk must see one wrap a period, one period apart. The switched DCO banks settle over the
first tens of nanoseconds, so a run's mean period falls with its length (500.285 ps over 22
periods, 500.21 ps over 64 and 500.18 ps over 161 at 2 GHz, tt). The windows are therefore
planned with the coarse runs' period, which makes their walk shorter than the 0.9 ps aimed at,
and take enough samples for a walk of 0.6 ps.

The decisive sweep on the present circuits (``benches/sweep.py --corner tt_0p70_25c --decisive
--jobs 5``, schematic) passed all 22 of its cases: no bad step over 220, 200 and 217 samples at 2,
3 and 4 GHz, all 16 codes, both retimer outcomes near the wrap, and a smallest settling margin to
ckr of 450, 260 and 205 ps. It took 1491 s of wall time and 6087 s of CPU. Its first run in a
clean-clone run of ``.ci/run`` failed 4 cases, because the windows were planned with the short
pre-run's period (walks of 1.12 to 1.14 ps) and one wrap at 4 GHz was counted twice. The whole
sweeps at ss and ff have each been run once on the present circuits (``benches/sweep.py
--corner CORNER``, schematic, at commit 15df8a1, whose circuits and sweep are those of commit
a06a69c): ss fails at 4 GHz and ff passes every case. Earlier
starts: the first ff run stopped in its long pre-run at 18.7 ns with a singular matrix and a time
step too small, the ngspice restart fault that the loop decks avoid with 3 ps steps, so ff now
takes 3 ps steps. Four later starts (ss twice, ff twice) were stopped before any sample was
judged: three to leave the machine to clean-clone runs of ``.ci/run``, and the last ff start
(3 jobs) to start again with 8.

The ss sweep (bands 6, 2 and 0; T from the long pre-runs 500.077, 332.941 and 249.232 ps) passed
15 of its 16 cases and failed one. At 2 and 3 GHz every case passed: 1165 and 772 samples, walks
of 0.894 to 0.904 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst
settling 515 and 340 ps and smallest margin to ckr 345.5 and 184.8 ps. At 4 GHz (575 samples,
walk 0.891 ps, all 16 codes, worst settling 215 ps, smallest margin 159.2 ps) thetaV made 16 bad
steps, in two runs of 8 samples (fref_d at 69.5 to 74.8 ns and 258.9 to 264.2 ns of the run):
the code stayed at c = 15 and the parity sample read 0 on every sample while the count's parity
alternated, so RVn alternated between rv - 1 and rv - 2 and thetaV stepped by -1 and +1 UI in
turn. That run read ``q_lsb_fall`` at c = 15 in every band, and at ss and 4 GHz that copy of the
counter LSB is still moving when the sense amplifier samples it (finding W2 of the design review).
The run took 11607 s of wall time and 22820 s of CPU, most of it at the lowest priority beside a
clean-clone run of ``.ci/run``.

With the split that follows the band, the decisive samples at ss and 4 GHz (``benches/sweep.py
--corner ss_0p665_125c --decisive --targets 4 --jobs 3``, schematic) pass all 8 of their cases, and
the same command with the 7 to 14 split in every band fails with 34 bad steps of +1 and -1 UI over
319 samples, so these samples catch W2. The whole sweep at ss passes every case at 2 and 3 GHz
(band 2 at 3 GHz now reads ``q_lsb`` at c = 15). At 4 GHz it no longer makes a bad step of a whole
UI, but it failed its step case on 2 steps of -1/16 UI. Each is the first judged sample of a
segment (segments 4 and 5), read one code late with a settling time of 185 and 175 ps against 30 to
45 ps for the samples around it, and the segment before gives the lower code at the same offset.
The count was decoded right on both. Segment 4's first 8 samples, run again, read codes 13 and then
12 with the sweep's warm-up of 6 cycles, and 11 and then 12 with ``WARMUP_CYCLES`` at 18, so the
code of a segment's first judged sample still depends on the warm-up. These 2 steps stay listed as
a failure of that run (cold start). The cause was the cold start of the bank nodes: with each off
node started at its phase, the whole sweep at ss and 4 GHz passes every case (results below). The ff bands (28, 17 and 11) and the tt bands at 2 and 3 GHz keep the 7 to
14 split, so their decode is unchanged.

The ff sweep (``--jobs 8``; bands 28, 17 and 11; T from the long pre-runs 500.224, 333.083 and
249.654 ps) passed all 16 of its cases: 1179, 780 and 580 samples at 2, 3 and 4 GHz in 9, 4 and
2 segments, walks of 0.895 to 0.905 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the
wrap, worst settling 162, 189 and 138 ps and smallest margin to ckr 387, 285 and 168 ps. It took
11505 s of wall time and 36119 s of CPU, its pre-runs at the lowest priority beside a
clean-clone run of ``.ci/run``. That run used the cold start and has not been repeated with the
warm start (it takes about 10 CPU-hours). Its bands keep the 7 to 14 split, so the logic decodes
its samples as before, and the warm start changes only the first tens of nanoseconds of the DCO.

Results
-------

Every run in the first table started the bank nodes at 0 V (cold start).

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``benches/sweep.py --corner tt_0p70_25c --targets 4``, parity windows 4..11 (before the
       fix)
     - 560 samples, walk 0.98 ps, all 16 codes, 1 failed step: thetaV one UI low at c = 12,
       where lsb_fall changes about 4 LSB after mid-period. Worst settling 195 ps, smallest
       margin to ckr 185 ps.
   * - ``benches/sweep.py --corner tt_0p70_25c --jobs 4``, parity windows 7..14, 2 GHz
       (T = 511.5 ps)
     - 5 segments of 243 samples, walk 0.84 ps, no failed step. Only the step check was read
       from the segment traces, because that run was stopped during its 4 GHz part.
   * - ``benches/sweep.py --corner tt_0p70_25c --targets 3 4 --jobs 4`` in a clean clone,
       parity windows 7..14
     - 11 passed, 0 failed. 3 GHz (T = 341.9 ps): 805 samples, walk 0.91 to 0.92 ps, no failed
       step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst settling 295 ps and smallest
       margin to ckr 253 ps. 4 GHz (T = 251.1 ps): 588 samples, walk 0.88 to 0.89 ps, no failed
       step, all 16 codes, worst settling 195 ps and smallest margin 177 ps. 2950 s of wall time
       and 9001 s of CPU on a loaded machine.
   * - CI run of ``make check`` (sweep beside the sign-off)
     - 1 passed, 1 failed: the DCO step stopped at once, because the kit-cell file held no BUFx4
       for the characteriser's bit drivers.
   * - ``.ci/run`` in a clean clone (the same sweep, BUFx4 extracted)
     - 10 passed, 1 failed. 3 GHz (band 10, fine 47, T = 333.744 ps from the short pre-run):
       810 samples with a q change, no failed step, all 16 codes, rv = RVn or RVn + 1 near the
       wrap, worst settling 250 ps, smallest margin to ckr 286 ps, but the walk was 0.81 to
       0.83 ps and left 9 gaps of up to 2.36 ps (the segments saw T = 333.771 ps). 4 GHz (band 5,
       fine 59, T = 250.80 ps): no failed step, all 16 codes, walk 0.926 ps, worst settling
       165 ps, smallest margin 192 ps. 2204 s of wall time, 7931 s of CPU. The long pre-run was
       added after this run.
   * - ``.ci/run`` in a clean clone, with the long pre-run
     - 11 passed, 0 failed. 3 GHz (band 10, fine 47, T = 333.771 ps from the long pre-run):
       810 samples, walk 0.894 to 0.911 ps, no failed step, all 16 codes, rv = RVn or RVn + 1
       near the wrap, worst settling 190 ps, smallest margin to ckr 282 ps. 4 GHz (band 5,
       fine 59, T = 250.791 ps): 600 samples, walk 0.899 to 0.903 ps, no failed step, all 16
       codes, worst settling 220 ps, smallest margin 213 ps. 2974 s of wall time, 10267 s of CPU.
   * - ``.ci/run`` in a clean clone at commit 7cd5d89, decisive samples
     - 22 passed, 0 failed. 2 GHz (band 13, fine 85, T = 500.189 ps): 220 samples, no bad step,
       all 16 codes, 2 wraps 500.0 ps apart, worst settling 195 ps and smallest margin to ckr
       450 ps. 3 GHz (band 7, fine 51, T = 333.703 ps): 200 samples, no bad step, worst settling
       260 ps, smallest margin 259.8 ps. 4 GHz (band 4, fine 26, T = 250.209 ps): 217 samples, no
       bad step, worst settling 145 ps, smallest margin 205.2 ps. 3095 s of wall time beside the
       sign-off, 5907 s of CPU.
   * - ``benches/sweep.py --corner ss_0p665_125c --jobs 4``, whole sweep, commit 15df8a1
     - 15 passed, 1 failed. 2 GHz (band 6, fine 36, T = 500.078 ps): 1165 samples, no bad step,
       all 16 codes, worst settling 515 ps, smallest margin to ckr 345.5 ps. 3 GHz (band 2,
       fine 63, T = 332.940 ps): 772 samples, no bad step, worst settling 340 ps, smallest margin
       184.8 ps. 4 GHz (band 0, fine 58, T = 249.235 ps): 575 samples, 16 bad steps of -1 and
       +1 UI at c = 15 (the parity sample stuck at 0), rv = RVn to RVn + 2 near the wrap, worst
       settling 215 ps, smallest margin 159.2 ps. 11607 s of wall time, 22820 s of CPU.
   * - ``benches/sweep.py --corner ff_0p735_m40c --jobs 8``, whole sweep, commit 15df8a1
     - 16 passed, 0 failed. 2 GHz (band 28, fine 110, T = 500.224 ps): 1179 samples, no bad
       step, all 16 codes, worst settling 162 ps, smallest margin to ckr 387 ps. 3 GHz (band 17,
       fine 20, T = 333.083 ps): 780 samples, no bad step, worst settling 189 ps, smallest margin
       285 ps. 4 GHz (band 11, fine 19, T = 249.654 ps): 580 samples, no bad step, worst
       settling 138 ps, smallest margin 168 ps. 11505 s of wall time, 36119 s of CPU.
   * - ``.ci/run`` in a clean clone at commit 940c748, decisive samples
     - 22 passed, 0 failed, with the same figures as at commit 7cd5d89 (T = 500.189, 333.703 and
       250.209 ps; worst settling 195, 260 and 145 ps; smallest margin 450.0, 259.8 and
       205.2 ps). 3138 s of wall time beside the sign-off, 5742 s of CPU.
   * - ``benches/sweep.py --corner ss_0p665_125c --targets 4 --jobs 4``, split by band
     - 5 passed, 1 failed. 4 GHz (band 0, fine 58, T = 249.387 ps): 608 samples, walk 0.855 to
       0.892 ps, no step of a whole UI, but 2 bad steps of -1/16 UI at the first judged samples of
       segments 4 and 5 (c = 13 to 12 and 1 to 0, settling 185 and 175 ps), all 16 codes, rv =
       RVn or RVn + 1 near the wrap, worst settling 210 ps, smallest margin to ckr 122.3 ps.
       471 s of wall time, 1329 s of CPU.
   * - ``benches/sweep.py --corner ss_0p665_125c --decisive --targets 4 --jobs 3``, split by band
     - 8 passed, 0 failed. 4 GHz (band 0, fine 58, T = 249.501 ps): 224 samples, no bad step, all
       16 codes, 3 wraps 242.5 and 249.2 ps apart, 5 windows, rv = RVn or RVn + 1 near the wrap,
       worst settling 225 ps, smallest margin to ckr 158.0 ps. 255 s of wall time, 551 s of CPU.
   * - The same, with 7 to 14 for q_lsb in every band
     - 7 passed, 1 failed. 319 samples, 34 bad steps of +1 and -1 UI, 7 windows, rv = RVn to
       RVn + 2 near the wrap. 317 s of wall time, 730 s of CPU.
   * - ``benches/sweep.py --corner ss_0p665_125c --targets 2 3 --jobs 4``, split by band
     - 11 passed, 0 failed. 2 GHz (band 6, fine 36, T = 500.079 ps): 1170 samples, walk 0.896 to
       0.902 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst settling
       335 ps, smallest margin to ckr 365.0 ps. 3 GHz (band 2, fine 63, T = 332.940 ps): 772
       samples, walk 0.903 to 0.904 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the
       wrap, worst settling 340 ps, smallest margin 184.8 ps. 2489 s of wall time, 7180 s of CPU.
   * - ``benches/sweep.py --corner tt_0p70_25c --decisive --jobs 4``, split by band
     - 22 passed, 0 failed, with the same figures as at commit 7cd5d89 (bands 13, 7 and 4; T =
       500.189, 333.703 and 250.209 ps; 220, 200 and 217 samples; worst settling 195, 260 and
       145 ps; smallest margin 450.0, 259.8 and 205.2 ps). 654 s of wall time, 2186 s of CPU.
   * - ``benches/sweep.py --corner tt_0p70_25c --targets 4 --jobs 4``, split by band
     - 6 passed, 0 failed. 4 GHz (band 4, fine 26, T = 250.136 ps): 608 samples, walk 0.882 to
       0.908 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst settling
       180 ps, smallest margin to ckr 144.8 ps. 567 s of wall time, 1595 s of CPU.

Runs with the split that follows the band and the warm start of the bank nodes:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``benches/sweep.py --corner ss_0p665_125c --targets 4 --jobs 4``
     - 6 passed, 0 failed. 4 GHz (band 0, fine 58, T = 248.710 ps): 608 samples, walk 0.913 to
       0.931 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst settling
       280 ps, smallest margin to ckr 158.5 ps. 587 s of wall time, 1666 s of CPU.
   * - ``benches/sweep.py --corner ss_0p665_125c --targets 2 3 --jobs 4``
     - 11 passed, 0 failed. 2 GHz (band 6, fine 36, T = 499.800 ps): 1170 samples, walk 0.867 to
       0.880 ps, no bad step, all 16 codes, rv = RVn or RVn + 1 near the wrap, worst settling
       430 ps, smallest margin to ckr 330.0 ps. 3 GHz (band 2, fine 63, T = 332.682 ps): 772
       samples, walk 0.885 to 0.887 ps, no bad step, all 16 codes, worst settling 305 ps,
       smallest margin 235.0 ps. 2531 s of wall time, 7333 s of CPU. With the 4 GHz run above,
       the whole sweep at ss passes every case.
   * - ``benches/sweep.py --corner ss_0p665_125c --decisive --targets 4 --jobs 3``
     - 8 passed, 0 failed. 4 GHz (T = 248.685 ps): 184 samples, no bad step, all 16 codes, 2
       wraps 248.5 ps apart, 4 windows, rv = RVn or RVn + 1 near the wrap, worst settling 190 ps,
       smallest margin to ckr 168.4 ps. 260 s of wall time, 486 s of CPU.
   * - ``benches/sweep.py --corner tt_0p70_25c --decisive --jobs 4``
     - 22 passed, 0 failed. T = 499.777, 333.089 and 249.460 ps; 220, 196 and 184 samples, no bad
       step, all 16 codes, one wrap a period, worst settling 130, 250 and 140 ps, smallest margin
       to ckr 499.9, 214.8 and 159.9 ps. 590 s of wall time, 2072 s of CPU.

The CI run of ``make check`` prints its own summary in ``build/sweep.log`` and fails on any
failed step.
