# vantank control algorithm: the contract between rtl/, model/ and tb/

The RTL (rtl/), the model's Python mirror of it (model/) and the logic bench (tb/) all follow this text.
Every number marked (param) is a module parameter of the RTL and a constant of the same name in the
Python mirror (model/logic_mirror.py), so the model can tune it and the RTL follows. When the model
changes a (param) value, the RTL default must be changed to match; the logic bench reads both.

## Clocks, decisions and signs
- clock_logic = reference / 2 (75 MHz, one logic cycle = two reference cycles = two detector decisions).
- The detector gives bb (newest decision) and bb_prev (the one before); both change on the falling
  reference edge. bb = 1 means DCO fast (feedback early). The pair {bb_prev, bb} is registered on
  clock_logic before any arithmetic (D13); the filter uses the registered pair one cycle later.
- pair value: {0,0} -> +2 (frequency up), {1,1} -> -2 (down), mixed -> 0. "Sign" of a pair = up, down
  or none.
- A count of W logic cycles on count_tap (DCO / 64) reads n = W * f_dco / 4.8 GHz for a 150 MHz
  reference; in lock n = W.

## Sequencer states
RESET -> BIAS_WAIT (BIAS_CYCLES = 150 (param), dco off) -> DCO_START (dco_enable = 1, START_CYCLES = 300
(param)) -> BAND_SEARCH -> TRIM -> [BAND_STEP -> CONFIRM] -> ACQUIRE -> BOOST -> [RATIO] -> TRACK.
- `calibrated` is cleared by reset and at the start of every band search, set when the ratio
  measurement ends (or at once when a ratio was written through the register block and the
  `skip_ratio` control bit is set).
- divider_run: held low outside ACQUIRE/BOOST/RATIO/TRACK and during counts that need it; every entry to
  ACQUIRE drops divider_run for RELEASE_CYCLES = 2 (param) logic cycles and raises it again on a
  clock_logic edge, so both dividers are released afresh (S1, S5). Counts run with the dividers running
  (divider_run = 1 during counts; count_tap needs the divider chain).
- Standby (pin OR control register bit, synchronised): from any state, hold every code, dco_enable = 0,
  divider_run = 0, lock = 0, go to STANDBY. Wake: if `calibrated`, wait WAKE_CYCLES = 4 (param) with
  dco_enable = 1 then enter ACQUIRE from the kept codes (c0 = kept medium code, fine kept), with no
  W = 96 count needed for lock. If not `calibrated`, go to DCO_START then BAND_SEARCH (S2).

## Count handshake (clock_monitor)
The logic raises `gate` for W logic cycles. The count_tap domain synchronises gate in two flops, clears its
13-bit saturating counter on gate's rise and counts tap edges while it is high; on gate's fall it freezes
and raises an acknowledge, which returns through two flops in the logic domain; the count is read only
after the acknowledge. No acknowledge within 2W logic cycles after gate falls sets dco_fault and the
sequencer stops in a FAULT state (codes held, dco kept on) until reset. The tap domain has its own reset
synchroniser.
ref_lost: a toggle flop on clock_logic, synchronised into the count_tap domain, feeds a silence counter;
after 8 tap cycles with no toggle, ref_lost is set (in the tap domain, cleared when toggles return) and the
lock output is forced low from that domain: lock_pin = lock_reg & !ref_lost.

## Band search (R5)
medium = 16, fine = 47, prop units off. For bit = 4 down to 0: trial = code | (1 << bit); count at
W = 256 (param BAND_WINDOW) with coarse = trial; keep the bit if n <= 256 (band at or below the target).
Then count code + 1 (if code < 31) and pick whichever of code and code + 1 reads nearer 256.
Step time: RELEASE + SETTLE_CYCLES = 8 (param) + W cycles each.

## Proportional trim and band check
Count at W = 1536 (param TRIM_WINDOW) with medium = 0 -> n0, then medium = 31 -> n31. span = n31 - n0
(about 20). If span < SPAN_MIN = 10 or > SPAN_MAX = 40 (params) set trim_fault and use 8 units, else
units = clamp(round(TRIM_CONSTANT / span), 4, 16) with TRIM_CONSTANT = 160 (param).
(Revised from 3072/320: with 3072 the worst lock with one recalibration came to about 250 us in the model.)
Band check: margin = span / 8 (integer, floor). If n0 + margin <= W <= n31 - margin the band is good:
c0 = clamp(round(31 * (W - n0) / span), 0, 31). Else step the coarse code once toward the target (down if
W < n0 + margin), keep span and units, count W = 512 (param CONFIRM_WINDOW) at medium = 16 -> nm, and
predict n0' = 3 * nm - span / 2, n31' = n0' + span (both scaled to W = 1536). If that passes the same
check, c0 = clamp(round(31 * (1536 - n0') / span), 0, 31); if not, or if the step would leave 0..31,
that calibration has failed.

## Acquire (S1, R3)
Start: medium = c0, fine = 47 (after a calibration) or kept (after wake or loss). Windows of
ACQUIRE_WINDOW = 8 (param) logic cycles (16 decisions) sum the pair values. At each window end the medium
code moves one unit toward the window's sign (none if the sum is 0), clamped to 0..31; the window's sign
becomes the direction of motion. Every logic cycle, a reversal is two registered pairs in a row whose sign
is opposite to the direction of motion (only once a direction exists). A window that ends with sum 0 also
counts as a reversal. At the reversal: medium returns to c0, go to BOOST.
Failure: the medium code sits at 0 or 31 for EDGE_WINDOWS = 4 (param) windows in a row with the window
sign pointing outward, or no reversal within ACQUIRE_LIMIT = 40 (param) windows. A failure reruns band
search and trim (recalibration); a second failed calibration in a row sets ref_fault and the sequencer
stops in FAULT (dco on, codes held) until reset. A successful handover clears the failure count.

## Boost (S6)
BOOST_STAGES = 4 (param) stages of BOOST_CYCLES = 12 (param) logic cycles. In each stage the medium code is
a proportional path of one unit about c0: medium = c0 + 1 on an up pair, c0 - 1 on a down pair, c0 on a
mixed pair (clamped to 0..31), and the fine accumulator integrates the pair value shifted left by
BOOST_TOP_SHIFT - stage_index (stage 0 has shift BOOST_TOP_SHIFT = 6 (param), then 5, 4, 3). After the
last stage medium = c0 and the gear is TRACK.
REVISION: the medium code acts as the one-unit proportional path only in the first BOOST_MEDIUM_STAGES
(param, the model sets it) stages; the later stages hold medium = c0 and rely on the proportional units,
because with a 2 MHz proportional path the integral's time constant (P/I decisions) is far longer than a
stage at the small gains and the boost handed over 5 to 7 fine codes off. Stage count, lengths, shifts
and BOOST_MEDIUM_STAGES are set in the model (model/logic_mirror.py holds the values).

## Track
Accumulator of 7 + FRACTION_BITS bits (FRACTION_BITS = 5 (param)): fine code = accumulator >> FRACTION_BITS
(0..95, saturating). Each logic cycle it adds the registered pair value (+2, 0, -2 in units of
1/2^FRACTION_BITS codes), so the track integral is 1/32 fine code a decision.
Recentring (not during the ratio measurement): if the fine code would fall below RECENTRE_LOW = 8 (param)
and medium > 0: medium - 1 and accumulator + ratio codes; above RECENTRE_HIGH = 87 (param) and medium <
31: medium + 1 and accumulator - ratio codes.
Pinned: fine code at 0 or 95 with medium at 0 or 31 respectively for PIN_WINDOWS = 4 (param) lock windows
in a row -> recalibration (as an acquire failure, S3).

## Ratio measurement (R7, S4)
Only after the first handover to track following a calibration (calibrated = 0). Recentring suspended.
Wait RATIO_SETTLE = 512 (param, the model sets it: at the track gain the loop needs a few hundred decisions to absorb a 20 % ratio error) logic cycles, then average the whole accumulator (fraction included) over
2^RATIO_AVERAGE_LOG2 = 128 (param 7) logic cycles -> A1. Step: if fine code >= 47, medium + 1 and
accumulator - NOMINAL_RATIO codes; else medium - 1 and accumulator + NOMINAL_RATIO (NOMINAL_RATIO = 33
(param)), on the same clock edge. Wait RATIO_SETTLE, average again -> A2. The loop absorbs only the error
of the nominal, so for the upward step A2 = A1 - r and r = A1 - A2; for the downward step r = A2 - A1
(A in codes, fraction included).
Round to whole codes; clamp to RATIO_MIN = 20 .. RATIO_MAX = 60 (params), trim_fault when clamped.
Then calibrated = 1, recentring resumes, and the gear stays TRACK.

## Lock detection (R4, R8, S2)
Windows of LOCK_WINDOW = 16 logic cycles (32 decisions) sum the pair values (range -32..32). They start at
the handover to BOOST and run through boost, ratio and track. Lock is set after LOCK_COUNT = 2 windows in a
row with |sum| <= LOCK_THRESHOLD = 12 (param) and, after a calibration, a W = 96 (param LOCK_COUNT_WINDOW)
count started at the last divider release reading 96 +- 1 (the count runs once, in parallel with the
first windows; a wake with kept codes skips it). While the ratio is being measured, lock is not set.
Loss: LOSS_WINDOWS = 4 (param) windows in a row with |sum| > LOSS_THRESHOLD = 20 (param), or pinned ->
lock = 0 and return to ACQUIRE from the current medium code as c0 (or recalibrate when pinned).

## Register block (16-bit, clock_logic)
Addresses and fields are the RTL's choice; documented in doc/datasheet.rst by the RTL helper. At least:
control (standby, skip_ratio, overrides: force codes, hold filter), status flags and state, coarse and
medium, fine (7 bits), ratio (read and write, clamped like a measured one), trim counts n0 and n31, units,
counter settings (band and trim windows).

## Co-simulation wrapper (rtl/control_cosim.sv, bench/cosim.py)
Keeps the parameters PRESET_COARSE, PRESET_MEDIUM, PRESET_FINE, PRESET_PROP_UNITS, START_GEAR,
RUN_DELAY, WARM_START, HOLD_CODES (and adds PRESET_RATIO, default 33). With WARM_START = 1 the logic
leaves reset with the DCO and dividers running, calibrated = 1, the preset codes and ratio, in the gear
START_GEAR (1 = track), with no W = 96 count needed, so the loop bench can start in lock.
Input vector {clock_logic, reset_n, standby, bb_prev, bb, count_tap}; output vector {coarse[4:0],
medium[30:0], fine[94:0], prop_enable[15:0], dco_enable, divider_run, lock}, split into ports of at most
32 bits in order, most significant first.

## Phase-domain plant (model/plant.py, owned by the model helper, delivered first)
The logic bench (tb/, cocotb on Icarus) and the model's nonlinear loop both drive the same plant, one
reference cycle at a time. Interface (Python 3, NumPy):

    @dataclass
    class BankTable:                      # one corner's DCO as the DCO bench measured it
        name: str                         # "tt", "slow", "fast" or a case name
        run: str                          # the run that produced it, e.g. "signoff sim dco --corner slow, 2026-12-22"
        band_bottom_hz: list[float]       # 32 entries: f at coarse k, medium 0, fine 0, bb = 0
        medium_unit_hz: list[float]       # 31 entries: step of each medium unit
        fine_unit_hz: float               # one fine unit
        fine_units: int                   # 95
        prop_unit_hz: float               # step of one enabled proportional unit (bb 0 -> 1 lowers f by units * this)
        @classmethod
        def load(cls, path) -> "BankTable"   # JSON in tests/cases/, raises PlantError on a missing or bad field
        def frequency(self, coarse, medium, fine, prop_units, bb) -> float

    class Plant:
        def __init__(self, table, reference_hz=150e6, detector_jitter_s=1.25e-12, seed=1,
                     drift_hz=0.0, release_error_s=0.0, dead=False): ...
        def cycle(self, coarse, medium, fine, prop_units, dco_enable, divider_run) -> dict
            # advances one reference period with the codes held over it; returns
            # {"bb": 0|1, "bb_prev": 0|1, "tap_edges": [times in s within this period, relative to its
            #  start], "phase_error_s": feedback minus reference edge, "frequency_hz": f}
        # mutable attributes the bench may change between cycles: reference_hz, drift_hz,
        # reference_present (False: the reference stops), dead (DCO gives no tap edges)

- bb for cycle k is the detector's decision at this cycle's reference edge with Gaussian detector-input
  jitter (seeded numpy Generator), sampled sign of (feedback edge - reference edge): bb = 1 when the
  feedback is early. The proportional units act from half a reference cycle after the decision (falling
  edge retiming) to the next falling edge.
- When divider_run rises the feedback phase restarts: the first feedback edge lands on the reference edge
  plus release_error_s. While divider_run is low there are no tap edges and bb holds.
- dco_enable low: no oscillation, no tap edges. On enable the DCO runs at once at its frequency plus
  drift_hz (the transistor wake figures bound the restart error).
- The tap toggles every 32 DCO cycles (count_tap = DCO / 64, one rising edge per 64 DCO cycles).

## Interpretations (binding for the RTL, the mirror and the bench)
- Count: the number of count_tap rises at which the twice-synchronised gate is high (reads W in lock).
  The acknowledge is a level set when the synchronised gate falls and cleared when it rises.
- Band search: the count of the kept code is that of the last kept trial, or 0 if no bit was kept. On a
  tie between code and code + 1, code is kept.
- Acquire: the reversal check runs before the window-end move. A window ending with sum 0 is a reversal.
  A medium end counts as pointing outward when the code before the move is 0 or 31 and the window sign
  points past it.
- Boost: the last boost cycle sets medium = c0.
- Lock and loss: loss is checked in boost and track whether or not lock is set. A loss during the ratio
  measurement aborts it.
- W = 96 count: starts when divider_run rises in acquire, only while the count is pending and not already
  running. A reading off by more than 1 is treated as a failed calibration (recalibration, second one
  ref_fault).

REVISION (trim windows, model): TRIM_WINDOW = 1536, CONFIRM_WINDOW = 512, TRIM_CONSTANT = 160, SPAN_MIN = 10,
SPAN_MAX = 40 are now the constants of model/logic_mirror.py. The confirm prediction stays n0' = 3 * nm - span / 2.
Model figures on the plan's nominal table: lock from reset 70.3 us at 147 to 153 MHz, lock with one forced
acquire failure 135.6 us, the bound with one recalibration 137.5 us (limit 200 us).

REVISION (boost and lock detection, model): BOOST_STAGES = 6, BOOST_CYCLES = 24, BOOST_TOP_SHIFT = 6 (shifts 6, 5,
4, 3, 2, 1), BOOST_MEDIUM_STAGES = 4 (medium as the one-unit proportional path in stages 0 to 3, medium = c0 in
stages 4 and 5). LOCK_THRESHOLD = 16, LOSS_WINDOWS = 6; LOCK_WINDOW, LOSS_THRESHOLD and ACQUIRE_WINDOW unchanged
(16, 20, 8). Lock windows still start at the handover. The boost now lasts 144 cycles and the lock flag normally
rises inside it. With these values relock met 1.5 us on the 5 x 5 grid (+-104 ps, +-1 MHz) for seeds 1 to 4 on
seven tables (worst 0.99 us), but seeds 5 to 10 found points where the flag rose and was lost (relock 3.7 to
4.2 us); the schedule is not final.

REVISION (boost gear, model and RTL): the proportional path of the boost is now stepped. Stage 0 keeps the medium
code as the one-unit path (BOOST_MEDIUM_STAGES = 1 (param)). In the next BOOST_KICK_STAGES = 3 (param) stages the
medium code stays at c0 and the fine code is the integral code plus BOOST_FINE_KICK >> k codes on an up pair and
minus it on a down pair (k = 0, 1, 2 after the medium stages, so 16, 8, 4 with BOOST_FINE_KICK = 16 (param)), none
on a mixed pair, clamped to 0..95; the accumulator itself integrates as before. The last two stages have the
proportional units alone. Stages 6 x 24, shifts 6 to 1, as before. The kicked code is the fine output, so the
lock detector's pinned check and the fine register see it; the last boost cycle has no kick. Model relock on the
plan's nominal table and the six variants (fine and medium unit +-20 %, proportional step 160 and 240 kHz), 5 x 5
grid of +-104 ps by +-1 MHz, seeds 1 to 10, flag held 400 cycles: worst 0.99 us (limit 1.5 us), no point above
1.35 us.

REVISION (failures, model and RTL): a loss (six loud windows, checked whether or not lock is set) before the lock
flag has risen since the handover to boost is a failed acquire: recalibration, and ref_fault if it is the second
failure in a row. In a warm start the same holds from reset. The failure count is now cleared when the lock flag
rises, no longer at the handover, since a handover followed by a loss would otherwise clear it every time. A loss
after the flag, also during the ratio measurement, still returns to acquire from the current medium code.

REVISION (watch count, model and RTL): while lock is set the tap is counted over WATCH_WINDOW = 512 (param) logic
cycles again and again, and a reading off 512 by more than one is a failed calibration (recalibration). A DCO
more than about 12 MHz off makes bb a square wave (64 MHz after a 150 to 152 MHz reference step: 45 % of the
windows loud but never six in a row, 44 % quiet), so the window sums alone kept the flag high at the wrong
frequency. Model on the nominal table, seeds 1 to 3: the 152 MHz step drops lock 641 logic cycles later and
locks again at 4.864 GHz 90.4 us after the step; a 20 MHz DCO drift up or down loses lock within 170 cycles and
recovers through a recalibration (up: acquire at the medium end; down: a loss before the flag) in 87 to 92 us,
without ref_fault. Lock after a recalibration includes the ratio measurement (next paragraph).

REVISION (lock after the ratio, model and RTL): after a calibration the lock flag is set only once `calibrated`
is set, that is after the ratio measurement (or at the handover to track with skip_ratio). With the 144-cycle
boost the flag used to rise inside the boost, before the ratio step moved the phase. Model on the nominal table:
lock from reset 89.1 us at 147 to 153 MHz, forced acquire failure 154.9 us, bound with one recalibration 177.3 us
(a failed attempt now taken as acquire to its limit, boost, ratio and six loud windows).

REVISION (mirror timing): the mirror's count handshake follows clock_monitor cycle for cycle (arm cycle, two
synchronising flops and the gate_seen flop on the tap side, done register), each count step has the sequencer's
idle cycle before the release, and the trim's divider costs a cycle a quotient bit. On the smoke bench's ideal DCO
(medium 13.0) the mirror's state entries and lock flag fall within one logic cycle of the RTL's, with the same
final codes and ratio.

REVISION (ratio step, RTL and mirror): loud windows from the ratio step until the second average ends do
not count toward a loss (ratio.sv's loss_hold), because the step leaves the loop 5 to 9 fine codes off for
a few hundred cycles; a loop still off in the second average still loses lock.

REVISION (starting code error, model and RTL): one TRIM_WINDOW count moves c0 by 31 / span (1.35 units at span 23),
so c0 can miss the target by about 1.85 medium units (4 MHz), beyond the fine bank's half span. Two rules absorb it.
At the acquire reversal the medium code is set halfway back from the reversal code to c0 (c0 + (code - c0) / 2,
truncated toward zero) and that code becomes c0 for the boost, because a ramp from c0 reverses about as far past the
target as it started short of it. Boost recentres as track does (recentre_enable in BOOST and TRACK): when the fine
integral would leave RECENTRE_LOW..RECENTRE_HIGH, c0 moves one unit, the accumulator moves by the ratio register, and
the medium path swings about the new c0. Model on the fast table of the model bench's run
(tests/cases/bank_fast_model_run.json), 147 to 153 MHz in 0.25 MHz steps, seeds 1 to 3, worst release error: every
point locks with no failure, worst 91.1 us (nominal table 90.9 us). Old rule: 151.5 MHz ended in ref_fault.
