"""Register addresses and the status word of the logic's register block."""

REGISTERS = {
    "control": 0x00,
    "status": 0x01,
    "codes": 0x02,
    "fine": 0x03,
    "accumulator": 0x04,
    "ratio": 0x05,
    "units": 0x06,
    "start_code": 0x07,
    "trim_low": 0x08,
    "trim_high": 0x09,
    "last_count": 0x0A,
    "band_window": 0x0B,
    "trim_multiple": 0x0C,
    "window_sum": 0x0D,
    "calibrations": 0x0E,
    "release_code": 0x0F,
}

STATES = ("BIAS_WAIT", "DCO_START", "BAND_SEARCH", "TRIM", "BAND_STEP", "CONFIRM", "ACQUIRE",
          "BOOST", "RATIO", "TRACK", "STANDBY", "WAKE", "FAULT", "RELEASE_TRIM")

STATUS_BITS = ("lock", "ref_fault", "trim_fault", "ref_lost", "dco_fault", "calibrated",
               "dco_enable", "divider_run")
REF_LOST_SEEN = 1 << 14


def decode_status(word):
    if not 0 <= word < 1 << 16:
        raise ValueError(f"status word {word!r} is not 16 bits")
    status = {name: (word >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}
    code = (word >> 8) & 0xF
    if code >= len(STATES):
        raise ValueError(f"status word {word:#06x} holds no state ({code})")
    status["state"] = STATES[code]
    status["failures"] = (word >> 12) & 0x3
    status["ref_lost_seen"] = (word >> 14) & 1
    if word >> 15:
        raise ValueError(f"status word {word:#06x} sets reserved bits")
    return status
