Design notes
============

Each entry is a design attempt that failed, with its cause and fix and the run that showed it. All
runs are schematic level unless an entry says otherwise. Run folders named here were scratch folders of
the design work and are not kept; the figures are copied into each entry.

Loop CPU time
-------------

The transistor loop (about 540 MOSFETs and the kit's resistor and capacitor subcircuits) was timed at
tt on a 2 ns piece of the loop deck. The sparse solver took 21 ms a time point (3.2 Newton iterations
a point), and KLU took 14 ms, 5.7 s of the 7.5 s being device evaluation. The operating point alone
takes about 16 s. At the 4 ps step that the DCO needs (50 steps a cycle) one simulated nanosecond costs
about 3.5 CPU seconds, so the 0.7 us loop run needs about 41 CPU minutes at tt, before the DCO
measurement that presets the codes. That is over the 30 minutes a corner after which the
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
