vantank datasheet
=================

vantank makes the 4.8 GHz forwarded clock of a die-to-die link from a 150 MHz reference. It is a
bang-bang digital PLL in IHP SG13G2 with the 1.2 V devices. The DCO is a differential NMOS Colpitts
with an LC tank. A StrongARM detector compares the buffered reference with the DCO divided by 32, and
its retimed decision switches proportional varactor units in the DCO directly, so the proportional path
has half a reference cycle of delay and no logic in it. The logic, clocked at half the reference,
integrates the decisions onto a fine bank of varactors (track gear) or steps a medium bank (acquire
gear). A coarse bank of switched MIM capacitors on the drains sets the band.

This is the first closed loop. Every analog block is a first-cut transistor schematic. The loop bench
runs the loop in two parts at each corner: a settling run with the DCO and dividers in behavioural form,
fitted at that corner, and ten reference cycles of the whole transistor loop started in lock. The band
search, the trim, the ratio measurement, standby and wake are not built yet, so the logic starts from
codes that the loop bench measures on the DCO at the same corner.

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
     - standby request (logic not built yet)
   * - reg_address[5:0], reg_write_data[15:0], reg_write, reg_read_data[15:0]
     - bus
     - register block, synchronous to clock_logic
   * - clock_logic
     - output
     - 75 MHz logic clock, reference divided by 2
   * - lock, ref_fault, trim_fault, ref_lost, dco_fault
     - output
     - status flags; only lock is driven so far, the others are held low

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

Blocks
------

Each block is one SPICE subcircuit in ``spice/``. The DCO core and banks are written by
``bench/dco_banks.py``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cell
     - design
   * - dco_core
     - Differential NMOS Colpitts: 400u/0.2u core with gates at 1.02 V from a 1.6 kohm divider, C1 from drain to tap, C2 from
       tap to ground, 30-unit tails (3 mA a side) on the filtered bias. The coil is a pi model of
       1.2 nH and Q 11 at 4.8 GHz with its centre tap at VDD.
   * - dco_coarse_bank
     - 5-bit binary MIM capacitors on the drains with NMOS switches; a higher code gives a higher
       frequency.
   * - dco_medium_bank
     - 31 thermometer MOS varactors (sg13_lv_nmos, rfmode=1) on the taps.
   * - dco_fine_bank
     - 63 thermometer varactors of the same design, each behind a series MIM capacitor.
   * - dco_prop_bank
     - 16 varactors behind smaller series capacitors, unit i switched by NAND(bb, prop_enable[i]).
   * - cml_div2
     - CML master-slave divide by 2 with the clock pair as tail; held and released on run.
   * - cml_to_cmos
     - Mirror-loaded pair into two inverters.
   * - tspc_div16, counter_div2
     - TSPC divide-by-2 stages; tspc_div16 is held with run.
   * - ref_buffer
     - AC coupling, self-biased inverter with rppd feedback, two inverters.
   * - logic_clock_div
     - TSPC divide by 2 of ref_clock.
   * - bang_bang_detector
     - StrongARM latch on the rising reference edge comparing fb with its complement, NOR latch, two
       flops on the falling edge giving bb and bb_prev.
   * - bias
     - Beta multiplier with start-up, 100 uA reference; vbn_dco is filtered through 200 kohm and 8 pF.
   * - cml_driver
     - Pre-amplifier from the tank, then an 80u pair with 50 ohm back-termination, 8 mA tail.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 12 20 68

   * - address
     - name
     - contents
   * - 0
     - status
     - lock, gear, the four fault flags, dco_enable, divider_run
   * - 1
     - codes
     - coarse, medium and fine codes
   * - 2
     - ratio
     - fine codes per medium unit, read and write, 33 after reset

Results
-------

The results of the last whole sign-off run are in the README's table, each with the run that made it.
