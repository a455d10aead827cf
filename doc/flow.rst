Logic flow
==========

The control logic, ``control`` with every module of ``rtl/`` but the co-simulation wrapper, goes
through the stock ORFS flow on ihp-sg13g2 from synthesis to a routed layout with extracted
parasitics. ``make flow`` runs ``flow/run``, which starts the flow's own make on two cores in a fresh
folder, ``build/flow/run``, and then reads the flow's reports of the routed design. The ``flow`` bench
runs the same script, and the rows flow_setup, flow_hold and flow_route read its figures.

The flow times the kit's slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty views together in
every stage, so that timing repair sees both. These lie outside the specification's supply of 1.14 to
1.26 V, which makes both figures pessimistic. The routed design is timed with the flow's own
extraction at both corners, and the script prints the worst slack over the two.

Constraints
-----------

Port delays count from the registers' mean clock arrival once the clock tree is built, so the SDC is
read again after clock tree synthesis and timing is repaired from there.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - object
     - constraint
     - reason
   * - clock_logic
     - 13.333 ns on its port
     - the reference over two
   * - count_tap
     - 13.333 ns on its port, an asynchronous group apart from clock_logic
     - the DCO over 64, reaching the logic only through the handshake's synchronisers
   * - bb_pair
     - input delay 10.5 ns at most, 3.833 ns at least
     - bb changes on the falling ref_clock edge, 3.333 ns before the clock_logic edge that takes it
       and 3.333 ns after the one before, and the detector's clock-to-bb delay is taken as 0.5 ns
   * - register bus, reset_n, standby
     - input delay 4.0 ns at most, 0.4 ns at least
     - a host on clock_logic
   * - codes, enables, read data, flags
     - output delay 4.0 ns at most, 0 at least
     - leaves the bank drivers and their wiring across the DCO 4 ns of the cycle
   * - ref_lost, lock
     - the same output delay on count_tap as well
     - ref_lost comes from the tap domain, which also forces lock low
   * - every input, every output
     - driven by sg13g2_buf_4, 10 fF of load
     -
   * - derate
     - 0.95 early and 1.05 late on cells and nets
     - applies at both corners

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - variable
     - value
     - reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, the platform's views
     - repair at both corners, not at one
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog through read_slang
   * - ABC_AREA
     - 1
     - 6,453 cells after synthesis against 7,248 with speed mapping
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 %, 0.72
     -
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1, 1
     - room for Metal2 pin access, where the router's conflicts lay
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - repair leaves room for the routed parasitics
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - repair once the tree is built and the SDC read again
   * - CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE
     - 8, 60 µm, 100 µm
     - Liberty's fanout limit of 8 holds on the tree too
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``
     - tracks at 0.48 µm across and 0.42 µm up on Metal1 to Metal5, the cells' own grid
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - layer adjustment 0.3 on Metal2 to Metal5
   * - FILL_CELLS
     - sg13g2_fill_8, 4, 2 and 1
     - no decap cells, placed after routing; their only shapes are the rails on the grid's Metal1
   * - POST_FINAL_REPORT_TCL
     - ``flow/corner_report.tcl``
     - worst setup and hold slack at each corner, with the final extraction loaded

Results
-------

From the flow bench in the clean-clone CI of commit 1cdb8d5 (2026-12-26), with the figures the script
printed and the rest read from that run's reports (``6_report.json`` and ``6_finish.rpt``). An earlier
run of the same flow before the trim constant changed in the RTL took 7 min 41 s of wall time and
13 min of CPU on two cores, detailed routing 337 s of it.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 2.415
     - 2.662
   * - worst hold slack (ns)
     - 0.272
     - 0.114
   * - power (mW)
     - 5.05
     - 7.73

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - violations left by the detailed router
     - 0
   * - cell area, fill excluded (µm²)
     - 89,376
   * - cells, fill excluded
     - 6,948
   * - registers
     - 652
   * - clock tree buffers, clock inverters
     - 157, 40
   * - core utilisation
     - 49.4 %
   * - die (µm²)
     - 214,684

The worst setup path is bb_pair into its register, whose window is the 2.833 ns that the falling
reference edge leaves. In the earlier run the worst path between registers, from the sequencer's
state into the fine bank's thermometer register, kept 3.44 ns at slow. The bench prints ``power_mw`` at the
fast corner. Power is the timer's vectorless estimate with its default activities. The flops and the
clock tree take about 86 % of it, as every register is clocked on every logic cycle, and both corners
lie above the 3 mW that the plan gives the logic at typical.

The flow's KLayout DRC and LVS were not run (its ``make lvs`` fails as installed), nor any gate-level
simulation of the routed netlist.
