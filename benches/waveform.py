import numpy as np


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time", *names]:
            raise ValueError(f"{path}: columns {header}, expected time and {list(names)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error

    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")

    columns = {"time": time}
    for k, name in enumerate(names):
        columns[name] = data[:, k + 1]
    return columns

