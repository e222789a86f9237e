import math
import os
import sys

from startup_post import peak_current, ramp_figures
from waveform import read_waveforms

COLUMNS = ("v(vdds)", "i(vma)", "i(vmb)")


def fast_ramp_figures(directory):
    waveforms = read_waveforms(os.path.join(directory, "startup_fast.txt"), COLUMNS)
    fast_us, settled = ramp_figures(waveforms)
    return {
        "fast_us": fast_us,
        "settled_low_na": min(settled) * 1e9,
        "settled_high_na": max(settled) * 1e9,
        "peak_fast_na": peak_current(waveforms) * 1e9,
    }


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    for name, value in fast_ramp_figures(directory).items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
