import math
import os
import sys

import numpy as np

from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(stepb)", "i(vma)", "v(stepa)", "i(vmb)")
ORDERS = (("b", "v(stepb)", "i(vma)"), ("a", "v(stepa)", "i(vmb)"))

STEP_THRESHOLD = 1e-3      # V, the stepped source has left its level
BASELINE_WINDOW = 20e-6    # s, averaged just before the step
WINDOW = 100e-6            # s, charge counted after the step
DEAD_CURRENT = 10e-9       # A, a held output below this has not started
FAIL_FC = 999.0
FAIL_NA = 999.0


def step_moment(time, source):
    """First sample at which the stepped source has left its starting level."""
    moved = np.abs(source - source[0]) > STEP_THRESHOLD
    if not moved.any():
        raise ValueError("the stepped source never moves")
    return time[moved.nonzero()[0][0] - 1]


def absolute_integral(time, values, start, end):
    """Integral of |values| over [start, end], with the waveform linear between samples."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(points, time, values)

    total = 0.0
    for k in range(len(points) - 1):
        width = points[k + 1] - points[k]
        left, right = samples[k], samples[k + 1]
        if left * right >= 0:
            total += width * (abs(left) + abs(right)) / 2
        else:
            # split the interval where the line crosses zero
            total += width * (left * left + right * right) / (2 * (abs(left) + abs(right)))
    return total


def order_figures(time, source, current):
    """Charge and peak deviation of the held output after the step, and the charge of the
    same length before it against the same baseline."""
    at = step_moment(time, source)
    if at - BASELINE_WINDOW - WINDOW < time[0]:
        raise ValueError(f"the step at {at:g} s leaves no quiet window before it")
    if at + WINDOW > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:g} s, before {at + WINDOW:g} s")

    baseline = window_average(time, current, at - BASELINE_WINDOW, at)
    if abs(baseline) < DEAD_CURRENT:
        return FAIL_FC, FAIL_NA, FAIL_FC

    deviation = current - baseline
    charge = absolute_integral(time, deviation, at, at + WINDOW)
    after = (time >= at) & (time <= at + WINDOW)
    peak = np.abs(deviation[after]).max()
    quiet = absolute_integral(time, deviation, at - BASELINE_WINDOW - WINDOW, at - BASELINE_WINDOW)
    return charge * 1e15, peak * 1e9, quiet * 1e15


def isolation_figures(directory):
    waveforms = read_waveforms(os.path.join(directory, "isolation.txt"), COLUMNS)
    time = waveforms["time"]
    figures = {}
    for order, source, current in ORDERS:
        charge, peak, quiet = order_figures(time, waveforms[source], waveforms[current])
        figures[f"charge_{order}_fc"] = charge
        figures[f"peak_{order}_na"] = peak
        figures[f"quiet_{order}_fc"] = quiet
    figures["charge_fc"] = max(figures["charge_a_fc"], figures["charge_b_fc"])
    figures["peak_na"] = max(figures["peak_a_na"], figures["peak_b_na"])
    return figures


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    for name, value in isolation_figures(directory).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
