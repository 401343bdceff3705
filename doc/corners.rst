Crossings
=========

The three sign-off corners tie each process to one end of the supply, temperature and passive
ranges (ss_0p665_125c is slow, hot, at low supply and with passives 1.2 times nominal, and
ff_0p735_m40c the opposite). A crossing run is each block's shortest bench, run once outside CI,
at the crossings of process, supply, temperature and passives that the specification's ranges
allow. For the DCO and the fitted model these are the dco bench (range and band overlap) and the
model bench (bandwidth, peaking, word step and jitter estimate), at four crossings:

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Crossing
     - Options
     - Conditions in the run's header.spice
   * - A, slow and cold
     - ``--corner ss_0p665_125c --at temp=-40``
     - ss models, 0.665 V, -40 C, cap_scale = res_scale = 1.2
   * - B, fast and hot at low supply
     - ``--corner ff_0p735_m40c --at temp=125 --at vdd=0.665``
     - ff models, 0.665 V, 125 C, cap_scale = res_scale = 0.8
   * - C, large passives, fast transistors
     - ``--corner ff_0p735_m40c --at cap_scale=1.2 --at res_scale=1.2``
     - ff models, 0.735 V, cap_scale = res_scale = 1.2, at -40 C for the model bench and at
       -40 and 125 C for the dco bench
   * - D, small passives, slow transistors
     - ``--corner ss_0p665_125c --at cap_scale=0.8 --at res_scale=0.8``
     - ss models, 0.665 V, cap_scale = res_scale = 0.8, at 125 C for the model bench and at
       -40 and 125 C for the dco bench

Each ``--at`` option sets one quantity, and several options apply together to one run. A comma
inside an option makes a sweep instead, and a second option for the same name replaces the
first. The dco rows carry their own temperatures (-40 and 125 C), so an ``--at temp=`` replaces
both, and at C and D the dco bench runs at both ends.

Results
-------

Every figure is judged against the specification's limit for its row
(``signoff/heist_tile.limits.toml``). The dco figures come from the schematic (ngspice). The
model figures come from the behavioural model fitted to the schematic at the crossing and run
with the logic in Verilator, and the jitter is an estimate from that model and the noise budget.
You can repeat any run with the command in its row, from the repository root.

.. list-table::
   :header-rows: 1
   :widths: 14 8 46 32

   * - Crossing and its settings
     - Bench
     - Figure (source), limit of its row, status
     - Run
   * - A (ss, 0.665 V, -40 C, passives 1.2)
     - dco
     - * dco_fmin 0.6621 GHz (schematic), at most 2.0 GHz, met
       * dco_fmax 5.2356 GHz (schematic), at least 4.0 GHz, met
       * dco_overlap 26.99 % (schematic), at least 20 %, met
     - ``signoff sim signoff/heist_tile.toml dco --corner ss_0p665_125c --at temp=-40`` at commit 61b4996
   * - A (ss, 0.665 V, -40 C, passives 1.2)
     - model
     - * bandwidth 8.469 MHz (model fitted to the schematic), 8 to 12 MHz, met
       * peaking 0.836 dB (model fitted to the schematic), at most 1.5 dB, met
       * fcw_step 355.6 ns (model fitted to the schematic), at most 1000 ns, met
       * jitter 3.735 ps (estimate, model fitted to the schematic with the noise budget),
         at most 5.0 ps, met
     - ``signoff sim signoff/heist_tile.toml model --corner ss_0p665_125c --at temp=-40`` at commit 61b4996
   * - B (ff, 0.665 V, 125 C, passives 0.8)
     - dco
     - * dco_fmin 1.3839 GHz (schematic), at most 2.0 GHz, met
       * dco_fmax 7.4203 GHz (schematic), at least 4.0 GHz, met
       * dco_overlap 25.10 % (schematic), at least 20 %, met
     - ``signoff sim signoff/heist_tile.toml dco --corner ff_0p735_m40c --at temp=125
       --at vdd=0.665`` at commit 61b4996
   * - B (ff, 0.665 V, 125 C, passives 0.8)
     - model
     - * bandwidth 8.667 MHz (model fitted to the schematic), 8 to 12 MHz, met
       * peaking 0.823 dB (model fitted to the schematic), at most 1.5 dB, met
       * fcw_step 341.9 ns (model fitted to the schematic), at most 1000 ns, met
       * jitter 2.096 ps (estimate, model fitted to the schematic with the noise budget),
         at most 5.0 ps, met
     - ``signoff sim signoff/heist_tile.toml model --corner ff_0p735_m40c --at temp=125
       --at vdd=0.665`` at commit 61b4996
   * - C (ff, 0.735 V, -40 and 125 C, passives 1.2)
     - dco
     - * dco_fmin 1.2692 GHz at -40 C and 1.0957 GHz at 125 C (schematic), at most 2.0 GHz, met
       * dco_fmax 9.0833 GHz at -40 C and 7.7590 GHz at 125 C (schematic), at least 4.0 GHz, met
       * dco_overlap 27.30 % at -40 C and 27.32 % at 125 C (schematic), at least 20 %, met
     - ``signoff sim signoff/heist_tile.toml dco --corner ff_0p735_m40c --at cap_scale=1.2
       --at res_scale=1.2`` at commit 61b4996
   * - C (ff, 0.735 V, -40 C, passives 1.2)
     - model
     - * bandwidth 8.600 MHz (model fitted to the schematic), 8 to 12 MHz, met
       * peaking 0.827 dB (model fitted to the schematic), at most 1.5 dB, met
       * fcw_step 342.4 ns (model fitted to the schematic), at most 1000 ns, met
       * jitter 2.610 ps (estimate, model fitted to the schematic with the noise budget),
         at most 5.0 ps, met
     - ``signoff sim signoff/heist_tile.toml model --corner ff_0p735_m40c --at cap_scale=1.2
       --at res_scale=1.2`` at commit 61b4996
   * - D (ss, 0.665 V, -40 and 125 C, passives 0.8)
     - dco
     - * dco_fmin 0.9644 GHz at -40 C and 0.8392 GHz at 125 C (schematic), at most 2.0 GHz, met
       * dco_fmax 5.6953 GHz at -40 C and 4.8931 GHz at 125 C (schematic), at least 4.0 GHz, met
       * dco_overlap 25.01 % at -40 C and 25.28 % at 125 C (schematic), at least 20 %, met
     - ``signoff sim signoff/heist_tile.toml dco --corner ss_0p665_125c --at cap_scale=0.8
       --at res_scale=0.8`` at commit 61b4996
   * - D (ss, 0.665 V, 125 C, passives 0.8)
     - model
     - * bandwidth 8.629 MHz (model fitted to the schematic), 8 to 12 MHz, met
       * peaking 0.826 dB (model fitted to the schematic), at most 1.5 dB, met
       * fcw_step 342.3 ns (model fitted to the schematic), at most 1000 ns, met
       * jitter 3.692 ps (estimate, model fitted to the schematic with the noise budget),
         at most 5.0 ps, met
     - ``signoff sim signoff/heist_tile.toml model --corner ss_0p665_125c --at cap_scale=0.8
       --at res_scale=0.8`` at commit 61b4996

Every run exited without a fault and every row is met. The stretch rows are met as well, with
the word step at most 355.6 ns against 500 ns and the jitter estimate at most 3.735 ps against
4.0 ps (both at A). At every crossing the bandwidth lies nearest its lower limit in the in-band
move with a gain estimate 10% high, and the least margin is 0.47 MHz (A). The D model run ended
after commit 24947ec, which changes no file that the dco and model benches read. At A the dco
bench repeats the ss corner's own -40 C point, which the dco rows already cover, and its figures
equal that point's.

The dco bench also prints the code for 3 GHz, the fine step there and the ckv duty cycle, which
no row judges (schematic):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band and fine code at 3 GHz
     - Fine step at 3 GHz (MHz)
     - ckv duty at 3 GHz (%)
     - ckv duty at 4 GHz (%)
   * - A
     - 3, 76
     - 4.071
     - 49.94
     - 49.89
   * - B
     - 11, 30
     - 1.759
     - 50.09
     - 50.09
   * - C, -40 C
     - 10, 103
     - 2.157
     - 50.00
     - 49.99
   * - C, 125 C
     - 8, 86
     - 2.479
     - 50.00
     - 49.99
   * - D, -40 C
     - 6, 24
     - 2.545
     - 50.05
     - 50.07
   * - D, 125 C
     - 4, 51
     - 2.884
     - 50.10
     - 50.14

Settings in effect
------------------

Each run writes its conditions to ``header.spice`` in its point folder. In all eight runs the header holds the crossing's
model file, ``.temp``, vdd, cap_scale and res_scale as listed above, every ngspice deck of the
run includes that header, and ngspice reports the crossing's temperature for every analysis.
The supply sources take vdd from the header. No run is invalid.

Note that res_scale changes little at C and D. The DCO and its bench contain no resistor that
follows it, and in the model bench it scales only the 100 MOhm bleed resistors on the internal
nets of the counter and the retimer. These two crossings therefore test the capacitances.

Clock switch and spine
----------------------

The switch bench (16 moves of the select each way and force with the reference stopped, row
``switch_pulse``, at least 45%) and the spine bench (seeds 1 to 16 of 15 mV on every device of
the ckv buffer, the switch and the spine, row ``spine_duty``, at most 3%) ran at the four
crossings on the changed spine, switch output and ckv buffer of commit 4049ce5, with ``make
crossings``' settings (``signoff sim signoff/heist_tile.toml switch`` or ``spine`` and the
crossing's options). Both come from the schematic, and every run met its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Shortest leaf pulse while switching
     - Worst leaf duty error
     - Worst leaf skew
   * - A (ss, 0.665 V, -40 C, passives 1.2)
     - 49.17%
     - 2.12%
     - 3.61 ps
   * - B (ff, 0.665 V, 125 C, passives 0.8)
     - 49.70%
     - 1.61%
     - 2.03 ps
   * - C (ff, 0.735 V, passives 1.2), -40 / 125 C
     - 49.36 / 49.61%
     - 1.87 / 1.95%
     - 3.77 / 3.92 ps
   * - D (ss, 0.665 V, passives 0.8), -40 / 125 C
     - 49.36 / 49.62%
     - 1.67 / 1.86%
     - 1.75 / 1.80 ps

The dco and model runs above were made on commit 61b4996, before the ckv buffer's later stages
became slvt. That change leaves the ring's load alone: at ss and 125 C it moved fmax by
-0.007% and the overlap from 26.89 to 26.86% (dco bench before and after).
