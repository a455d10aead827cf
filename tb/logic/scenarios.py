"""Stimulus and checks of each kind of logic bench case."""

from verdict import (Checks, VerdictError, band_check_room, false_locks, falls, mean_frequency_error,
                     mean_phase_error, ratio_verdict, rises, true_ratio)

DIVIDE = 32
LOCK_FROM_RESET_S = 200e-6
RELEASE_CYCLES = 2
LOCK_COUNT_CYCLES = 96
RELOCK_FROM_STANDBY_S = 1.5e-6

# lock figures: the mean over the last FINAL_CYCLES reference cycles of a locked run, and the mean
# over the 32 decisions before each lock rise, which a false lock misses by 100 MHz or more
FINAL_CYCLES = 512
FINAL_FREQUENCY_HZ = 100e3
FINAL_PHASE_S = 20e-12
LOCK_RISE_FREQUENCY_HZ = 1e6
TAIL_S = 4e-6


def us(seconds):
    return f"{seconds * 1e6:.2f} us"


async def reset_pulse(bench, low_s=100e-9):
    bench.set_reset(0)
    await bench.run_for(low_s)
    bench.set_reset(1)
    return bench.time_s


def bank_codes(bench):
    codes = bench.codes
    return codes.coarse, codes.medium, codes.fine, codes.prop_units


def locked(bench):
    return bench.flags["lock"] == 1


def in_state(*names):
    return lambda bench: bench.state_name() in names


def flag_history(bench, name):
    times = [bench.record.flag_time_s[0] if bench.record.flag_time_s else 0.0]
    levels = [0]
    for time, flags in zip(bench.record.flag_time_s, bench.record.flags):
        times.append(time)
        levels.append(flags[name])
    return times, levels


def states_between(bench, start_s, end_s=float("inf")):
    record = bench.record
    return {state for time, state in zip(record.logic_time_s, record.state)
            if start_s <= time <= end_s and state is not None}


def state_before(bench, state, after_s):
    """The state reported just before the first entry to `state` after a time."""
    record = bench.record
    previous = None
    for time, name in zip(record.logic_time_s, record.state):
        if time >= after_s and name == state and previous != state:
            return previous
        previous = name
    return None


def check_flags(checks, bench, **expected):
    wrong = {name: bench.flags[name] for name, value in expected.items()
             if bench.flags[name] != value}
    detail = ", ".join(f"{name} {value}" for name, value in sorted(bench.flags.items()))
    checks.add("flags", not wrong, f"flags at the end: {detail}")


def check_no_false_lock(checks, bench):
    record = bench.record
    times, levels = flag_history(bench, "lock")
    try:
        wrong = false_locks(rises(times, levels), record.cycle_time_s, record.frequency_hz,
                            record.reference_hz, limit_hz=LOCK_RISE_FREQUENCY_HZ)
    except VerdictError as error:
        checks.add("lock meaning", False, str(error))
        return
    if wrong:
        time, error = wrong[0]
        checks.add("lock meaning", False,
                   f"lock rose at {us(time)} with the DCO {error / 1e6:+.3f} MHz off 32 x reference")
    else:
        checks.add("lock meaning", True, f"{len(rises(times, levels))} lock rises, each within 1 MHz")


def check_final_lock(checks, bench):
    record = bench.record
    if not locked(bench):
        checks.add("final lock", False, f"lock low at the end ({us(bench.time_s)})")
        return
    try:
        frequency = mean_frequency_error(record.frequency_hz, record.reference_hz, FINAL_CYCLES)
        phase = mean_phase_error(record.phase_error_s, FINAL_CYCLES)
    except VerdictError as error:
        checks.add("final lock", False, str(error))
        return
    ok = abs(frequency) <= FINAL_FREQUENCY_HZ and abs(phase) <= FINAL_PHASE_S
    checks.add("final lock", ok, f"final error {frequency / 1e3:+.1f} kHz, "
               f"{phase * 1e12:+.1f} ps", key=True)


async def lock_and_hold(bench, checks, released_s, limit_s, name, key=True):
    """Waits for lock, checks the time against limit_s, runs a tail and checks the lock."""
    # a late lock is still waited for, so that the miss gives its time
    horizon_s = limit_s * 1.25 + 20e-6
    got = await bench.until(locked, horizon_s)
    elapsed = bench.time_s - released_s
    if not got:
        checks.add(name, False, f"no lock within {us(horizon_s)} (state {bench.state_name()})")
        return None
    checks.add(name, elapsed <= limit_s, f"{name} {us(elapsed)} (limit {us(limit_s)})", key=key)
    lock_s = bench.time_s
    await bench.run_for(TAIL_S)
    times, levels = flag_history(bench, "lock")
    dropped = falls(times, levels, after=lock_s)
    checks.add(f"{name}, held", not dropped, f"lock held {us(TAIL_S)}" if not dropped else
               f"lock fell {us(dropped[0] - lock_s)} after it rose")
    return elapsed


def mirror_check(checks, bench, case, released_s):
    if not case["settings"].get("mirror", False):
        return
    from mirror import compare_with_mirror
    ok, detail = compare_with_mirror(bench, case, released_s)
    checks.add("mirror", ok, detail)


def ends_locked(checks, bench, case, released_s, **flags):
    """The close of a case that ends in lock: final lock, no false lock, no fault flag, the mirror."""
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, **dict(dict(ref_fault=0, dco_fault=0, ref_lost=0), **flags))
    mirror_check(checks, bench, case, released_s)
    return checks


# lock from reset at one reference, with one bank table and plant
async def lock_from_reset(bench, case):
    checks = Checks()
    released = await reset_pulse(bench)
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    return ends_locked(checks, bench, case, released, trim_fault=0)


# lock from reset with a release model: the trimmed release code against the code that puts the mean
# first feedback edge on its reference edge, and the release trim's length
RELEASE_TRIM_CYCLES = 96


async def release_trim(bench, case):
    checks = Checks()
    released = await reset_pulse(bench)
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    plant = case["plant"]
    offset, step = plant["release_offset_s"], plant["release_step_s"]
    limit = case["settings"]["release_error_s"]
    code = await bench.read_register("release_code")
    error = offset + code * step
    checks.add("release code", abs(error) <= limit and code == bench.codes.release_code,
               f"release code {code} (port {bench.codes.release_code}), centre {-offset / step:.1f}: mean first "
               f"edge {error * 1e12:+.0f} ps from its reference edge (limit {limit * 1e12:.0f} ps)", key=True)
    cycles = sum(1 for state in bench.record.state if state == "RELEASE_TRIM")
    checks.add("release trim", cycles == RELEASE_TRIM_CYCLES,
               f"release trim {cycles} logic cycles (expected {RELEASE_TRIM_CYCLES})")
    return ends_locked(checks, bench, case, released, trim_fault=0)


# a reference the banks cannot reach: two calibrations fail, then ref_fault
async def out_of_range(bench, case):
    checks = Checks()
    await reset_pulse(bench)
    limit_s = case["settings"].get("limit_s", 320e-6)
    got = await bench.until(lambda b: b.flags["ref_fault"] == 1, limit_s)
    checks.add("ref_fault", got, f"ref_fault {'rose' if got else 'low'} by {us(bench.time_s)}",
               key=True)
    codes = bank_codes(bench)
    await bench.run_for(2e-6)
    held = bank_codes(bench) == codes
    checks.add("fault hold", held and bench.codes.dco_enable == 1,
               f"codes {'held' if held else 'moved'} in the fault, dco_enable {bench.codes.dco_enable}")
    times, levels = flag_history(bench, "lock")
    checks.add("no lock", 1 not in levels, "lock never high" if 1 not in levels else
               f"lock rose at {us(rises(times, levels)[0])}")
    check_flags(checks, bench, lock=0, ref_fault=1, dco_fault=0, ref_lost=0)
    return checks


# the DCO never oscillates: the first count times out
async def dead_dco(bench, case):
    checks = Checks()
    bench.set_plant("dead", True)
    await reset_pulse(bench)
    got = await bench.until(lambda b: b.flags["dco_fault"] == 1, 50e-6)
    checks.add("dco_fault", got, f"dco_fault {'rose' if got else 'low'} by {us(bench.time_s)}",
               key=True)
    codes = bank_codes(bench)
    await bench.run_for(2e-6)
    held = bank_codes(bench) == codes
    checks.add("fault hold", held and bench.codes.dco_enable == 1,
               f"codes {'held' if held else 'moved'}, dco_enable {bench.codes.dco_enable}")
    check_flags(checks, bench, lock=0, ref_fault=0, dco_fault=1)
    return checks


async def lock_first(bench, checks):
    """Lock from reset; the release time, or None without lock."""
    released = await reset_pulse(bench)
    elapsed = await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "first lock",
                                  key=False)
    return None if elapsed is None else released


# reference and logic clock stop while locked, the tap keeps running
async def reference_lost(bench, case):
    checks = Checks()
    if await lock_first(bench, checks) is None:
        return checks
    stopped = bench.stop_reference()
    got = await bench.until(lambda b: b.flags["lock"] == 0 and b.flags["ref_lost"] == 1, 1e-6)
    elapsed = bench.time_s - stopped
    checks.add("lock fall", got and elapsed <= 150e-9,
               f"lock low and ref_lost high {elapsed * 1e9:.0f} ns after the first missing "
               "reference edge"
               if got else "lock or ref_lost unchanged 1 us after the reference stopped", key=True)
    await bench.run_for(1e-6)
    checks.add("ref_lost hold", bench.flags["ref_lost"] == 1 and bench.flags["lock"] == 0,
               f"after 1 us without reference: ref_lost {bench.flags['ref_lost']}, "
               f"lock {bench.flags['lock']}")
    bench.restore_reference()
    restored = bench.time_s
    got = await bench.until(lambda b: b.flags["ref_lost"] == 0, 1e-6)
    checks.add("ref_lost clear", got, f"cleared {(bench.time_s - restored) * 1e9:.0f} ns after "
               "the reference returned" if got else "ref_lost still high 1 us after the return",
               key=True)
    return checks


# reset pulse in the middle of the band search, then a normal lock
async def reset_in_band_search(bench, case):
    checks = Checks()
    await reset_pulse(bench)
    step = case["settings"].get("step", 2)
    got = await bench.until(lambda b: b.band_search_step() == step, 30e-6)
    checks.add("band search", got, f"reset at band search step {step}, {us(bench.time_s)}",
               key=True)
    if not got:
        return checks
    bench.set_reset(0)
    await bench.run_for(200e-9)
    quiet = bench.codes.dco_enable == 0 and bench.codes.divider_run == 0 and not locked(bench)
    checks.add("reset outputs", quiet, f"in reset: dco_enable {bench.codes.dco_enable}, "
               f"divider_run {bench.codes.divider_run}, lock {bench.flags['lock']}")
    bench.set_reset(1)
    released = bench.time_s
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    return ends_locked(checks, bench, case, released, trim_fault=0)


async def standby_for(bench, duration_s):
    bench.set_standby(1)
    await bench.run_for(duration_s)
    asleep = (bench.codes.dco_enable == 0 and bench.codes.divider_run == 0 and not locked(bench))
    bench.set_standby(0)
    return asleep


# standby at each step of the band search: every wake reruns the search (S2)
async def standby_band_search(bench, case):
    checks = Checks()
    first_release = await reset_pulse(bench)
    steps = case["settings"].get("steps", [0, 1, 2, 3, 4, 5])
    for step in steps:
        got = await bench.until(lambda b: b.band_search_step() == step, 40e-6)
        if not got:
            checks.add(f"step {step}", False, f"band search step {step} not reached "
                       f"(state {bench.state_name()})")
            return checks
        codes = bench.codes
        asleep = await standby_for(bench, 1e-6)
        held = (bench.codes.coarse, bench.codes.medium, bench.codes.fine) == \
            (codes.coarse, codes.medium, codes.fine)
        woke = bench.time_s
        rerun = await bench.until(lambda b: b.band_search_step() == 0, 10e-6)
        checks.add(f"step {step}", asleep and held and rerun,
                   f"standby at step {step}: asleep {asleep}, codes held {held}, "
                   f"search rerun {rerun} {us(bench.time_s - woke)} after wake")
    checks.summary(f"search reran after standby at steps {', '.join(map(str, steps))}")
    released = bench.time_s
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, ref_fault=0, dco_fault=0, trim_fault=0, ref_lost=0)
    mirror_check(checks, bench, case, first_release)
    return checks


# standby in the first acquire (search reruns), then a wake from lock with drift and a standby in
# the wake's own acquire (codes kept)
async def standby_acquire(bench, case):
    checks = Checks()
    settings = case["settings"]
    drift_hz = settings["drift_hz"]
    released = await reset_pulse(bench)
    got = await bench.until(in_state("ACQUIRE"), 150e-6)
    if not got:
        checks.add("first acquire", False, f"no acquire (state {bench.state_name()})")
        return checks
    slept = bench.time_s
    asleep = await standby_for(bench, 1e-6)
    woke = bench.time_s
    rerun = await bench.until(lambda b: b.band_search_step() == 0, 10e-6)
    before = state_before(bench, "STANDBY", slept)
    checks.add("uncalibrated wake", asleep and rerun and before == "ACQUIRE",
               f"standby from {before}: asleep {asleep}, search rerun {rerun}")
    await lock_and_hold(bench, checks, woke, LOCK_FROM_RESET_S, "lock")
    if not locked(bench):
        return checks

    # standby from lock, drift while asleep, relock from kept codes
    bench.set_standby(1)
    await bench.run_for(2e-6)
    bench.set_plant("drift_hz", drift_hz)
    await bench.run_for(1e-6)
    bench.set_standby(0)
    woke = bench.time_s
    await lock_and_hold(bench, checks, woke, RELOCK_FROM_STANDBY_S, "relock")
    searched = "BAND_SEARCH" in states_between(bench, woke)
    checks.add("kept codes", not searched, "wake from lock ran the band search" if searched
               else "wake from lock kept the codes")

    # standby inside the acquire that follows a wake
    bench.set_standby(1)
    await bench.run_for(1e-6)
    bench.set_standby(0)
    got = await bench.until(in_state("ACQUIRE"), 1e-6)
    slept = bench.time_s
    asleep = await standby_for(bench, 1e-6)
    woke = bench.time_s
    before = state_before(bench, "STANDBY", slept)
    checks.add("second acquire", got and asleep and before == "ACQUIRE",
               f"calibrated standby from {before}: asleep {asleep}")
    await lock_and_hold(bench, checks, woke, RELOCK_FROM_STANDBY_S, "second relock")
    searched = "BAND_SEARCH" in states_between(bench, woke)
    checks.add("second kept codes", not searched, "wake ran the band search" if searched
               else "wake kept the codes")
    return ends_locked(checks, bench, case, released)


# a reference step or a DCO drift while locked: loss, recovery, lock at the new frequency (S3)
async def disturb_locked(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks
    changed = bench.time_s
    if "reference_hz" in settings:
        bench.set_plant("reference_hz", settings["reference_hz"])
    if "drift_hz" in settings:
        bench.set_plant("drift_hz", settings["drift_hz"])
    got = await bench.until(lambda b: not locked(b), 20e-6)
    if not got:
        checks.add("loss", False, "lock still high 20 us after the change, DCO "
                   f"{mean_frequency_error(bench.record.frequency_hz, bench.record.reference_hz, 512) / 1e6:+.1f}"
                   " MHz off 32 x reference")
        return checks
    lost = bench.time_s
    checks.add("loss", True, f"lock fell {us(lost - changed)} after the change", key=True)
    await lock_and_hold(bench, checks, lost, LOCK_FROM_RESET_S, "relock")
    searched = "BAND_SEARCH" in states_between(bench, lost)
    if settings.get("recalibrate", False):
        checks.add("recalibration", searched, "recovered through a new band search" if searched
                   else "recovered without a band search")
    else:
        checks.summary("recovered " + ("through a new band search" if searched
                                       else "in acquire, without a band search"))
    return ends_locked(checks, bench, case, released)


def centre_frequency(table, codes, fine):
    fast = table.frequency(codes.coarse, codes.medium, fine, codes.prop_units, 0)
    slow = table.frequency(codes.coarse, codes.medium, fine, codes.prop_units, 1)
    return (fast + slow) / 2


# closed-loop ratio from a chosen settled fine code (S4, R7)
async def ratio(bench, case):
    checks = Checks()
    target = case["settings"]["fine"]
    table = case["bank"]
    await reset_pulse(bench)
    got = await bench.until(in_state("ACQUIRE"), 150e-6)
    if not got:
        checks.add("acquire", False, f"no acquire (state {bench.state_name()})")
        return checks

    # The DCO is moved at the start of acquire so that 32 x reference lies at fine code `target`
    # with the starting medium code, which the interpolation alone cannot place.
    await bench.logic_cycles(2)
    codes = bench.codes
    bench.set_plant("drift_hz", DIVIDE * bench.plant.reference_hz - centre_frequency(table, codes, target))
    acquire_start = bench.time_s
    got = await bench.until(lambda b: b.flags["lock"] == 1, 60e-6)
    checks.add("lock after ratio", got, f"lock {us(bench.time_s - acquire_start)} after acquire"
               if got else f"no lock 60 us after acquire (state {bench.state_name()})", key=True)
    record = bench.record
    steps = [(before, after, fine) for before, after, fine, state in
             zip(record.medium, record.medium[1:], record.fine, record.state[1:])
             if before != after and state == "RATIO"]
    if len(steps) != 1:
        checks.add("ratio step", False, f"{len(steps)} medium moves in the ratio measurement")
        return checks
    before, after, fine = steps[0]
    truth = true_ratio(table, before, after)
    measured = await bench.read_register("ratio")
    ok, detail = ratio_verdict(measured & 0x7F, bench.flags["trim_fault"], truth)
    checks.add("ratio", ok, f"{detail}, medium {before} to {after} from fine {fine}", key=True)
    await bench.run_for(TAIL_S)
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, ref_fault=0, dco_fault=0, ref_lost=0)
    return checks


# after a calibration the DCO jumps 150 MHz: windows may pass, the W = 96 count must not (S2)
async def offset_preset(bench, case):
    checks = Checks()
    offset_hz = case["settings"]["offset_hz"]
    released = await reset_pulse(bench)
    got = await bench.until(in_state("ACQUIRE"), 150e-6)
    if not got:
        checks.add("acquire", False, f"no acquire (state {bench.state_name()})")
        return checks
    bench.set_plant("drift_hz", offset_hz)
    moved = bench.time_s
    await bench.run_for(case["settings"].get("watch_s", 60e-6))
    check_no_false_lock(checks, bench)
    seen = states_between(bench, moved)
    checks.summary(f"states after the offset: {', '.join(sorted(seen))}")
    mirror_check(checks, bench, case, released)
    return checks


def logic_edges_between(bench, start_s, end_s):
    return sum(1 for time in bench.record.logic_time_s if start_s < time <= end_s)


# the DCO steps as acquire starts from a code near a medium end: acquire fails while the W = 96
# count runs, the count is dropped and a second calibration locks
async def acquire_failed_in_lock_count(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await reset_pulse(bench)
    got = await bench.until(in_state("ACQUIRE"), 150e-6)
    if not got:
        checks.add("acquire", False, f"no acquire (state {bench.state_name()})")
        return checks
    entered = bench.time_s
    stepped = "BAND_STEP" in states_between(bench, released, entered)
    checks.add("band step", stepped, f"trim {'took' if stepped else 'did not take'} its band step, "
               f"acquire from medium {bench.codes.medium}")
    bench.set_plant("drift_hz", settings["offset_hz"])

    got = await bench.until(in_state("BAND_SEARCH", "FAULT"), 20e-6)
    if not got or bench.state_name() != "BAND_SEARCH":
        checks.add("acquire failure", False, f"no band search 20 us after the offset "
                   f"(state {bench.state_name()})")
        return checks
    failed = bench.time_s
    cycles = logic_edges_between(bench, entered, failed)
    checks.add("acquire failure", cycles < RELEASE_CYCLES + LOCK_COUNT_CYCLES,
               f"acquire failed {cycles} logic cycles after it began, with the W = {LOCK_COUNT_CYCLES} "
               "count started at the release", key=True)

    # the lock time from reset must allow one recalibration after a failed acquire
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    calibrations = await bench.read_register("calibrations")
    checks.add("two calibrations", calibrations == 2, f"{calibrations} band searches since reset", key=True)
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, ref_fault=0, dco_fault=0, trim_fault=0, ref_lost=0)
    mirror_check(checks, bench, case, released)
    return checks


LOCK_WINDOW_CYCLES = 16
ACQUIRE_WINDOW_CYCLES = 8


def lock_rises_between(bench, start_s, end_s):
    times, levels = flag_history(bench, "lock")
    return [time for time in rises(times, levels, after=start_s) if time <= end_s]


def wake(bench):
    """Clears standby; the time of the wake."""
    bench.set_standby(0)
    return bench.time_s


async def relock_kept(bench, checks, woke, name):
    """Relock from standby within the specification's 1.5 us, without a band search."""
    await lock_and_hold(bench, checks, woke, RELOCK_FROM_STANDBY_S, name)
    searched = "BAND_SEARCH" in states_between(bench, woke)
    checks.add(f"{name}, kept codes", not searched, "the wake ran the band search" if searched
               else "the wake kept the codes")


# standby two or three acquire windows into the acquire of a wake: the next wake starts from c0
async def standby_in_wake_acquire(bench, case):
    checks = Checks()
    settings = case["settings"]
    windows = settings["windows"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks

    # a wake with drift, whose acquire ramps the medium code
    bench.set_standby(1)
    await bench.run_for(1e-6)
    bench.set_plant("drift_hz", settings["drift_hz"])
    await bench.run_for(1e-6)
    wake(bench)
    got = await bench.until(lambda b: b.codes.divider_run == 1, 1e-6)
    if not got:
        checks.add("wake acquire", False, f"no divider release 1 us after the wake "
                   f"(state {bench.state_name()})")
        return checks
    c0 = bench.codes.medium
    await bench.logic_cycles(windows * ACQUIRE_WINDOW_CYCLES)
    ramped = bench.codes.medium
    slept = bench.time_s
    bench.set_standby(1)
    await bench.run_for(1e-6)
    kept = bench.codes.medium
    before = state_before(bench, "STANDBY", slept)
    checks.add("c0 kept", kept == c0 and before in ("ACQUIRE", "BOOST"),
               f"standby {windows} windows into acquire, from {before}: medium {c0} at the "
               f"release, {ramped} at standby, {kept} kept", key=True)
    woke = wake(bench)
    await relock_kept(bench, checks, woke, "relock")
    return ends_locked(checks, bench, case, released)


# the DCO a whole number of medium units off when it wakes
async def wake_offset(bench, case):
    checks = Checks()
    units = case["settings"]["medium_units"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks
    bench.set_standby(1)
    await bench.run_for(1e-6)
    medium = bench.codes.medium
    table = case["bank"]
    step = table.medium_unit_hz[min(medium, len(table.medium_unit_hz) - 1)]
    offset_hz = units * step
    bench.set_plant("drift_hz", offset_hz)
    await bench.run_for(1e-6)
    woke = wake(bench)
    checks.summary(f"DCO {offset_hz / 1e6:+.2f} MHz ({units:+d} medium units) off at wake, medium {medium}")
    await relock_kept(bench, checks, woke, "relock")
    return ends_locked(checks, bench, case, released)


# the reference stops for a while and returns, at its old frequency or another: lock stays low for
# two lock windows after the return and the sticky bit keeps the loss for the register block
async def reference_stopped(bench, case):
    from registers import REF_LOST_SEEN
    checks = Checks()
    settings = case["settings"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks
    status = await bench.read_register("status")
    checks.add("sticky before", not status & REF_LOST_SEEN, f"status {status:#06x} before the stop")

    stopped = bench.stop_reference()
    await bench.run_for(settings["stop_s"])
    lost = bench.flags["ref_lost"] == 1 and bench.flags["lock"] == 0
    checks.add("ref_lost", lost, f"after {us(settings['stop_s'])} without reference: ref_lost "
               f"{bench.flags['ref_lost']}, lock {bench.flags['lock']}")
    if "return_hz" in settings:
        bench.set_plant("reference_hz", settings["return_hz"])
    bench.restore_reference()
    restored = bench.time_s
    await bench.logic_cycles(2 * LOCK_WINDOW_CYCLES)
    early = lock_rises_between(bench, stopped, bench.time_s)
    checks.add("lock low", not early and bench.flags["lock"] == 0,
               f"lock rose {(early[0] - restored) * 1e9:.0f} ns after the return" if early else
               f"lock low for two lock windows ({us(bench.time_s - restored)}) after the return",
               key=True)

    status = await bench.read_register("status")
    seen = bool(status & REF_LOST_SEEN)
    await bench.write_register("status", REF_LOST_SEEN)
    cleared = await bench.read_register("status")
    checks.add("sticky bit", seen and not cleared & REF_LOST_SEEN,
               f"status {status:#06x} after the return, {cleared:#06x} after the clear", key=True)

    await lock_and_hold(bench, checks, restored, LOCK_FROM_RESET_S, "relock")
    searched = "BAND_SEARCH" in states_between(bench, restored)
    checks.summary("recovered " + ("through a new band search" if searched
                                   else "in acquire, without a band search"))
    return ends_locked(checks, bench, case, released)


# a reference dropout shorter than the silence monitor: the watch count misses, and the loop relocks
# from its kept codes without a band search
async def reference_dropout(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks
    await bench.run_for(settings.get("delay_s", 0.0))
    stopped = bench.stop_reference()
    await bench.run_for(settings["stop_s"])
    bench.restore_reference()
    restored = bench.time_s
    times, levels = flag_history(bench, "ref_lost")
    raised = bool(rises(times, levels, after=stopped))
    checks.summary(f"reference absent {us(settings['stop_s'])}, ref_lost "
                   f"{'raised' if raised else 'not raised'}")

    got = await bench.until(lambda b: not locked(b), settings.get("loss_s", 10e-6))
    if not got:
        checks.add("loss", False, f"lock still high {us(bench.time_s - restored)} after the dropout")
        return checks
    lost = bench.time_s
    checks.add("loss", True, f"lock fell {us(lost - restored)} after the return", key=True)
    await lock_and_hold(bench, checks, restored, settings["relock_s"], "relock")
    searched = "BAND_SEARCH" in states_between(bench, stopped)
    checks.add("kept codes", not searched, "the dropout ran the band search" if searched
               else "relocked from the kept codes, no band search", key=True)
    return ends_locked(checks, bench, case, released)


CONFIRM_WINDOW = 512


async def tracking_room(bench, case, checks):
    """The room for an upward DCO drift that the calibration left: what the band check guarantees from
    the trim counts, and what the table gives in the calibrated band. None when the calibration took a
    band step, whose bottom count no register holds."""
    from bench.bank_tables import tracking_room as table_room
    if "BAND_STEP" in states_between(bench, 0.0):
        checks.add("trim counts", False, "the calibration took a band step")
        return None
    n0 = await bench.read_register("trim_low")
    n31 = await bench.read_register("trim_high")
    window = CONFIRM_WINDOW * await bench.read_register("trim_multiple")
    reference = bench.plant.reference_hz
    table = case["bank"]
    guaranteed, beyond = band_check_room(n0, n31, window, reference, table.fine_unit_hz)
    codes = bench.codes
    room = {"guaranteed_hz": guaranteed, "edge_counts": beyond,
            "table_hz": table_room(table, codes.coarse, codes.prop_units, reference)["up_hz"]}
    checks.summary(f"trim counts {n0} and {n31} at W = {window}, the lock count {beyond} beyond the band "
                   f"check's edge; room {guaranteed / 1e6:.2f} MHz guaranteed, {room['table_hz'] / 1e6:.2f} MHz "
                   f"in band {codes.coarse} of the table")
    return room


# a slow DCO drift while locked, which track must follow without losing lock, or, beyond the room
# that the calibration left, must recover from through a band search
async def drift_ramp(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await lock_first(bench, checks)
    if released is None:
        return checks
    room = await tracking_room(bench, case, checks)
    if room is None:
        return checks
    edge = settings["edge_counts"]
    checks.add("lock point", room["edge_counts"] <= edge,
               f"lock count {room['edge_counts']} counts beyond the band-check edge (at most {edge})")
    if settings["room"] == "guaranteed":
        total_hz = settings["share"] * room["guaranteed_hz"]
    else:
        total_hz = room["table_hz"] + settings["excess_hz"]
    start = bench.time_s
    duration_s = settings["ramp_s"]
    steps = settings.get("steps", 4000)
    for step in range(1, steps + 1):
        await bench.run_for(duration_s / steps)
        bench.set_plant("drift_hz", total_hz * step / steps)
    await bench.run_for(TAIL_S)
    times, levels = flag_history(bench, "lock")
    dropped = falls(times, levels, after=start)
    searched = "BAND_SEARCH" in states_between(bench, start)
    if settings.get("recalibrate", False):
        checks.add("loss", bool(dropped), f"lock fell {us(dropped[0] - start)} into the "
                   f"{total_hz / 1e6:+.2f} MHz ramp" if dropped else
                   f"lock held through {total_hz / 1e6:+.2f} MHz", key=True)
        checks.add("recalibration", searched, "recovered through a new band search" if searched
                   else "no band search after the loss", key=True)
        if dropped and not locked(bench):
            await lock_and_hold(bench, checks, dropped[0], LOCK_FROM_RESET_S, "relock")
    else:
        checks.add("lock held", not dropped and locked(bench),
                   f"lock held through {total_hz / 1e6:+.2f} MHz over {us(duration_s)}" if not dropped
                   else f"lock fell {us(dropped[0] - start)} into the {total_hz / 1e6:+.2f} MHz ramp", key=True)
        checks.add("no recalibration", not searched, "the ramp ran the band search" if searched
                   else "no band search in the ramp")
    return ends_locked(checks, bench, case, released)


# the reference stops in the middle of a band-search count: the step counts again, and the
# calibration goes on without a failure
async def reference_stopped_in_band_search(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await reset_pulse(bench)
    step = settings["step"]
    got = await bench.until(lambda b: b.band_search_step() == step, 30e-6)
    if not got:
        checks.add("band search", False, f"band search step {step} not reached (state {bench.state_name()})")
        return checks
    await bench.logic_cycles(settings["count_cycles"])
    bench.stop_reference()
    await bench.run_for(settings["stop_s"])
    lost = bench.flags["ref_lost"] == 1
    bench.restore_reference()
    checks.add("ref_lost", lost, f"reference stopped {us(settings['stop_s'])} at band search step {step}, "
               f"ref_lost {int(lost)}", key=True)
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    calibrations = await bench.read_register("calibrations")
    checks.add("one calibration", calibrations == 1, f"{calibrations} band searches since reset", key=True)
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, ref_fault=0, dco_fault=0, trim_fault=0, ref_lost=0)
    mirror_check(checks, bench, case, released)
    return checks


# the reference stops in the middle of the release trim: the search starts again from its top bit,
# ends on the code of an undisturbed search, and the calibration goes on to lock without a failure
async def reference_stopped_in_release_trim(bench, case):
    checks = Checks()
    settings = case["settings"]
    released = await reset_pulse(bench)
    got = await bench.until(in_state("RELEASE_TRIM"), 150e-6)
    if not got:
        checks.add("release trim", False, f"no release trim (state {bench.state_name()})")
        return checks
    await bench.logic_cycles(settings["trim_cycles"])
    before = bench.codes.release_code
    bench.stop_reference()
    await bench.run_for(settings["stop_s"])
    lost = bench.flags["ref_lost"] == 1
    bench.restore_reference()
    got = await bench.until(lambda b: b.codes.release_code == 128 and b.codes.divider_run == 0, 1e-6)
    checks.add("restart", lost and got, f"reference stopped {us(settings['stop_s'])} with release code {before} "
               f"{settings['trim_cycles']} cycles into the trim, ref_lost {int(lost)}, search "
               f"{'back at 128' if got else 'not restarted'}", key=True)
    await lock_and_hold(bench, checks, released, LOCK_FROM_RESET_S, "lock")
    cycles = sum(1 for state in bench.record.state if state == "RELEASE_TRIM")
    checks.add("release trim", cycles > RELEASE_TRIM_CYCLES,
               f"release trim {cycles} logic cycles, {RELEASE_TRIM_CYCLES} undisturbed")
    calibrations = await bench.read_register("calibrations")
    checks.add("one calibration", calibrations == 1, f"{calibrations} band searches since reset", key=True)
    check_final_lock(checks, bench)
    check_no_false_lock(checks, bench)
    check_flags(checks, bench, ref_fault=0, dco_fault=0, trim_fault=0, ref_lost=0)
    mirror_check(checks, bench, case, released)
    return checks


SCENARIOS = {
    "lock_from_reset": lock_from_reset,
    "release_trim": release_trim,
    "out_of_range": out_of_range,
    "dead_dco": dead_dco,
    "reference_lost": reference_lost,
    "reset_in_band_search": reset_in_band_search,
    "standby_band_search": standby_band_search,
    "standby_acquire": standby_acquire,
    "disturb_locked": disturb_locked,
    "ratio": ratio,
    "offset_preset": offset_preset,
    "acquire_failed_in_lock_count": acquire_failed_in_lock_count,
    "standby_in_wake_acquire": standby_in_wake_acquire,
    "wake_offset": wake_offset,
    "reference_stopped": reference_stopped,
    "reference_dropout": reference_dropout,
    "drift_ramp": drift_ramp,
    "reference_stopped_in_band_search": reference_stopped_in_band_search,
    "reference_stopped_in_release_trim": reference_stopped_in_release_trim,
}
