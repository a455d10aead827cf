"""The Python mirror of the logic on the same stimulus as an RTL case, and the comparison."""

from dataclasses import fields

import model.logic_mirror as logic_mirror

from cases import make_plant

# The RTL's reset synchroniser and bus sampling shift its sequence by a few logic cycles against
# the mirror, so lock times agree within MIRROR_LOCK_WINDOWS lock windows and the fine code, which
# dithers in lock, within MIRROR_FINE_CODES.
MIRROR_LOCK_WINDOWS = 4
MIRROR_FINE_CODES = 4


def run_mirror(case, reference_cycles):
    """Steps the mirror and its own plant for a number of reference cycles from reset release;
    returns the lock time in seconds (None without lock), the final outputs, the control and its
    dco_enable and divider_run levels, one a logic cycle."""
    plant = make_plant(case)
    control = logic_mirror.Control(**case["parameters"])
    outputs = control.outputs()
    pair = (0, 0)
    taps = 0
    lock_s = None
    time_s = 0.0
    levels = {"dco_enable": [], "divider_run": []}
    for cycle in range(reference_cycles):
        if cycle % 2 == 0:
            outputs = control.step(pair[0], pair[1], taps)
            taps = 0
            levels["dco_enable"].append(outputs["dco_enable"])
            levels["divider_run"].append(outputs["divider_run"])
            if outputs["lock"] and lock_s is None:
                lock_s = time_s
        result = plant.cycle(outputs["coarse"], outputs["medium"], outputs["fine"],
                             outputs["prop_units"], outputs["dco_enable"], outputs["divider_run"])
        taps += len(result["tap_edges"])
        pair = (result["bb_prev"], result["bb"])
        time_s += 1.0 / plant.reference_hz
    return lock_s, outputs, control, levels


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


def compare_with_mirror(bench, case, rtl_lock_s, released_s):
    """Same parameters, the same divider edges from the DCO start, same coarse, medium and
    proportional units at the end, fine within MIRROR_FINE_CODES, and lock within
    MIRROR_LOCK_WINDOWS windows of the mirror's."""
    differences = parameter_differences(bench, case)
    if differences:
        return False, "parameters differ: " + ", ".join(differences)
    if rtl_lock_s is None:
        return False, "no RTL lock to compare"
    cycles = sum(1 for time in bench.record.cycle_time_s if time >= released_s)
    mirror_lock_s, outputs, control, levels = run_mirror(case, cycles)
    if mirror_lock_s is None:
        return False, f"the mirror did not lock in {cycles} cycles (state {control.state})"
    logic_s = 2 / case["reference_hz"]
    rtl_states = state_entries((time - released_s, state) for time, state in
                               zip(bench.record.logic_time_s, bench.record.state)
                               if time >= released_s and state is not None)
    mirror_states = state_entries((cycle * logic_s, state) for cycle, state in control.events
                                  if state.isupper())
    divergence = first_divergence(rtl_states, mirror_states, 8 * logic_s)
    codes = bench.codes
    window_s = MIRROR_LOCK_WINDOWS * logic_mirror.LOCK_WINDOW * 2 / case["reference_hz"]
    differences = []
    rtl_edges = divider_edges(bench.record.dco_enable, bench.record.divider_run)
    mirror_edges = divider_edges(levels["dco_enable"], levels["divider_run"])
    dividers = divider_divergence(rtl_edges, mirror_edges)
    if dividers:
        differences.append(dividers)
    for name in ("coarse", "medium", "prop_units"):
        if getattr(codes, name) != outputs[name]:
            differences.append(f"{name} {getattr(codes, name)} against {outputs[name]}")
    if abs(codes.fine - outputs["fine"]) > MIRROR_FINE_CODES:
        differences.append(f"fine {codes.fine} against {outputs['fine']}")
    if abs(rtl_lock_s - mirror_lock_s) > window_s:
        differences.append(f"lock at {rtl_lock_s * 1e6:.2f} us against {mirror_lock_s * 1e6:.2f} us")
    if differences:
        if divergence:
            differences.append(f"sequences part at {divergence}")
        return False, "RTL against mirror: " + ", ".join(differences)
    return True, (f"mirror agrees: {len(rtl_edges)} divider edges, coarse {codes.coarse}, "
                  f"medium {codes.medium}, fine {codes.fine} "
                  f"against {outputs['fine']}, lock {rtl_lock_s * 1e6:.2f} against "
                  f"{mirror_lock_s * 1e6:.2f} us")
