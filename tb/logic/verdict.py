"""Measurements on a logic bench record and the checks built on them."""

import math

DIVIDE = 32


class VerdictError(Exception):
    pass


def mean_frequency_error(frequency_hz, reference_hz, cycles):
    """Mean DCO frequency over the last `cycles` reference cycles less 32 times the reference."""
    if cycles <= 0 or len(frequency_hz) < cycles or len(reference_hz) < cycles:
        raise VerdictError(f"need {cycles} cycles of record, have {len(frequency_hz)}")
    frequency = frequency_hz[-cycles:]
    reference = reference_hz[-cycles:]
    values = [f - DIVIDE * r for f, r in zip(frequency, reference)]
    if any(not math.isfinite(v) for v in values):
        raise VerdictError("frequency record holds a non-finite value")
    return sum(values) / cycles


def mean_phase_error(phase_error_s, cycles):
    if cycles <= 0 or len(phase_error_s) < cycles:
        raise VerdictError(f"need {cycles} cycles of phase record, have {len(phase_error_s)}")
    values = phase_error_s[-cycles:]
    if any(not math.isfinite(v) for v in values):
        raise VerdictError("phase record holds a non-finite value")
    return sum(values) / cycles


def rises(times, levels, after=-math.inf):
    """Times at which a 0/1 sequence goes from 0 to 1, after a given time."""
    if len(times) != len(levels):
        raise VerdictError("times and levels differ in length")
    found = []
    previous = None
    for time, level in zip(times, levels):
        if level not in (0, 1):
            raise VerdictError(f"level {level!r} is not 0 or 1")
        if previous == 0 and level == 1 and time > after:
            found.append(time)
        previous = level
    return found


def falls(times, levels, after=-math.inf):
    return rises(times, [1 - level for level in levels], after)


def first_time(times, levels, value, after=-math.inf):
    """First time at or after `after` at which the sequence holds `value`, or None."""
    for time, level in zip(times, levels):
        if time >= after and level == value:
            return time
    return None


def false_locks(lock_rises, cycle_time_s, frequency_hz, reference_hz, cycles=32,
                limit_hz=1e6):
    """Lock rises whose preceding `cycles` reference cycles average more than limit_hz off
    32 times the reference, as (time, error) pairs."""
    wrong = []
    index = 0
    for rise in lock_rises:
        while index < len(cycle_time_s) and cycle_time_s[index] < rise:
            index += 1
        if index < cycles:
            raise VerdictError(f"lock rose at {rise * 1e6:.3f} us with fewer than {cycles} "
                               "cycles recorded before it")
        error = mean_frequency_error(frequency_hz[:index], reference_hz[:index], cycles)
        if abs(error) > limit_hz:
            wrong.append((rise, error))
    return wrong


def true_ratio(table, medium_before, medium_after, fine_unit_hz=None):
    """Fine codes in the medium unit that a one-unit step crossed."""
    if abs(medium_after - medium_before) != 1:
        raise VerdictError(f"medium moved from {medium_before} to {medium_after}, not one unit")
    unit = min(medium_before, medium_after)
    if not 0 <= unit < len(table.medium_unit_hz):
        raise VerdictError(f"medium unit {unit} outside the table")
    fine = table.fine_unit_hz if fine_unit_hz is None else fine_unit_hz
    if fine <= 0:
        raise VerdictError("fine unit must be positive")
    return table.medium_unit_hz[unit] / fine


def ratio_verdict(measured, trim_fault, truth, low=20, high=60, tolerance=1):
    """A measured ratio passes within `tolerance` codes of the truth, or clamped to the range
    with trim_fault set when the truth lies outside it."""
    if truth < low or truth > high:
        clamp = low if truth < low else high
        ok = measured == clamp and trim_fault == 1
        return ok, (f"ratio {measured} for a true {truth:.2f} outside {low}..{high}, "
                    f"trim_fault {trim_fault}")
    ok = abs(measured - truth) <= tolerance and trim_fault == 0
    return ok, f"ratio {measured} against a true {truth:.2f}, trim_fault {trim_fault}"


def band_check_room(n0, n31, window, reference_hz, fine_unit_hz, fine_mid=47):
    """Upward DCO drift that the band check guarantees, with the lock count's distance beyond the
    check's edge in counts. The check keeps the lock count span/8 counts above the bottom count n0,
    which is taken at fine mid-scale, so the fine bank adds its codes from mid-scale to 0."""
    if not (0 < n0 < n31 and window > 0 and reference_hz > 0 and fine_unit_hz > 0):
        raise VerdictError(f"trim counts {n0} and {n31} at W = {window} hold no band")
    margin = (n31 - n0) >> 3
    count_hz = DIVIDE * reference_hz / window
    return margin * count_hz + fine_mid * fine_unit_hz, window - n0 - margin


class Checks:
    """A case's checks in order; the first failed one gives the case's reason."""

    def __init__(self):
        self.items = []

    def add(self, name, ok, detail, key=False):
        """key: the detail is shown in the case's line when it passes."""
        self.items.append({"check": name, "ok": bool(ok), "detail": detail, "key": key})

    def passed(self):
        return bool(self.items) and all(item["ok"] for item in self.items)

    def reason(self):
        if not self.items:
            return "no check ran"
        for item in self.items:
            if not item["ok"]:
                return f"{item['check']}: {item['detail']}"
        shown = [item for item in self.items if item["key"]] or self.items[:1]
        return "; ".join(item["detail"] for item in shown)

    def summary(self, detail):
        self.items.append({"check": "summary", "ok": True, "detail": detail, "key": True})
