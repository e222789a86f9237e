import math
import os
import sys

from virga_trim.measure import window_average
from waveform import read_waveforms

COLUMNS = ("v(vdds)", "i(vma)", "i(vmb)", "off_drop", "kick")
RAMPS = (("fast", "startup_fast.txt"), ("slow", "startup_slow.txt"))

SUPPLY_TRIGGER = 1.62      # V, lowest supply of the specification
BAND = 0.05                # within 5% of the settled value
SETTLED_DELAY = 1e-3       # s after the end of the ramp
SETTLED_WINDOW = 100e-6    # s, centred on that moment
DEAD_CURRENT = 10e-9       # A, an output below this has not started
FAIL_US = 1e6


def ramp_end(time, supply):
    final = supply[-1]
    if final < SUPPLY_TRIGGER - 1e-3:
        raise ValueError(f"the supply ends at {final:g} V, below {SUPPLY_TRIGGER} V")
    return time[supply >= final - 1e-9][0], final


def settle_moment(time, current, settled):
    """Last entry into the band around the settled value, or None if it never stays."""
    if settled < DEAD_CURRENT:
        return None
    outside = abs(current - settled) > BAND * settled
    if not outside.any():
        return time[0]
    last = outside.nonzero()[0][-1]
    if last == len(time) - 1:
        return None

    # interpolate onto the band edge that was crossed
    edge = settled * (1 + BAND if current[last] > settled else 1 - BAND)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return time[last] + fraction * (time[last + 1] - time[last])


def ramp_moments(waveforms):
    """Moment the ramp passes the trigger, taken from the ramp itself, and the settled moment."""
    end, vdd = ramp_end(waveforms["time"], waveforms["v(vdds)"])
    return end * SUPPLY_TRIGGER / vdd, end + SETTLED_DELAY


def ramp_figures(waveforms):
    time = waveforms["time"]
    start, settled_at = ramp_moments(waveforms)

    settled = []
    moments = []
    for name in ("i(vma)", "i(vmb)"):
        current = waveforms[name]
        value = window_average(time, current, settled_at - SETTLED_WINDOW / 2, settled_at + SETTLED_WINDOW / 2)
        settled.append(value)
        moment = settle_moment(time, current, value)

        # an output that only enters the band inside the settled window never settled
        if moment is not None and moment > settled_at - SETTLED_WINDOW / 2:
            moment = None
        moments.append(moment)

    if None in moments:
        return FAIL_US, settled
    return max(0.0, max(moments) - start) * 1e6, settled


def peak_current(waveforms):
    """Highest current on either pin from the moment the ramp passes the trigger."""
    time = waveforms["time"]
    start, _ = ramp_moments(waveforms)
    after = time >= start
    if not after.any():
        raise ValueError(f"the record ends at {time[-1]:g} s, before the ramp passes {SUPPLY_TRIGGER} V")
    return max(waveforms["i(vma)"][after].max(), waveforms["i(vmb)"][after].max())


def settled_level(waveforms, name):
    """A start-up block level, averaged over the settled window."""
    _, settled_at = ramp_moments(waveforms)
    return window_average(waveforms["time"], waveforms[name],
                          settled_at - SETTLED_WINDOW / 2, settled_at + SETTLED_WINDOW / 2)


def startup_figures(directory):
    times = {}
    peaks = {}
    drops = {}
    kicks = {}
    settled = []
    for ramp, name in RAMPS:
        waveforms = read_waveforms(os.path.join(directory, name), COLUMNS)
        times[ramp], values = ramp_figures(waveforms)
        settled.extend(values)
        peaks[ramp] = peak_current(waveforms)
        drops[ramp] = settled_level(waveforms, "off_drop")
        kicks[ramp] = settled_level(waveforms, "kick")

    figures = {f"{ramp}_us": value for ramp, value in times.items()}
    figures["settled_low_na"] = min(settled) * 1e9
    figures["settled_high_na"] = max(settled) * 1e9
    for ramp, value in peaks.items():
        figures[f"peak_{ramp}_na"] = value * 1e9
    for ramp, value in drops.items():
        figures[f"off_drop_{ramp}_v"] = value
    figures["off_drop_v"] = max(drops.values())
    for ramp, value in kicks.items():
        figures[f"kick_{ramp}_v"] = value
    figures["kick_v"] = max(kicks.values())
    return figures


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    for name, value in startup_figures(directory).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
