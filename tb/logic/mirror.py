"""The Python mirror of the logic on the same stimulus as an RTL case, and the comparison."""

import copy
from dataclasses import fields

import model.logic_mirror as logic_mirror

from harness import EDGE_GUARD_S

# The RTL's reset synchroniser and bus sampling shift its sequence by a few logic cycles against
# the mirror, so lock times agree within MIRROR_LOCK_WINDOWS lock windows and the fine code, which
# dithers in lock, within MIRROR_FINE_CODES.
MIRROR_LOCK_WINDOWS = 1
MIRROR_FINE_CODES = 4
RESET_SYNC_EDGES = 1


class ReplayError(Exception):
    pass


def released_plant(bench, cycle):
    """A copy of the bench's plant as it stood at the reset release before reference cycle `cycle`."""
    if cycle not in bench.plant_at_release:
        raise ReplayError(f"no reset release at reference cycle {cycle}, where the replay starts")
    return copy.deepcopy(bench.plant_at_release[cycle])


def replay(case, bench, first_cycle):
    """Steps the mirror and its own plant through the bench's reference cycles from first_cycle on,
    with the same stimulus: pins and plant settings at the same reference cycle, and a logic edge
    wherever the bench had a rising clock_logic edge. The plant starts as the bench's stood at the
    reset release of first_cycle. Returns the control, its outputs at the end, its dco_enable and
    divider_run levels and lock level, one a logic edge, and the times of those edges from
    first_cycle."""
    record = bench.record
    plant = released_plant(bench, first_cycle)
    control = logic_mirror.Control(**case["parameters"])
    actions = {}
    for cycle, kind, name, value in bench.actions:
        # the plant's own settings before first_cycle are in its copy already
        if kind == "plant" and cycle < first_cycle:
            continue
        actions.setdefault(max(cycle, first_cycle), []).append((kind, name, value))
    start_s = record.cycle_time_s[first_cycle]
    outputs = control.outputs()
    pair = (0, 0)
    taps = late = 0
    standby = 0
    levels = {"dco_enable": [], "divider_run": [], "lock": [], "time_s": []}
    # the RTL's reset synchroniser holds the logic for one more edge than the mirror
    held = RESET_SYNC_EDGES
    for cycle in range(first_cycle, len(record.cycle_time_s)):
        for kind, name, value in actions.get(cycle, ()):
            if kind == "plant":
                setattr(plant, name, value)
            elif name == "standby":
                standby = value
        if record.rising[cycle] and held:
            held -= 1
            taps += late
        elif record.rising[cycle]:
            outputs = control.step(pair[0], pair[1], taps, standby)
            taps = late
            for name in ("dco_enable", "divider_run", "lock"):
                levels[name].append(outputs[name])
            levels["time_s"].append(record.cycle_time_s[cycle] - start_s)
        else:
            taps += late
        result = plant.cycle(outputs["coarse"], outputs["medium"], outputs["fine"],
                             outputs["prop_units"], outputs["dco_enable"], outputs["divider_run"],
                             release_code=outputs["release_code"])
        # an edge within a ps of the next reference edge comes after the logic edge there, as the bench
        # books it
        period_s = 1.0 / plant.reference_hz
        late = sum(1 for time in result["tap_edges"] if time >= period_s - EDGE_GUARD_S)
        taps += len(result["tap_edges"]) - late
        pair = (result["bb_prev"], result["bb"])
    return control, outputs, levels


def parameter_differences(bench, case):
    """Mirror constants that the elaborated RTL does not share, the case's changes applied."""
    settings = logic_mirror.Settings(**case["parameters"])
    differences = []
    for item in fields(settings):
        try:
            rtl = int(bench.dut.dut[item.name].value)
        except (AttributeError, KeyError, ValueError, TypeError):
            differences.append(f"{item.name} missing in the RTL")
            continue
        if rtl != getattr(settings, item.name):
            differences.append(f"{item.name} {rtl} in the RTL, {getattr(settings, item.name)} "
                               "in the mirror")
    return differences


SAME_STATE = {"RATIO": "TRACK", "CONFIRM": "BAND_STEP"}


def state_entries(pairs):
    """(time, state) entries with the RTL's extra report states folded into the mirror's."""
    entries = []
    for time, state in pairs:
        state = SAME_STATE.get(state, state)
        if not entries or entries[-1][1] != state:
            entries.append((time, state))
    return entries


def divider_edges(dco_enable, divider_run):
    """Logic cycles of each divider_run change, counted from the first cycle with the DCO enabled."""
    start = next((index for index, level in enumerate(dco_enable) if level), None)
    if start is None:
        return []
    return [index - start for index in range(start + 1, len(divider_run))
            if divider_run[index] != divider_run[index - 1]]


def divider_divergence(rtl, mirror):
    """The first divider edge at which the two part. The plant draws its detector noise only while
    the dividers run, so a run one cycle longer on one side shifts every later decision there. The
    mirror runs at most two logic cycles past the RTL's last one, so it may hold one edge more."""
    for index, (rtl_cycle, mirror_cycle) in enumerate(zip(rtl, mirror)):
        if rtl_cycle != mirror_cycle:
            return (f"divider edge {index}: RTL {rtl_cycle}, mirror {mirror_cycle} logic cycles after "
                    "the DCO start")
    if not 0 <= len(mirror) - len(rtl) <= 1:
        return f"{len(rtl)} divider edges in the RTL, {len(mirror)} in the mirror"
    return None


def first_divergence(rtl, mirror, tolerance_s):
    for index, ((rtl_time, rtl_state), (mirror_time, mirror_state)) in enumerate(zip(rtl, mirror)):
        if rtl_state != mirror_state or abs(rtl_time - mirror_time) > tolerance_s:
            return (f"entry {index}: RTL {rtl_state} at {rtl_time * 1e6:.2f} us, mirror "
                    f"{mirror_state} at {mirror_time * 1e6:.2f} us")
    return None


def lock_rises(times, levels):
    return [time for time, before, after in zip(times[1:], levels, levels[1:]) if after and not before]


def rise_divergence(rtl, mirror, tolerance_s):
    """The first lock rise at which the two part by more than tolerance_s, or a different count."""
    for index, (rtl_time, mirror_time) in enumerate(zip(rtl, mirror)):
        if abs(rtl_time - mirror_time) > tolerance_s:
            return f"lock rise {index} at {rtl_time * 1e6:.2f} us against {mirror_time * 1e6:.2f} us"
    if len(rtl) != len(mirror):
        return f"{len(rtl)} lock rises in the RTL, {len(mirror)} in the mirror"
    return None


def compare_with_mirror(bench, case, released_s):
    """Same parameters, the same divider edges from the DCO start, the same state entries within
    eight logic cycles, every lock rise within MIRROR_LOCK_WINDOWS windows, and the same coarse,
    medium, proportional units and release code at the end, with the fine code within
    MIRROR_FINE_CODES."""
    differences = parameter_differences(bench, case)
    if differences:
        return False, "parameters differ: " + ", ".join(differences)
    record = bench.record
    first = next((index for index, time in enumerate(record.cycle_time_s) if time >= released_s), None)
    if first is None:
        return False, "no cycle recorded after the release"
    try:
        control, outputs, levels = replay(case, bench, first)
    except ReplayError as error:
        return False, str(error)
    start_s = record.cycle_time_s[first]
    logic_s = 2 / case["reference_hz"]

    rtl_states = state_entries((time - start_s, state) for time, state in
                               zip(record.logic_time_s, record.state)
                               if time >= start_s and state is not None)
    step_s = levels["time_s"]
    mirror_states = state_entries((step_s[min(cycle, len(step_s)) - 1], state)
                                  for cycle, state in control.events if state.isupper() and cycle > 0)
    differences = []
    divergence = first_divergence(rtl_states, mirror_states, 8 * logic_s)
    if divergence is None and not 0 <= len(mirror_states) - len(rtl_states) <= 1:
        divergence = f"{len(rtl_states)} state entries in the RTL, {len(mirror_states)} in the mirror"
    if divergence:
        differences.append(f"states part at {divergence}")

    times, flags = flag_levels(bench, "lock", start_s)
    rtl_rises = lock_rises(times, flags)
    mirror_rises = lock_rises(levels["time_s"], levels["lock"])
    window_s = MIRROR_LOCK_WINDOWS * logic_mirror.LOCK_WINDOW * logic_s
    rises = rise_divergence(rtl_rises, mirror_rises, window_s)
    if rises:
        differences.append(rises)

    rtl_levels = [(enable, run) for time, enable, run in
                  zip(record.logic_time_s, record.dco_enable, record.divider_run) if time >= start_s]
    rtl_edges = divider_edges([enable for enable, _ in rtl_levels], [run for _, run in rtl_levels])
    mirror_edges = divider_edges(levels["dco_enable"], levels["divider_run"])
    dividers = divider_divergence(rtl_edges, mirror_edges)
    if dividers:
        differences.append(dividers)
    codes = bench.codes
    for name in ("coarse", "medium", "prop_units", "release_code"):
        if getattr(codes, name) != outputs[name]:
            differences.append(f"{name} {getattr(codes, name)} against {outputs[name]}")
    if abs(codes.fine - outputs["fine"]) > MIRROR_FINE_CODES:
        differences.append(f"fine {codes.fine} against {outputs['fine']}")
    if differences:
        return False, "RTL against mirror: " + ", ".join(differences)
    shown = ", ".join(f"{rtl * 1e6:.2f}/{mirror * 1e6:.2f}" for rtl, mirror in zip(rtl_rises, mirror_rises))
    return True, (f"mirror agrees: {len(rtl_states)} state entries, {len(rtl_edges)} divider edges, "
                  f"lock rises (RTL/mirror us) {shown or 'none'}, coarse {codes.coarse}, "
                  f"medium {codes.medium}, fine {codes.fine} against {outputs['fine']}, release code "
                  f"{codes.release_code}")


def flag_levels(bench, name, start_s):
    """A flag's level at each logic edge from start_s, from the bench's record of flag changes."""
    record = bench.record
    changes = list(zip(record.flag_time_s, record.flags))
    times, levels = [], []
    level, index = 0, 0
    for time in record.logic_time_s:
        while index < len(changes) and changes[index][0] <= time:
            level = changes[index][1][name]
            index += 1
        if time >= start_s:
            times.append(time - start_s)
            levels.append(level)
    return times, levels
