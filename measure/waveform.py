"""Reading ngspice wrdata files."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure: missing, truncated or garbled input, or no answer in it."""


def read(path, names, tstop):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    Fails unless every name is there, every value is a finite number and the run reached tstop.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, no waveform")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is no column header")
    wanted = [name.lower() for name in names]
    if absent := [name for name in wanted if name not in header]:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not math.isclose(time[-1], tstop, rel_tol=1e-3) and time[-1] < tstop:
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {tstop:.4g} s")
    columns = {"time": time}
    columns |= {name: data[:, header.index(name)] for name in wanted}
    return columns


def report(compute):
    """Print the figures that compute returns as name = value lines; exit status 1, and no figure, when it fails.

    A text value, such as the name of a pair of nodes, is printed as name: text, which is no figure.
    """
    try:
        found = compute()
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name}: {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0


def seconds(text):
    """A SPICE number with its scale letter, such as 40u or 1.5m."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scales[suffix]
    return float(text)
