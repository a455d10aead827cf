"""Phase-domain DCO, dividers and bang-bang detector, one reference cycle at a time."""
import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

DIVIDE = 32
TAP_DIVIDE = 64
COARSE_CODES = 32
MEDIUM_UNITS = 31
FINE_UNITS = 95
PROP_UNITS = 16
RELEASE_CODES = 256
# the release spread's own stream, so that a release model leaves the noise sequences where they were
RELEASE_STREAM = 1


class PlantError(ValueError):
    pass


def _finite_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PlantError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _units_on(name, code, size):
    """Code of a thermometer bank given as a count or as a sequence of unit bits."""
    if isinstance(code, (int, np.integer)) and not isinstance(code, bool):
        count = int(code)
    else:
        bits = np.asarray(code)
        if bits.shape != (size,) or not np.all((bits == 0) | (bits == 1)):
            raise PlantError(f"{name} must be a count or {size} unit bits")
        count = int(bits.sum())
    if not 0 <= count <= size:
        raise PlantError(f"{name} code {count} outside 0..{size}")
    return count


@dataclass
class BankTable:
    name: str
    run: str
    band_bottom_hz: list
    medium_unit_hz: list
    fine_unit_hz: float
    fine_units: int
    prop_unit_hz: float
    _medium_sum_hz: np.ndarray = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        for key in ("name", "run"):
            if not isinstance(getattr(self, key), str) or not getattr(self, key):
                raise PlantError(f"{key} must be a non-empty string")
        self.band_bottom_hz = self._list("band_bottom_hz", self.band_bottom_hz, COARSE_CODES)
        self.medium_unit_hz = self._list("medium_unit_hz", self.medium_unit_hz, MEDIUM_UNITS)
        self.fine_unit_hz = _finite_positive("fine_unit_hz", self.fine_unit_hz)
        self.prop_unit_hz = _finite_positive("prop_unit_hz", self.prop_unit_hz)
        if isinstance(self.fine_units, bool) or not isinstance(self.fine_units, int) or self.fine_units != FINE_UNITS:
            raise PlantError(f"fine_units must be {FINE_UNITS}, got {self.fine_units!r}")
        self._medium_sum_hz = np.concatenate(([0.0], np.cumsum(self.medium_unit_hz)))

    @staticmethod
    def _list(name, values, size):
        if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != size:
            raise PlantError(f"{name} must hold {size} entries")
        return [_finite_positive(f"{name}[{i}]", v) for i, v in enumerate(values)]

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise PlantError("bank table must be a JSON object")
        names = [f.name for f in fields(cls) if f.init]
        missing = [n for n in names if n not in data]
        if missing:
            raise PlantError(f"bank table lacks {', '.join(missing)}")
        return cls(**{n: data[n] for n in names})

    @classmethod
    def load(cls, path) -> "BankTable":
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"cannot read bank table {path}: {error}") from error
        return cls.from_dict(data)

    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in fields(self) if f.init}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @property
    def medium_span_hz(self):
        return float(self._medium_sum_hz[-1])

    def frequency(self, coarse, medium, fine, prop_units, bb) -> float:
        if isinstance(coarse, bool) or not isinstance(coarse, (int, np.integer)) or not 0 <= coarse < COARSE_CODES:
            raise PlantError(f"coarse code {coarse!r} outside 0..{COARSE_CODES - 1}")
        if isinstance(medium, (int, np.integer)):
            medium_hz = float(self._medium_sum_hz[_units_on("medium", medium, MEDIUM_UNITS)])
        else:
            bits = np.asarray(medium)
            _units_on("medium", bits, MEDIUM_UNITS)
            medium_hz = float(np.dot(bits, self.medium_unit_hz))
        fine = _units_on("fine", fine, self.fine_units)
        prop_units = _units_on("prop_units", prop_units, PROP_UNITS)
        if bb not in (0, 1):
            raise PlantError(f"bb must be 0 or 1, got {bb!r}")
        return float(self.band_bottom_hz[coarse] + medium_hz + fine * self.fine_unit_hz
                - bb * prop_units * self.prop_unit_hz)


class Plant:
    """DCO phase against the reference, sampled by the detector at each reference rising edge.

    The state is the feedback phase at the next reference edge, in feedback cycles since the last
    feedback edge (0 to 1), and the index of the next feedback edge since the divider release.

    A release puts the first feedback edge release_error_s from its reference edge, or, with a release
    model, offset + code * step + spread * (u - 0.5) at the release code, u uniform in 0..1 for the DCO's
    phase at the release.
    """

    def __init__(self, table, reference_hz=150e6, detector_jitter_s=1.25e-12, seed=1,
                 drift_hz=0.0, release_error_s=0.0, dead=False, *, dco_cycle_jitter_s=0.0,
                 detector_offset_s=0.0, retime_delay_s=0.0, first_cycle_share=1.0, release_offset_s=None,
                 release_step_s=None, release_spread_s=None):
        if not isinstance(table, BankTable):
            raise PlantError("table must be a BankTable")
        self.table = table
        self.reference_hz = _finite_positive("reference_hz", reference_hz)
        if not math.isfinite(detector_jitter_s) or detector_jitter_s < 0:
            raise PlantError("detector_jitter_s must be finite and not negative")
        self.detector_jitter_s = float(detector_jitter_s)
        self.dco_cycle_jitter_s = float(dco_cycle_jitter_s)
        self.detector_offset_s = float(detector_offset_s)
        if not math.isfinite(retime_delay_s):
            raise PlantError("retime_delay_s must be finite")
        self.retime_delay_s = float(retime_delay_s)
        if isinstance(first_cycle_share, bool) or not isinstance(first_cycle_share, (int, float)) \
                or not 0 < first_cycle_share < 2:
            raise PlantError(f"first_cycle_share must lie between 0 and 2, got {first_cycle_share!r}")
        self.first_cycle_share = float(first_cycle_share)
        self.drift_hz = float(drift_hz)
        self.release_error_s = float(release_error_s)
        self.release_model = self.release_model_of(release_offset_s, release_step_s, release_spread_s)
        self._release_random = np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(RELEASE_STREAM,)))
        self.dead = bool(dead)
        self.reference_present = True
        self.bb = 0
        self.bb_prev = 0
        self.time_s = 0.0
        self._random = np.random.default_rng(seed)
        self._noise = np.empty(0)
        self._next_noise = 0
        self._phase = 0.0
        self._edge_index = 0
        self._valid = False
        self._reference_shift_s = 0.0
        self._codes = None
        self._bank = None

    @staticmethod
    def release_model_of(offset_s, step_s, spread_s):
        """(offset, step, spread) of the release model, or None when none is given."""
        given = [value is not None for value in (offset_s, step_s, spread_s)]
        if not any(given):
            return None
        if not all(given):
            raise PlantError("a release model needs release_offset_s, release_step_s and release_spread_s")
        values = []
        for name, value in (("release_offset_s", offset_s), ("release_step_s", step_s),
                            ("release_spread_s", spread_s)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlantError(f"{name} must be a finite number, got {value!r}")
            values.append(float(value))
        offset_s, step_s, spread_s = values
        if step_s <= 0:
            raise PlantError(f"release_step_s must be positive, a later edge for a larger code, got {step_s!r}")
        if spread_s < 0:
            raise PlantError(f"release_spread_s must not be negative, got {spread_s!r}")
        return offset_s, step_s, spread_s

    def release_error(self, release_code):
        """The first feedback edge against its reference edge for a release now at release_code."""
        if self.release_model is None:
            return self.release_error_s
        if isinstance(release_code, bool) or not isinstance(release_code, (int, np.integer)) \
                or not 0 <= release_code < RELEASE_CODES:
            raise PlantError(f"a release model needs a release code in 0..{RELEASE_CODES - 1}, got {release_code!r}")
        offset_s, step_s, spread_s = self.release_model
        return offset_s + int(release_code) * step_s + spread_s * (self._release_random.random() - 0.5)

    def shift_reference(self, step_s):
        """Reference edges from the next cycle on come step_s later."""
        self._reference_shift_s += float(step_s)

    def set_phase_error(self, error_s, frequency_hz=4.8e9):
        """Start with the dividers running and the feedback edge error_s after the next reference edge."""
        self._valid = True
        self._edge_index = 0
        cycles = error_s * frequency_hz / DIVIDE
        self._phase = -cycles if error_s < 0 else 1.0 - cycles
        self._phase -= math.floor(self._phase)

    def _normal(self):
        if self._next_noise == self._noise.size:
            self._noise = self._random.standard_normal(4096)
            self._next_noise = 0
        value = float(self._noise[self._next_noise])
        self._next_noise += 1
        return value

    def _phase_error(self, frequency_hz):
        period = DIVIDE / frequency_hz
        return -self._phase * period if self._phase < 0.5 else (1.0 - self._phase) * period

    def _advance(self, start_s, duration_s, frequency_hz, rises, falls, walk_cycles=0.0):
        """Run the feedback phase over one segment, collecting tap edges."""
        phase = self._phase + duration_s * frequency_hz / DIVIDE + walk_cycles
        crossed = math.floor(phase)
        period = DIVIDE / frequency_hz
        for j in range(1, crossed + 1):
            at = start_s + (j - self._phase) * period
            (rises if (self._edge_index % 2 == 0) else falls).append(at)
            self._edge_index += 1
        self._phase = phase - crossed

    def _bank_frequency(self, coarse, medium, fine, prop_units):
        """The bb = 0 frequency and the proportional step, the table read again only when the codes change."""
        codes = (coarse, medium, fine, prop_units)
        if not all(type(code) is int for code in codes) or codes != self._codes:
            free_hz = self.table.frequency(coarse, medium, fine, prop_units, 0)
            step_hz = free_hz - self.table.frequency(coarse, medium, fine, prop_units, 1)
            self._codes, self._bank = codes, (free_hz, step_hz)
        return self._bank

    def cycle(self, coarse, medium, fine, prop_units, dco_enable, divider_run, *, release_code=None) -> dict:
        period = 1.0 / self.reference_hz
        oscillating = bool(dco_enable) and not self.dead
        running = oscillating and bool(divider_run)
        free_hz, step_hz = self._bank_frequency(coarse, medium, fine, prop_units)
        slow_hz = free_hz - step_hz + self.drift_hz
        fast_hz = free_hz + self.drift_hz
        rises, falls = [], []
        error = math.nan

        if not running:
            self._valid = False
        elif not self._valid:
            # released this cycle: no feedback edge at this reference edge, the first one lands on the next
            frequency = slow_hz if self.bb else fast_hz
            release_s = self.release_error(release_code)
            # the phase holds an edge within half a feedback period of its reference edge
            if abs(release_s) >= DIVIDE / frequency / 2:
                raise PlantError(f"release error {release_s * 1e9:.3f} ns beyond half a feedback period")
            self.set_phase_error(release_s, frequency)
            if release_s < 0:
                rises.append(period + release_s)
                self._edge_index = 1
            self._reference_shift_s = 0.0
            mean_hz = fast_hz - self.bb * (fast_hz - slow_hz)
            self.time_s += period
            return self._result(error, rises, falls, mean_hz if oscillating else 0.0)

        # reference step and DCO phase walk since the last edge
        if running and self._reference_shift_s:
            frequency = slow_hz if self.bb else fast_hz
            shift_cycles = self._reference_shift_s * frequency / DIVIDE
            if shift_cycles >= 0:
                self._advance(0.0, self._reference_shift_s, frequency, [], [])
            else:
                self._phase += shift_cycles
                while self._phase < 0:
                    self._phase += 1.0
                    self._edge_index -= 1
            self._reference_shift_s = 0.0
        # The walk joins the next half cycle's advance. Added to the phase at the edge itself, it could
        # wrap the phase past an edge and lose or repeat a tap edge.
        walk = 0.0
        if running and self.dco_cycle_jitter_s:
            walk = self.dco_cycle_jitter_s * self._normal() * fast_hz / DIVIDE

        # decision at this reference edge
        old_bb = self.bb
        if running and self.reference_present:
            error = self._phase_error(fast_hz)
            sampled = error + self.detector_offset_s
            if self.detector_jitter_s:
                sampled += self.detector_jitter_s * self._normal()
            self.bb_prev, self.bb = self.bb, int(sampled < 0)

        # proportional units retimed on the falling edge, retime_delay_s after it
        split = period / 2 + self.retime_delay_s
        if not 0 < split < period:
            raise PlantError(f"proportional delay {split * 1e9:.3f} ns outside the reference period")
        first_hz = slow_hz if old_bb else fast_hz
        second_hz = slow_hz if self.bb else fast_hz

        # The tank's answer to the units' edge gives the first reference cycle after a change of bb
        # only first_cycle_share of the held step's phase. The rest is a phase kick at the switch.
        kick = -(self.bb - old_bb) * (self.first_cycle_share - 1.0) * period * step_hz / DIVIDE
        if running:
            self._advance(0.0, split, first_hz, rises, falls, walk)
            self._advance(split, period - split, second_hz, rises, falls, kick)
        self.time_s += period
        mean_hz = (split * first_hz + (period - split) * second_hz) / period
        return self._result(error, rises, falls, mean_hz if oscillating else 0.0)

    def _result(self, error, rises, falls, frequency_hz):
        return {"bb": self.bb, "bb_prev": self.bb_prev, "tap_edges": rises, "tap_falls": falls,
                "phase_error_s": error, "frequency_hz": frequency_hz}


def plan_nominal_table():
    """The plan's nominal DCO figures, not a simulation: for tests and model runs before the DCO bench."""
    return BankTable(name="plan_nominal", run="plan nominal figures, not simulated",
                     band_bottom_hz=[4.45e9 + 16e6 * k for k in range(COARSE_CODES)],
                     medium_unit_hz=[2e6] * MEDIUM_UNITS, fine_unit_hz=60e3, fine_units=FINE_UNITS,
                     prop_unit_hz=25e3)
