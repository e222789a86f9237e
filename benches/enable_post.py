import math
import os
import sys

import numpy as np

from startup_post import settle_moment
from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(ens)", "v(vdds)", "i(vsup)", "i(vma)", "i(vmb)")
CASES = ("low_2u", "low_1m", "ramp")

LOWEST_SUPPLY = 1.62       # V, lowest supply of the specification
SUPPLY_TOLERANCE = 1e-3    # V
LEVEL_TOLERANCE = 0.01     # share of the supply that counts as a settled EN level
LOW_READ = 1e-3            # s of EN low before the power-down reads
LOW_SLACK = 1e-6           # s, allowed for the edges
WINDOW = 100e-6            # s, every average
SETTLED_DELAY = 1e-3       # s after EN rises, for a macro that was never on
DEAD_CURRENT = 10e-9       # A, an output below this was not running
FAIL_US = 1e6


def crossings(enable, threshold):
    """Sample indices after which EN crosses the threshold upwards and downwards."""
    high = (enable > threshold).astype(int)
    edges = np.diff(high)
    return (edges == 1).nonzero()[0], (edges == -1).nonzero()[0]


def cross_time(time, values, index, threshold):
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def enable_moments(waveforms):
    """Start of the low stretch, last moment before the rising edge starts, the rise itself, and
    whether the macro was on before (EN fell) or held off from power-on."""
    time = waveforms["time"]
    supply = waveforms["v(vdds)"]
    enable = waveforms["v(ens)"]
    vdd = supply[-1]
    if vdd < LOWEST_SUPPLY - SUPPLY_TOLERANCE:
        raise ValueError(f"the supply ends at {vdd:g} V, below {LOWEST_SUPPLY} V")
    threshold = vdd / 2
    rises, falls = crossings(enable, threshold)
    if enable[-1] < vdd * (1 - LEVEL_TOLERANCE):
        raise ValueError("EN does not end high")

    # EN follows the supply ramp up when the macro runs first, so the last rise is the one
    if falls.size > 1 or rises.size == 0 or (falls.size == 1 and falls[0] > rises[-1]):
        raise ValueError(f"{falls.size} falls and {rises.size} rises of EN, expected one low stretch")
    rise_index = rises[-1]
    rise = cross_time(time, enable, rise_index, threshold)
    quiet = (enable[:rise_index + 1] <= vdd * LEVEL_TOLERANCE).nonzero()[0]
    if quiet.size == 0:
        raise ValueError("EN never settles low")
    edge = time[quiet[-1]]

    if falls.size == 1:
        low_start = cross_time(time, enable, falls[0], threshold)
        was_on = True
    else:
        low_start = time[(supply >= vdd - 1e-9).nonzero()[0][0]]
        was_on = False
    if low_start >= edge:
        raise ValueError("EN rises before the supply is up")
    return low_start, edge, rise, was_on


def power_down(waveforms):
    """Supply current and the worse output magnitude over the last 100 us of EN low, or None
    when EN was low for less than 1 ms."""
    time = waveforms["time"]
    low_start, edge, _, _ = enable_moments(waveforms)
    if edge - low_start < LOW_READ - LOW_SLACK:
        return None
    start = edge - WINDOW
    supply = -window_average(time, waveforms["i(vsup)"], start, edge)
    leak = max(abs(window_average(time, waveforms[name], start, edge)) for name in ("i(vma)", "i(vmb)"))
    return supply, leak


def restart(waveforms):
    """Time from EN rising until both outputs stay within 5% of their settled value, and the
    highest pin current from that moment."""
    time = waveforms["time"]
    low_start, _, rise, was_on = enable_moments(waveforms)

    after = time >= rise
    peak = max(waveforms["i(vma)"][after].max(), waveforms["i(vmb)"][after].max())

    # the value before EN fell, or 1 ms after EN rises for a macro that was never on
    if was_on:
        window = (low_start - WINDOW, low_start)
        if window[0] < time[0]:
            raise ValueError("the record starts too late to read the outputs before EN falls")
        latest = time[-1]
    else:
        settled_at = rise + SETTLED_DELAY
        window = (settled_at - WINDOW / 2, settled_at + WINDOW / 2)
        latest = window[0]
    if window[1] > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the read at {window[1]:g} s")

    moments = []
    for name in ("i(vma)", "i(vmb)"):
        current = waveforms[name]
        settled = window_average(time, current, *window)
        moment = settle_moment(time[after], current[after], settled)
        if moment is not None and moment > latest:
            moment = None
        moments.append(moment)

    if None in moments:
        return FAIL_US, peak
    return max(0.0, max(moments) - rise) * 1e6, peak


def enable_figures(directory):
    figures = {}
    supplies = {}
    leaks = {}
    times = {}
    peaks = {}
    for case in CASES:
        waveforms = read_waveforms(os.path.join(directory, f"enable_{case}.txt"), COLUMNS)
        times[case], peaks[case] = restart(waveforms)
        low = power_down(waveforms)
        if low is not None:
            supplies[case], leaks[case] = low
    if not supplies:
        raise ValueError(f"no case holds EN low for {LOW_READ * 1e3:g} ms")

    for case, value in supplies.items():
        figures[f"supply_{case}_na"] = value * 1e9
    figures["supply_na"] = max(supplies.values()) * 1e9
    for case, value in leaks.items():
        figures[f"leak_{case}_na"] = value * 1e9
    figures["leak_na"] = max(leaks.values()) * 1e9
    for case, value in times.items():
        figures[f"time_{case}_us"] = value
    figures["time_us"] = max(times.values())
    for case, value in peaks.items():
        figures[f"peak_{case}_na"] = value * 1e9
    figures["peak_na"] = max(peaks.values()) * 1e9
    return figures


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    for name, value in enable_figures(directory).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
