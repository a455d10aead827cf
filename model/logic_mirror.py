"""The control logic in Python, one logic cycle a call, with the RTL's parameter names."""
from dataclasses import dataclass, fields

# sequencer
BIAS_CYCLES = 150
START_CYCLES = 300
RELEASE_CYCLES = 2
SETTLE_CYCLES = 8
WAKE_CYCLES = 4

# band search, trim and band check
BAND_WINDOW = 256
TRIM_WINDOW = 1536
CONFIRM_WINDOW = 512
SPAN_MIN = 10
SPAN_MAX = 40
TRIM_CONSTANT = 176

# release trim
RELEASE_TESTS = 3
RELEASE_RUN_CYCLES = 3

# acquire
ACQUIRE_WINDOW = 8
EDGE_WINDOWS = 4
ACQUIRE_LIMIT = 40

# boost and track
BOOST_STAGES = 6
BOOST_CYCLES = 24
BOOST_TOP_SHIFT = 6
BOOST_MEDIUM_STAGES = 1
BOOST_FINE_KICK = 16
BOOST_KICK_STAGES = 3
FRACTION_BITS = 5
RECENTRE_LOW = 8
RECENTRE_HIGH = 87
PIN_WINDOWS = 4

# ratio measurement
RATIO_SETTLE = 512
RATIO_AVERAGE_LOG2 = 7
NOMINAL_RATIO = 33
RATIO_MIN = 20
RATIO_MAX = 60

# lock detection
LOCK_WINDOW = 16
LOCK_COUNT = 2
LOCK_THRESHOLD = 16
LOCK_COUNT_WINDOW = 96
WATCH_WINDOW = 512
LOSS_WINDOWS = 6
LOSS_THRESHOLD = 20
SILENCE_CYCLES = 8

MEDIUM_MID = 16
FINE_MID = 47
MEDIUM_MAX = 31
FINE_MAX = 95
COARSE_MAX = 31
COUNTER_MAX = 8191
TRIM_FAULT_UNITS = 8
QUOTIENT_BITS = 6
PROP_UNITS_MIN = 4
PROP_UNITS_MAX = 16
RELEASE_CODE_RESET = 128
RELEASE_BITS = 8


@dataclass
class Settings:
    """The (param) values; defaults are the module constants above."""
    BIAS_CYCLES: int = BIAS_CYCLES
    START_CYCLES: int = START_CYCLES
    RELEASE_CYCLES: int = RELEASE_CYCLES
    SETTLE_CYCLES: int = SETTLE_CYCLES
    WAKE_CYCLES: int = WAKE_CYCLES
    BAND_WINDOW: int = BAND_WINDOW
    TRIM_WINDOW: int = TRIM_WINDOW
    CONFIRM_WINDOW: int = CONFIRM_WINDOW
    SPAN_MIN: int = SPAN_MIN
    SPAN_MAX: int = SPAN_MAX
    TRIM_CONSTANT: int = TRIM_CONSTANT
    RELEASE_TESTS: int = RELEASE_TESTS
    RELEASE_RUN_CYCLES: int = RELEASE_RUN_CYCLES
    ACQUIRE_WINDOW: int = ACQUIRE_WINDOW
    EDGE_WINDOWS: int = EDGE_WINDOWS
    ACQUIRE_LIMIT: int = ACQUIRE_LIMIT
    BOOST_STAGES: int = BOOST_STAGES
    BOOST_CYCLES: int = BOOST_CYCLES
    BOOST_TOP_SHIFT: int = BOOST_TOP_SHIFT
    BOOST_MEDIUM_STAGES: int = BOOST_MEDIUM_STAGES
    BOOST_FINE_KICK: int = BOOST_FINE_KICK
    BOOST_KICK_STAGES: int = BOOST_KICK_STAGES
    FRACTION_BITS: int = FRACTION_BITS
    RECENTRE_LOW: int = RECENTRE_LOW
    RECENTRE_HIGH: int = RECENTRE_HIGH
    PIN_WINDOWS: int = PIN_WINDOWS
    RATIO_SETTLE: int = RATIO_SETTLE
    RATIO_AVERAGE_LOG2: int = RATIO_AVERAGE_LOG2
    NOMINAL_RATIO: int = NOMINAL_RATIO
    RATIO_MIN: int = RATIO_MIN
    RATIO_MAX: int = RATIO_MAX
    LOCK_WINDOW: int = LOCK_WINDOW
    LOCK_COUNT: int = LOCK_COUNT
    LOCK_THRESHOLD: int = LOCK_THRESHOLD
    LOCK_COUNT_WINDOW: int = LOCK_COUNT_WINDOW
    WATCH_WINDOW: int = WATCH_WINDOW
    LOSS_WINDOWS: int = LOSS_WINDOWS
    LOSS_THRESHOLD: int = LOSS_THRESHOLD
    SILENCE_CYCLES: int = SILENCE_CYCLES

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"{item.name} must be a whole number, got {value!r}")
        if self.TRIM_WINDOW % self.CONFIRM_WINDOW:
            raise ValueError("TRIM_WINDOW must be a multiple of CONFIRM_WINDOW")
        if self.BOOST_STAGES > self.BOOST_TOP_SHIFT + 1:
            raise ValueError("more boost stages than gain shifts")
        if self.BOOST_MEDIUM_STAGES + self.BOOST_KICK_STAGES > self.BOOST_STAGES:
            raise ValueError("more medium and kick boost stages than boost stages")
        if self.BOOST_FINE_KICK > FINE_MID:
            raise ValueError("a fine kick beyond half the fine bank")
        if self.RELEASE_TESTS < 1:
            raise ValueError("the release trim needs a test release a bit")
        # after fewer running cycles the counted pair would hold a decision from before the release
        if self.RELEASE_RUN_CYCLES < 3:
            raise ValueError("the release trim's test releases need three running cycles or more")

    def boost_kick(self, stage):
        """Fine codes of the proportional kick in a boost stage, halved each kick stage, else 0."""
        index = stage - self.BOOST_MEDIUM_STAGES
        if 0 <= index < self.BOOST_KICK_STAGES:
            return self.BOOST_FINE_KICK >> index
        return 0


# arithmetic as the RTL does it

def pair_value(bb_prev, bb):
    """+2 for two slow decisions (frequency up), -2 for two fast ones, 0 when mixed."""
    if bb_prev == 0 and bb == 0:
        return 2
    if bb_prev == 1 and bb == 1:
        return -2
    return 0


def sign(value):
    return (value > 0) - (value < 0)


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def round_divide(numerator, denominator):
    """numerator / denominator rounded half up, for a positive denominator."""
    return (2 * numerator + denominator) // (2 * denominator)


def proportional_units(span, settings):
    """Units from the medium span count, and whether the span lies outside its window."""
    if span < settings.SPAN_MIN or span > settings.SPAN_MAX:
        return TRIM_FAULT_UNITS, True
    return clamp(round_divide(settings.TRIM_CONSTANT, span), PROP_UNITS_MIN, PROP_UNITS_MAX), False


def interpolate_c0(window, n0, span):
    return clamp(round_divide(MEDIUM_MAX * (window - n0), span), 0, MEDIUM_MAX)


def band_good(window, n0, n31, margin):
    return n0 + margin <= window <= n31 - margin


def confirmed_n0(nm, span, settings):
    """Bottom count scaled to the trim window from a mid-scale count at the confirm window."""
    return (settings.TRIM_WINDOW // settings.CONFIRM_WINDOW) * nm - (span >> 1)


def measured_ratio(first_sum, second_sum, stepped_up, settings):
    """Fine codes a medium unit from the two accumulator sums, rounded, clamped, and whether clamped."""
    difference = first_sum - second_sum if stepped_up else second_sum - first_sum
    shift = settings.RATIO_AVERAGE_LOG2 + settings.FRACTION_BITS
    ratio = (difference + (1 << (shift - 1))) >> shift
    clamped = clamp(ratio, settings.RATIO_MIN, settings.RATIO_MAX)
    return clamped, clamped != ratio


class Counter:
    """Count handshake with the count_tap domain, cycle for cycle as clock_monitor: a start arms it,
    the gate rises once the acknowledge is high, the tap side counts through two synchronising flops,
    and the count is taken one edge after the acknowledge returns through two flops."""

    def __init__(self):
        self.phase = "IDLE"
        self.timer = 0
        self.gate = 0
        self.window = 0
        self.acknowledge_cleared = False
        self.ack_sync = [1, 1]
        self.done_register = 0
        self.finished = False
        self.timed_out = False
        self.value = 0
        # count_tap domain
        self.tap_sync = [0, 0]
        self.gate_seen = 0
        self.acknowledge = 1
        self.tap_count = 0

    @property
    def busy(self):
        return self.phase != "IDLE"

    def start(self, window):
        # as in clock_monitor, only an idle counter takes a start
        if self.busy:
            return
        self.window = window
        self.phase = "ARM"
        self.timer = 0
        self.finished = False

    def abort(self):
        # an abort also drops a count taken at the same edge
        self.phase = "IDLE"
        self.gate = 0
        self.done_register = 0
        self.finished = False

    def tap_edge(self):
        """One rising count_tap edge: the counter holds the number of edges seen with the gate high."""
        synchronised, seen = self.tap_sync[1], self.gate_seen
        self.tap_sync = [self.gate, self.tap_sync[0]]
        self.gate_seen = synchronised
        if synchronised and not seen:
            self.tap_count = 1
            self.acknowledge = 0
        elif synchronised:
            self.tap_count = min(self.tap_count + 1, COUNTER_MAX)
        elif seen:
            self.acknowledge = 1

    def clock(self):
        """One logic clock edge, before the sequencer acts; the count is finished one edge after the
        acknowledge is taken, as the sequencer sees the registered done."""
        acknowledged = self.ack_sync[1]
        self.ack_sync = [self.acknowledge, self.ack_sync[0]]
        if self.done_register:
            self.done_register = 0
            self.finished = True
        timed_out = self.timer == 2 * self.window - 1
        if self.phase == "ARM":
            self.timer += 1
            if acknowledged:
                self.phase, self.gate, self.acknowledge_cleared, self.timer = "GATE", 1, False, 0
            elif timed_out:
                self.phase, self.timed_out = "IDLE", True
        elif self.phase == "GATE":
            self.timer += 1
            self.acknowledge_cleared |= not acknowledged
            if self.timer == self.window:
                self.phase, self.gate, self.timer = "WAIT", 0, 0
        elif self.phase == "WAIT":
            self.timer += 1
            self.acknowledge_cleared |= not acknowledged
            if self.acknowledge_cleared and acknowledged:
                self.phase, self.done_register, self.value = "IDLE", 1, self.tap_count
            elif timed_out:
                self.phase, self.timed_out = "IDLE", True


class ReferenceMonitor:
    """The reference-loss monitor of clock_monitor: a toggle of clock_logic that changes every second
    logic cycle, watched from the count_tap domain, whose reset is released by its second tap edge."""

    def __init__(self, silence_cycles=SILENCE_CYCLES):
        self.silence_cycles = silence_cycles
        # The first step stands for the edge on which the RTL's reset synchroniser releases, where the
        # toggle's enable is still held, so the toggle here changes on odd steps as the RTL's does.
        self.toggle_enable = 1
        self.toggle = 0
        self.reset_edges = 0
        self.toggle_sync = [0, 0, 0]
        self.silence = 0
        self.ref_lost = 0

    def tap_edge(self):
        if self.reset_edges < 2:
            self.reset_edges += 1
            return
        changed = self.toggle_sync[2] != self.toggle_sync[1]
        self.toggle_sync = [self.toggle, self.toggle_sync[0], self.toggle_sync[1]]
        if changed:
            self.silence = 0
            self.ref_lost = 0
        elif self.silence == self.silence_cycles - 1:
            self.ref_lost = 1
        else:
            self.silence += 1

    def clock(self):
        if self.toggle_enable:
            self.toggle ^= 1
        self.toggle_enable ^= 1


GEARS = ("ACQUIRE", "BOOST", "TRACK")

# verdicts of lock_detect's registers, which the sequencer acts on one edge later
REGISTERED_OUTCOMES = ("lost", "pinned")


class Control:
    """The logic, stepped once per clock_logic edge by step()."""

    def __init__(self, settings=None, **overrides):
        self.settings = settings or Settings(**overrides)
        self.coarse = 0
        self.medium = MEDIUM_MID
        self.accumulator = FINE_MID << self.settings.FRACTION_BITS
        self.kick = 0
        self.prop_units = 0
        self.dco_enable = 0
        self.divider_run = 0
        self.lock = 0
        self.ref_fault = 0
        self.trim_fault = 0
        self.dco_fault = 0
        self.calibrated = False
        self.ratio = self.settings.NOMINAL_RATIO
        self.ratio_active = False
        self.loss_hold = False
        self.n0 = self.n31 = 0
        self.c0 = MEDIUM_MID
        self.trim_units = 0
        self.release_code = RELEASE_CODE_RESET
        self.state = "RESET"
        self.failures = 0
        self.locked_since_handover = False
        self.lock_count_pending = False
        self.lock_count_window = self.settings.LOCK_COUNT_WINDOW
        self.watching = False
        self.pair_register = (0, 0)
        self.pair = (0, 0)
        self.standby_sync = [0, 0]
        self.standby_seen = 0
        self.monitor = ReferenceMonitor(self.settings.SILENCE_CYCLES)
        self.ref_lost_sync = [0, 0]
        self.reference_lost = 0
        self.ref_lost_seen = 0
        self.recount = False
        self.lock_counting = False
        self.counter = Counter()
        self.cycles = 0
        self.events = []
        self._reset_lock_windows()
        self._sequence = self._from_reset()

    # outputs
    @property
    def fine(self):
        return clamp((self.accumulator >> self.settings.FRACTION_BITS) + self.kick, 0, FINE_MAX)

    @property
    def value(self):
        return pair_value(*self.pair)

    def outputs(self):
        return {"coarse": self.coarse, "medium": self.medium, "fine": self.fine, "prop_units": self.prop_units,
                "dco_enable": self.dco_enable, "divider_run": self.divider_run,
                "lock": int(self.lock and not self.monitor.ref_lost and not self.ref_lost_sync[1]),
                "release_code": self.release_code}

    def start_in_track(self, coarse, medium, fine, prop_units, ratio=NOMINAL_RATIO):
        """Warm start as the co-simulation wrapper does it: calibrated, dividers running, track gear."""
        self.coarse, self.medium, self.c0 = coarse, medium, medium
        self.accumulator = fine << self.settings.FRACTION_BITS
        self.prop_units, self.ratio = prop_units, ratio
        self.dco_enable = self.divider_run = 1
        self.calibrated = True
        self._reset_lock_windows()
        self._sequence = self._warm_track()

    def _warm_track(self):
        self.locked_since_handover = False
        outcome = yield from self._track()
        if outcome in REGISTERED_OUTCOMES:
            yield
        self._stop_watch()
        if outcome == "missed":
            self._require_count(self.settings.WATCH_WINDOW)
            outcome = yield from self._hold_lock(self.medium, wake=False)
        elif outcome == "lost":
            outcome = "unlocked"
            if self.locked_since_handover:
                outcome = yield from self._hold_lock(self.medium, wake=False)
        yield from self._recalibrate_after(outcome)
        yield from self._calibration_loop()

    # one clock_logic edge
    def step(self, bb_prev, bb, tap_edges=0, standby=0):
        """Advance one logic cycle. bb_prev and bb are the detector outputs at this edge, tap_edges the
        number of rising count_tap edges since the last edge."""
        if bb_prev not in (0, 1) or bb not in (0, 1) or standby not in (0, 1):
            raise ValueError(f"bb_prev, bb and standby must be 0 or 1, got {bb_prev!r}, {bb!r}, {standby!r}")
        if isinstance(tap_edges, bool) or not isinstance(tap_edges, int) or tap_edges < 0:
            raise ValueError(f"tap_edges must be a count, got {tap_edges!r}")
        self.cycles += 1
        for _ in range(tap_edges):
            self.counter.tap_edge()
            self.monitor.tap_edge()
        self.pair, self.pair_register = self.pair_register, (int(bb_prev), int(bb))
        self.standby_seen, self.standby_sync = self.standby_sync[1], [int(standby), self.standby_sync[0]]
        self.reference_lost, self.ref_lost_sync = self.ref_lost_sync[1], [self.monitor.ref_lost,
                                                                          self.ref_lost_sync[0]]
        self.ref_lost_seen |= self.reference_lost
        self.counter.clock()
        self.monitor.clock()
        if self.reference_lost and self.state in GEARS:
            self._reference_loss()
        if self.standby_seen and self.state != "STANDBY":
            self._sequence = self._standby()
        next(self._sequence)
        if self.recount and not self.reference_lost and self.state in GEARS and not self.counter.busy:
            self.counter.start(self.lock_count_window)
            self.recount = False
            self.lock_counting = True
        return self.outputs()

    def _reference_loss(self):
        """The tap kept counting while clock_logic stood still: the running count is void, lock and the
        quiet windows clear, and lock needs a count over the watch window, which starts once the
        reference is back (or at the release of an acquire that has not released its dividers yet). A
        reference back 2 MHz off leaves the DCO 64 MHz off, 1.3 counts at W = 96 but 6.8 at W = 512."""
        self._require_count(self.settings.WATCH_WINDOW)
        self.recount = self.recount or self.lock_counting or not (self.state == "ACQUIRE" and not self.divider_run)
        self.lock_counting = False
        self.counter.abort()
        self.watching = False
        self.lock = 0
        self.quiet_windows = 0

    def _require_count(self, window):
        """Lock waits for a count over `window` that reads it within one."""
        self.lock_count_pending = True
        self.lock_count_window = window

    def _enter(self, state):
        if state != self.state:
            self.events.append((self.cycles, state))
        self.state = state

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    # counts
    def _count(self, window):
        """Release the dividers, settle, count W cycles; the count, or None when no acknowledge came."""
        settings = self.settings
        while True:
            self.divider_run = 0
            # the sequencer's idle step, while the calibration takes the last count, and the release
            yield from self._wait(1 + settings.RELEASE_CYCLES)
            self.divider_run = 1
            yield from self._wait(settings.SETTLE_CYCLES)
            self.counter.start(window)
            while True:
                yield
                # a count across a reference loss is void, and the step starts again
                if self.reference_lost:
                    self.counter.abort()
                    break
                if self.counter.finished:
                    # the dividers stop as the count is taken, also after the last count of the trim
                    self.divider_run = 0
                    return self.counter.value
                if self.counter.timed_out:
                    self.dco_fault = 1
                    yield from self._fault()

    def _fault(self):
        self._enter("FAULT")
        self.lock = 0
        while True:
            yield

    # reset and start
    def _from_reset(self):
        self._enter("BIAS_WAIT")
        self.dco_enable = 0
        yield from self._wait(self.settings.BIAS_CYCLES)
        yield from self._start_dco()
        yield from self._calibration_loop()

    def _start_dco(self):
        self._enter("DCO_START")
        self.dco_enable = 1
        self.divider_run = 0
        yield from self._wait(self.settings.START_CYCLES)

    def _calibration_loop(self):
        while True:
            c0 = yield from self._calibrate()
            if c0 is None:
                yield from self._recalibrate_after("failed")
                continue
            yield from self._release_trim(c0)
            self.prop_units = self.trim_units
            self.accumulator = FINE_MID << self.settings.FRACTION_BITS
            outcome = yield from self._hold_lock(c0, wake=True)
            yield from self._recalibrate_after(outcome)

    def _recalibrate_after(self, outcome):
        """A failure drops the count in progress and counts toward ref_fault; a second failed
        calibration in a row stops the sequencer."""
        self.lock = 0
        if outcome == "dco":
            self.dco_fault = 1
            yield from self._fault()

        # An acquire that fails at a medium end can end before its W = 96 count, which would
        # otherwise hold the counter through the next band-search count.
        self.counter.abort()
        self.watching = self.lock_counting = self.recount = False
        self.failures += 1
        self.events.append((self.cycles, f"failure {outcome}"))
        if self.failures >= 2:
            self.ref_fault = 1
            yield from self._fault()
        return
        yield

    # band search, trim and band check
    def _calibrate(self):
        settings = self.settings
        self.calibrated = False
        self._require_count(settings.LOCK_COUNT_WINDOW)
        self.lock = 0

        self._enter("BAND_SEARCH")
        self.recount = self.lock_counting = False
        self.medium = MEDIUM_MID
        self.prop_units = 0
        self.accumulator = FINE_MID << settings.FRACTION_BITS
        code, code_count = 0, 0
        for bit in range(4, -1, -1):
            trial = code | (1 << bit)
            self.coarse = trial
            count = yield from self._count(settings.BAND_WINDOW)
            if count <= settings.BAND_WINDOW:
                code, code_count = trial, count
        if code < COARSE_MAX:
            self.coarse = code + 1
            count = yield from self._count(settings.BAND_WINDOW)
            if abs(count - settings.BAND_WINDOW) < abs(code_count - settings.BAND_WINDOW):
                code = code + 1
        self.coarse = code
        # the sequencer's step from the finished search to the trim
        yield

        self._enter("TRIM")
        self.medium = 0
        self.n0 = yield from self._count(settings.TRIM_WINDOW)
        self.medium = MEDIUM_MAX
        self.n31 = yield from self._count(settings.TRIM_WINDOW)
        span = self.n31 - self.n0
        units, outside = proportional_units(span, settings)
        self.trim_fault |= outside

        # the RTL's divider gives a quotient bit a cycle, and the sequencer takes the result an edge later
        window = settings.TRIM_WINDOW
        margin = span >> 3
        yield from self._wait(1 + (0 if outside else QUOTIENT_BITS) + 1)
        if band_good(window, self.n0, self.n31, margin):
            yield from self._wait(1 + (QUOTIENT_BITS if 0 < window - self.n0 < span else 0) + 1)
            self.trim_units = units
            return interpolate_c0(window, self.n0, span)

        step = -1 if window < self.n0 + margin else 1
        if not 0 <= self.coarse + step <= COARSE_MAX:
            yield
            return None
        self._enter("BAND_STEP")
        self.coarse += step
        self.medium = MEDIUM_MID
        yield
        nm = yield from self._count(settings.CONFIRM_WINDOW)
        n0 = confirmed_n0(nm, span, settings)
        yield
        # the RTL reports the trim again on the edge its result is taken
        if band_good(window, n0, n0 + span, margin):
            yield from self._wait(1 + (QUOTIENT_BITS if 0 < window - n0 < span else 0))
            self._enter("TRIM")
            yield
            self.trim_units = units
            return interpolate_c0(window, n0, span)
        self._enter("TRIM")
        yield
        return None

    # release trim
    def _release_trim(self, c0):
        """The release code by successive approximation from its top bit, with the medium code at c0 and
        the units off. Each trial releases the dividers RELEASE_TESTS times, each release after a cycle
        held, and keeps its bit when at least half of the counted decisions were early. Returns on the
        edge of the last decision, where the sequencer enters acquire.

        A reference loss starts again from the top bit. The dividers run while reference_lost is high,
        as only the tap's edges clear it, and the search goes on after a held cycle once it falls."""
        settings = self.settings
        self._enter("RELEASE_TRIM")
        self.medium = c0
        self.prop_units = 0
        self.divider_run = 0
        code, bit, cycle, test, early, waiting = 0, RELEASE_BITS - 1, 0, 0, 0, False
        self.release_code = 1 << bit
        while True:
            yield
            if self.reference_lost:
                code, bit, cycle, test, early, waiting = 0, RELEASE_BITS - 1, settings.RELEASE_RUN_CYCLES, 0, 0, True
                self.release_code = 1 << bit
                self.divider_run = 1
                continue
            if cycle != settings.RELEASE_RUN_CYCLES:
                # a new trial reaches the delay as the dividers leave their held cycle
                if cycle == 0:
                    self.release_code = code | (1 << bit)
                cycle += 1
                self.divider_run = 1
                continue
            cycle = 0
            self.divider_run = 0
            if waiting:
                waiting = False
                continue
            # decision on the pair taken as the last running cycle began
            early += self.pair[0] + self.pair[1]
            test += 1
            if test < settings.RELEASE_TESTS:
                continue
            if early >= settings.RELEASE_TESTS:
                code |= 1 << bit
            test = early = 0
            if bit == 0:
                self.release_code = code
                return
            bit -= 1

    # acquire, boost and track until a failure
    def _hold_lock(self, c0, wake):
        """Acquire from c0, boost and track; returns only on a failure ('acquire', 'unlocked', 'pinned',
        'count').

        A loss before the lock flag has risen since the handover is a failed acquire, so that a loop
        that hands over and loses again, as it does beyond the medium span, recalibrates and ends in
        ref_fault at the second failure instead of retrying for ever. A loss after the flag acquires
        again from the kept codes, and so does a watch count off its window, with the lock count
        required.
        """
        while True:
            handed_over = yield from self._acquire(c0, wake)
            if isinstance(handed_over, str):
                return handed_over
            if not handed_over:
                return "acquire"
            self.locked_since_handover = False
            outcome = yield from self._boost()
            if not outcome:
                outcome = yield from self._track()
                if outcome in REGISTERED_OUTCOMES:
                    yield
            self._stop_watch()
            self.ratio_active = self.loss_hold = False
            if outcome == "missed":
                self._require_count(self.settings.WATCH_WINDOW)
                c0, wake = self.medium, False
                continue
            if outcome != "lost":
                return outcome
            if not self.locked_since_handover:
                return "unlocked"
            c0, wake = self.medium, False

    def _acquire(self, c0, wake):
        settings = self.settings
        self._enter("ACQUIRE")
        # a loss or a watch miss drops the count in progress, as the sequencer aborts it
        if self.lock_counting or self.watching:
            self.counter.abort()
        self.recount = self.lock_counting = self.watching = False
        self.c0 = c0
        self.medium = c0
        self.lock = 0
        self.divider_run = 0
        yield from self._wait(settings.RELEASE_CYCLES)
        self.divider_run = 1
        if self.lock_count_pending and not self.counter.busy:
            self.counter.start(self.lock_count_window)
            self.lock_counting = True

        direction = 0
        previous_sign = 0
        window_sum = window_cycles = windows = edge_windows = 0
        while True:
            yield
            outcome = self._lock_count()
            if outcome:
                return outcome
            value = self.value
            reversal = direction != 0 and sign(value) == -direction and previous_sign == -direction
            previous_sign = sign(value)
            window_sum += value
            window_cycles += 1
            if window_cycles == settings.ACQUIRE_WINDOW:
                window_sign = sign(window_sum)
                if window_sign == 0:
                    reversal = True
                elif not reversal:
                    at_edge = (self.medium == 0 and window_sign < 0) or (self.medium == MEDIUM_MAX and window_sign > 0)
                    edge_windows = edge_windows + 1 if at_edge else 0
                    self.medium = clamp(self.medium + window_sign, 0, MEDIUM_MAX)
                    direction = window_sign
                    windows += 1
                window_sum = window_cycles = 0
            if reversal:
                self.medium = self.c0 = c0 + self._half_travel(self.medium - c0, wake)
                return True
            if edge_windows >= settings.EDGE_WINDOWS or windows >= settings.ACQUIRE_LIMIT:
                return False

    @staticmethod
    def _half_travel(travel, wake):
        """Handover code less c0: half the ramp's travel, truncated, and after a wake or a calibration
        half the travel less its first unit, which the ramp takes while the phase settles from the
        release."""
        if wake:
            travel -= sign(travel)
        return int(travel / 2)

    def _boost(self):
        self._enter("BOOST")
        self._reset_lock_windows()
        outcome = yield from self._boost_stages()
        if outcome in REGISTERED_OUTCOMES:
            yield
        self.kick = 0
        return outcome

    def _boost_stages(self):
        """Medium path in the first stages, then a fine-bank kick on the pair's sign, then the
        proportional units alone, the fine integral's shift falling by one each stage."""
        settings = self.settings
        for stage in range(settings.BOOST_STAGES):
            shift = settings.BOOST_TOP_SHIFT - stage
            medium_path = stage < settings.BOOST_MEDIUM_STAGES
            kick = settings.boost_kick(stage)
            for cycle in range(settings.BOOST_CYCLES):
                yield
                value = self.value
                last = stage == settings.BOOST_STAGES - 1 and cycle == settings.BOOST_CYCLES - 1
                self.accumulator = self._boost_recentre(self.accumulator + value * (1 << shift))
                if medium_path and not last:
                    self.medium = clamp(self.c0 + sign(value), 0, MEDIUM_MAX)
                else:
                    self.medium = self.c0
                self.kick = 0 if last else kick * sign(value)
                outcome = self._lock_windows(value)
                if outcome:
                    return outcome

    def _boost_recentre(self, accumulator):
        """Recentring in boost moves c0, about which the medium path swings, so that a c0 up to about two
        units off (one trim count moves it by 31 / span) is absorbed before the handover to track."""
        self.c0, accumulator = self._recentred(self.c0, accumulator)
        return self._saturate(accumulator)

    def _recentred(self, medium, accumulator):
        """The medium code one unit toward the fine code's side and the accumulator shifted by the
        ratio, when the fine code leaves RECENTRE_LOW..RECENTRE_HIGH."""
        settings = self.settings
        fine = accumulator >> settings.FRACTION_BITS
        if fine < settings.RECENTRE_LOW and medium > 0:
            return medium - 1, accumulator + (self.ratio << settings.FRACTION_BITS)
        if fine > settings.RECENTRE_HIGH and medium < MEDIUM_MAX:
            return medium + 1, accumulator - (self.ratio << settings.FRACTION_BITS)
        return medium, accumulator

    def _saturate(self, accumulator):
        return clamp(accumulator, 0, ((FINE_MAX + 1) << self.settings.FRACTION_BITS) - 1)

    def _track_cycle(self):
        """One track cycle: integrate, recentre, lock windows; a loss or failure outcome, else None."""
        settings = self.settings
        value = self.value
        accumulator = self.accumulator + value
        if not self.ratio_active:
            self.medium, accumulator = self._recentred(self.medium, accumulator)
        self.accumulator = self._saturate(accumulator)
        return self._lock_windows(value)

    def _track(self):
        settings = self.settings
        self._enter("TRACK")
        if not self.calibrated:
            self.ratio_active = True
            outcome = yield from self._track_cycles(settings.RATIO_SETTLE)
            if outcome:
                return outcome
            first = yield from self._track_sum()
            if isinstance(first, str):
                return first
            yield
            # toward the side with room, the other way at a medium end
            stepped_up = self.medium != MEDIUM_MAX if self.fine >= FINE_MID else self.medium == 0
            step = 1 if stepped_up else -1
            self.medium += step
            self.accumulator -= step * (settings.NOMINAL_RATIO << settings.FRACTION_BITS)
            self.loss_hold = True
            outcome = self._track_cycle()
            if outcome:
                return outcome
            outcome = yield from self._track_cycles(settings.RATIO_SETTLE)
            self.loss_hold = False
            if outcome:
                return outcome
            second = yield from self._track_sum()
            if isinstance(second, str):
                return second
            self.ratio, clamped = measured_ratio(first, second, stepped_up, settings)
            self.trim_fault |= clamped
            self.ratio_active = False
            self.calibrated = True
        while True:
            yield
            outcome = self._track_cycle()
            if outcome:
                return outcome

    def _track_cycles(self, cycles):
        for _ in range(cycles):
            yield
            outcome = self._track_cycle()
            if outcome:
                return outcome
        return None

    def _track_sum(self):
        total = 0
        for _ in range(1 << self.settings.RATIO_AVERAGE_LOG2):
            yield
            outcome = self._track_cycle()
            if outcome:
                return outcome
            total += self.accumulator
        return total

    # lock detection
    def _reset_lock_windows(self):
        self.lock_sum = 0
        self.lock_cycles = 0
        self.quiet_windows = 0
        self.loud_windows = 0
        self.pinned_windows = 0
        self.window_sums = []

    def _stop_watch(self):
        if self.watching:
            self.counter.abort()
            self.watching = False

    def _watch(self):
        """While locked the tap is counted over WATCH_WINDOW again and again; a reading off by more
        than one is a loss of lock ('missed'). Beyond about 12 MHz of error bb is a square wave whose
        window sums both set and keep the lock flag, so only a count sees it."""
        settings = self.settings
        counter = self.counter
        if self.watching and counter.timed_out:
            return "dco"
        if self.watching and counter.finished:
            self.watching = False
            counter.finished = False
            if abs(counter.value - settings.WATCH_WINDOW) > 1:
                self.lock = 0
                self.events.append((self.cycles, "watch"))
                return "missed"
            return None
        if self.lock and not self.watching and not counter.busy:
            counter.start(settings.WATCH_WINDOW)
            self.watching = True
        return None

    def _lock_count(self):
        """The lock count after a calibration, judged on the edge on which it comes, as the sequencer
        judges it in every gear; 'count' when it reads off W by more than one."""
        if not (self.lock_counting and self.counter.finished):
            return None
        self.lock_counting = False
        if abs(self.counter.value - self.lock_count_window) > 1:
            self.lock = 0
            return "count"
        self.lock_count_pending = False
        return None

    def _lock_windows(self, value):
        """Lock window accounting; 'lost', 'pinned', 'missed' or 'count' when the loop must leave track."""
        settings = self.settings
        outcome = self._watch()
        if outcome:
            return outcome
        count_pending = self.lock_count_pending
        outcome = self._lock_count()
        if outcome:
            return outcome
        if self.reference_lost:
            self.lock_sum = self.lock_cycles = self.quiet_windows = 0
            return None
        self.lock_sum += value
        self.lock_cycles += 1
        if self.lock_cycles < settings.LOCK_WINDOW:
            return None
        total, self.lock_sum, self.lock_cycles = self.lock_sum, 0, 0
        self.window_sums.append(total)
        self.quiet_windows = self.quiet_windows + 1 if abs(total) <= settings.LOCK_THRESHOLD else 0
        loud = abs(total) > settings.LOSS_THRESHOLD and not self.loss_hold
        self.loud_windows = self.loud_windows + 1 if loud else 0
        fine = self.fine
        pinned = (fine == 0 and self.medium == 0) or (fine == FINE_MAX and self.medium == MEDIUM_MAX)
        self.pinned_windows = self.pinned_windows + 1 if pinned else 0

        if self.pinned_windows >= settings.PIN_WINDOWS:
            self.lock = 0
            return "pinned"
        if self.loud_windows >= settings.LOSS_WINDOWS:
            self.lock = 0
            self.events.append((self.cycles, "loss"))
            return "lost"
        if self.lock_count_pending and self.counter.timed_out:
            return "dco"
        if (not self.lock and self.quiet_windows >= settings.LOCK_COUNT and self.calibrated
                and not self.ratio_active and not count_pending):
            self.lock = 1
            self.locked_since_handover = True
            self.failures = 0
            self.events.append((self.cycles, "lock"))
        return None

    # standby
    def _standby(self):
        # the ramped medium code of acquire or boost is no start for the next wake
        if self.state in ("ACQUIRE", "BOOST"):
            self.medium = self.c0
        self._enter("STANDBY")
        self.recount = False
        self.kick = 0
        self.watching = False
        self.dco_enable = 0
        self.divider_run = 0
        self.lock = 0
        self.ratio_active = self.loss_hold = False
        self.counter = Counter()
        while self.standby_seen:
            yield
        if self.calibrated:
            self._enter("WAKE")
            self.dco_enable = 1
            self.lock_count_pending = False
            yield from self._wait(self.settings.WAKE_CYCLES)
            outcome = yield from self._hold_lock(self.medium, wake=True)
            yield from self._recalibrate_after(outcome)
        else:
            yield from self._start_dco()
        yield from self._calibration_loop()
