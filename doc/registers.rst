Register map
============

The clock logic (``heist_top``) has one synchronous register port on ckr, the retimed reference
clock. You write a register by holding ``reg_write`` high for one ckr cycle with
``reg_address`` and ``reg_write_data`` set. ``reg_read_data`` always shows the register that
``reg_address`` selects, so a read takes no cycle of its own. Because ckr stops with the
reference, the port can neither be written nor read while the reference is missing.

Reset (``rst_n`` low) is asynchronous. It loads the reset values below and puts the sequencer
in its idle state with the spine on the reference and the DCO on its reset code (band 24, fine
64), which stays below 4 GHz at the fast corner. The register block is reset by ``rst_n``
itself, so you can write on the first ckr edge after ``rst_n`` rises. The sequencer and the loop
are released in step with ckr two edges later, and act on what was written by then. A write on
the very ckr edge at which ``rst_n`` rises is not defined, as for any flop with an asynchronous
reset.

Registers
---------

Every register is 32 bits wide. Bits not listed read as zero and are ignored on a write.

======= ================== ====== ==================================================================
Address Name               Access Contents
======= ================== ====== ==================================================================
0       FCW                RW     Frequency command word, unsigned 4.15 in bits 18:0
1       CONTROL            RW     Enable, start from preset, dither enable, hold code
2       ACQUIRE            RW     Cycles in the acquisition gear after an alignment, bits 7:0
3       PRESET_CODE        RW     Preset band in bits 4:0 and preset fine code in bits 14:8
4       PRESET_GAIN        RW     Preset loop gain G, signed, in fine LSB per unit of FCW times 2^12
5       PRESET_DITHER_GAIN RW     Preset dither gain in UI times 2^20, bits 17:0
6       PRESET_PHASE       RW     Phase offset loaded into RR with the preset start, signed, UI times 2^20
7       STATUS             RO/W1C Lock, holdover, calibration and word status, and the sequencer state
8       KDCO_EST           RO     Estimated DCO gain in Hz per fine LSB
9       GAIN               RO     Loop gain G in use, signed, fine LSB per unit of FCW times 2^12
10      DITHER_GAIN        RO     Dither gain in use, UI times 2^20
11      CODE               RO     DCO band in bits 4:0 and fine code in bits 14:8, as driven
12      WORD               RO     Command word that the loop is locked to or searching for, bits 18:0
======= ================== ====== ==================================================================

Fields and reset values
-----------------------

================== ==== ============ ======= ==================================================================
Register           Bits Field        Reset   Description
================== ==== ============ ======= ==================================================================
FCW                18:0 fcw          0x30000 Command word (6.0 at reset). A word outside 4.0 to 8.0 is refused
CONTROL            0    enable       0       Starts the sequencer. Clearing it returns the sequencer to idle
CONTROL            1    preset       0       Start from the preset registers and skip the search and estimate
CONTROL            2    dither       1       Dither the TDC sampling instant with the PRBS
CONTROL            3    hold         0       Hold the preset code with the filter frozen and the dither off
ACQUIRE            7:0  cycles       32      Acquisition-gear cycles (alpha 1/4, rho 2^-7) before tracking
PRESET_CODE        4:0  band         16      Band for a preset start
PRESET_CODE        14:8 fine         64      Fine code for a preset start, and the centre of the filter output
PRESET_GAIN        23:0 gain         -819200 G = -200 LSB per unit of FCW (2.5 MHz per LSB)
PRESET_DITHER_GAIN 17:0 dither_gain  15729   0.015 UI, 5 ps at 3 GHz
PRESET_PHASE       23:0 phase        0       Offset of the first alignment, RR = thetaV + phase
STATUS             0    locked       0       Locked and not in holdover
STATUS             1    lock_lost    0       Sticky loss of lock. Write 1 to clear
STATUS             2    holdover     0       The reference has stopped, or the loop is waiting for it to settle
STATUS             3    cal_fail     0       Calibration failed twice for the word. Cleared by any FCW write or by disabling
STATUS             4    word_refused 0       Sticky flag for a refused word. Write 1 to clear
STATUS             5    slip         0       Sticky flag for a slip mended by a realignment. Write 1 to clear
STATUS             11:8 state        0       Sequencer state, see below
KDCO_EST           31:0 kdco         0       Hz per fine LSB from the last gain estimate, at the mean frequency of its two codes
GAIN               23:0 gain         0       G in use, scaled from the estimate to the word in use
DITHER_GAIN        17:0 dither_gain  0       Dither gain as learned
CODE               14:0 code         0x4018  Band and fine code on the DCO bank controls
WORD               18:0 fcw          0       Word latched by the sequencer (an in-band word shows 12 cycles after the write and reaches the loop about 60 cycles later)
================== ==== ============ ======= ==================================================================

The read-only registers show live values, so their reset values are those of the logic that
drives them. STATUS bits 1, 4 and 5 are the only writable status bits, and writing 0 to them has
no effect.

Starting the loop
-----------------

To start from reset, write FCW, then write CONTROL with enable and dither set (0x5). The
sequencer moves the spine to the reference, latches the word and searches the coarse band,
estimates the DCO gain, acquires and, once locked, moves the spine back to the DCO. With the
parameters fitted at tt and ff the loop is locked 151 reference cycles (302 ns) after the enable
at FCW 4, 6 and 8, and at ss 156 cycles at FCW 4 and 6 and 184 at FCW 8 (logic bench start-ups,
model, commit 324ac3c).

To start from a preset, write PRESET_CODE, PRESET_GAIN, PRESET_DITHER_GAIN, PRESET_PHASE,
ACQUIRE and FCW, then write CONTROL with enable, preset and dither set (0x7). The loop starts
on the next cycle in the preset band and fine code with the spine on the DCO, aligns RR to
thetaV plus the preset phase once, runs the acquisition gear for ACQUIRE cycles and then tracks.
Note that the DCO runs on the preset code as soon as the preset bit is set, so set it one write
ahead of enable if the DCO must settle on that code first.

Changing the word
-----------------

You can write FCW at any time. The logic predicts the fine code for the new word from the
present gain, over 11 cycles, and adds the fine code of the last of them. If that code stays at
least 8 LSB inside the fine range, the loop stays locked and takes the word in band 12 cycles
after the write. A newer write during the prediction starts it again with the newer word. The
word then waits about 60 cycles while its gains are computed. It
then moves the fine code in one cycle through the secant gain between the two words, and G,
scaled by (FCW_est/FCW)^2, changes on that same cycle, so the loop sees a single step. A word
written while another one waits is taken after it. Otherwise the sequencer moves the spine to the reference, searches, estimates,
acquires and moves the spine back. A word written before the spine has moved back restarts the
search with that word. The search or estimate that was running is stopped, and its result is
never used.

A word outside 4.0 to 8.0 (0x20000 to 0x40000), or one with any of bits 31:19 set, is refused.
The old word is kept, word_refused is set and the loop carries on.

Slips and loss of lock
----------------------

A missing or extra reference edge, or a step of the reference phase, shows as a phase error of
1 UI or more. In acquisition and tracking the loop then holds the DCO code on that cycle, sets RR
to thetaV on the next, as on a return from holdover, and carries on in the same state with the
integrator kept. The spine stays on the DCO, ``locked`` stays set and STATUS.slip is set. Note
that two missing edges at FCW 8.0 leave the phase exactly as it was modulo 16 UI, so nothing is
seen and nothing is needed. A phase step below 1 UI (0.75 UI, for example) is an ordinary phase
error, and the loop pulls it in with lock held.

A phase error that jumps by 1 UI or more between two cycles while staying below 1 UI is a loss
of lock. The jump is resolved to 1/64 UI, so a jump down to 63/64 UI can count as well. ``locked`` clears and ``lock_lost`` is set, the loop goes on tracking on the DCO, and
``locked`` returns after 32 cycles within 1/4 UI. The sequencer leaves the band only when the
fine code stays on a rail that the loop keeps driving into for 64 cycles, which is a frequency
that the band can't reach. It then relocks as for a word outside the band, with the spine on the
reference.

======================================= ======================= ================ =====================
Event                                   Spine                   DCO code         Flags
======================================= ======================= ================ =====================
Slip in acquisition or tracking         Unchanged (DCO when     Held one cycle,  slip
                                        tracking)               then tracks
Phase jump of 1 UI or more below 1 UI   DCO                     Tracks           lock_lost, locked
                                                                                 clears for 32 cycles
Fine code held on a rail for 64 cycles  Reference while the     Search, estimate None
                                        loop relocks            and acquisition
Reference missing for 8 div16 cycles    DCO, forced, then by    Last locked code holdover
                                        select once it returns
======================================= ======================= ================ =====================

Calibration failure
-------------------

If the search finds no band, the gain estimate fails, or acquisition does not lock within 255
cycles, the sequencer searches once more with the same word. A second failure leaves the spine
on the reference with ``cal_fail`` set (state fail). Any accepted FCW write, even of the same
word, leaves the fail state with a new search and clears ``cal_fail``. Clearing CONTROL.enable
returns the sequencer to idle, and reset does as well.

Disabling
---------

Clearing CONTROL.enable returns the sequencer to idle from every state on the next ckr edge. Idle
clears ``cal_fail`` and ``locked``, puts the DCO on its reset code (or the preset code when the
preset bit is set) and moves the spine to the
reference by the switch's handshake. While the reference is missing, ckr has stopped and the
sequencer cannot act, so the spine stays forced on the DCO and the disable takes effect once the
reference has returned and the watchdog has released it. Setting enable again starts a new
search with the word in FCW.

Loss of reference
-----------------

A watchdog clocked by div16 counts its cycles since the reference was last seen. After eight,
it sets holdover and switches the DCO to the hold code, which is the last locked code (the mean
of the last 16 locked cycles, or the reset code before the first lock). Two div16 cycles later
it forces the spine to the DCO. The hold code is taken from the ckr domain only when two
successive div16 samples of it agree, so a sample taken while the code changes is never held.

The stop reaches the sequencer, the filter and the lock detector through two ckr flops, because
the watchdog can flag it inside a running ckr cycle when the reference returns just before its
count ends. After a return the loop therefore runs two more ckr edges before it freezes. The DCO
keeps the hold code over those edges, and the filter and the dither gain are rolled back to
their state before them, so the loop leaves holdover exactly as it entered. An in-band word that
came into use on one of those edges is rolled back with them, together with its gain, and it is
taken again on the next update of the loop. In holdover the spine is held on the DCO by the
switch's select, so the watchdog's force can drop as soon as it sees the reference again without
a change of source. The loop leaves holdover 16 reference cycles
after the watchdog has released the stop. It then resumes tracking with the integrator kept if
the band was locked, and otherwise searches again. A word written during those 16 cycles is
taken by tracking once it resumes, as in lock.

A short gap that the watchdog does not see (below eight div16 cycles, which is 32 ns at 4 GHz
and 64 ns at 2 GHz) is a slip for the loop. A gap that ends just as the watchdog's count ends
can also let force rise while the reference runs again, and the switch takes that edge without
a short pulse on the leaves.

Cycle length of ckr
-------------------

The logic is timed for ckr cycles of at least 1.0 ns. Each ckr cycle is a whole number of DCO
periods, so from a clean 500 MHz reference every cycle is at least 1.0 ns whatever the DCO code:
below 1 GHz a cycle is at least one DCO period, and above it at least 2 ns less one period. The
dither moves the sampling instant by a few picoseconds from cycle to cycle, which the flow's 5%
derate covers. The shortest cycles in the model runs are 1.50 ns at tt and ff and 1.37 ns at ss,
the latter in the first search cycle from reset while the DCO leaves its reset code.

A reference glitch or an extra edge closer than 1.0 ns to the last one gives a shorter ckr cycle,
on which the logic is not timed. The logic bench's runt case (ckr cycles of 0.50 to 0.75 ns)
shows what the logic does when every register takes its value, which is to mend the slip in
place. It does not show that the registers take their values in that time, so after such an
event you should check STATUS and, if the state is not the expected one, clear and set enable.

Sequencer states
----------------

===== ========== ===============================================================
Value State      Spine
===== ========== ===============================================================
0     idle       Reference, or DCO when the preset bit is set
1     switch     Moving to the reference before a search
2     search     Reference
3     estimate   Reference
4     acquire    Reference, or DCO after a preset start
5     track      DCO
6     holdover   DCO, by select, and forced while the reference is missing
7     fail       Reference, with cal_fail set
===== ========== ===============================================================
