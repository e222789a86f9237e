import math
import os
import sys

import numpy as np

from virga_trim.measure import window_average
from waveform import read_waveforms

BITS = 5
CODES = 1 << BITS
TRIM_COLUMNS = tuple(f"v(t{k})" for k in range(BITS))
COLUMNS = TRIM_COLUMNS + ("i(vma)", "i(vmb)")

NOMINAL = 100e-9           # A
FIXED_UNITS = 29           # units on at code 0
READ_DELAY = 50e-6         # s, least wait after a code change
READ_WINDOW = 20e-6        # s, averaged at the end of each code
DEAD_CURRENT = 10e-9       # A, an output below this has not started
FAIL_PCT = 999.0


def code_segments(waveforms):
    """First and last sample time of each applied code, from the trim source levels."""
    time = waveforms["time"]
    levels = np.array([waveforms[name] for name in TRIM_COLUMNS])
    high = levels.max()
    if high <= 0:
        raise ValueError("no trim bit is ever driven high")

    # samples on an edge belong to no code
    at_rail = ((levels < 0.1 * high) | (levels > 0.9 * high)).all(axis=0)
    weights = (1 << np.arange(BITS))[:, None]
    codes = ((levels > high / 2) * weights).sum(axis=0)

    segments = {}
    previous = None
    for k in at_rail.nonzero()[0]:
        code = int(codes[k])
        if code != previous:
            if code in segments:
                raise ValueError(f"code {code} is applied twice")
            segments[code] = [time[k], time[k]]
            previous = code
        else:
            segments[code][1] = time[k]
    return segments


def code_currents(waveforms):
    segments = code_segments(waveforms)
    missing = sorted(set(range(CODES)) - set(segments))
    if missing:
        raise ValueError(f"codes {missing} were never applied")

    time = waveforms["time"]
    currents = {"i(vma)": np.zeros(CODES), "i(vmb)": np.zeros(CODES)}
    for code in range(CODES):
        first, last = segments[code]
        if last - READ_WINDOW < first + READ_DELAY:
            raise ValueError(f"code {code} is held {(last - first) * 1e6:.1f} us, too short to read")
        for name, values in currents.items():
            values[code] = window_average(time, waveforms[name], last - READ_WINDOW, last)
    return currents["i(vma)"], currents["i(vmb)"]


def trim_figures(output_a, output_b):
    if min(output_a.min(), output_b.min()) < DEAD_CURRENT:
        return {
            "reach_down_pct": -FAIL_PCT,
            "reach_up_pct": -FAIL_PCT,
            "max_step_pct": FAIL_PCT,
            "min_step_pct": -FAIL_PCT,
        }

    # RANGE AND STEPS
    steps = np.concatenate((np.diff(output_a), np.diff(output_b))) / NOMINAL * 100
    figures = {
        "reach_down_pct": (NOMINAL - max(output_a[0], output_b[0])) / NOMINAL * 100,
        "reach_up_pct": (min(output_a[-1], output_b[-1]) - NOMINAL) / NOMINAL * 100,
        "max_step_pct": abs(steps).max(),
        "min_step_pct": steps.min(),
    }

    # BIT WEIGHTS
    # The unit is taken from the fixed units at code 0, so a bit built with the
    # wrong number of units reads that number.
    for output, suffix in ((output_a, ""), (output_b, "b")):
        unit = output[0] / FIXED_UNITS
        for k in range(BITS):
            figures[f"bit{k}{suffix}_units"] = (output[1 << k] - output[0]) / unit
    return figures


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    waveforms = read_waveforms(os.path.join(directory, "trimdac.txt"), COLUMNS)
    for name, value in trim_figures(*code_currents(waveforms)).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
