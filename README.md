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
loop filter and lock detector are in `rtl/`, and the loop locks on transistors at typical. Band search,
trim, the phase-domain model, the bank layout and the digital flow are not built yet; `signoff/pending`
lists each of them.

## Results

Every figure below is from a schematic-level simulation; nothing is drawn or extracted yet, and no
figure comes from the phase-domain model, which is not built. The DCO, duty and periodic-jitter rows
come from the whole sign-off run `signoff run signoff/vantank.toml` of 2026-12-22 (folder
`build/signoff/vantank`). The detector offset comes from `signoff sim signoff/vantank.toml bbpd`,
and the loop rows from `signoff sim signoff/vantank.toml loop --corner tt`, both of the same day,
after the bbpd bench's cell list and the loop bench were mended. A whole sign-off run on a clean
clone followed, as CI runs it.

RESULTS_TABLE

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
