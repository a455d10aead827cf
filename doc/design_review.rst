Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Each
finding below is a case that the plan failed, worked by hand or with small cycle-by-cycle loops. The
fix went into the plan, and the last column names the test or run in this project that covers it. Where
that part is not built yet, the row says so and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The full 200 kHz step was taken as the correction per decision. Each decision moves the DCO by
       half the step about its mean (0.139 ps a reference cycle), so with 2 ps at the detector the
       bandwidth falls near 1.3 MHz.
     - blocks jtf_bandwidth
     - Step defined as the bb 0 to 1 difference, budgeted as half a step each way, with 1.2 ps of
       reference jitter.
     - ``dco`` bench prints the step as that difference. The model's bandwidth sweep is not built yet.
   * - R2
     - With a full reference cycle of retiming delay the bandwidth rises about 20 % and crosses 4 MHz
       at the top of the trim window.
     - likely miss
     - Retiming on the falling reference edge, half a cycle of delay. Track integral at most 1/50 of
       the step.
     - The detector retimes on the falling edge (``ref_path`` bench). Model JTF not built yet.
   * - R3
     - Integrating bb_pair straight onto the medium bank swung the code rail to rail on wake.
     - blocks relock_time
     - Medium moves one unit per 8-cycle window on the window's sign and hands over at the first
       reversal, then a boosted fine stage.
     - ``rtl/loop_filter.sv`` acquire gear. The wake cases of the logic bench are not built yet.
   * - R4
     - Two lock windows of 32 logic cycles used up the relock time.
     - blocks relock_time
     - Lock windows of 32 reference decisions, boosted fine stage, compensated divider release.
     - ``rtl/lock_detect.sv`` counts decisions. Relock in the model is not built yet.
   * - R5
     - A band search step at W = 256 cannot tell a target 38 MHz beyond the band, so the codes pin
       with no flag.
     - blocks lock_time
     - The trim's two counts double as a band check, with one step and a confirming count.
     - Band search and trim are not built yet.
   * - R6
     - A stopped reference freezes the logic with lock high; a dead DCO hangs the count handshake.
     - blocks loss of lock
     - Clock monitor in the count_tap domain and a handshake time-out.
     - Not built yet.
   * - R7
     - Counting the fine span cannot give the medium-to-fine ratio to one code in time.
     - blocks relock_time
     - The ratio is measured in closed loop by a medium step before the first lock.
     - Not built yet, see case 4 of the second review.
   * - R8
     - A fine unit larger than the proportional reach made bb run one sign, with false losses of lock.
     - blocks lock hold
     - Fine unit about 60 kHz, 63 units.
     - ``dco`` bench prints the fine unit over the trimmed step (row dco_fine_unit).
   * - R9
     - Proportional and fine units on another bias than the medium units drift apart over corners.
     - risk dco_prop_step
     - One varactor cell design for all three banks, scaled in width, on the taps.
     - ``dco`` bench prints both unit ratios at every corner.
   * - R10
     - About 500 devices made 1 us of transistor loop take 40 minutes.
     - blocks lock_typical in CI
     - 63 fine and 31 medium units, a short loop run from preset codes, CPU time measured first.
     - ``loop`` bench. The measured rate (design notes) put the whole transistor loop over an hour a
       corner, so the bench runs the two-run form: a settling run with a fitted behavioural DCO and
       dividers, and ten transistor cycles started in lock.

Second review
-------------

A second reading of the plan raised five cases, none simulated. Each is kept here in brief.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - case
     - failing case
     - state
     - rule and cover
   * - 1
     - Acquire starts 10 MHz low at mid-scale with the feedback aligned. The medium code climbs until
       the phase lag built on the way is gone, so the sign reverses with the DCO 10 MHz high, out of
       the fine bank's reach.
     - not built yet
     - Acquire starts from a medium code interpolated from the two trim counts, the dividers are
       released afresh at each entry to acquire, and the starting code is restored at the reversal.
       Listed in pending.
   * - 2
     - Standby during the band search keeps a code 150 MHz off. On wake the bb sign alternates every
       16 decisions, acquire hands over and lock is declared at the wrong frequency.
     - not built yet
     - Wake enters acquire only after a finished calibration, else the band search reruns. Lock also
       needs a short tap count (W = 64) that agrees. Listed in pending.
   * - 3
     - After loss of lock the logic returns to acquire with the same coarse code. A drift over
       temperature or a reference move beyond the medium span then never relocks, with no flag.
     - not built yet
     - Acquire that reaches an end of the medium bank, or times out, reruns band search and trim.
       Listed in pending.
   * - 4
     - One medium unit is about 33 fine codes. From a settled fine code between 23 and 40 the ratio
       step needs a fine code outside the bank (or outside the recentring thresholds).
     - still open
     - The ratio logic is not built. Recentring must be suspended during the step, and the bank must
       hold the step from any code: with N fine units and a ratio of r codes that needs N at least
       2r - 1, about 79 for r up to 40. The first-cut bank has 63 units. Listed in pending.
   * - 5
     - Only tspc_div16 was held, so the first feedback edge after wake lands anywhere in a 417 ps
       window, not within half a DCO period.
     - partly handled
     - cml_div2 is held and released with tspc_div16, and the ``divider`` bench prints the release
       latency. The release logic and the model's relock from the worst measured error are not built
       yet. Listed in pending.
