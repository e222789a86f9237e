import math
import os
import sys

import numpy as np

from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(force)", "i(vma1)", "i(vmb2)")

LOWEST = 0.3               # V
REFERENCE = 0.9            # V
HIGHEST = 1.3              # V
LEVEL_TOLERANCE = 1e-3     # V
READ_DELAY = 30e-6         # s, least wait after a step
READ_WINDOW = 20e-6        # s, averaged at the end of each level
DEAD_CURRENT = 10e-9       # A, an output below this has not started
FAIL_PCT = 999.0


def force_levels(time, force):
    """Voltage, first and last sample time of every flat part of the force."""
    levels = []
    first = 0
    for k in range(1, len(time) + 1):
        if k == len(time) or abs(force[k] - force[first]) > LEVEL_TOLERANCE / 10:
            if time[k - 1] - time[first] >= READ_DELAY + READ_WINDOW:
                levels.append((force[first], time[first], time[k - 1]))
            first = k
    return levels


def level_currents(waveforms):
    time = waveforms["time"]
    levels = [level for level in force_levels(time, waveforms["v(force)"])
              if LOWEST - LEVEL_TOLERANCE <= level[0] <= HIGHEST + LEVEL_TOLERANCE]
    voltages = np.array([level[0] for level in levels])
    for needed in (LOWEST, REFERENCE, HIGHEST):
        if not np.any(abs(voltages - needed) < LEVEL_TOLERANCE):
            raise ValueError(f"the force never holds {needed} V")

    currents = {"i(vma1)": [], "i(vmb2)": []}
    for _, first, last in levels:
        for name, values in currents.items():
            values.append(window_average(time, waveforms[name], last - READ_WINDOW, last))
    return voltages, np.array(currents["i(vma1)"]), np.array(currents["i(vmb2)"])


def deviation_pct(voltages, *outputs):
    reference = abs(voltages - REFERENCE) < LEVEL_TOLERANCE
    if reference.sum() != 1:
        raise ValueError(f"{reference.sum()} levels at {REFERENCE} V")

    worst = 0.0
    for current in outputs:
        at_reference = current[reference][0]
        if at_reference < DEAD_CURRENT:
            return FAIL_PCT
        worst = max(worst, abs(current - at_reference).max() / at_reference * 100)
    return worst


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    waveforms = read_waveforms(os.path.join(directory, "compliance.txt"), COLUMNS)
    value = deviation_pct(*level_currents(waveforms))
    if not math.isfinite(value):
        raise ValueError("deviation_pct is not finite")
    print(f"deviation_pct = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
