import math
import os
import sys

import numpy as np

from startup_post import FAIL_US, settle_moment
from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(vdds)", "i(vma)", "i(vmb)")
OUTPUTS = (("a", "i(vma)"), ("b", "i(vmb)"))
CASES = ("off_0u5", "off_2u", "off_10u", "off_50u", "off_200u",
         "dip_0v3", "dip_0v6", "dip_1v0", "dip_1v3")

LOWEST_SUPPLY = 1.62       # V, lowest supply of the specification
SUPPLY_TOLERANCE = 1e-3    # V, below the final supply counts as interrupted
BEFORE_WINDOW = 100e-6     # s, averaged just before the supply falls
READ_DELAY = 1e-3          # s after the supply is back
READ_WINDOW = 100e-6       # s, centred on that moment
DEAD_CURRENT = 10e-9       # A, an output below this had not started
FAIL_RATIO = 0.0
UNITS = {"recovery": "_us", "peak": "_na", "before_low": "_na"}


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
    fall = up[0] + falls[0]
    back = up[0] + rises[0] + 1
    return fall, back


def return_moment(time, supply, fall, back):
    """Moment the supply passes the lowest supply on its way back, on the source's own ramp."""
    bottom = fall + int(np.argmin(supply[fall:back + 1]))
    if supply[bottom] >= LOWEST_SUPPLY:
        raise ValueError(f"the supply only falls to {supply[bottom]:g} V")
    above = (supply[bottom:] >= LOWEST_SUPPLY - 1e-9).nonzero()[0]
    if above.size == 0:
        raise ValueError(f"the supply does not pass {LOWEST_SUPPLY} V on its way back")
    k = bottom + above[0]
    fraction = (LOWEST_SUPPLY - supply[k - 1]) / (supply[k] - supply[k - 1])
    return time[k - 1] + min(fraction, 1.0) * (time[k] - time[k - 1])


def case_figures(waveforms):
    """Ratios 1 ms after the supply is back, recovery time and pin peak from the moment it passes 1.62 V."""
    time = waveforms["time"]
    supply = waveforms["v(vdds)"]
    fall, back = interruption(time, supply)
    start = return_moment(time, supply, fall, back)
    read_at = time[back] + READ_DELAY
    if read_at + READ_WINDOW / 2 > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the read at {read_at:g} s")

    figures = {}
    befores = []
    moments = []
    after = time >= start
    for output, name in OUTPUTS:
        current = waveforms[name]
        before = window_average(time, current, time[fall] - BEFORE_WINDOW, time[fall])
        value = window_average(time, current, read_at - READ_WINDOW / 2, read_at + READ_WINDOW / 2)
        alive = before >= DEAD_CURRENT
        figures[f"ratio_{output}"] = value / before if alive else FAIL_RATIO
        moments.append(settle_moment(time[after], current[after], before) if alive else None)
        befores.append(before)

    if None in moments:
        figures["recovery"] = FAIL_US
    else:
        figures["recovery"] = max(0.0, max(moments) - start) * 1e6
    figures["peak"] = max(waveforms[name][after].max() for _, name in OUTPUTS) * 1e9
    figures["before_low"] = min(befores) * 1e9
    return figures


def interrupt_figures(directory):
    figures = {}
    for case in CASES:
        waveforms = read_waveforms(os.path.join(directory, f"interrupt_{case}.txt"), COLUMNS)
        for name, value in case_figures(waveforms).items():
            figures[f"{name}_{case}{UNITS.get(name, '')}"] = value

    def every(name):
        return [figures[f"{name}_{case}{UNITS.get(name, '')}"] for case in CASES]

    ratios = every("ratio_a") + every("ratio_b")
    figures["ratio_min"] = min(ratios)
    figures["ratio_max"] = max(ratios)
    figures["recovery_us"] = max(every("recovery"))
    figures["peak_na"] = max(every("peak"))
    figures["before_low_na"] = min(every("before_low"))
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
