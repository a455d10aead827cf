"""Everything the loop model takes from the block runs at one corner."""
import math
from dataclasses import MISSING, dataclass, field, fields

import numpy as np

from .plant import BankTable, Plant, PlantError

REFERENCE_HZ = 150e6
DIVIDE = 32
LOGIC_DIVIDE = 2
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 75e6


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """One-sided jitter PSD in s^2/Hz at rising frequencies, interpolated in log-log."""
    frequency_hz: tuple
    psd_s2_hz: tuple

    def __post_init__(self):
        frequency = np.asarray(self.frequency_hz, float)
        psd = np.asarray(self.psd_s2_hz, float)
        if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
            raise ParameterError("spectrum needs two or more frequencies with one PSD value each")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
            raise ParameterError("spectrum holds values that are not finite")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(psd <= 0):
            raise ParameterError("spectrum frequencies must rise from above 0 and PSD values be positive")

    def __call__(self, frequency_hz):
        return np.exp(np.interp(np.log(frequency_hz), np.log(self.frequency_hz), np.log(self.psd_s2_hz)))


def flat_psd_s2_hz(rms_s, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ):
    return rms_s ** 2 / (high_hz - low_hz)


@dataclass(frozen=True)
class LoopParameters:
    corner: str
    bank: BankTable

    # trimmed proportional path and bank units
    prop_step_hz: float
    prop_units: int
    fine_unit_hz: float
    medium_units_hz: tuple

    # jitter at the detector input, rms over 10 kHz to 75 MHz, flat unless a spectrum is given
    buffer_jitter_rms_s: float
    detector_jitter_rms_s: float
    divider_jitter_rms_s: float

    # DCO phase noise as a 1/f^2 part with a 1/f^3 corner
    dco_noise_1mhz_dbc_hz: float
    dco_flicker_corner_hz: float
    dco_power_w: float

    # worst first feedback edge against its reference edge after a trimmed release
    release_error_worst_s: float

    reference_jitter_rms_s: float = 1.2e-12
    buffer_spectrum: Spectrum = None
    detector_spectrum: Spectrum = None
    divider_spectrum: Spectrum = None
    reference_hz: float = REFERENCE_HZ
    dco_frequency_hz: float = DIVIDE * REFERENCE_HZ
    proportional_delay_s: float = 0.5 / REFERENCE_HZ
    # share of the held proportional step's phase that the first reference cycle after a change of bb
    # carries; the rest is a phase kick at each change
    prop_first_cycle_share: float = 1.0
    integral_latency_logic_cycles: int = 2
    # DCO frequency error just after wake from standby
    wake_error_hz: float = 0.0
    # first feedback edge against its reference edge by release code: error at code 0, step a code,
    # and the spread over the DCO phase at the release; None leaves the trim out
    release_offset_s: float = None
    release_step_s: float = None
    release_spread_s: float = None
    # first feedback edge against its reference edge of the worst raced release at the centring code,
    # one or two DCO periods late; None when no release raced
    release_race_error_s: float = None
    runs: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a non-empty string")
        if not isinstance(self.bank, BankTable):
            raise ParameterError("bank must be a BankTable")
        if isinstance(self.prop_units, bool) or not isinstance(self.prop_units, int) or not 1 <= self.prop_units <= 16:
            raise ParameterError(f"prop_units must be an integer 1..16, got {self.prop_units!r}")
        if (isinstance(self.integral_latency_logic_cycles, bool)
                or not isinstance(self.integral_latency_logic_cycles, int)
                or self.integral_latency_logic_cycles < 0):
            raise ParameterError("integral_latency_logic_cycles must be a whole number of cycles")
        positive = ("prop_step_hz", "fine_unit_hz", "buffer_jitter_rms_s", "detector_jitter_rms_s",
                    "divider_jitter_rms_s", "dco_flicker_corner_hz", "dco_power_w", "reference_jitter_rms_s",
                    "reference_hz", "dco_frequency_hz", "proportional_delay_s")
        for name in positive:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be a positive finite number, got {value!r}")
        for name in ("dco_noise_1mhz_dbc_hz", "release_error_worst_s", "wake_error_hz"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a finite number, got {value!r}")
        if not -200 < self.dco_noise_1mhz_dbc_hz < -40:
            raise ParameterError(f"dco_noise_1mhz_dbc_hz {self.dco_noise_1mhz_dbc_hz} is not a phase noise in dBc/Hz")
        share = self.prop_first_cycle_share
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 2:
            raise ParameterError(f"prop_first_cycle_share must lie between 0 and 2, got {share!r}")
        if self.proportional_delay_s >= self.reference_period_s:
            raise ParameterError("proportional_delay_s must lie inside one reference period")
        if self.release_error_worst_s < 0:
            raise ParameterError("release_error_worst_s is a magnitude")
        race = self.release_race_error_s
        if race is not None and (isinstance(race, bool) or not isinstance(race, (int, float))
                                 or not math.isfinite(race) or race <= 0):
            raise ParameterError(f"release_race_error_s must be None or a positive finite number, got {race!r}")
        try:
            Plant.release_model_of(self.release_offset_s, self.release_step_s, self.release_spread_s)
        except PlantError as error:
            raise ParameterError(str(error)) from None
        units = np.asarray(self.medium_units_hz, float)
        if units.shape != (31,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise ParameterError("medium_units_hz must hold 31 positive steps")
        for name in ("buffer_spectrum", "detector_spectrum", "divider_spectrum"):
            if getattr(self, name) is not None and not isinstance(getattr(self, name), Spectrum):
                raise ParameterError(f"{name} must be a Spectrum or None")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("parameters must be a mapping")
        missing = [f.name for f in fields(cls)
                   if f.name not in data and f.default is MISSING and f.default_factory is MISSING]
        if missing:
            raise ParameterError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(set(data) - {f.name for f in fields(cls)})
        if unknown:
            raise ParameterError(f"unknown parameters {', '.join(unknown)}")
        return cls(**data)

    # derived figures
    @property
    def reference_period_s(self):
        return 1.0 / self.reference_hz

    @property
    def detector_input_jitter_rms_s(self):
        """Total jitter at the detector input: reference, buffer, detector and divider in quadrature."""
        return math.sqrt(self.reference_jitter_rms_s ** 2 + self.buffer_jitter_rms_s ** 2
                         + self.detector_jitter_rms_s ** 2 + self.divider_jitter_rms_s ** 2)

    def with_changes(self, **changes):
        data = {f.name: getattr(self, f.name) for f in fields(self)}
        data.update(changes)
        return type(self)(**data)



def plan_nominal_parameters(corner="plan_nominal", **changes):
    """The plan's budget figures on the plan's nominal bank table, not measured: for tests and tuning."""
    from .plant import plan_nominal_table
    table = plan_nominal_table()
    data = dict(corner=corner, bank=table, prop_step_hz=8 * table.prop_unit_hz, prop_units=8,
                fine_unit_hz=table.fine_unit_hz, medium_units_hz=tuple(table.medium_unit_hz),
                buffer_jitter_rms_s=0.2e-12, detector_jitter_rms_s=0.2e-12, divider_jitter_rms_s=0.2e-12,
                dco_noise_1mhz_dbc_hz=-106.0, dco_flicker_corner_hz=100e3, dco_power_w=6e-3,
                release_error_worst_s=104e-12)
    data.update(changes)
    return LoopParameters(**data)
