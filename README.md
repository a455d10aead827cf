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
against the medium span, acquires with the medium bank, hands over to the fine bank through a boost
stage, measures the medium-to-fine ratio and tracks; standby keeps the codes, and wake relocks from
them (`doc/datasheet.rst`, Operation). Nothing is drawn yet.

Three kinds of run judge it:

| run | what it is | rows |
|---|---|---|
| block benches (`bench/`) | transistor decks of the DCO, divider and driver, detector | DCO rows, periodic jitter, duty, detector offset |
| loop bench (`bench/loop.py`) | at each corner: a settling run with the DCO and dividers fitted to DCO runs of the same corner, around the transistor reference path and detector and the RTL in co-simulation; then 45 reference cycles of the whole transistor loop started in lock with a 5 ps reference step; then the model on the same step | lock rows, model agreement, power |
| model bench (`model/bench.py`) | at each corner: the blocks measured on transistors (bank table, proportional step, charge-kick sensitivity and .noise of the DCO, input-referred noise of the reference path, detector and divider, divider release error), then the phase-domain model in `model/` | bandwidth, jitter, lock and relock time, false losses |
| logic bench (`tb/logic_bench.py`) | the RTL in Icarus under cocotb, driven reference cycle by reference cycle by the model's DCO, dividers and detector on the DCO bench's bank tables; 24 cases in `tests/cases/logic_*.json` | logic_bench, logic_cases |

## Results

Every figure below is from a schematic-level simulation. Nothing is drawn or extracted yet, and no
figure comes from the phase-domain model, which no bench feeds yet. The DCO and periodic-jitter rows come from
`signoff sim signoff/vantank.toml dco` and `pj` at each corner on 2026-12-22 with the 1.6 kohm gate
divider; the duty row from the whole sign-off run of commit 1e5428a; the detector offset and reset rows
from `signoff sim` of the `bbpd` and `reset` benches. The loop rows come from the clean-clone CI run of
commit 8057822, whose settling run had a bench slip (design notes); its fix has not been run yet. Rows that are not met stand in
`signoff/pending` with their reason.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| dco_fmin | lowest band bottom (GHz) | at most 4.68 | 4.459 | 4.315 | 4.613 | met |
| dco_fmax | highest band top (GHz) | at least 4.92 | 4.977 | 4.827 | 5.132 | unmet at slow |
| dco_band_overlap | least band overlap (medium spans) | at least 0.25 | 0.632 | 0.484 | 0.721 | met |
| dco_fine_unit | fine unit over trimmed step | at most 1 | 0.253 | 0.183 | 0.295 | met |
| dco_fine_span | fine span over largest medium unit | at least 1.5 | 1.76 | 1.39 | 1.59 | unmet at slow |
| dco_pulse_phase | current pulse against drain trough (deg) | -20 to 20 | -12.9 | -14.3 | -14.6 | met |
| coil_q | coil Q at the oscillation frequency | 10 to 12 | 11.04 | 11.04 | 11.04 | met |
| dco_prop_step | trimmed proportional step (kHz) | 160 to 240 | 199.9 | 198.2 | 177.2 | met |
| periodic_jitter | driver output, ripple part, 20 mV 50 MHz on VDD (ps pp) | at most 5 | 1.65 | 1.57 | 1.79 | met |
| driver_duty | duty cycle, 8 mismatch samples (%) | 48 to 52 | 49.69 to 50.25 | | | met |
| bbpd_offset | detector offset, 8 mismatch samples (ps) | -3 to 3 | -2.18 to -0.04 | | | met |
| lock_typical | two-run form: settles and locks, ten transistor cycles count and correct | 1 | 0 (ten cycles right, settling run unlocked) | | | missed, bench fixed, not rerun |
| lock_corners | the same at every corner | 1 | 0 | 0 | 0 | missed, bench fixed, not rerun |
| power | supply power over the ten transistor cycles (mW) | at most 50 | 22.8 | | | met |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| jtf_bandwidth, jitter, lock_time, relock_time, false_lock_loss, model_agreement | model rows | | | | | model bench not landed |
| logic_bench, logic_cases, flow_setup, flow_hold, flow_route | logic bench and flow | | | | | not built |
| jitter_stretch, dco_fom | stretch rows | | | | | model bench not landed |

## Running it

The loop bench at typical, in its two-run form (about 35 CPU minutes on one core):

    make loop

The tests and the whole sign-off, as CI runs them:

    make test

`make bench BENCH=dco CORNER=slow` runs one bench at one corner while designing.

## Tools

The project needs ngspice (45, with d_cosim and KLU), Icarus Verilog (13), Python 3 with the packages
in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. `signoff run signoff/vantank.toml` judges every row of the specification at every corner. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, which CI prints after the run.

## Layout of the project

| folder | holds |
|---|---|
| `spice/` | one analog block a file, the coil model, the analog top `vantank.spice` |
| `bench/` | ngspice decks, the command benches (`dco.py`, `bbpd.py`, `duty.py`, `pj.py`, `loop.py`), one measurement module (`measure.py`), the bank generator (`dco_banks.py`), crossed corners and plots |
| `rtl/` | the control logic, one module a file |
| `tb/` | the logic's smoke and reset tests and the cocotb logic bench |
| `model/` | phase-domain model of the loop and its bench (`bench.py`, `blocks.py`) |
| `tests/` | pytest tests of the measurement code and the model; `cases/` holds the logic bench's cases and the bank tables, `faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |
