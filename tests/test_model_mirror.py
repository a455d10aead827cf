import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import logic_mirror as logic  # noqa: E402
from model.logic_mirror import Control, Counter, Settings  # noqa: E402

SETTINGS = Settings()


def test_pair_values():
    assert [logic.pair_value(a, b) for a, b in [(0, 0), (1, 1), (0, 1), (1, 0)]] == [2, -2, 0, 0]


def test_c0_interpolation_on_known_counts():
    assert logic.interpolate_c0(3072, 3052, 40) == 16      # 15.5 rounds up
    assert logic.interpolate_c0(3072, 3060, 40) == 9       # 9.3
    assert logic.interpolate_c0(3072, 3040, 40) == 25      # 24.8
    assert logic.interpolate_c0(3072, 3080, 40) == 0       # clamped
    assert logic.interpolate_c0(3072, 3020, 40) == 31


def test_band_check_margin_and_confirm_scaling():
    assert logic.band_good(3072, 3067, 3107, 40 >> 3)
    assert not logic.band_good(3072, 3068, 3108, 40 >> 3)
    assert not logic.band_good(3072, 3032, 3072, 5)
    # mid-scale count of 1030 at W = 1024 predicts a bottom of 3 * 1030 - 20 at W = 3072
    assert logic.confirmed_n0(1030, 40, SETTINGS) == 3070


def test_proportional_units_from_span():
    assert SETTINGS.TRIM_CONSTANT == 176
    assert logic.proportional_units(20, SETTINGS) == (9, False)       # 8.8
    assert logic.proportional_units(16, SETTINGS) == (11, False)
    assert logic.proportional_units(32, SETTINGS) == (6, False)       # 5.5 rounds up
    assert logic.proportional_units(40, SETTINGS) == (4, False)       # 4.4
    assert logic.proportional_units(10, SETTINGS) == (16, False)      # 17.6, clamped
    assert logic.proportional_units(9, SETTINGS) == (8, True)
    assert logic.proportional_units(41, SETTINGS) == (8, True)


def accumulator_sum(codes):
    return int(round(codes * 32)) * 128


@pytest.mark.parametrize("true_ratio", [27, 33, 40])
def test_ratio_from_known_accumulator_sums(true_ratio):
    first = accumulator_sum(60.0)
    up = accumulator_sum(60.0 - true_ratio)
    down = accumulator_sum(30.0 + true_ratio)
    assert logic.measured_ratio(first, up, True, SETTINGS) == (true_ratio, False)
    assert logic.measured_ratio(accumulator_sum(30.0), down, False, SETTINGS) == (true_ratio, False)


def test_ratio_rounds_fractions_and_clamps():
    assert logic.measured_ratio(accumulator_sum(60.0), accumulator_sum(60.0 - 33.6), True, SETTINGS) == (34, False)
    assert logic.measured_ratio(accumulator_sum(60.0), accumulator_sum(60.0 - 33.4), True, SETTINGS) == (33, False)
    assert logic.measured_ratio(accumulator_sum(80.0), accumulator_sum(10.0), True, SETTINGS) == (60, True)
    assert logic.measured_ratio(accumulator_sum(50.0), accumulator_sum(40.0), True, SETTINGS) == (20, True)


def test_counter_reads_one_count_a_tap_edge_and_times_out():
    counter = Counter()
    counter.start(96)
    cycles = 0
    while not counter.finished:
        counter.tap_edge()
        counter.clock()
        cycles += 1
        assert cycles < 200
    assert counter.value == 96
    dead = Counter()
    dead.start(96)
    for _ in range(96 + 2 * 96 + 2):
        dead.clock()
    assert dead.timed_out and not dead.finished


def test_counter_takes_a_start_only_when_idle():
    counter = Counter()
    counter.start(96)
    for cycle in range(20):
        counter.tap_edge()
        counter.clock()
    counter.start(256)
    assert counter.phase == "GATE"
    while not counter.finished:
        counter.tap_edge()
        counter.clock()
    assert counter.value == 96


def test_garbled_inputs_fail():
    control = Control()
    for arguments in [(2, 0, 1, 0), (0, 1, -1, 0), (0, 1, 1.5, 0), (0, 1, 1, 3)]:
        with pytest.raises(ValueError):
            control.step(*arguments)
    for bad in [dict(LOCK_WINDOW=-1), dict(RATIO_SETTLE=512.0), dict(TRIM_WINDOW=3000), dict(BOOST_STAGES=8)]:
        with pytest.raises(ValueError):
            Settings(**bad)


def test_acquire_moves_toward_the_window_sign_and_hands_over_at_a_reversal():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control._sequence = control._hold_lock(14, wake=True)
    next(control._sequence)
    # dividers released for RELEASE_CYCLES, then DCO slow: medium climbs one unit a window
    for _ in range(SETTINGS.RELEASE_CYCLES + 1 + 2 * SETTINGS.ACQUIRE_WINDOW):
        control.step(0, 0)
    assert control.state == "ACQUIRE" and control.medium == 16
    control.step(1, 1)
    control.step(1, 1)
    control.step(1, 1)
    assert control.state == "BOOST" and control.medium in (13, 14, 15)


def test_boost_stages_step_the_gain_then_the_medium_path_then_the_fine_kick():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.c0 = 14
    control._sequence = control._boost()
    steps, media, kicks = [], [], []
    pairs = [(0, 0), (1, 1)] * (SETTINGS.BOOST_STAGES * SETTINGS.BOOST_CYCLES)
    before = control.accumulator
    for pair in pairs[:SETTINGS.BOOST_STAGES * SETTINGS.BOOST_CYCLES - 1]:
        control.step(*pair)
        steps.append(control.accumulator - before)
        media.append(control.medium)
        kicks.append(control.fine - (control.accumulator >> SETTINGS.FRACTION_BITS))
        before = control.accumulator
    assert [SETTINGS.boost_kick(stage) for stage in range(SETTINGS.BOOST_STAGES)] == [0, 16, 8, 4, 0, 0]
    for stage in range(SETTINGS.BOOST_STAGES):
        # the pair reaches the filter two edges after it is sampled
        cycles = range(stage * SETTINGS.BOOST_CYCLES + 2, (stage + 1) * SETTINGS.BOOST_CYCLES - 1)
        assert {abs(steps[c]) for c in cycles} == {2 << (SETTINGS.BOOST_TOP_SHIFT - stage)}
        expected = {13, 15} if stage < SETTINGS.BOOST_MEDIUM_STAGES else {14}
        assert {media[c] for c in cycles} == expected
        kick = SETTINGS.boost_kick(stage)
        assert {abs(kicks[c]) for c in cycles} == {kick}
        # an up pair raises the medium code or the fine code with the accumulator
        if stage < SETTINGS.BOOST_MEDIUM_STAGES:
            assert all((media[c] == 15) == (steps[c] > 0) for c in cycles)
        if kick:
            assert all((kicks[c] > 0) == (steps[c] > 0) for c in cycles)


def test_fine_kick_is_clamped_to_the_bank():
    control = Control()
    control.start_in_track(20, 31, 90, 8)
    control.c0 = 31
    control._sequence = control._boost()
    for _ in range(SETTINGS.BOOST_CYCLES + 4):
        control.step(0, 0)
    assert control.kick == 16 and control.fine == logic.FINE_MAX and control.c0 == 31


def test_boost_recentres_by_moving_c0():
    for pair, fine, c0 in (((0, 0), 80, 15), ((1, 1), 14, 13)):
        control = Control()
        control.start_in_track(20, 14, fine, 8, ratio=33)
        control.c0 = 14
        control._sequence = control._boost()
        for _ in range(4):
            control.step(*pair)
        assert control.c0 == c0
        assert logic.RECENTRE_LOW <= control.accumulator >> SETTINGS.FRACTION_BITS <= logic.RECENTRE_HIGH


def test_acquire_hands_over_halfway_back_to_c0():
    control = Control()
    control.start_in_track(20, 10, 47, 8)
    up = [(0, 0)] * (5 * SETTINGS.ACQUIRE_WINDOW)
    down = [(1, 1)] * 3
    outcome = run_hold(control, up + down, c0=10)
    assert control.state == "BOOST" and control.c0 == 12 and not outcome


def test_half_travel_of_the_handover():
    half = Control._half_travel
    assert [half(travel, False) for travel in (-3, -2, -1, 0, 1, 2, 3, 5)] == [-1, -1, 0, 0, 0, 1, 1, 2]
    assert [half(travel, True) for travel in (-3, -2, -1, 0, 1, 2, 3, 5)] == [-1, 0, 0, 0, 0, 0, 1, 2]


@pytest.mark.parametrize("wake, pairs, handover", [
    (True, [(0, 0)] * 19 + [(1, 1)] * 3, 18),      # ramp 18 to 20, the slow corner's worst wake
    (False, [(0, 0)] * 19 + [(1, 1)] * 3, 19),
    (True, [(1, 1)] * 19 + [(0, 0)] * 3, 18),      # ramp 18 to 16
    (False, [(1, 1)] * 19 + [(0, 0)] * 3, 17),
])
def test_wake_handover_leaves_the_ramps_first_unit_out(wake, pairs, handover):
    control = Control()
    control.start_in_track(20, 18, 47, 8)
    outcome = []

    def sequence():
        outcome.append((yield from control._hold_lock(18, wake=wake)))
        while True:
            yield
    control._sequence = sequence()
    next(control._sequence)
    ramp = []
    for pair in pairs:
        control.step(*pair)
        ramp.append(control.medium)
    assert max(ramp) - min(ramp) >= 2
    assert control.state == "BOOST" and control.c0 == handover and not outcome


def run_hold(control, pairs, c0=14, taps=0):
    """Acquire, boost and track from c0 on a list of pairs; the outcome once _hold_lock returns."""
    outcome = []

    def sequence():
        outcome.append((yield from control._hold_lock(c0, wake=True)))
        while True:
            yield
    control._sequence = sequence()
    next(control._sequence)
    for pair in pairs:
        control.step(*pair, tap_edges=taps)
        if outcome:
            return outcome[0]
    return None


def handover_pairs():
    # two windows slow, then a reversal
    return [(0, 0)] * (SETTINGS.RELEASE_CYCLES + 1 + 2 * SETTINGS.ACQUIRE_WINDOW) + [(1, 1)] * 3


def loud_windows(count):
    return [(0, 0)] * (count * SETTINGS.LOCK_WINDOW)


def quiet_windows(count):
    return [(0, 0), (1, 1)] * (count * SETTINGS.LOCK_WINDOW // 2)


def test_loss_before_the_first_lock_flag_is_a_failed_acquire():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.failures = 1
    outcome = run_hold(control, handover_pairs() + loud_windows(SETTINGS.LOSS_WINDOWS + 2), taps=1)
    assert outcome == "unlocked" and not control.lock
    # the handover alone does not clear the earlier failure, so this one ends in ref_fault
    assert control.failures == 1
    control._sequence = control._recalibrate_after(outcome)
    control.step(0, 0)
    assert control.ref_fault == 1 and control.state == "FAULT"


def test_loss_after_the_lock_flag_returns_to_acquire_and_clears_the_failures():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.failures = 1
    pairs = handover_pairs() + quiet_windows(4)
    assert run_hold(control, pairs, taps=1) is None
    assert control.lock and control.failures == 0
    outcome = run_hold(control, loud_windows(SETTINGS.LOSS_WINDOWS + 1), taps=1)
    assert outcome is None and control.state == "ACQUIRE" and not control.lock


def test_watch_count_off_by_more_than_one_is_a_loss():
    settings = Settings(WATCH_WINDOW=64)
    for skip, expected in [(None, None), (16, "missed")]:
        control = Control(settings)
        control.start_in_track(20, 14, 47, 8)
        outcome = []

        def sequence():
            outcome.append((yield from control._track()))
            while True:
                yield
        control._sequence = sequence()
        next(control._sequence)
        # one tap edge a logic cycle in lock, or every 16th missing: 60 in 64 cycles
        for cycle in range(400):
            control.step(cycle % 2, cycle % 2, tap_edges=int(skip is None or cycle % skip != 0))
            if outcome:
                break
        assert (outcome[0] if outcome else None) == expected
        assert control.lock == (expected is None)


def test_watch_miss_acquires_from_the_kept_codes_with_the_lock_count():
    """A watch count off its window (here every 16th tap edge missing) takes the loop back to acquire
    from its medium code, not to a band search, and lock then waits for a good W = 96 count."""
    for taps_after, expected in ((1, None), (2, "count")):
        control = Control(Settings(WATCH_WINDOW=64))
        control.start_in_track(20, 14, 47, 8)
        control.failures = 0
        outcome = []

        def sequence():
            outcome.append((yield from control._hold_lock(14, wake=False)))
            while True:
                yield
        control._sequence = sequence()
        next(control._sequence)
        pairs = handover_pairs() + quiet_windows(4)
        for pair in pairs:
            control.step(*pair, tap_edges=1)
        assert control.lock and control.watching
        kept = control.medium
        cycle = 0
        while control.state != "ACQUIRE":
            control.step(cycle % 2, cycle % 2, tap_edges=int(cycle % 16 != 0))
            cycle += 1
            assert cycle < 200
        assert ("watch" in {event for _, event in control.events}) and not outcome
        assert control.medium == kept and control.lock_count_pending and not control.lock
        assert not any("failure" in event for _, event in control.events)

        # the DCO slow for two windows, a reversal, then quiet windows; the count decides the lock
        pairs = handover_pairs() + quiet_windows(12)
        for pair in pairs:
            control.step(*pair, tap_edges=taps_after)
            if outcome:
                break
        if expected is None:
            assert control.lock and not control.lock_count_pending and not outcome
        else:
            assert outcome == [expected] and not control.lock


def test_kick_and_watch_settings_out_of_range_fail():
    for bad in [dict(BOOST_FINE_KICK=48), dict(BOOST_KICK_STAGES=6), dict(BOOST_MEDIUM_STAGES=3, BOOST_KICK_STAGES=4),
                dict(WATCH_WINDOW=-1), dict(BOOST_FINE_KICK=8.0)]:
        with pytest.raises(ValueError):
            Settings(**bad)


def test_boost_settings_out_of_range_fail():
    with pytest.raises(ValueError):
        Settings(BOOST_MEDIUM_STAGES=7)
    with pytest.raises(ValueError):
        Settings(BOOST_MEDIUM_STAGES=-1)


def divider_gaps_to_acquire(plant):
    """Mirror from reset on a plant, stepped as the logic bench's mirror run steps it, until acquire
    releases the dividers: the logic cycles from each divider stop to the next release, and the states."""
    control = Control()
    outputs = control.outputs()
    pair, taps, levels = (0, 0), 0, []
    for _ in range(20000):
        outputs = control.step(pair[0], pair[1], taps)
        levels.append(outputs["divider_run"])
        if control.state == "ACQUIRE" and outputs["divider_run"]:
            break
        taps = 0
        for _ in range(2):
            result = plant.cycle(outputs["coarse"], outputs["medium"], outputs["fine"], outputs["prop_units"],
                                 outputs["dco_enable"], outputs["divider_run"])
            taps += len(result["tap_edges"])
            pair = (result["bb_prev"], result["bb"])
    else:
        pytest.fail(f"no acquire release from reset: {control.events}")
    stops = [cycle for cycle in range(1, len(levels)) if levels[cycle - 1] and not levels[cycle]]
    releases = [cycle for cycle in range(1, len(levels)) if levels[cycle] and not levels[cycle - 1]]
    return [release - stop for stop, release in zip(stops, releases[1:])], [state for _, state in control.events]


def test_dividers_stop_as_each_calibration_count_is_taken():
    """The RTL's sequencer stops the dividers at every count it takes, the trim's last one too, and
    spends one step between the finished band search and the trim's first count."""
    from model.plant import Plant, plan_nominal_table
    gaps, states = divider_gaps_to_acquire(Plant(plan_nominal_table(), reference_hz=150e6))
    assert states == ["BIAS_WAIT", "DCO_START", "BAND_SEARCH", "TRIM", "RELEASE_TRIM", "ACQUIRE"]
    release = SETTINGS.RELEASE_CYCLES
    # idle step and release between counts; one step more from the search into the trim; after the
    # trim's last count the units step, its quotient, the check, the start code step, its quotient,
    # the step into the release trim and its held cycle; a held cycle between its test releases; then
    # the step into acquire, on the last test's decision, and acquire's release
    band_search = [release + 1] * 5
    into_trim = [release + 2]
    trim = [release + 1]
    into_release_trim = [2 * logic.QUOTIENT_BITS + 4 + 1]
    tests = [1] * (logic.RELEASE_BITS * SETTINGS.RELEASE_TESTS - 1)
    into_acquire = [release]
    assert gaps == band_search + into_trim + trim + into_release_trim + tests + into_acquire


# release trim
def release_search(target, loss_at=None, standby_after=None):
    """The release trim from its entry with every counted decision early while the trial code is at or
    below target; the codes it shows and its (reference_lost, divider_run) levels, one a logic cycle,
    and the control once acquire is entered."""
    control = Control()
    control.start_in_track(20, 14, 47, 8)

    def sequence():
        yield from control._release_trim(14)
        control._enter("ACQUIRE")
        while True:
            yield
    control._sequence = sequence()
    next(control._sequence)
    codes, levels = [], []
    for cycle in range(400):
        if cycle == loss_at:
            # the logic clock stands still while the tap runs on for 150 edges
            control.step(0, 0, tap_edges=150)
        early = int(control.release_code <= target)
        outputs = control.step(early, early, tap_edges=1)
        codes.append(outputs["release_code"])
        levels.append((control.reference_lost, outputs["divider_run"]))
        if control.state != "RELEASE_TRIM":
            break
    return codes, levels, control


@pytest.mark.parametrize("target", [0, 1, 70, 127, 128, 150, 254, 255])
def test_release_trim_finds_the_last_early_code_in_96_cycles(target):
    codes, _, control = release_search(target)
    assert control.state == "ACQUIRE" and control.release_code == target
    assert len(codes) == logic.RELEASE_BITS * SETTINGS.RELEASE_TESTS * (1 + SETTINGS.RELEASE_RUN_CYCLES) == 96
    # the trial holds over each bit's tests, the top bit first, from the entry edge on, and a new trial
    # shows on the edge that ends its held cycle
    assert codes[:12] == [128] * 12
    assert codes[12:24] == [192 if target >= 128 else 64] * 12


def test_release_trim_dividers_held_one_cycle_and_run_three_each_test():
    control = Control()
    control._sequence = control._release_trim(14)
    next(control._sequence)
    levels = [control.divider_run] + [control.step(0, 0)["divider_run"] for _ in range(12)]
    assert levels == [0, 1, 1, 1] * 3 + [0]
    assert control.medium == 14 and control.prop_units == 0


def test_release_trim_counts_half_the_decisions_early_as_early():
    """Three tests a bit, two decisions a test: three early decisions of six keep the bit, two do not."""
    for pairs, kept in (([(1, 0), (0, 1), (1, 0)], True), ([(1, 1), (0, 0), (0, 1)], True),
                        ([(1, 0), (0, 0), (0, 1)], False), ([(0, 0), (0, 0), (1, 1)], False)):
        control = Control()
        control._sequence = control._release_trim(14)
        next(control._sequence)
        for pair in pairs:
            for cycle in range(1 + SETTINGS.RELEASE_RUN_CYCLES):
                # the pair counted is the one given on the test's third edge
                control.step(*(pair if cycle == 2 else (0, 0)))
        # the next trial reaches the delay as the held cycle ends
        assert control.release_code == 128
        control.step(0, 0)
        assert control.release_code == (128 + 64 if kept else 64)


def test_release_trim_starts_again_after_a_reference_loss():
    codes, levels, control = release_search(70, loss_at=30)
    assert control.state == "ACQUIRE" and control.release_code == 70
    assert codes[29] != 128 and 128 in codes[30:34]
    # the dividers run while reference_lost is high, so that the tap clears it; then a held cycle and a
    # whole search
    lost = [index for index, (reference_lost, _) in enumerate(levels) if reference_lost]
    assert lost and all(levels[index][1] == 1 for index in lost)
    last_loss = lost[-1]
    assert levels[last_loss + 1] == (0, 0) and levels[last_loss + 2] == (0, 1)
    assert codes[last_loss:last_loss + 13] == [128] * 13
    assert len(codes) == last_loss + 1 + 1 + 96


def test_release_code_resets_to_128_and_is_kept_through_standby():
    assert Control().outputs()["release_code"] == 128
    _, _, control = release_search(70)
    for _ in range(4):
        control.step(0, 0, standby=1)
    assert control.state == "STANDBY" and control.release_code == 70
    for _ in range(8):
        control.step(0, 0)
    assert control.release_code == 70


def test_release_trim_settings_out_of_range_fail():
    for bad in [dict(RELEASE_TESTS=0), dict(RELEASE_RUN_CYCLES=2), dict(RELEASE_TESTS=2.0)]:
        with pytest.raises(ValueError):
            Settings(**bad)


# standby in acquire and boost
def test_standby_in_acquire_keeps_c0_not_the_ramp():
    for windows in (2, 3):
        control = Control()
        control.start_in_track(20, 10, 47, 8)
        run_hold(control, [(0, 0)] * (SETTINGS.RELEASE_CYCLES + 1 + windows * SETTINGS.ACQUIRE_WINDOW), c0=10)
        assert control.state == "ACQUIRE" and control.medium == 10 + windows
        for _ in range(3):
            control.step(0, 0, standby=1)
        assert control.state == "STANDBY" and control.medium == 10 and control.c0 == 10


def test_standby_in_boost_keeps_c0_not_the_medium_path():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.c0 = 14
    control._sequence = control._boost()
    for _ in range(4):
        control.step(0, 0)
    assert control.state == "BOOST" and control.medium == 15
    for _ in range(3):
        control.step(0, 0, standby=1)
    assert control.state == "STANDBY" and control.medium == 14 and control.kick == 0


def test_standby_in_track_keeps_the_tracked_code():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.c0 = 9
    for _ in range(4):
        control.step(0, 0)
    for _ in range(3):
        control.step(0, 0, standby=1)
    assert control.state == "STANDBY" and control.medium == 14


# reference loss
def test_reference_toggle_changes_every_second_logic_cycle():
    monitor = logic.ReferenceMonitor()
    levels = []
    for _ in range(8):
        monitor.clock()
        levels.append(monitor.toggle)
    assert levels == [1, 1, 0, 0, 1, 1, 0, 0]


def test_ref_lost_rises_after_the_silence_and_clears_on_the_toggle():
    monitor = logic.ReferenceMonitor(silence_cycles=8)
    # one tap edge a logic cycle, the first two releasing the tap domain's reset
    for _ in range(40):
        monitor.tap_edge()
        monitor.clock()
        assert monitor.ref_lost == 0
    edges = 0
    while not monitor.ref_lost:
        monitor.tap_edge()
        edges += 1
        assert edges < 20
    # the last change reaches the compare within three edges, then eight quiet edges
    assert 8 <= edges <= 11
    for _ in range(6):
        monitor.clock()
        monitor.tap_edge()
    assert monitor.ref_lost == 0


def locked_in_track(settings=None):
    control = Control(settings)
    control.start_in_track(20, 14, 47, 8)
    for cycle in range(3 * SETTINGS.LOCK_WINDOW + 4):
        control.step(cycle % 2, cycle % 2, tap_edges=1)
    assert control.lock
    return control


def test_reference_loss_clears_lock_and_quiet_windows_and_drops_the_watch():
    control = locked_in_track()
    assert control.watching and control.counter.busy
    # the reference stops: tap edges, no logic edge; then it returns
    assert control.step(0, 1, tap_edges=150)["lock"] == 0
    lock_after = []
    for cycle in range(SETTINGS.WATCH_WINDOW + 8 * SETTINGS.LOCK_WINDOW):
        lock_after.append(control.step(cycle % 2, cycle % 2, tap_edges=1)["lock"])
    assert control.ref_lost_seen == 1
    first = lock_after.index(1)
    # lock only after a good count over the watch window, and two whole quiet windows
    assert first >= SETTINGS.WATCH_WINDOW
    assert control.state == "TRACK" and not control.lock_count_pending


def test_reference_back_at_another_frequency_never_reads_as_locked():
    """After a reference loss lock needs a count over the watch window. A reference back at 152 MHz
    with the DCO still at 4.8 GHz gives 75 tap edges in 76 logic cycles: 505 counts at W = 512, so the
    count fails and the loop recalibrates with lock low; at W = 96 it would read 95, within one."""
    control = locked_in_track()
    control.step(0, 1, tap_edges=150)
    lock_after = []
    for cycle in range(3 * SETTINGS.WATCH_WINDOW):
        lock_after.append(control.step(cycle % 2, cycle % 2, tap_edges=int(cycle % 76 != 75))["lock"])
        if control.state == "BAND_SEARCH":
            break
    assert control.state == "BAND_SEARCH" and 1 not in lock_after
    assert control.lock_count_pending and control.failures == 1
    assert abs(control.counter.value - 505) <= 1


def test_reference_loss_restarts_a_running_lock_count():
    control = Control()
    control.start_in_track(20, 14, 47, 8)
    control.lock_count_pending = control.lock_counting = True
    control.counter.start(logic.LOCK_COUNT_WINDOW)
    control.step(0, 1, tap_edges=1)
    control.step(0, 1, tap_edges=150)
    busy = []
    for cycle in range(8):
        control.step(cycle % 2, cycle % 2, tap_edges=1)
        busy.append(control.counter.busy)
    assert control.ref_lost_seen == 1
    assert False in busy and busy[-1] and not control.recount
    # the fresh count, now over the watch window, reads W and the lock follows
    for cycle in range(SETTINGS.WATCH_WINDOW + 100):
        control.step(cycle % 2, cycle % 2, tap_edges=1)
    assert not control.lock_count_pending and control.lock


def test_reference_loss_in_a_band_search_count_counts_the_step_again():
    values = {}
    for stop in (False, True):
        control = Control()
        counts, stopped = [], False
        for _ in range(3000):
            if control.state == "BAND_SEARCH" and control.counter.phase == "GATE" and stop and not stopped:
                # the logic clock stands still while the tap runs on for 150 edges
                control.step(0, 0, tap_edges=150)
                stopped = True
            control.step(0, 0, tap_edges=1 if control.divider_run else 0)
            if control.counter.finished and (not counts or counts[-1][0] != control.cycles - 1):
                counts.append((control.cycles, control.counter.value))
            if len(counts) == 2:
                break
        values[stop] = [value for _, value in counts]
    assert stopped
    # one tap edge a logic cycle reads the window itself, with or without the lost reference
    assert values[False][0] == values[True][0]
    assert abs(values[True][0] - logic.BAND_WINDOW) <= 2


def test_a_bad_lock_count_fails_in_acquire_on_the_edge_it_comes():
    for taps, expected in ((1, None), (2, "count")):
        control = Control()
        control.start_in_track(20, 14, 47, 8)
        control.lock_count_pending = True
        outcome = []

        def sequence():
            outcome.append((yield from control._hold_lock(14, wake=False)))
            while True:
                yield
        control._sequence = sequence()
        next(control._sequence)
        # the DCO slow throughout: medium climbs a unit a window and meets no reversal for 17 windows
        cycles = 0
        while not outcome and cycles < 120:
            control.step(0, 0, tap_edges=taps)
            cycles += 1
        assert control.state == "ACQUIRE"
        if expected is None:
            assert not control.lock_count_pending and not outcome
        else:
            assert outcome == [expected]
            # W = 96 and the handshake's few edges, well before any lock window could end it
            assert cycles < logic.LOCK_COUNT_WINDOW + 12


def test_a_failed_acquire_drops_the_lock_count_in_progress():
    """Acquire from 28 with the DCO slow meets the medium end and fails before its W = 96 count is
    taken; the band search that follows must count afresh and not time out on the held counter."""
    control = Control()
    control.start_in_track(20, 28, 47, 8)
    control.lock_count_pending = True
    outcome = []

    def sequence():
        outcome.append((yield from control._hold_lock(28, wake=False)))
        yield from control._recalibrate_after(outcome[0])
        yield from control._calibrate()
    control._sequence = sequence()
    next(control._sequence)
    busy_at_failure = False
    while not outcome:
        busy_at_failure = control.counter.busy and control.lock_counting
        control.step(0, 0, tap_edges=1)
        assert control.cycles < logic.LOCK_COUNT_WINDOW
    assert outcome == ["acquire"] and busy_at_failure
    assert control.state == "BAND_SEARCH" and not control.counter.busy and not control.lock_counting

    # one tap edge a logic cycle with the dividers running reads the band window itself
    for _ in range(3 * logic.BAND_WINDOW):
        control.step(0, 0, tap_edges=1 if control.divider_run else 0)
        if control.counter.finished:
            break
    assert control.counter.value == logic.BAND_WINDOW
    assert control.dco_fault == 0 and not control.counter.timed_out


def test_band_step_reports_the_trim_again_as_its_result_is_taken():
    """On bands 44 MHz apart from 4.2125 GHz the trim's check fails and the coarse code steps; the
    RTL reports the trim, not the band step, on the edge its start code is taken."""
    from model.plant import BankTable, Plant
    table = BankTable(name="bands_44mhz", run="made up for a test",
                      band_bottom_hz=[4.2125e9 + 44e6 * k for k in range(32)], medium_unit_hz=[2e6] * 31,
                      fine_unit_hz=60e3, fine_units=95, prop_unit_hz=25e3)
    _, states = divider_gaps_to_acquire(Plant(table, reference_hz=150e6))
    assert states == ["BIAS_WAIT", "DCO_START", "BAND_SEARCH", "TRIM", "BAND_STEP", "TRIM", "RELEASE_TRIM",
                      "ACQUIRE"]


# relock at the slow corner's worst point
def slow_inputs():
    import json
    from model.parameters import LoopParameters
    from model.plant import BankTable
    data = json.loads((Path(__file__).resolve().parent / "cases" / "model_slow_inputs.json").read_text())
    parameters = dict(data["parameters"], bank=BankTable.from_dict(data["bank"]))
    parameters["medium_units_hz"] = tuple(parameters["medium_units_hz"])
    return LoopParameters.from_dict(parameters)


def test_slow_worst_wake_relocks_with_the_wake_handover(monkeypatch):
    """The slow corner's worst grid point (+104 ps, the wake error plus 1 MHz, seed 1) through the model's
    relock path: acquire ramps medium 18 to 20, and the wake handover takes 18 where the midpoint took 19
    and rang through boost to 1.68 us."""
    from model import nonlinear
    params = slow_inputs()
    period = nonlinear.LOGIC_DIVIDE / params.reference_hz
    drift = params.wake_error_hz + 1e6
    assert params.release_error_worst_s == pytest.approx(104e-12, abs=1e-12)
    assert drift == pytest.approx(1.263e6, abs=1e3)

    relock = nonlinear.relock_once(params, 1, params.release_error_worst_s, drift) * period
    assert relock <= 1.35e-6

    monkeypatch.setattr(Control, "_half_travel", staticmethod(lambda travel, wake: int(travel / 2)))
    midpoint = nonlinear.relock_once(params, 1, params.release_error_worst_s, drift) * period
    assert midpoint > 1.5e-6 and midpoint - relock >= 0.3e-6
