Design notes
============

Each entry is a design attempt that failed, with its cause and fix and the run that showed it. All
runs are schematic level unless an entry says otherwise. Run folders named here were scratch folders of
the design work and are not kept; the figures are copied into each entry.

Loop CPU time
-------------

The transistor loop (about 540 MOSFETs and the kit's resistor and capacitor subcircuits) was timed at
tt on short pieces of the loop deck. The sparse solver took 21 ms a time point (3.2 Newton iterations
a point), and KLU took 14 ms, most of it device evaluation. The operating point alone takes about
16 s. At the fixed 4 ps step (50 steps a DCO cycle) one simulated nanosecond costs about 4 CPU
seconds with the final banks (3 ns in 12 s), which is 15 simulated ns a CPU minute. The 0.7 us loop
run therefore needs about 47 CPU minutes at tt, and the DCO measurement that presets the codes adds
about 15. That is over the 30 minutes a corner after which the
specification lets the two-run form stand in (the settling run on a behavioural oscillator and
dividers fitted to their benches, and ten reference cycles on transistors started in lock). The
``lock_typical`` row needs the whole transistor loop at tt, so the ``loop`` bench runs it there. CI
runs the corners side by side on 8 cores, and the two-run form is planned for the slow and fast
corners once the behavioural blocks are fitted to their benches.

Loop bench
----------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - A 50 ns pre-run of the whole deck had not finished after 11 CPU minutes.
     - Once the tank oscillates, the 55 mohm series resistor inside each cap_cmim makes the local
       truncation error control cut the step to about 0.15 ps (found on the DCO bench first).
     - ``trtol=50`` in the loop deck, so the step stays at the 4 ps maximum. A fixed step also keeps
       the trapezoidal rule's frequency error constant, so the pre-run measures the same DCO
       frequency that the loop sees.
     - loop deck at tt, 2 ns and 50 ns pieces
   * - With the logic in d_cosim the step fell to about 0.4 ps again (8,800 points and 2,400 rejected
       in 3 ns, against 800 without the logic), and a 10 ns piece took 5 minutes.
     - ngspice sets trtol to 1 whenever an XSPICE device is in the circuit ("Reducing trtol to 1 for
       xspice 'A' devices"), which undoes ``trtol=50``. Found by removing the logic, then its bridges,
       one at a time.
     - ``xtrtol=50`` as well, which ngspice honours for XSPICE circuits.
     - loop deck at tt, 3 ns pieces
   * - The DCO died within 2 ns of the start of the loop run, although the same deck with the codes on
       fixed sources oscillated.
     - The bridges of d_cosim drive 0 at the operating point and until the logic sees its first input
       event, so the DCO started with its tail disabled and every code at 0. A 100 ps low on
       dco_enable discharged the tail gates, and the 2 us bias filter could not refill them.
     - Reset falls 1 ps into the run, so the logic drives its reset values at once, and every output
       that leaves reset high is ORed with a 0.5 ns start pulse that holds it high at the operating
       point. This belongs to the bench, as the preset voltages of the loop run.
     - loop deck at tt, 10 ns pieces
   * - ngspice hung at t = 0 in the behavioural loop.
     - The Icarus shim of d_cosim handles ports of at most 32 bits, and the output vector has 118.
     - The co-simulation wrapper splits the output vector into ports of 32 bits or fewer, in order.
     - behavioural loop at tt

DCO
---

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - The oscillation died with 40u and 60u core devices.
     - gm of 18 to 22 mS against the roughly 28 mS that the Colpitts start condition asks (4.5 over
       the tank resistance at a ratio near 2).
     - Core widened, first to 480u and later 400u at l = 0.2u.
     - DCO transients at tt
   * - DCO transients took 277 s for 20 ns at steps of 0.15 ps.
     - The 55 mohm resistor inside each cap_cmim, in series with pF capacitors, trips the truncation
       error control.
     - ``trtol=50`` in the DCO decks, with the step fixed by the maximum step, and the frequency
       corrected for the trapezoidal rule's error at that step.
     - DCO bench at tt
   * - First cut: medium unit 1.27 MHz, fine 113 kHz, proportional 82 kHz, band overlap 0.002, trimmed
       step 1.07 MHz.
     - With rfmode=1 the kit model adds about 0.48 um to each finger's width for capacitance
       (parameter dwq), so a minimum unit still changes by about 0.55 fF.
     - Fine and proportional units sit behind a series cap_cmim, with the varactor gate held at the
       tap's DC level through rhigh.
     - DCO bench at tt
   * - First cut: the lowest band barely oscillated at slow (0.06 V a side).
     - Too little start-up margin: the bank capacitance on the taps weakens the Colpitts feedback,
       and the coil's loss is higher at 4.3 GHz.
     - Tail current 6 mA, C2 with the core's own capacitance about 1.1 C1, a narrower coarse range.
     - DCO transients at slow, lowest code
   * - Pulse phase -20.7 deg at fast.
     - The core went into triode at the drain trough.
     - Gate bias 1.02 V instead of 1.10 V (-15.7 deg).
     - DCO transients at fast, mid codes
   * - Second cut: medium unit 2.88 MHz, fine 120 kHz and proportional 9 kHz (trimmed step 54 kHz).
     - The lower C2/C1 raised the tap weighting, and the smallest series cap cut the proportional
       unit far more than estimated. A fine unit above half the proportional step is the case of the
       plan's review (R8).
     - Medium 16.8u, fine behind a 2.7u cap_cmim, proportional behind 1.7u. At tt the medium span is
       54.8 MHz (1.77 MHz a unit), the fine unit about 47 kHz and the step 199 kHz with 9 units.
     - DCO transients at tt, codes 18/0..31/0 and 18/15/0..63
   * - The first start kick (vdd +-50 mV on the drains) left the tank 50 % above its settled swing
       for 4 ns in the periodic-jitter bench.
     - The initial condition drives 35 mA through each 1.43 ohm half of the coil.
     - Kick of +-32 mV.
     - periodic-jitter bench at tt

Divider chain
-------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - A stacked CML latch (tail, clock pair, data pair) never held its state and died after release.
     - With body effect the NMOS threshold is about 0.55 V, so the data pairs were nearly off.
     - The clock pair is the tail, biased from a replica fed by one bias unit.
     - divider bench at tt
   * - The divider was dead after release.
     - The release latch's 0.4 V swing left the force device partly on.
     - 3 k loads, about 0.9 V swing.
     - divider bench at tt
   * - At 0.35 V a side the divider stopped after about 5 cycles at every corner.
     - Latch gain below 1.
     - 800 ohm loads and 7u latch pairs.
     - divider bench, low tank amplitude
   * - The first fb period after release was 31.69 DCO cycles.
     - A 6u force device against a 7u data device held the master by only 50 mV, sometimes with the
       wrong sign.
     - Force device 12u, data 5u.
     - divider bench at tt
   * - fb rose in 80 ps at slow.
     - Output buffer too small for the detector's input and the wire.
     - Larger buffer, 67 ps at slow and 49 ps at tt.
     - divider bench at slow

Reference path and detector
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - Detector offset of +23.6 ps.
     - The latch decides well after the reference edge, while fb keeps moving.
     - fb passes two inverters before the latch, so their delay cancels the latch's aperture delay.
     - bbpd bench at tt
   * - Offset +22.6 ps with 0.5u inverters, -74.6 ps with three inverters.
     - Weak drivers were kicked back by the latch, and three stages delayed too much.
     - Two inverters of 1u/2u and 2u/4u, -0.91 ps without mismatch.
     - bbpd bench at tt
   * - A 9 ps difference in the threshold depending on the previous decision.
     - fb moving during evaluation turned off the winning input, and the outputs stuck mid-level.
     - Two switches pull both latch nodes low from a delayed reference once the decision is made.
     - bbpd bench at tt
   * - bb_late read 0.33 at slow.
     - The fb edge was placed against a reference edge measured six cycles later, while the buffer's
       bias still settled.
     - Measure at edge 18 and run 160 ns.
     - ref_path bench at slow

Bias and driver
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - Reference current 139 uA at tt.
     - The first beta-multiplier resistor was too short.
     - rppd lengthened from 8u to 10.1u, 100.1 uA.
     - bias bench at tt
   * - Driver swing 262 mV at 9.0 mA.
     - The 40u output pair did not switch fully, with its tails at 0.22 to 0.29 V.
     - Output pair 80u, pre-amplifier 20u with 190 ohm loads, 86 units in the output tail.
     - duty bench at tt

Loop logic
----------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - symptom
     - cause
     - fix
     - run
   * - Every RTL file failed to compile.
     - ``medium`` is a Verilog keyword (a charge strength).
     - The port of ``control`` is the escaped name ``\medium``, and ``medium_units`` inside.
     - Icarus compile
   * - The behavioural loop's edge-measured phase differed from its integrated phase by 0.3 to 0.5 ps.
     - PWL times written with 6 digits, and fb edges too steep for the step.
     - 12 digits, softer edges.
     - behavioural loop at tt
   * - The behavioural loop did not lock when started in the acquire gear from 50 ps and 300 kHz.
     - Acquire took two medium steps before the first reversal, leaving 3.6 MHz that the boost stage
       cannot absorb.
     - Not fixed: the gear schedule waits for the model. The loop runs start in the track gear.
     - behavioural loop at tt
