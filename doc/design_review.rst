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
     - ``dco`` bench prints the step as that difference; the ``model`` bench's jtf_bandwidth row at
       every corner.
   * - R2
     - With a full reference cycle of retiming delay the bandwidth rises about 20 % and crosses 4 MHz
       at the top of the trim window.
     - likely miss
     - Retiming on the falling reference edge, half a cycle of delay. Track integral at most 1/50 of
       the step.
     - The detector retimes on the falling edge (``ref_path`` bench); the model carries both delays.
   * - R3
     - Integrating bb_pair straight onto the medium bank swung the code rail to rail on wake.
     - blocks relock_time
     - Medium moves one unit per 8-cycle window on the window's sign and hands over at the first
       reversal, then a boosted fine stage.
     - ``logic`` bench cases wake_drift_up and wake_drift_down; the model's relock_time row.
   * - R4
     - Two lock windows of 32 logic cycles used up the relock time.
     - blocks relock_time
     - Lock windows of 32 reference decisions, boosted fine stage, compensated divider release.
     - ``rtl/lock_detect.sv`` counts decisions; the model's relock_time row from the worst release
       error.
   * - R5
     - A band search step at W = 256 cannot tell a target 38 MHz beyond the band, so the codes pin
       with no flag.
     - blocks lock_time
     - The trim's two counts double as a band check, with one step and a confirming count.
     - ``logic`` bench cases reference_147 and reference_153 with the fast and slow tables. The sweep of
       147 to 153 MHz in 0.25 MHz steps runs in the model's mirror of the logic only: on the bank tables
       of 2026-12-25 it locked at every reference at every corner (design notes, Medium span and fine
       ratio); the logic bench does not run it.
   * - R6
     - A stopped reference freezes the logic with lock high; a dead DCO hangs the count handshake.
     - blocks loss of lock
     - Clock monitor in the count_tap domain and a handshake time-out.
     - ``logic`` bench cases reference_lost and dead_dco.
   * - R7
     - Counting the fine span cannot give the medium-to-fine ratio to one code in time.
     - blocks relock_time
     - The ratio is measured in closed loop by a medium step before the first lock.
     - ``logic`` bench ratio cases with the fine unit +-20 %; the model's lock_time includes the ratio
       step.
   * - R8
     - A fine unit larger than the proportional reach made bb run one sign, with false losses of lock.
     - blocks lock hold
     - Fine unit about 60 kHz, 63 units.
     - ``dco`` bench row dco_fine_unit; the model's false_lock_loss row from the window-sum histogram.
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

Second reading of the plan
--------------------------

A second reading of the plan raised five cases, none simulated, and a decision-by-decision phase loop
of the acquire algorithm raised a sixth. Each case held for the plan, which now carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Acquire as a sign integrator on the medium bank, entered 10 MHz low with the feedback aligned,
       climbs until the phase lag built on the way is gone and hands over about 10 MHz high, beyond the
       fine bank.
     - blocks lock_time, relock_time
     - Acquire starts from a trusted medium code (interpolated from the trim counts, or kept over
       standby), checks for a reversal every logic cycle and returns to that code at the reversal. The
       dividers are released afresh at each entry to acquire.
     - ``logic`` bench cases lock_tt, lock_slow, lock_fast, reference_147, reference_153 and
       wake_drift_up and _down; the model's lock_time and relock_time rows, whose grid starts from +-104
       ps and +-1 MHz.
   * - S2
     - Standby during the band search keeps a code 150 MHz off. On wake the decisions alternate every 16
       reference cycles, the window sums average to zero and lock is declared 3 % off.
     - blocks the lock flag's meaning
     - Wake enters acquire only when a calibration has finished, else the band search reruns. After a
       calibration, lock also needs a tap count at W = 96 that reads W within one.
     - ``logic`` bench cases standby_band_search (standby at each of the six search steps) and
       offset_150 (DCO 150 MHz off at acquire), with the planted fault that forces the lock count good.
   * - S3
     - Loss of lock returns to acquire with the same coarse code, so a temperature drift or a reference
       move beyond the medium span never relocks and sets no flag.
     - blocks loss-of-lock recovery
     - Acquire pinned at a medium end, with no reversal in 40 windows, or track pinned with the medium
       code at an end, reruns band search and trim. A second failed calibration sets ref_fault.
     - ``logic`` bench cases reference_step (150 to 152 MHz while locked) and dco_drift (20 MHz while
       locked). The case found that window sums alone kept the flag high after the step, so a 512-cycle
       watch count now runs while locked.
   * - S4
     - One medium unit is 33 to 41 fine codes, so from a fine code near mid-scale the ratio step needs a
       fine code outside a 63-unit bank.
     - blocks the ratio and recentring
     - Fine bank of N at least 2r + 2m - 1 units (95). The ratio is measured with recentring suspended,
       the fine code shifted by the nominal ratio on the medium step, and whole accumulators averaged.
     - ``logic`` bench cases ratio_low, _middle and _high with the fine unit +-20 %; the ``dco`` bench's
       dco_fine_span row with the largest medium unit. On the extracted banks with the 30u medium unit
       the ratio reached 52 at fast and the mirror lost lock in the ratio step; the fine unit was grown
       to keep 31 to 36 (design notes, Medium span and fine ratio).
   * - S5
     - Only the divide-by-16 was held, so the first feedback edge after wake landed anywhere in 417 ps.
       With both dividers held the DCO phase is still arbitrary.
     - blocks relock_time
     - Both dividers held and released together; the release error is measured on transistors over the
       DCO phase, and the model's relock starts from the worst value.
     - Both dividers are held by run. The ``model`` bench measures the release error over eight DCO
       phases and starts the relock grid from the worst; ``logic`` bench case release_worst.
   * - S6
     - After the handover the proportional units alone (0.14 ps a cycle) cannot hold the phase against
       the 1 to 3.5 ps a cycle of a 0.8 to 2.5 MHz residual, so a fixed boost schedule of the fine
       integral left up to 400 ps of phase.
     - blocks lock_time, relock_time
     - The medium code acts as a one-unit proportional path about the starting code during boost, and
       the stages are set in the model against the worst starting phase and frequency.
     - The model's relock and lock rows at every corner; ``logic`` bench cases wake_drift_up and _down.
       The model found that the medium path in every stage left a limit cycle that lost the flag, so
       only the first stage uses it and a fine-bank kick of 16, 8 and 4 codes follows (design notes,
       Loop model).

Design review of the first loop
-------------------------------

The first transistor loop was read as a design review, with short runs of single blocks. Each finding
that a run could show is listed here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Standby opened the tail gate from its filter, so on wake the tail came back at 1.75 of 3 mA with
       a 2 us time constant and the DCO started about 3.7 MHz low.
     - blocks relock_time
     - The core stops by pulling its gate bias to ground; the tail gates stay on the filtered bias.
     - ``dco`` bench: wake_error_khz, the frequency 50 ns after wake against settled, at every corner.
   * - D2
     - The 100 um rhigh bias resistors of the fine and proportional units added about 0.65 pF a tap of
       fixed capacitance, cost about 140 MHz of range and made the unit ratios follow the resistor.
     - blocks dco_fmax
     - Short bias resistors, series capacitors resized.
     - ``dco`` bench at every corner; the unit ratios are printed.
   * - D3
     - Fast's lowest band was only 67 MHz under 4.68 GHz, so raising the band to fix slow's top broke
       fast's bottom.
     - blocks dco_fmin or dco_fmax
     - Coarse range widened, not shifted.
     - ``dco`` bench rows dco_fmin and dco_fmax at every corner; ``make crossings``.
   * - D4
     - The fine span over the largest medium unit was 1.39 at slow.
     - blocks dco_fine_span
     - The 95-unit fine bank of S4 and the short resistors of D2.
     - ``dco`` bench row dco_fine_span at every corner.
   * - D5
     - The ten transistor cycles started 8 ps early, so every decision was 1 and a detector stuck at 1
       passed.
     - test gap, lock rows
     - The transistor step run starts at the detector's threshold in the loop, found by a held run of
       the same deck at the corner, and needs decisions and corrections of both signs and three
       cycles of lock before its step.
     - ``loop`` bench threshold and step runs, which fail without decisions and corrections of both
       signs.
   * - D6
     - The fitted proportional step was bounded only to 0 to 5 MHz; one CI run fitted a quarter of it.
     - test gap, lock rows
     - The transistor correction over the fitted step must lie within 0.7 to 1.4.
     - ``loop`` bench step run.
   * - D7
     - The settling run's detector ran at a 20 ps step, which moved its threshold by up to 3.7 ps.
     - wrong settling figures
     - Settling run at the transistor run's 4 ps step, edge phase checked against the integrated phase.
     - ``loop`` bench settling run.
   * - D8
     - loop.locked took the last rise of the flag, printed -1 on failure and did not check the stop
       time.
     - test gap
     - First rise with no fall, no sentinel figures, stop time checked.
     - ``loop`` bench, with tests of its verdict code in ``tests/test_loop.py``.
   * - D9
     - The duty bench drove the driver from an ideal sine; the detector bench drove fb from an ideal
       source and loaded bb with a fixed capacitor.
     - breaks the rule on ideal sources
     - Duty measured at the driver in a DCO deck with its pads; fb through the real divider output
       stage;
       bb loaded by dco_prop_bank.
     - ``duty`` and ``bbpd`` benches.
   * - D10
     - The DCO bench measured from 4 ns while the core's bias settled for 13 ns.
     - wrong dco_prop_step and unit figures
     - Settle 15 ns, fail on a window spread above 30 kHz, step measured with bb toggling at 150 MHz.
     - ``dco`` bench: every run settles 15 ns and a window whose spread is too large for its figure
       fails the run; the step is fitted over four bb cycles at 2 ps and fails when its halves differ
       by more than 30 kHz (the ``loop`` and ``model`` benches' toggling runs are judged the same way).
   * - D11
     - dco_fine_span used the first medium unit, dco_fine_unit the average fine unit, and
       dco_band_overlap one band pair.
     - rows not computed as defined
     - Largest units and every band pair, with tests of each worst pick in both orders.
     - ``dco`` bench, with tests of each worst pick in both orders in ``tests/test_dco_measure.py``.
   * - D12
     - The periodic-jitter bench ran at mid codes, 4.556 GHz at slow, outside the lock range.
     - row off its operating point
     - Lock codes at each corner.
     - ``pj`` bench, which finds the lock codes at its corner first.
   * - D13
     - bb and bb_prev were used combinationally up to the bank codes, about 6 ns of logic in half a
       reference period.
     - blocks timing in the flow
     - The bb pair is registered on clock_logic before any arithmetic, and the model carries the cycle.
     - ``rtl/control.sv`` registers the pair; the model's mirror carries the cycle and the ``logic``
       bench compares the two. The flow's setup slack is not built yet.
   * - D14
     - The StrongARM reset started on the falling reference edge and raced the retiming capture.
     - risk to bb_prev
     - Reset only when both the reference and its delayed copy are low.
     - ``bbpd`` bench, which also checks bb_prev against the previous bb.
   * - D15
     - The off coarse switches saw about 1.6 V from gate to drain.
     - reliability risk
     - Printed by the DCO bench and kept within the kit's rating.
     - ``dco`` bench prints coarse_vgd_max_v; the off plates are held at 0.8 V.


Review of the calibrating loop
------------------------------

The self-calibrating loop was read as a design review in four parts (analog blocks and their benches,
the logic and its bench, the model, the loop bench with sign-off and CI), with short single-block
runs and the RTL in Icarus. Each finding is answered below by the change made and the test or run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The loop and model benches shared DCO fits through a deck cache whose key missed changes to
       the top netlist, and the cache outlived the run.
     - benches shared results; stale figures
     - Cache and its tests removed; every run simulates, and results pass only within one bench.
     - ``test_a_changed_cell_changes_the_figure`` in ``tests/test_measure.py``; the CI log, in which
       every ngspice run reports its own CPU.
   * - E2
     - CI took 96 minutes and 704 CPU minutes on 8 cores and could not finish on a smaller machine.
     - blocks every landing
     - The varactors' RF card is dropped (units resized to the same steps; ``doc/notes.rst``, Review
       repairs); the wake run moved into the model bench; the loop bench calibrates on the guess
       band's medium ends and starts the step ten cycles in; the detector bracket resolves 0.25 ps;
       the DCO bench's range ends settle 5 ns at 2 ps; the model bench takes no loop bench fit;
       the job count starts the loop's chains at once with the other benches niced.
     - CI wall time, total CPU and CPU by bench in ``doc/notes.rst`` (Sign-off CPU).
   * - E3
     - At ss, 1.14 V, -40 C the taps sat 92 mV below the varactors' threshold (overlap 0.049), and the
       coarse carry into bit 4 was 24 MHz against a 14.6 MHz bit 0.
     - blocks crossings
     - Core gate bias from a core replica over a varactor-like diode; coarse bits from repeated unit
       cells.
     - ``dco`` bench at every corner, which prints the varactors' overdrive; the slow and cold crossing
       (overlap 0.406).
   * - E4
     - The tails' charge released at wake shifted the filtered bias, and the DCO woke 2.6 to 3.2 MHz
       off, which the relock grid ignored.
     - blocks relock_time
     - The bias filter's resistor is shorted in standby and for about 100 ns after wake; the model
       bench measures the wake error and centres the relock grid on it.
     - ``model`` bench (wake_error_mhz and relock_time at every corner);
       ``test_relock_grid_centres_on_the_wake_error``.
   * - E5
     - Standby two or three acquire windows after a wake kept the ramped medium code.
     - blocks relock_time for a host that toggles standby
     - Standby in acquire or boost keeps the starting code, in the RTL and the mirror.
     - ``logic`` bench cases ``logic_standby_acquire_two_*`` and ``logic_standby_acquire_three_*`` at
       tt, slow and fast; mirror tests of standby in acquire, boost and track.
   * - E6
     - Lock rose again 50 ns after a reference returned, 40 ps out of phase, and no register kept the
       loss.
     - breaks the lock flag's meaning
     - ref_lost is a loss of lock: lock and the quiet-window count clear, a running count is dropped
       and taken again, and status bit 14 stays set until cleared.
     - ``logic`` bench cases ``logic_reference_stop_2us`` (lock low for two windows after the return,
       sticky bit read and cleared) and ``logic_reference_stop_band_search``.
   * - E7
     - The mirror, behind the relock and false-loss rows, was compared with the RTL only from reset.
     - untested path behind two rows
     - The bench replays each case's stimulus on the mirror and compares state entries, divider edges
       and lock rises; wake cases run on the slow and fast tables.
     - ``logic`` bench, mirror comparison in 30 cases; ``logic_wake_drift_*_slow`` and ``*_fast``;
       ``logic_acquire_fail_band_step``.
   * - E8
     - model_agreement compared a model settled for 3000 cycles with a transistor run started from
       preset codes off its centre.
     - row not measured as defined
     - The model starts from the step run's codes, centre error and threshold phase, with the same
       cycles and decisions before the step and the same lock-point rule, and the traces are compared cycle by cycle.
       The model takes the settled proportional step from twin runs, the one the transistor step run
       corrects by (toggling read 1.37 times it at tt), and a lock band away from the AC guess is
       calibrated on its own medium ends.
     - ``loop`` bench model_error_pct (5.48, 11.38 and 10.20 % in the clean-clone CI of 8d6b094);
       ``test_trace_agreement_*``, ``test_settled_step_*``,
       ``test_model_step_takes_the_step_runs_decisions_before_the_step`` and
       ``test_dco_fit_calibrates_again_in_a_lock_band_far_from_the_guess`` in ``tests/test_loop.py``;
       ``test_start_on_centre_dithers_about_zero``, ``test_decisions_before_*`` and their neighbours in
       ``tests/test_model_nonlinear.py``.
   * - E9
     - lock_time never took the trim's band-step path.
     - margin smaller than shown
     - The reference is swept from 147 to 153 MHz in 0.1 MHz steps at every corner.
     - ``model`` bench lock_time; ``test_band_step_reference_sets_the_worst_lock_in_either_order``.
   * - E10
     - The charge kicks started while the bias settled, the ISF mean was not resolved, and the coil's
       conductance was read at twice its value.
     - dco_fom and jitter unreliable
     - Kicks from 15 ns, at least 5 cycles apart, against an unkicked twin edge by edge; g = Re(0.5/z).
     - ``test_twin_jumps_*``, ``test_twin_step_*`` and ``test_resistor_conductance_from_ngspice`` in
       ``tests/test_model_blocks.py``; ``model`` bench.
   * - E11
     - The dither term used (1 - 2/pi) sigma^2 where the detector-referred term is (pi/2 - 1) sigma^2.
     - jitter about 5 % low
     - Constant fixed.
     - ``test_tracked_reference_and_dither_match_a_sign_detector_loop``.
   * - E12
     - The coil's loss had no temperature dependence, so coil_q could not fail.
     - row that cannot fail
     - Turn resistance with a temperature coefficient: Q 11.8 at -40 C, 10.2 at 125 C.
     - ``dco`` bench coil_q at every corner.
   * - E13
     - A fine or medium bank wired wrong in the top passed the step run when the held centre was near.
     - test gap, lock rows
     - Each cycle's frequency in the step run is judged against the fit's prediction for the codes the
       logic drove; the README says what the settling run shows.
     - ``loop`` bench; ``test_centre_offset_judges_a_wrongly_wired_fine_bank`` and
       ``test_centre_verdict_both_ways``.
   * - E14
     - The worst band pair's overlap came from scaled AC, never from a transient.
     - row not measured at its worst
     - Band k's bottom and top and band k+1's bottom from settled transients.
     - ``dco`` bench; ``test_overlap_of_three_transients``, ``test_worst_pair_in_both_orders``.
   * - E15
     - At the crossings the DCO bench stopped on its own checks (4 ps at 5.25 GHz, a re-picked lock
       band).
     - crossings unjudged
     - Range ends at 2 ps after 5 ns; the lock band keeps its first pick.
     - ``dco`` bench at every corner and at the slow and cold crossing; the other crossings are
       listed in ``signoff/pending`` (crossings).
   * - E16
     - The bench clamped the trim to 4 to 16 units where the RTL raises trim_fault outside 10 to 40
       counts.
     - figure of a state the chip never reaches
     - The bench follows the RTL's window and prints trim_fault.
     - ``test_trim_follows_the_logic_window``; ``dco`` bench trim_fault at every corner.
   * - E17
     - ref_lost sampled a clock_logic toggle at its Nyquist rate.
     - false loss of lock
     - The toggle changes every second logic cycle.
     - ``test_reference_toggle_changes_every_second_logic_cycle``; ``logic`` bench reference-loss
       cases. The flow's SDC is not in this tree yet.
   * - E18
     - The locked row bank_dnl was judged by no configuration and stood in no pending row.
     - locked row skipped
     - ``dco_banks:spec:bank_dnl`` stands in ``signoff/pending`` until the banks' configurations exist.
     - ``signoff/pending``.
   * - E19
     - The README's commands did not install the Python packages, and yosys was not checked.
     - a fresh machine fails
     - ``make loop`` and ``make test`` run ``make setup`` first (packages, tools, yosys with
       read_slang); ``.ci/run`` checks yosys.
     - ``.ci/run`` on a clean clone with an empty HOME.

Review of the repaired loop
---------------------------

The loop with the repairs E1 to E19 was read again in three parts: the DCO with its banks and bias;
the logic, its bench and the model's lock and relock; and the loop bench, the model bench's block
measurements, sign-off, CI and the documents. The readers ran twin and toggling runs of the DCO deck
at tt, slow and fast, operating points at the crossings, the logic bench on the current DCO's bank
tables with added cases and the model's relock grid with variants of the wake rule, and read the
clean-clone CI of the same tree. Two cases held on runs kept out of the repairs: the band overlap at
ss, 1.14 V and -40 C (0.37 to 0.40 at the carries 7/8, 15/16 and 23/24) and the DCO frequency 50 ns
after a 200 ns standby (within +0.05 to +0.22 MHz of its value 300 ns after wake). No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - dco_prop_step read bb toggling at 150 MHz, twice the fastest rate at which bb changes in lock.
       The step held 6 to 26 ns after a bb edge is 157.4, 184.3 and 153.0 kHz at tt, slow and fast
       against the 227 to 228 kHz printed, and the first reference cycle after an edge carries about
       0.88 of it. The trim and the proportional unit were set on the toggling figure.
     - binding row met as printed, missed at tt and fast as the loop takes it
     - The row reads the held step from twin runs 6 to 10 ns after the edge, and the trim constant
       centres it on 200 kHz with the trimmed count inside 16 at the crossings; the model takes the
       held step and the first cycle's phase kick.
     - ``dco`` bench's held-step row at every corner; ``test_held_step_is_not_the_transient_and_an_early_window_is_not_flat``;
       ``make crossings``.
   * - F2
     - The logic bench ran on bank tables from before the repairs. On the current tables
       logic_drift_ramp lost lock 391 us into its 20 MHz ramp, because the band check leaves less room
       than the ramp: 6.2 MHz at tt and fast and 3.1 MHz at slow, plus half the fine span, against
       9.4 MHz of DCO drift between -40 and 27 C at the lock codes.
     - row judged on a DCO that no longer exists; tracking range unstated
     - Tables regenerated from the current DCO and committed with their generator and the netlists'
       hash; drift cases sized to the room from their own table; the datasheet states the tracking
       range after calibration at every corner against the drift run (``make drift``). At slow the
       room does not clear the drift with margin, which stands in pending as ``tracking``.
     - ``logic`` bench on the regenerated tables (``tests/cases/bank_*.json``);
       ``test_hash_keeps_comment_edits_and_sees_values_and_names`` in ``tests/test_bank_tables.py``;
       cases logic_drift_ramp, logic_drift_ramp_slow and logic_drift_beyond_room.
   * - F3
     - relock_time was 1.68 us at slow: after a wake the midpoint handover landed one medium unit the
       wrong way, boost rang and lock came after the sixth window.
     - binding row missed
     - After a wake only, the handover is c0 + trunc((travel - sign(travel))/2), since one unit of the
       ramp belongs to the release.
     - The handover in the RTL and the model's mirror (``test_wake_handover_leaves_the_ramps_first_unit_out``);
       ``test_slow_worst_wake_relocks_with_the_wake_handover``; the ``model`` bench's relock_time at
       every corner. The slow corner still misses (pending): its release run now finds a release
       error of 189 ps where a release meets a DCO edge.
   * - F4
     - A reference that returned at 152 MHz after a 2 us stop read as locked for 6.8 us, and a
       dropout of 40 to 80 ns started a full band search with lock low for about 100 us.
     - lock flag that lies; needless recalibration
     - After ref_lost, and after a watch-count miss while locked, lock needs a count over the watch
       window (W = 512) that reads 512 within one; the miss acquires from the kept codes and recalibrates
       only if that count fails. W = 96 was built first and did not serve: a reference back 2 MHz off
       puts the DCO 64 MHz off, 1.28 counts at W = 96, which still reads 95, and lock rose 2.38 us after
       the return.
     - ``logic`` cases logic_reference_return_152, logic_reference_dropout_40ns and
       logic_reference_dropout_80ns.
   * - F5
     - The model bench took its bank units and trim span from calibrated AC without the settled-span
       scaling, so it trimmed 8 units where the DCO and loop benches trim 9.
     - model rows for a loop gain the chip does not have
     - Settled runs at the lock band's medium and fine ends scale the model bench's table and count
       its trim span, in its own runs.
     - ``model`` bench's printed span and units beside the ``dco`` bench's at every corner;
       ``test_settled_span_counts_as_the_logic_does``, ``test_scaled_medium_puts_the_ends_on_the_settled_runs``.
   * - F6
     - The loop bench's centre bound (239, 213 and 278 kHz at tt, slow and fast) exceeded the whole
       proportional step, and its test asserted a 50 kHz bound that CI never used. Decisions were
       judged beyond 3 ps from zero rather than from the measured threshold of about 1.9 ps, so 3, 1
       and 11 decisions were judged.
     - transistor evidence for the lock rows looser than stated
     - The centre is judged against the held pre-run, whose fine code sits ten units off the fit's so
       that the step run's centring always moves the fine bank, within a quarter of the held step.
       Decisions are judged more than 0.5 ps beyond the threshold run's bracket, at least 8 of them,
       and the threshold within the 3 ps offset limit. The results tables say that the lock flag comes from
       the settling run.
     - ``loop`` bench; ``test_centre_fails_a_fine_bank_wired_wrong_at_the_bound_ci_produces`` and
       ``test_decisions_of_a_detector_off_its_threshold_fail`` in ``tests/test_loop.py``.
   * - F7
     - jtf_bandwidth and jitter are computed at 1.2 ps rms of reference jitter, which neither README
       nor datasheet stated, and the bandwidth row holds only over part of the jitter range. The
       datasheet gave 46 reference cycles for a step run of 44.
     - figure without its condition
     - The reference jitter stands beside both rows, with the range over which the bandwidth holds,
       computed from the model bench's printed bandwidth against reference jitter. A bandwidth that
       holds from 0.5 to 4 ps needs the proportional step set from measured jitter, a mode for later.
     - README and datasheet tables; ``test_holding_range_known_answer`` in
       ``tests/test_datasheet_table.py``.
   * - F8
     - The wake error was taken against a run from the operating point, whose vbn_dco sits 0.5 mV
       above its running value (about 87 kHz at tt), and read 50 ns after wake, before the bypass
       opens at 82 to 112 ns.
     - relock input under-read at slow, where it is tight
     - A reference run with vbn_dco preset to its running value, and the wake run read after the
       bypass opens as well.
     - ``model`` bench's wake error at every corner; ``test_filter_offset_against_the_operating_point``,
       ``test_wake_reads_both_windows``.
   * - F9
     - The beta multiplier's current follows the rppd corner (64 to 161 uA over the crossings), while
       the tails need 2.5 to 3.2 mA for the pulse phase and for start-up at slow. The pulse phase is
       -35.0 deg at fast_hot_low and -27.9 deg at slow_passives_fast.
     - crossings miss with two recorded attempts
     - A start-up amplitude trim: tails of a fixed part and binary segments, stepped down from full
       tail while a swing comparator trips, the code kept over standby. It waits until the layout and
       the flow have landed, as the crossings' third attempt.
     - ``make crossings``, once built; until then the crossings row in ``signoff/pending``.
   * - F10
     - After a release the first feedback edge came 1.2 to 2.0 ns late, which acquire took for frequency.
     - blocks lock and relock
     - Release retimed on ref_clock, TSPC preset, trimmed delay.
     - release_error row; logic_release cases.
   * - F11
     - Middle-row N+ actives up to 24 um from a tie (LU.b), passed by the kit's deck.
     - kit rule
     - Channel ties, all within 15 um; the loop's model takes the step run's pre-step decisions.
     - medium bank DRC; loop model_error_pct.
   * - F12
     - At slow a release at the wrap made cml_div2's first edge a runt, two DCO periods late.
     - blocks relock at slow
     - Five latches ahead of the release latch; TSPC preset at count 5.
     - release_race row; relock grid takes a raced release.

Of the lesser points, the comments that the devices contradicted are corrected: the core's gate
enable is about 255 ohm at tt, and the gate stack carries 113 uA at tt, 92 at slow and 162 at fast.
The standby power is in the datasheet; the driver and the divider chain draw nearly all of it, and an
enable for them is a design change for later. The model bench now takes the measured proportional
retime delay; the loop bench's model comparison keeps the constant delay and integral latency. The
trim takes the trim multiple when it starts, so a write during the trim waits for the next one
(``tb/control_smoke.sv``). ref_fault is left only by reset, as the datasheet says.
