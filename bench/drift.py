#!/usr/bin/env python3
"""DCO drift over temperature at fixed lock codes."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402

TEMPERATURES_C = (-40.0, 27.0, 85.0, 125.0)
WORKERS = 2

MeasurementError = measure.MeasureError


def header_at(text, temperature):
    """The corner's header with its one .temp line set to temperature."""
    pattern = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the header holds {len(found)} .temp lines, not one")
    return pattern.sub(f".temp {temperature:g}", text)


def drift_figures(frequencies):
    """Spread over temperature and the moves from the calibration temperature, in Hz.

    frequencies maps temperature to frequency; the first entry is the calibration temperature."""
    if len(frequencies) < 2:
        raise MeasurementError("drift needs two temperatures or more")
    values = list(frequencies.values())
    if not all(value > 0 for value in values):
        raise MeasurementError("a frequency is not positive")
    start = values[0]
    return dict(spread=max(values) - min(values), up=max(values) - start, down=start - min(values))


def log(text):
    print(f"drift bench: {text}", file=sys.stderr, flush=True)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        netlist = measure.combined_netlist(os.environ["SIGNOFF_NETLIST"], workdir)
        own = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        log(f"environment: {error!r}")
        return 2

    # lock codes at the corner's own temperature, as the logic would calibrate there
    with ThreadPoolExecutor(WORKERS) as pool:
        codes = dco.find_codes_fast(str(header), netlist, workdir, dco.NOMINAL_HZ, pool)
        code = (codes["coarse"], codes["medium"], codes["fine"])
        text = header.read_text()
        order = [own] + [t for t in TEMPERATURES_C if t != own]
        headers = {}
        for temperature in order:
            path = workdir / f"header_{temperature:+.0f}C.spice"
            path.write_text(header_at(text, temperature))
            headers[temperature] = str(path)
        jobs = {t: pool.submit(dco.settled_run, headers[t], netlist, workdir, code) for t in order}
        frequencies = {t: jobs[t].result()[1]["frequency"] for t in order}

    moves = drift_figures(frequencies)
    log(f"lock codes coarse {code[0]} medium {code[1]} fine {code[2]} found at {own:g} C "
        f"(AC calibrated by two settled runs), then 15 ns settled runs at the same codes")
    for temperature, frequency in sorted(frequencies.items()):
        log(f"{temperature:+.0f} C: {frequency / 1e9:.6f} GHz")
    print(f"drift_spread_mhz = {moves['spread'] / 1e6:.6g}")
    print(f"drift_up_mhz = {moves['up'] / 1e6:.6g}")
    print(f"drift_down_mhz = {moves['down'] / 1e6:.6g}")
    for temperature, frequency in sorted(frequencies.items()):
        print(f"f_{'m' if temperature < 0 else ''}{abs(temperature):.0f}c_ghz = {frequency / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"drift bench: {error}", file=sys.stderr)
        sys.exit(1)
