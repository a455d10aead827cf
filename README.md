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

This is the first closed loop: every analog block is a first-cut transistor subcircuit in `spice/`, the
loop filter and lock detector are in `rtl/`, and the loop bench runs the whole transistor loop with
the logic in co-simulation at every corner. Band search, trim, the phase-domain model, the bank
layout and the digital flow are not built yet, and `signoff/pending` lists each of them.

## Results

Every figure below is from a schematic-level simulation. Nothing is drawn or extracted yet, and no
figure comes from the phase-domain model, which is not built. The DCO, duty and periodic-jitter rows
come from the whole sign-off run `signoff run signoff/vantank.toml` of 2026-12-22 on commit 1e5428a
(its loop bench then had the bug in the notes, so its loop rows are not used). The detector offset
comes from `signoff sim signoff/vantank.toml bbpd` after its cell list was mended, the reset row from
`signoff sim signoff/vantank.toml reset`, and the loop rows from `signoff sim signoff/vantank.toml loop`
at each corner. Rows that are not met stand in `signoff/pending` with their reason.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| dco_fmin | lowest band bottom (GHz) | at most 4.68 | 4.457 | 4.314 | 4.612 | met |
| dco_fmax | highest band top (GHz) | at least 4.92 | 4.976 | 4.826 | 5.130 | unmet at slow |
| dco_band_overlap | least band overlap (medium spans) | at least 0.25 | 0.638 | 0.496 | 0.724 | met |
| dco_fine_unit | fine unit over trimmed step | at most 1 | 0.248 | 0.182 | 0.290 | met |
| dco_fine_span | fine span over largest medium unit | at least 1.5 | 1.70 | 1.39 | 1.63 | unmet at slow |
| dco_pulse_phase | current pulse against drain trough (deg) | -20 to 20 | -13.3 | -14.8 | -15.4 | met |
| coil_q | coil Q at the oscillation frequency | 10 to 12 | 11.04 | 11.04 | 11.04 | met |
| dco_prop_step | trimmed proportional step (kHz) | 160 to 240 | 202.7 | 201.2 | 178.8 | met |
| periodic_jitter | driver output, 20 mV 50 MHz on VDD (ps pp) | at most 5 | 2.80 | 2.19 | not printed (3.56 with a 1.39 ps floor) | open at fast |
| driver_duty | duty cycle, 8 mismatch samples (%) | 48 to 52 | 49.69 to 50.25 | | | met |
| bbpd_offset | detector offset, 8 mismatch samples (ps) | -3 to 3 | -2.18 to -0.04 | | | met |
| lock_typical | transistor loop locks and holds | 1 | no finished development run | | | judged in CI |
| lock_corners | transistor loop locks and holds | 1 | no finished development run | | | judged in CI |
| power | supply power of the locked loop (mW) | at most 50 | no finished development run | | | judged in CI |
| logic_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| jtf_bandwidth, jitter, lock_time, relock_time, false_lock_loss, model_agreement | model rows | | | | | model not built |
| logic_bench, logic_cases, flow_setup, flow_hold, flow_route | logic bench and flow | | | | | not built |
| jitter_stretch, dco_fom | stretch rows | | | | | model not built |

## Running it

The main job, the whole transistor loop at typical with the logic in co-simulation (about an hour of
CPU on one core):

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
| `bench/` | ngspice decks and the command benches (`dco.py`, `bbpd.py`, `pj.py`, `loop.py`) |
| `rtl/` | the control logic, one module a file |
| `tb/` | the logic's smoke test |
| `tests/` | pytest tests of the project's own measurement code |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |
