# vantank

vantank is a 4.8 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link, in IHP SG13G2
with the 1.2 V devices. A 150 MHz reference is buffered and sampled by a StrongARM bang-bang detector
against the DCO divided by 32. The detector's retimed decision drives proportional varactor units in
the DCO directly, and a two-gear digital filter moves the medium and fine banks. The DCO is a
differential NMOS Colpitts whose capacitor ratio is set in transient simulation so that the tank current
pulse lands at the drain voltage extreme. A CML driver sends the clock into a 100 ohm differential line.

```
ref_in ─► ref_buffer ──ref_clock──► bang_bang_detector ◄──── fb 150 MHz ◄─ tspc_div16 ◄─ cml_to_cmos ◄─ cml_div2 ◄─┐
              │                        │ bb ─► dco_prop_bank                 └─► counter_div2 ─► count_tap            │
              ▼                        │ bb, bb_prev                                     │                          │
       logic_clock_div ──75 MHz──► control (RTL) ◄─────────────────────────────────────────┘                          │
                                       │ coarse, medium, fine, prop_enable, dco_enable, divider_run                   │
                                       ▼                                                                              │
       bias ─► every block      dco_core + coil + coarse, medium, fine and prop banks ────────────────────────────────┴─► cml_driver ─► ck_p, ck_n
```

Every analog block is a transistor subcircuit in `spice/`, and the whole control logic is in `rtl/`:
after reset it waits for the bias, starts the DCO, searches the band, trims the proportional step
against the medium span, trims the divider release so that the first feedback edge after a release
meets its reference edge, acquires with the medium bank, hands over to the fine bank through a boost
stage, measures the medium-to-fine ratio and tracks; standby keeps the codes, and wake relocks from
them (`doc/datasheet.rst`, Operation). Both dividers are released through `divider_release`, which
retimes divider_run on ref_clock and delays it by the trimmed code; cml_div2 then retimes the release
on the DCO through a chain of six latches.

The four DCO banks are drawn: `layout/dco_banks.py` places the kit's PCells with gdstk, one leaf cell
a bank (`make layout` writes `build/layout/`, `make layout-plots` the pictures in `doc/plots/`). Each
bank has its own configuration of kind analog (`signoff/dco_<bank>_bank.toml`): zero DRC errors in
the kit's KLayout deck, an LVS match by Magic and netgen, and its code steps on the extracted bank
(`bench/bank.py`). Every bench of `signoff/vantank.toml` simulates the banks from their extraction
(Magic, capacitance only) and the other blocks as schematics with estimated wire loads.
The control logic goes through the kit's stock ORFS flow to a routed layout, timed at slow and fast
(`make flow`, `doc/flow.rst`).

The step run holds the proportional path on transistors for 34 cycles after the step. Its frequency
in every cycle is judged against the held pre-run of the same deck, moved by the fitted units to the
codes that the logic drove, within a quarter of the held proportional step, and its decisions against
the detector's threshold that the threshold run measured. The integral path, the gear changes and the
lock flag are shown by the settling run, whose DCO and dividers are behavioural and fitted at the
corner, and by the logic bench.

These runs judge it:

| run | what it is | rows |
|---|---|---|
| block benches (`bench/`) | transistor decks of the DCO, divider and driver, detector | DCO rows, periodic jitter, duty, detector offset |
| loop bench (`bench/loop.py`) | at each corner: a fit of the DCO (bank units from AC resonances calibrated by settled runs in the lock band, the proportional step from twin runs with bb held and stepped); a settling run with the DCO and dividers fitted to DCO runs of the same corner, around the transistor reference path and detector and the RTL in co-simulation; then 44 reference cycles of the whole transistor loop, started at the detector's threshold that a held run of the same deck finds, with a 5 ps reference step at the tenth; then the model started from the same codes, centre error and threshold phase, taking the step run's decisions before the step, compared cycle by cycle | lock rows, model agreement, power |
| model bench (`model/bench.py`) | at each corner: the blocks measured on transistors (bank table, proportional step, charge-kick sensitivity and .noise of the DCO, input-referred noise of the reference path, detector and divider, the first feedback edge after a divider release against its reference edge, over the release code and the DCO phase, then stepped in 1.8 ps across the phase where it wraps), then the phase-domain model in `model/` | bandwidth, jitter, lock and relock time, false losses, release_error, release_race |
| proportional-bank bench (`bench/prop_bank.sp`) | at each corner, the extracted proportional bank alone: its bb step at 1, 4, 8, 12 and 16 enabled units, at 4.8 GHz | prop_code_error |
| bank bench (`bench/bank.py`) | at each corner, one extracted bank alone at its DC bias: the differential capacitance at 4.8 GHz at every code | bank_dnl of each bank |
| logic bench (`tb/logic_bench.py`) | the RTL in Icarus under cocotb, driven reference cycle by reference cycle by the model's DCO, dividers and detector on the DCO bench's bank tables; 49 cases in `tests/cases/logic_*.json` | logic_bench, logic_cases |
| flow bench (`flow/run`) | the control logic through the kit's stock ORFS flow to a routed layout, timed at slow and fast with a 5 % derate (`doc/flow.rst`) | flow_setup, flow_hold, flow_route |

Planted faults are patches in `tests/faults/` that sign-off applies to a copy of the project. Each
must make its row fail:

| fault | slip | caught by |
|---|---|---|
| `logic_missing_reset` | dco_enable left out of the sequencer's reset branch | logic_reset (reset test) |
| `logic_lock_count_bypass` | the lock count's verdict forced good | logic_bench (case logic_offset_150) |
| `prop_enable_wiring` | every proportional unit on the enable p0, in the schematic and the layout alike | prop_code_error (proportional-bank bench) |
| `driver_bias_return` | the driver's gate_n bias resistor on VDD in place of the common-mode node | driver_duty (duty bench) |
| `fine_code_wiring` | one fine unit's via to its code line left out | LVS of `dco_fine_bank` |

## Results

The table is the whole sign-off run of the clean-clone CI of commit 8d6b094 (2026-12-28, 101.9 minutes
of wall time for `.ci/run` and 762 CPU minutes on 8 cores), which ended SIGNOFF OPEN: every row that
failed stands in `signoff/pending`. That run's duty bench combined the banks' fingers, which the
kit's mismatch draws do not allow, so driver_duty comes from the duty bench as it now stands, its 8
samples by `signoff sim` on this tree (2026-12-28).
`bench/datasheet_table.py --markdown` generated the table from that run's values. The last three rows
are the project's own. The four DCO banks are simulated from their extracted layouts, each device's parallel gate
fingers combined into one instance outside the mismatch benches (`doc/notes.rst`, Sign-off CPU), and
every other block from its schematic. The loop rows come from the two-run form (fitted DCO in the settling run, whole
transistor deck in the threshold and step runs, the lock flag from the settling run); the model rows
from the phase-domain model on block figures measured at the same corner; the logic rows from the RTL
in Icarus; the flow rows from the stock ORFS flow on the routed logic (`doc/flow.rst`). The detector
offset is the worse end of each bracket over 8 mismatch samples, the duty the spread over the same 8.
The crossed corners in `doc/crossings.rst` are from the schematic banks. The bandwidth and jitter rows
assume 1.2 ps rms of reference jitter; the bandwidth against reference jitter is in
`doc/datasheet.rst`.

| row | figure | limit | tt | slow | fast | source | state |
|---|---|---|---|---|---|---|---|
| dco_fmin | lowest frequency of the lowest coarse band, medium and fine at minimum (GHz) | at most 4.68 | 4.454 | 4.304 | 4.615 | DCO bench, extracted banks | met |
| dco_fmax | highest frequency of the highest coarse band, medium and fine at maximum (GHz) | at least 4.92 | 5.073 | 4.927 | 5.224 | DCO bench, extracted banks | met |
| dco_band_overlap | least overlap of adjacent coarse bands, as a share of the medium span | at least 0.25 | 0.5889 | 0.448 | 0.6763 | DCO bench, extracted banks | met |
| dco_fine_unit | largest fine unit over the trimmed proportional step | at most 1 | 0.2286 | 0.1966 | 0.2773 | DCO bench, extracted banks | met |
| dco_fine_span | fine span over the largest medium unit | at least 1.5 | 2.755 | 3.062 | 2.338 | DCO bench, extracted banks | met |
| dco_pulse_phase | tank current pulse peak against the drain voltage extreme, at mid codes (deg) | -20 to 20 | -18.63 | -17.75 | -23.07 | DCO bench, extracted banks | missed, pending |
| coil_q | quality factor of the coil model at the oscillation frequency | 10 to 12 | 10.9 | 10.01 | 11.6 | DCO bench, extracted banks | met |
| dco_prop_step | proportional step after trim (kHz) | 160 to 240 | 214.4 | 224 | 173.7 | DCO bench, extracted banks | met |
| periodic_jitter | peak-to-peak periodic jitter at the driver output (ps) | at most 5 | 1.388 | 1.534 | 1.589 | periodic-jitter bench, extracted banks | met |
| driver_duty | duty cycle of the forwarded clock at the driver output (%) | 48 to 52 | 49.55 to 50.42 |  |  | duty bench, extracted banks, 8 mismatch samples | met |
| bbpd_offset | input-referred timing offset of the bang-bang detector (ps) | -3 to 3 | -1.875 to -0.127 |  |  | detector bench, extracted proportional bank as load, 8 mismatch samples | met |
| jtf_bandwidth | track-gear jitter-transfer bandwidth, at 1.2 ps rms of reference jitter (MHz) | 1.5 to 4 | 3.02 | 3.14 | 2.496 | model on block figures measured at the corner, extracted banks | met |
| jitter | integrated jitter 10 kHz to 75 MHz, estimated from .noise and sensitivity functions, at 1.2 ps rms of reference jitter (ps) | at most 2 | 0.38 |  |  | model on block figures measured at the corner, extracted banks | met |
| jitter_stretch | integrated jitter 10 kHz to 75 MHz, at 1.2 ps rms of reference jitter (ps) | at most 1.5 | 0.38 |  |  | model on block figures measured at the corner, extracted banks | met (stretch) |
| dco_fom | DCO figure of merit at 1 MHz offset (dB) | at most -172 | -185.2 |  |  | model on block figures measured at the corner, extracted banks | met (stretch) |
| lock_time | lock from reset, band search and trim included (us) | at most 200 | 180.1 | 180.2 | 180.1 | model on block figures measured at the corner, extracted banks | met |
| relock_time | lock flag after standby with kept codes and 1 MHz of drift (us) | at most 1.5 | 1.36 | 1.307 | 1.36 | model on block figures measured at the corner, extracted banks | met |
| false_lock_loss | losses of lock declared by the lock detector while the loop is locked | at most 1 | 7.659e-06 | 1.123e-17 | 9.897e-11 | model on block figures measured at the corner, extracted banks | met |
| lock_typical | transistor loop reaches and holds lock from preset codes and a phase error, the lock flag from the settling run, whose DCO and dividers are behavioural and fitted at the corner | at least 1 | 1 |  |  | loop bench, extracted banks | met |
| lock_corners | transistor loop reaches and holds lock at every corner, the lock flag from the settling run, whose DCO and dividers are behavioural and fitted at the corner | at least 1 | 1 | 1 | 1 | loop bench, extracted banks | met |
| model_agreement | model against transistor loop, settling after a 5 ps reference phase step (%) | at most 20 | 5.484 | 11.38 | 10.2 | loop bench, extracted banks | met |
| power | supply power of the locked loop, driver included, the control logic left out: it runs in co-simulation and draws nothing (mW) | at most 50 | 25.93 |  |  | loop bench, extracted banks | met |
| logic_bench | failed checks of the self-checking logic bench | at most 0 | 0 |  |  | RTL in Icarus | met |
| logic_cases | cases run by the logic bench, the failing calibration among them | at least 6 | 49 |  |  | RTL in Icarus | met |
| logic_reset | outputs unknown after reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | worst setup slack over the slow and fast corners (ns) | at least 0 | 2.415 |  |  | stock ORFS flow, routed | met |
| flow_hold | worst hold slack over the slow and fast corners (ns) | at least 0 | 0.1135 |  |  | stock ORFS flow, routed | met |
| flow_route | violations left by the router | at most 0 | 0 |  |  | stock ORFS flow, routed | met |
| prop_code_error | largest deviation of the proportional bank's bb step at 1, 4, 8 and 12 enabled units from as many sixteenths of its step at 16, extracted bank at 4.8 GHz (units) | at most 0.5 | 0.07045 | 0.0661 | 0.07565 | proportional-bank bench, extracted bank | met |
| release_error | first feedback edge against its reference edge after a release at the centring code, worst over the DCO phase, reference path, logic flop, release cell and dividers on transistors (ps) | at most 130 | 107.8 | 117.2 | 110.4 | model bench's release runs, schematic cells | met |
| release_race | releases at the centring code whose first feedback edge lies more than a DCO period and 10 ps above the lowest, over a phase sweep in 1.8 ps steps across the wrap, reference path, logic flop, release cell and dividers on transistors (releases) | at most 0 | 0 | 0 | 0 | model bench's release phase sweep, schematic cells | met |

## Running it

Both commands install the Python packages and check the tools first, so they run on a fresh
machine. The loop bench at typical, in its two-run form:

    make loop

On a clean clone with an empty HOME (commit 5029b5c, 2026-12-25, before the divider release cell) it
took 45.3 minutes of wall time and 66 CPU minutes, and ended locked; it was not rerun on this tree. The
tests and the whole sign-off, as CI runs them (97.3 minutes of wall time for the sign-off on 8 cores in
the run above):

    make test

`make bench BENCH=dco CORNER=slow` runs one bench at one corner while designing, and `make flow` the
logic's stock flow alone. `make drift` runs the
DCO at each corner's lock codes from -40 to 125 C, for the tracking range in the datasheet, and
`python3 bench/bank_tables.py --run` regenerates the logic bench's bank tables from the DCO bench; a test
fails when `spice/` changes without them.

## Tools

The project needs ngspice (45, with d_cosim and KLU), Icarus Verilog (13), Yosys with read_slang
built in (for `make rtl-check`), Python 3 with the packages in `requirements.txt` (KLayout's Python
module for the kit's PCells), the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD with the stock ORFS flow
under `$FLOW_HOME` (for the logic flow), and `signoff`, the project's
sign-off tool, which also runs the kit's DRC deck, Magic and netgen for the drawn banks. `signoff run signoff/vantank.toml` judges every row of the specification at every corner. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, which CI prints after the run.

## Layout of the project

| folder | holds |
|---|---|
| `spice/` | one analog block a file, the coil model, the analog top `vantank.spice` |
| `bench/` | ngspice decks (the standby power in `standby.sp`), the command benches (`dco.py`, `bbpd.py`, `duty.py`, `pj.py`, `loop.py`, `drift.py`), one measurement module (`measure.py`), the bank-table generator, crossed corners and plots |
| `rtl/` | the control logic, one module a file |
| `tb/` | the logic's smoke and reset tests and the cocotb logic bench |
| `model/` | phase-domain model of the loop and its bench (`bench.py`, `blocks.py`) |
| `tests/` | pytest tests of the measurement code and the model; `cases/` holds the logic bench's cases and the bank tables, `faults/` the planted faults |
| `layout/` | the bank layout script |
| `flow/` | the logic's ORFS configuration, SDC and run script |
| `signoff/` | the configurations, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |
