import math
import os
import sys

import numpy as np

from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(vdds)", "i(vma)", "i(vmb)")
CASES = ("off_0u5", "off_2u", "off_10u", "off_50u", "off_200u",
         "dip_0v3", "dip_0v6", "dip_1v0", "dip_1v3")

LOWEST_SUPPLY = 1.62       # V, lowest supply of the specification
SUPPLY_TOLERANCE = 1e-3    # V, below the final supply counts as interrupted
BEFORE_WINDOW = 100e-6     # s, averaged just before the supply falls
READ_DELAY = 1e-3          # s after the supply is back
READ_WINDOW = 100e-6       # s, centred on that moment
DEAD_CURRENT = 10e-9       # A, an output below this had not started
FAIL_RATIO = 0.0


def interruption(time, supply):
    """Moment the supply leaves its final value and moment it is back, from the source itself."""
    final = supply[-1]
    if final < LOWEST_SUPPLY - SUPPLY_TOLERANCE:
        raise ValueError(f"the supply ends at {final:g} V, below {LOWEST_SUPPLY} V")
    low = supply < final - SUPPLY_TOLERANCE
    up = (~low).nonzero()[0]
    if up.size == 0:
        raise ValueError("the supply never reaches its final value")

    # after the power-on ramp, exactly one stretch below the final value
    after_ramp = low[up[0]:]
    edges = np.diff(after_ramp.astype(int))
    falls = (edges == 1).nonzero()[0]
    rises = (edges == -1).nonzero()[0]
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise ValueError(f"{falls.size} interruptions of the supply, expected one")
    fall = time[up[0] + falls[0]]
    back = time[up[0] + rises[0] + 1]
    return fall, back


def case_ratio(waveforms):
    """Lower of the two outputs' ratios, read 1 ms after the supply is back against before it fell,
    and the lower output before it fell."""
    time = waveforms["time"]
    fall, back = interruption(time, waveforms["v(vdds)"])
    read_at = back + READ_DELAY
    if read_at + READ_WINDOW / 2 > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the read at {read_at:g} s")

    ratios = []
    befores = []
    for name in ("i(vma)", "i(vmb)"):
        current = waveforms[name]
        before = window_average(time, current, fall - BEFORE_WINDOW, fall)
        after = window_average(time, current, read_at - READ_WINDOW / 2, read_at + READ_WINDOW / 2)
        ratios.append(after / before if before >= DEAD_CURRENT else FAIL_RATIO)
        befores.append(before)
    return min(ratios), min(befores)


def interrupt_figures(directory):
    figures = {}
    befores = []
    for case in CASES:
        waveforms = read_waveforms(os.path.join(directory, f"interrupt_{case}.txt"), COLUMNS)
        figures[f"ratio_{case}"], before = case_ratio(waveforms)
        befores.append(before)
    ratios = list(figures.values())
    figures["ratio_min"] = min(ratios)
    figures["ratio_max"] = max(ratios)
    figures["before_low_na"] = min(befores) * 1e9
    return figures


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    figures = interrupt_figures(directory)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
