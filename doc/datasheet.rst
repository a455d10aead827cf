vantank datasheet
=================

vantank makes the 4.8 GHz forwarded clock of a die-to-die link from a 150 MHz reference. It is a
bang-bang digital PLL in IHP SG13G2 with the 1.2 V devices. The DCO is a differential NMOS Colpitts
with an LC tank. A StrongARM detector compares the buffered reference with the DCO divided by 32, and
its retimed decision switches proportional varactor units in the DCO directly, so the proportional path
has half a reference cycle of delay and no logic in it. The logic, clocked at half the reference,
integrates the decisions onto a fine bank of varactors (track gear) or steps a medium bank (acquire
gear). A coarse bank of switched MIM capacitors on the drains sets the band.

The four DCO banks are drawn and every other analog block is a transistor schematic. The logic calibrates the DCO
itself after reset: it finds the band, trims the proportional step against the medium span, acquires
with the medium bank, hands over to the fine bank and measures the medium-to-fine ratio. Its figures
come from three kinds of run, named in the performance table: transistor benches of the blocks, the
loop bench's two-run form (a settling run with the DCO fitted at the corner, and 44 reference cycles
of the whole transistor loop with a 5 ps reference step at the tenth), and the phase-domain model fed
by block measurements at the same corner.

::

    ref_in ─► ref_buffer ──ref_clock──► bang_bang_detector ◄──── fb 150 MHz ◄─ tspc_div16 ◄─ cml_to_cmos ◄─ cml_div2 ◄─┐
                  │                        │ bb ─► dco_prop_bank                 └─► counter_div2 ─► count_tap            │
                  ▼                        │ bb, bb_prev                                     │                          │
           logic_clock_div ──75 MHz──► control (RTL) ◄─────────────────────────────────────────┘                          │
                                           │ coarse, medium, fine, prop_enable, dco_enable, divider_run                   │
                                           ▼                                                                              │
           bias ─► every block      dco_core + coil + coarse, medium, fine and prop banks ────────────────────────────────┴─► cml_driver ─► ck_p, ck_n

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V +-5 %, one supply for every block
   * - ref_in
     - input
     - 150 MHz reference (147 to 153 MHz) from a 50 ohm source, AC-coupled inside
   * - ck_p, ck_n
     - output
     - forwarded clock, CML into 100 ohm differential, back-terminated with 50 ohm a side
   * - reset_n
     - input
     - asynchronous reset, active low, released synchronously
   * - standby
     - input
     - standby request, also a bit of the control register
   * - reg_address[5:0], reg_write_data[15:0], reg_write, reg_read_data[15:0]
     - bus
     - register block, synchronous to clock_logic
   * - clock_logic
     - output
     - 75 MHz logic clock, reference divided by 2
   * - lock, ref_fault, trim_fault, ref_lost, dco_fault
     - output
     - status flags, also readable in the status register

Frequency plan
--------------

.. list-table::
   :header-rows: 1

   * - signal
     - frequency
   * - reference
     - 150 MHz (147 to 153 MHz)
   * - DCO and forwarded clock
     - 4.8 GHz (4.704 to 4.896 GHz in lock)
   * - CML divider output
     - 2.4 GHz
   * - feedback to the detector, divide by 32
     - 150 MHz
   * - count tap (divide by 64) and logic clock (reference over 2)
     - 75 MHz

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - mode
     - entered by
     - length
   * - reset
     - reset_n low
     - as long as reset_n is held
   * - bias wait
     - reset_n high
     - 150 logic cycles (2.0 us)
   * - DCO start
     - the bias wait's end
     - 300 logic cycles (4.0 us)
   * - band search
     - the DCO start's end
     - 256-cycle counts with their handshakes, 1632 logic cycles (21.8 us) in the model's mirror
   * - trim
     - the band search's end
     - two counts of 1536 logic cycles with their handshakes (3104 cycles, 41.4 us), a 512-cycle count
       more after a band step
   * - release trim
     - the trim's end
     - 96 logic cycles (1.28 us)
   * - acquire, boost, ratio measurement, track
     - the release trim's end
     - lock at most 180.17 us after reset at every corner (lock_time row)
   * - standby
     - the standby pin or control register bit 0
     - as long as it is held; codes kept
   * - wake
     - standby released
     - lock at most 1.36 us after the wake at tt, 1.307 us at slow and 1.36 us at fast (relock_time row)

The two lock times are the model's, in the run named in the performance table.

After reset the logic waits for the bias, starts the DCO and calibrates it against the reference. The
band search finds the coarse code by binary search, counting the divide-by-64 tap over 256 logic cycles
for each of its five bits. The trim then counts the tap over 1536 cycles with the medium bank at each
end. The two counts set the number of proportional units (176 over the span in counts, within 4 to 16),
check that the lock point lies inside the band with an eighth of the span to spare, and give the medium
code at which acquire starts. A target outside the band steps the coarse code once and confirms the new
band with a 512-cycle count.

The span's count moves by a count or two between bands, so the trimmed step spreads over the
reference range: 206 to 223 kHz at tt, 230 to 246 kHz at slow and 176 to 194 kHz at fast (the model
mirror's units at references 0.25 MHz apart, on the bank tables of 2026-12-25, times each table's unit
step). The slow bands whose span counts 11 take 16 units, above the row's 240 kHz.

Every release of the dividers goes through divider_release. divider_run leaves the logic on a
clock_logic edge, a flop on ref_clock takes it on the next reference edge, and an 8-bit delay passes it
to both dividers. cml_div2 retimes the release on the DCO through five synchroniser latches and its
release latch, and tspc_div16 holds at count 5, so the first feedback edge comes 11 counts after the
release, a little early of the reference edge that follows the retiming one at code 0 and at every
corner. The release trim then sets the delay code by successive approximation: for each bit, from the
top, it releases the dividers three times with the bit set and keeps the bit when at least half of the
decisions on the second and third feedback edges say early. The code holds through standby, so a wake
releases with the trimmed delay. What is left is the DCO's phase at the release, which lands the first
edge anywhere within one DCO period of its aim, and the trim's own scatter. A release inside a zone
of about 0.01 ps at slow, where the first edge wraps, can still lose the first divided edge, one
release in some 19,000 at random DCO phase (0.2 ps, one in 1,000, with ss transistors and fast
passives); that puts the first feedback edge two DCO periods late. The release phase sweep's 1.8 ps
steps meet none at any corner (release_race row; design notes, Release race).

Acquire moves the medium code one unit per eight logic cycles toward the detector's majority and hands
over at the first reversal. The medium code then goes halfway back from the reversal toward its starting
code, because a ramp reverses about as far past the target as it started short of it, so the handover
leaves little frequency error with the phase near zero. After a wake or a calibration the first unit of
the ramp belongs to the divider release rather than to the frequency error, so the handover goes halfway
back less that unit, c0 + trunc((travel - sign(travel))/2). A boost of six stages of 24 logic cycles follows: the medium
code acts as a one-unit proportional path in the first stage, a fine-bank kick of 16, 8 and 4 codes
takes its place in the next three, and the fine integral gain steps down from 2 to 1/16 of a code a
decision. The fine code is recentred during the boost as in track, so a starting code up to about two
medium units off is absorbed. Track then integrates 1/32 of a fine code a decision onto the fine bank and recentres it by one
medium unit when the fine code leaves 8 to 87.

After the first handover following a calibration the logic measures the fine codes per medium unit. It
steps the medium code once toward the side with room, shifts the fine code by the nominal 33 on the same
edge, and compares the averaged accumulator before and after. Loud windows from the step until the
second average ends do not count toward a loss. Lock is then declared after two windows of
32 decisions whose sums lie within 16, and, after a calibration, a tap count over 96 cycles that reads 96
within one. While locked, a tap count over 512 cycles repeats and must read 512 within one. After a
reference loss or a watch miss lock needs a count over 512 cycles that reads 512 within one, because a
reference that returns 2 MHz off puts the DCO 64 MHz off, which a 96-cycle count still reads as 95.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - event
     - response
   * - six windows in a row with sums beyond 20, the fine code pinned, or a watch count off by more
       than one while locked (a reference dropout shorter than the silence monitor ends this way)
     - lock falls, acquire restarts from the current codes, and lock needs the 512-cycle count
   * - a loss before the lock flag has risen since the handover, acquire pinned at a medium end for
       four windows, no reversal within 40 windows, a lock count off its window by more than one
     - the band search and trim run again; a second failure in a row sets ref_fault and stops the logic
       with the DCO running and the codes held, until reset, which alone clears ref_fault
   * - no tap count acknowledged within twice its window
     - dco_fault, the logic stops
   * - no logic clock toggle for 8 tap cycles
     - ref_lost is set and lock forced low from the tap's clock domain; lock and the quiet-window
       count clear, a running count is dropped and taken again, and status bit 14 (ref_lost_seen)
       stays set until written with 1. Lock returns no earlier than 512 logic cycles (6.8 us) after
       the reference, after a count that reads 512 within one.
   * - a span outside 10 to 40 counts, or a ratio outside 20 to 60
     - trim_fault, with 8 units or the clamped ratio

Standby (the pin or the control register) holds every code, stops the DCO and both dividers and keeps
the bias. Standby during acquire or boost keeps the code at which acquire started, not the ramped
one. On wake, a calibrated loop enters acquire from its kept codes with the dividers released
afresh, and needs no tap count for lock; a loop that had not finished its calibration reruns it.

clock_logic is the reference divided by two, and every flip-flop of the logic runs on it, the status
flags and the register block included. With reset_n held low at power-up and no reference, the logic
never leaves reset, so lock, ref_fault, trim_fault and dco_fault stay low and dco_enable keeps the DCO
and dividers stopped. ref_lost lives in the count_tap domain, which the DCO clocks, and stays in reset
with the DCO off. No flag rises and the register bus cannot be read. A host sees a missing reference
at power-up only as a clock_logic output that does not toggle, or as lock not rising within the lock
time. ref_lost and status bit 14 report a reference that stops after the DCO has started.

Tracking after calibration
--------------------------

Once calibrated, the loop follows a drifting DCO with the fine bank and by recentring it with the
medium bank, but it keeps the coarse band that the calibration chose. The room it has is the distance
from the lock point to the ends of the band's medium range, plus the fine bank's half span. The band
check guarantees an eighth of the medium span on either side (1 count of the trim window, 3.125 MHz,
at tt and slow, 2 counts at fast) plus the fine half span. Beyond the room the watch count misses and
the loop recalibrates, with lock low for about 90 us.

The table sets the least room over the reference range against the DCO's drift at fixed lock codes
from -40 to 125 C. The room is the model mirror's calibration on each corner's bank table, the
reference swept from 147 to 153 MHz in 20 kHz steps (``python3 bench/bank_tables.py --tracking`` on the
tables of 2026-12-25, extracted banks). "Up" is room for the DCO to drift up, "down" for it to drift
down. The band check's own guarantee is the rule above at 150 MHz. The drift is ``make drift`` on
2026-12-25 (extracted banks, lock codes found at the corner's own temperature, then 15 ns settled runs
at -40, 27, 85 and 125 C), the largest rise from a colder to a warmer temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18

   * - corner
     - up room (MHz)
     - down room (MHz)
     - band check alone (MHz)
     - drift up, cold to warm (MHz)
   * - tt
     - 8.27
     - 25.25
     - 5.33
     - 7.55
   * - slow
     - 5.18
     - 16.89
     - 5.11
     - 4.48
   * - fast
     - 10.65
     - 31.55
     - 8.55
     - 11.61

At fast the room is smaller than the drift: a fast part calibrated at -40 C and warmed to 125 C can
recalibrate once. At tt the band check alone guarantees less than the drift, but in the mirror's scan in 0.1 MHz
steps the band search left the lock point at least one count inside the check's edge there, which the
up room includes.
A band choice that centres the lock code was tried and taken out (design notes, Loop logic); a band
step in track is the design that follows.

Blocks
------

Each block is one hand-written SPICE subcircuit in ``spice/``; a bank file holds its unit
subcircuit and the unit's instances.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cell
     - design
   * - dco_core
     - Differential NMOS Colpitts: 400u/0.2u core whose gates sit on a core replica stacked on a
       varactor-like diode, so the taps' DC level follows the varactors' threshold; C1 (1.64 pF)
       from drain to tap, C2 (1.20 pF) from tap to ground, 34-unit tails (3.4 mA a side) on the
       filtered bias. Standby cuts the stack and pulls the gates to ground while the tails keep their
       bias. The coil is a pi model of 1.13 nH with its centre tap at VDD whose turn loss rises with
       temperature, Q 11.8 at -40 C and 10.2 at 125 C.
   * - dco_coarse_bank
     - 5-bit binary bank on the drains, bit k built from 2^k copies of one unit cell (25 fF MIM pair,
       12.5u NMOS switch, plate resistors), so every carry equals the unit steps. An open switch's
       plates sit at 0.8 V, which keeps its gate-to-drain voltage within the rating. A higher code
       gives a higher frequency.
   * - dco_medium_bank
     - 31 thermometer MOS varactors (sg13_lv_nmos 30u in six fingers, the kit's default card) on
       the taps, 5.48 fF of differential capacitance a unit at tt on the extracted bank.
   * - dco_fine_bank
     - 95 thermometer varactors of the same design (3u in two fingers), each behind a 2u series
       MIM capacitor with a 20 um rhigh bias resistor, 0.166 fF a unit at tt extracted: 2r + 2m - 1
       with r about 33 fine units to a medium unit.
   * - dco_prop_bank
     - 16 varactors (1.75u) behind a 1.75u series capacitor with a 1.15u capacitor from gate to
       ground, unit i switched by NAND(bb, prop_enable[i]), 0.062 fF a unit at tt extracted.
   * - cml_div2
     - CML master-slave divide by 2 with the clock pair as tail; held on run, released through five
       synchroniser latches and a release latch on the DCO clock.
   * - cml_to_cmos
     - Mirror-loaded pair into two inverters.
   * - divider_release
     - The logic's divider_run retimed by a master-slave latch pair on ref_clock, then an 8-bit
       delay (binary-weighted MIM capacitors switched to VSS on one node) into the run inputs of both
       dividers.
   * - tspc_div16, counter_div2
     - TSPC divide-by-2 stages; tspc_div16 holds at count 5 while run is low, so fb rises on the
       11th count after a release.
   * - ref_buffer
     - AC coupling, self-biased inverter with rppd feedback, two inverters.
   * - logic_clock_div
     - TSPC divide by 2 of ref_clock.
   * - bang_bang_detector
     - StrongARM latch on the rising reference edge comparing fb with its complement, NOR latch, two
       flops on the falling edge giving bb and bb_prev.
   * - bias
     - Beta multiplier with start-up, 100 uA reference; vbn_dco is filtered through 200 kohm and 8 pF.
       The filter resistor is shorted in standby and for about 100 ns after wake (an rhigh and MIM
       delay from the enable), so the tails' released charge does not shift the DCO at wake.
   * - cml_driver
     - Pre-amplifier from the tank, then an 80u pair with 50 ohm back-termination, 8 mA tail.

Layout
------

The four DCO banks are drawn by ``layout/dco_banks.py``, which places the kit's PCells with gdstk,
one leaf cell a bank. Units of the thermometer banks fill from the centre outwards in pairs
reflected through it, and the coarse bank's bits are common-centroid, so a linear gradient cancels
at every second code. The banks sit beside the core with their bus ports on the side that faces it.
The extracted MOSFETs carry ``pre_layout=0``, on which the kit's card takes 20 nm off the
capacitance length, so the varactors were sized on the extracted banks, not on the schematics.
The medium bank's middle channel carries substrate ties of its own, so every part of each N+ active
lies within 15 um of a tie against rule LU.b's 20 um (N+ active outside NWell less the ties grown in
0.5 um octagonal steps, KLayout on the drawn GDS, 2026-12-27).
Each bank passes the kit's DRC deck with no error, matches its schematic in LVS and holds its DNL row
at tt, slow and fast (``signoff run signoff/dco_<bank>_bank.toml`` in the clean-clone CI of commit
8d6b094, 2026-12-28, extracted banks).

.. list-table::
   :header-rows: 1

   * - bank
     - area (um²)
     - unit step at tt (fF, differential)
     - worst DNL (LSB)
   * - dco_coarse_bank
     - 13822
     - 7.97
     - 0.045 (fast)
   * - dco_medium_bank
     - 2830
     - 5.48
     - below 1e-8
   * - dco_fine_bank
     - 17849
     - 0.166
     - 0.014 (slow)
   * - dco_prop_bank
     - 3845
     - 0.062
     - 0.044 (fast)

The DNL row allows 0.5 LSB. The extracted units are alike, so the DNL left is that of the wiring.

.. figure:: plots/layout_dco_coarse_bank.png

   dco_coarse_bank, 87 um by 158 um.

.. figure:: plots/layout_dco_medium_bank.png

   dco_medium_bank, 50 um by 57 um.

.. figure:: plots/layout_dco_fine_bank.png

   dco_fine_bank, 77 um by 232 um.

.. figure:: plots/layout_dco_prop_bank.png

   dco_prop_bank, 65 um by 59 um.

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - area (um²)
     - source
   * - DCO banks, the four together
     - 38,346
     - drawn, the table above
   * - control logic, cells without fill
     - 89,376
     - routed by the stock ORFS flow (``doc/flow.rst``), in a die of 214,684
   * - core, coil, dividers, reference path, detector, bias, driver
     - not drawn
     - schematics only

Registers
---------

The register map is in ``doc/registers.rst``.

Performance
-----------

Every row of the specification at the three corners, from the run named in the table's first line.
A blank corner is one the specification does not judge. The DCO, jitter, duty and detector figures
come from transistor benches; the loop rows from the loop bench; the bandwidth, jitter, lock and
relock rows from the phase-domain model, fed by block measurements made at the same corner. Every
one of these benches simulates the DCO banks from their extracted layout (Magic, capacitance only)
and the other blocks as schematics with estimated wire loads. The DCO, loop, model and
periodic-jitter benches combine each device's parallel gate fingers into one instance; the duty
bench, whose mismatch samples the kit draws an instance at a time, and the detector bench keep the
extraction's fingers. The power row leaves out the control logic, which runs in co-simulation.

The lock rows combine two runs. The lock flag is the settling run's, whose DCO and dividers are
behavioural and fitted at the corner around the transistor reference path and detector. The
transistor step run (the whole deck, 44 reference cycles) must show the divider counts, decisions
of both signs and none wrong more than 0.5 ps beyond the bracket in which a held run of the same deck
found the detector's threshold, a correction of 0.7 to 1.4 held steps at each change of decision,
and a centre within a quarter of the held step of the held pre-run moved to the codes the logic
drove.

The proportional step is the held step, read from twin DCO runs with bb held and stepped once the
tank's answer to the NAND edge has gone, 8 to 12 ns after the edge. The first reference cycle after
a change of decision carries about 0.88 of it, which the model carries as a phase kick.

The bandwidth and jitter rows assume 1.2 ps rms of jitter on the reference from 10 kHz to 75 MHz. The
detector's gain, and with it the bandwidth, follows the jitter at its input. The second table gives
the track gear's bandwidth against the reference's rms jitter at each corner, from the model on the
block figures of the same run.

.. include:: performance.rst

Power
-----

Locked at tt the analog part draws 25.93 mW, the driver included (power row, from the loop bench's
step run in the run named in the performance table). The table splits it by supply domain: each is
the mean of that domain's source current in the same run's step waveform over the same reference
cycles, read from the waveform after the run. The control logic is not in that deck; its figures are
the flow's vectorless estimate (``doc/flow.rst``), above the 3 mW that the plan gives it.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - supply
     - blocks
     - power (mW)
   * - vdd_drv
     - CML driver
     - 11.89
   * - vdd_dco
     - DCO core and banks
     - 8.39
   * - vdd_div
     - CML divide by 2 with its release synchroniser, CML-to-CMOS converter, TSPC divide by 16 and the
       count tap
     - 5.22
   * - vdd_bias
     - bias
     - 0.36
   * - vdd_ref
     - reference buffer and logic clock divider
     - 0.04
   * - vdd_det
     - detector
     - 0.03
   * - all analog
     -
     - 25.93
   * - logic
     - control logic, flow estimate at the slow and fast corners
     - 5.05, 7.73

Standby power
-------------

In standby the DCO core and both dividers stop and the codes are held, while the bias, the reference
buffer, the logic clock divider and the detector keep running on the reference. The CML driver and
the CML divider chain have no enable, so their tails keep drawing from vbn, and they take nearly all
of the standby power. The figures are from ``signoff sim signoff/vantank.toml standby`` at each corner
(``bench/standby.sp``: the analog top on the schematic, dco_enable and divider_run low, the reference
at 150 MHz, averaged from 150 to 300 ns; run on 2026-12-28 with five synchroniser latches). The
control logic is not in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 48 12 12 12

   * - supply
     - blocks
     - tt (mW)
     - slow (mW)
     - fast (mW)
   * - vdd_drv
     - CML driver
     - 11.64
     - 11.03
     - 12.65
   * - vdd_div
     - CML divide by 2 with its release synchroniser, CML-to-CMOS converter, TSPC divide by 16 and the
       count tap
     - 3.890
     - 3.481
     - 4.540
   * - vdd_bias
     - bias
     - 0.362
     - 0.390
     - 0.374
   * - vdd_ref
     - reference buffer and logic clock divider
     - 0.037
     - 0.032
     - 0.045
   * - vdd_det
     - detector
     - 0.016
     - 0.014
     - 0.018
   * - vdd_dco
     - DCO core and banks
     - 0.004
     - 0.005
     - 0.005
   * - all
     -
     - 15.95
     - 14.95
     - 17.63

The other blocks draw 0.42 to 0.44 mW together. An enable for the tails of the driver, the CML divider
and the converter is a design change for later.

Plots
-----

.. figure:: plots/dco_tuning.png

   Coarse bands at the three corners, each line spanning the medium bank with the fine bank at
   mid-scale (DCO bench, extracted banks). The grey band is 4.68 to 4.92 GHz.

.. figure:: plots/lock_transient.png

   Phase error in the loop bench's settling run at tt, from 15 ps late: reference path and detector
   on transistors, logic in co-simulation, DCO fitted at the corner.

.. figure:: plots/jitter_by_source.png

   Integrated jitter by source at tt from the phase-domain model on the model bench's block figures.

.. figure:: plots/jtf.png

   Track-gear jitter transfer at tt for four levels of reference jitter, from the same model. The
   detector's gain follows the jitter at its input, so the bandwidth falls as the jitter grows.

The plots are generated by ``bench/plots.py`` from the run named in the performance table.
