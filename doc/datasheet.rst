heist-tile datasheet
====================

heist-tile clocks one accelerator tile. A phase-domain all-digital PLL with a ring DCO and a
ring-phase TDC makes 2.0 to 4.0 GHz from a 500 MHz reference, and a glitch-free switch hands the
tile's clock spine either the DCO or the reference. It is built on the ASAP7 FinFET kit for
0.7 V +/- 5% and -40 to 125 C. Every figure below names its source: the schematic (ngspice on the
netlists in ``spice/``), the model (the RTL with the real-number block models) or an estimate.

Clock at the leaves
-------------------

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

Corners and crossings
---------------------

Every row runs at the three sign-off corners (tt at 0.70 V and 25 C; ss at 0.665 V and 125 C with
passives 1.2 times nominal; ff at 0.735 V and -40 C with passives 0.8 times nominal), the DCO,
switch and spine rows at both -40 and 125 C. Each block's shortest bench also ran once at the
crossings of the ranges: slow and cold, fast and hot at low supply, and the passives against the
transistors (``doc/corners.rst``, ``make crossings``).

Doubled wire loads
------------------

Nothing analog is drawn, so the layout step is the study of every margin with all wire loads
doubled: every bench runs at ``wire_scale = 2`` at every corner (``make wires``). The table
below gives each row's figure and its margin to the limit with the wire loads as estimated (x1,
the clean-clone run at commit 3e27d8f) and doubled (x2), all from the schematic except the model rows, which come
from the model fitted to the schematic at that corner. The switch and spine benches ran at
``wire_scale = 2`` on the netlists of commit 4049ce5. The dco, model and loop benches ran on
those of commit 61b4996, before the ckv buffer, the switch's output stage and the spine
changed; of their rows only ``ref_spur``, which is read on the leaves, and ``loop_power``, which
counts the switch, would move with that change.

Doubled wires break the DCO first. Each bank cell's switch node carries a fixed wire load, which
weighs more on the small cells, so the coarse and fine steps no longer keep their ratios: the
overlaps fall from about 26% to 5.8 to 7.7% at every corner and temperature, and at ss and
125 C the fastest code gives 3.79 GHz. No bench that needs 4.0 GHz can run there (dco, model,
loop, switch, spine). The fine bank's uneven steps also leave the gain estimate 4 to 17% away
from the slope at the lock code at tt (FCW 4, 6 and 8), and with the 10% estimate error that
the model bench adds, the bandwidth falls to 7.64 MHz. The spine's duty
error grows to 3.25% at ss and -40 C, its skew to 6.49 ps. The switch keeps every leaf pulse
above 48.7%, the loop still locks at tt and ff (71.61 and 27.42 ns), and the spur stays below
-63 dBc. Bank cells whose node load scales with their capacitor are the planned fix.

.. include:: wires.rst
