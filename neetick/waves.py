# ------------------------------------------------------------------------------
# waves.py  Waveform reading, threshold crossings and periods
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that can't give the asked-for measurement."""


# ---------------------------------------------------------------- reading
def read_wrdata(path, names):
    """Read an ngspice wrdata file written with 'set wr_singlescale' and 'set wr_vecnames'.

    Returns (time, {name: values}). Every name must be present and every
    row complete, otherwise WaveError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}: first line is not a wrdata header with time first")
    columns = [column.lower() for column in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(values) != len(columns):
            raise WaveError(f"{path}:{number}: {len(values)} values where the header has {len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, columns.index(name.lower())] for name in names}


# ---------------------------------------------------------------- crossings
def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation.

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge is rise, fall or both, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value need the same length, two points or more")
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def periods(time, value, level, edge="rise"):
    """Successive periods between crossings of one edge."""
    return np.diff(crossings(time, value, level, edge))


def frequency(time, value, level, start, cycles=None):
    """Mean frequency over whole cycles of rising crossings after start.

    cycles limits how many periods are averaged; all that follow start by default.
    """
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[: cycles + 1]
    if edges.size < 3:
        raise WaveError(f"fewer than two whole cycles after {start:.4g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges, window):
    """For each reference edge, feedback minus reference time of the nearest feedback edge.

    Positive means the feedback edge came late. A reference edge with no
    feedback edge within window seconds is an error, because lock can't be
    judged without it.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise WaveError("no edges to compare")
    if feedback_edges.size == 1:
        nearest = np.full_like(reference_edges, feedback_edges[0])
    else:
        place = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, feedback_edges.size - 1)
        before, after = feedback_edges[place - 1], feedback_edges[place]
        nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    error = nearest - reference_edges
    if np.any(np.abs(error) > window):
        worst = float(np.max(np.abs(error)))
        raise WaveError(f"a reference edge has no feedback edge within {window:.3g} s (worst {worst:.3g} s)")
    return error


def finite(number, what):
    """number as a float, or WaveError where it is missing or not finite."""
    try:
        value = float(number)
    except (TypeError, ValueError):
        raise WaveError(f"{what} is not a number: {number!r}") from None
    if not math.isfinite(value):
        raise WaveError(f"{what} is not finite")
    return value
