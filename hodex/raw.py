"""Reading ngspice raw files."""
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class RawFileError(Exception):
    """A raw file that is missing, cut short or lacks a trace."""


def read_traces(path, names):
    """Return time and the named traces of a transient raw file as arrays."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        traces = {"time": np.abs(raw.get_trace("time").get_wave())}
        for name in names:
            # node voltages are written as v(name), currents as i(name), other vectors by their own name
            key = next((k for k in (name.lower(), f"v({name.lower()})", f"i({name.lower()})") if k in available),
                       None)
            if key is None:
                raise RawFileError(f"{path}: no trace {name}")
            traces[name] = np.real(raw.get_trace(available[key]).get_wave())
    except (SpiceReadException, ValueError, IndexError, KeyError, EOFError) as error:
        raise RawFileError(f"{path}: unreadable ({error})") from error

    time = traces["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time axis is not increasing")
    return traces
