Registers
=========

The register block holds 16-bit registers on a synchronous bus clocked by clock_logic (75 MHz). A write
takes effect at the rising edge where reg_write is high. Read data is registered: reg_read_data shows the
register addressed at the previous rising edge. Addresses not listed read 0 and ignore writes, and bits
not listed read 0.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 68

   * - address
     - name
     - access
     - contents
   * - 0x00
     - control
     - read, write
     - bit 0 standby, bit 1 skip_ratio, bit 2 force_codes, bit 3 hold_filter
   * - 0x01
     - status
     - read
     - bit 0 lock, bit 1 ref_fault, bit 2 trim_fault, bit 3 ref_lost, bit 4 dco_fault, bit 5 calibrated,
       bit 6 dco_enable, bit 7 divider_run, bits 11:8 state, bits 13:12 failures since the
       last lock flag, bit 14 ref_lost_seen; writing 1 to bit 14 clears ref_lost_seen, and every
       other bit ignores writes
   * - 0x02
     - codes
     - read, write
     - bits 12:8 coarse code, bits 4:0 medium code; a write sets the forced coarse and medium codes
   * - 0x03
     - fine
     - read, write
     - bits 6:0 fine code (0 to 95); a write sets the forced fine code, limited to 95
   * - 0x04
     - accumulator
     - read
     - bits 11:0 fine accumulator, fine code times 32 plus the fraction
   * - 0x05
     - ratio
     - read, write
     - bits 6:0 fine codes per medium unit, 33 after reset
   * - 0x06
     - units
     - read, write
     - bits 4:0 enabled proportional units (0 to 16), 8 after reset
   * - 0x07
     - start_code
     - read
     - bits 4:0 starting medium code c0 of the last acquire
   * - 0x08
     - trim_low
     - read
     - bits 12:0 tap count n0 with the medium code at 0
   * - 0x09
     - trim_high
     - read
     - bits 12:0 tap count n31 with the medium code at 31
   * - 0x0A
     - last_count
     - read
     - bits 12:0 result of the last tap count of any kind, the watch count included
   * - 0x0B
     - band_window
     - read, write
     - bits 12:0 band search window in logic cycles, 256 after reset
   * - 0x0C
     - trim_multiple
     - read, write
     - bits 2:0 trim window in confirm windows of 512 cycles, 3 (1536 cycles) after reset
   * - 0x0D
     - window_sum
     - read
     - sum of the registered pair values over the last lock window (32 decisions, -32 to 32),
       two's complement, sign-extended to 16 bits
   * - 0x0E
     - calibrations
     - read
     - bits 7:0 band searches started since reset, held at 255
   * - 0x0F
     - release_code
     - read
     - bits 7:0 code of the divider release delay, 128 after reset, set by the release trim of each
       calibration and kept through standby

Control bits
------------

standby is ORed with the standby pin after its synchroniser. It stops the DCO and both dividers and keeps
every code. When it clears, a calibrated loop restarts the DCO, waits four logic cycles and enters acquire
from the kept codes; an uncalibrated one restarts the DCO and reruns the band search. A standby that comes
during acquire or boost keeps the starting medium code c0 of that acquire (register 0x07), not the code
that the ramp or the boost's proportional path had reached, so that the next wake starts from a code
near the lock point.

skip_ratio, with a ratio written through register 0x05 since reset, replaces the ratio measurement after
a calibration: the loop is marked calibrated at the handover to track and keeps the written ratio.

force_codes drives the coarse, medium and fine banks from the values last written to registers 0x02 and
0x03 while it is set. The sequencer and the loop filter keep running, and when the bit clears the loop
continues from the forced codes.

hold_filter stops the acquire, boost and track gears and the ratio measurement, so that the medium and
fine codes stay where they are. Calibration still sets the codes.

Writes
------

A ratio written to 0x05 is clamped to 20 to 60 like a measured one, and a clamp sets trim_fault until the
next ratio is written or measured. trim_fault is also set while the last trim's span lay outside 10 to 40
counts. A units value above 16 is taken as 16. A band window below 16 is taken as 16 and one above 8191 as
8191. A trim multiple of 0 is taken as 1 and one above 7 as 7. The trim takes the multiple when it starts
and keeps it for both its counts and the confirm count, so a multiple written during a trim takes effect at
the next trim. The band window is not latched: the tap counter reads it on every cycle, so a write during a
band-search count changes the count that is running. Write it only while no band search runs, in track
for example, so that it serves the next calibration.

Reference loss
--------------

clock_logic is the reference divided by two, so every flip-flop of the logic stops with the reference.
The loss is seen from the count_tap domain, which runs on the DCO: a toggle of clock_logic, changing every
second logic cycle, is synchronised there, and ref_lost is set after 8 tap cycles with no change. ref_lost
forces the lock pin low at once and clears when the toggle is seen again. The flag needs the tap, so a
reference that stops while the dividers are held (in standby, before the DCO starts or between two
calibration counts) raises nothing. No count runs then, and the logic goes on where it stood when the
reference returns.

When the reference returns the logic treats the loss as a loss of lock. The lock flag and the count of
quiet lock windows are cleared, the lock window starts afresh, and a tap count that was running (the lock
count or the watch count) is dropped, because the tap went on counting while clock_logic stood still. A
dropped band-search, trim or confirm count is taken again in the same calibration step.

In acquire, boost, ratio and track the reference may have come back at another frequency, so lock then
needs a tap count over the watch window (W = 512) that reads 512 within one, started once ref_lost has
cleared. A count at W = 96 would not do: one count is 50 MHz there, and a reference back 2 MHz off, 64 MHz
at the DCO, still reads 95. A count off by more than one is a failure and reruns the calibration. Lock
therefore returns no earlier than 512 logic cycles (6.8 us) after the reference, and only once the phase
has been pulled in and two lock windows in a row are quiet.

ref_lost itself lasts only as long as the reference is missing, and no register can be read while it is,
so status bit 14 (ref_lost_seen) keeps it. The bit is set while the logic sees ref_lost, holds through
the return and is cleared by writing 1 to it at address 0x01, or by reset. A loss that outlasts the
write sets it again.

Loss of lock
------------

A loss of lock after the lock flag has risen returns to acquire from the codes in use, without a band
search. Six loud lock windows in a row make a loss. So does a watch count off 512 by more than one while
locked, because a DCO more than about 12 MHz off makes bb a square wave whose window sums keep the lock
flag. After a watch miss lock also needs a count over the watch window that reads 512 within one, as after
a reference loss. A reference dropout shorter than the silence monitor (8 tap cycles, about 107 ns)
raises no ref_lost, but the tap edges counted while clock_logic stood still put the running watch count 3
to 6 counts high, so the dropout ends as a watch miss and the loop relocks from its codes.

Failures
--------

A failure reruns the band search and the trim. It is a calibration whose band check fails, an acquire
that sits at a medium end or finds no reversal, a loss of lock before the lock flag has risen since the
handover to boost, codes pinned at both ends in track, or a lock count off its window by more than one
(96 after a calibration, 512 after a reference loss or a watch miss). The lock flag clears the failure
count, and a second failure before it sets ref_fault. Only reset clears ref_fault and leaves the fault
state.

A failure also drops a tap count that is running. Usually none is, but an acquire that starts near a
medium end, as it can after a band step, meets that end within a few windows and fails while its lock
count at W = 96 still runs.

States
------

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - code
     - state
     - what runs
   * - 0
     - bias_wait
     - reset released, DCO off, 150 cycles
   * - 1
     - dco_start
     - DCO on, dividers held, 300 cycles
   * - 2
     - band_search
     - binary search of the coarse code at W = 256, medium 16, fine 47, proportional units off
   * - 3
     - trim
     - tap counts at medium 0 and 31, W = 1536, units, band check, starting code
   * - 4
     - band_step
     - the coarse code steps once toward the target (one cycle)
   * - 5
     - confirm
     - tap count at medium 16, W = 512, second band check, starting code; the state reads trim again
       on the cycle the result is taken
   * - 6
     - acquire
     - dividers released, medium code one unit a window from c0 until a reversal; the handover code is
       halfway back from the reversal to c0, and after a wake or a calibration halfway less the ramp's
       first unit
   * - 7
     - boost
     - six stages of 24 cycles, the fine integral's gain halved each stage: medium code as a one-unit
       proportional path about c0 in the first, a fine kick of 16, 8 and 4 codes on the pair's sign in the
       next three, proportional units alone in the last two
   * - 8
     - ratio
     - ratio measurement in track, recentring suspended; after a calibration lock is set only once it ends
   * - 9
     - track
     - fine integral with recentring; while locked the tap is counted at W = 512 again and again
   * - 10
     - standby
     - DCO and dividers stopped, codes kept
   * - 11
     - wake
     - DCO on for four cycles before acquire
   * - 12
     - fault
     - ref_fault or dco_fault set, codes kept, DCO on; left only by reset
   * - 13
     - release_trim
     - after the trim: medium at c0, proportional units off, a successive approximation of the release
       code from its top bit, three test releases a bit, each one cycle held and three running; a bit
       is kept when at least three of the six decisions counted were early (96 cycles)
