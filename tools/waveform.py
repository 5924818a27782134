"""Reading the waveforms that the benches write with wrdata, refusing anything short, garbled or out of order."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """The waveform can't be read or can't be measured: the run yields no figure."""


def read(path, names, min_rows=10):
    """Return {name: array} for the scale and each named vector, checked as the module says."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    header = lines[0].split()
    want = [n.lower() for n in names]
    if [h.lower() for h in header] != want:
        raise WaveformError(f"{path}: columns {header}, expected {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(want):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(want)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise WaveformError(f"{path}: the scale {header[0]} does not rise on every row")
    return {name: data[:, i] for i, name in enumerate(want)}


def window(t, y, start, end, min_points=3):
    """Samples of y with start <= t <= end; refuses a window the waveform does not cover."""
    if start < t[0] or end > t[-1] or end <= start:
        raise WaveformError(f"window {start:.4g}..{end:.4g} s outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    mask = (t >= start) & (t <= end)
    if mask.sum() < min_points:
        raise WaveformError(f"window {start:.4g}..{end:.4g} s holds {mask.sum()} points, {min_points} needed")
    return y[mask]


def rising_edges(t, y, level):
    """Times at which y crosses level going up, interpolated between samples."""
    above = y > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return [t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx]


def falling_edges(t, y, level):
    """Times at which y crosses level going down."""
    return rising_edges(t, -y, -level)
