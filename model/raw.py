# ngspice raw files

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file that is missing, cut short, garbled or lacks a trace."""


def read(path, names, plot=None):
    """Axis and {name: trace} of the named traces; the plot's name is checked when given."""
    path = Path(path)

    # Check the file before the reader sees it
    if not path.is_file():
        raise RawError(f"raw file {path} not found")
    if path.stat().st_size == 0:
        raise RawError(f"raw file {path} is empty")
    head = path.read_bytes()[:4096]
    if not (head.startswith(b"Title:") or head.startswith(b"Title :")):
        raise RawError(f"raw file {path} can't be read: it does not begin with a Title line")

    # Read the header, then the traces
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise RawError(f"raw file {path} can't be read: {error}") from error
    if not found:
        raise RawError(f"raw file {path} holds no complete plot (its header is cut short or missing)")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RawError(f"raw file {path} lacks {', '.join(missing)} (it holds {', '.join(found)})")
    try:
        raw = RawRead(path, traces_to_read=[found[name.lower()] for name in names], dialect="ngspice",
                      verbose=False)
        plotname = raw.get_raw_property("Plotname")
        points = int(raw.get_raw_property("No. Points"))
        axis = np.array(raw.get_axis())
        traces = {name: np.array(raw.get_wave(found[name.lower()])) for name in names}
    except Exception as error:
        raise RawError(f"raw file {path} can't be read: {error}") from error

    # Check the record itself
    if plot is not None and plotname.lower() != plot.lower():
        raise RawError(f"raw file {path} holds a plot of {plotname}, not {plot}")
    if points < 2 or any(len(trace) != points for trace in (axis, *traces.values())):
        raise RawError(f"raw file {path} holds {len(axis)} points where its header says {points}")
    for name, trace in (("the axis", axis), *traces.items()):
        if not np.all(np.isfinite(trace)):
            raise RawError(f"raw file {path} holds values of {name} that are not finite")
    axis = np.abs(axis) if np.iscomplexobj(axis) else axis
    if np.any(np.diff(np.real(axis)) < 0) or np.real(axis)[0] < 0:
        raise RawError(f"raw file {path} has an axis that is not rising from zero or above")
    return np.real(axis).astype(float), traces
