"""Measurements on ngspice waveforms: recovered bits, the conditioned eye and supply energy."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or a measurement that cannot be trusted."""


# WAVEFORM FILES

def read_wrdata(path, required=(), scale="time"):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    axis = columns.get(scale)
    if axis is None:
        raise MeasureError(f"{path}: no {scale} column")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return columns


# EDGES AND SAMPLES

def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated; direction is 'rise', 'fall' or 'both'."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    elif direction != "both":
        raise ValueError(direction)
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def sample(t, v, times):
    """v at the given times; a time outside the record is an error, never an extrapolation."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(times, t, v)


def decode_nibbles(t, rck, nibble, vdd, window=None):
    """Bits of the retimer's nibbles, q0 first, sampled at each falling edge of rck.

    nibble is the list of waveforms q0, q1, q2, q3. window = (start, stop) keeps the edges inside it.
    """
    edges = crossings(t, rck, vdd / 2, "fall")
    if window is not None:
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size == 0:
        raise MeasureError("rck has no falling edge in the window")
    levels = np.array([sample(t, q, edges) > vdd / 2 for q in nibble])
    return levels.T.reshape(-1).astype(np.int8)


# BIT COMPARISON

def compare_bits(sent, received, offset):
    """Errors and bits compared when received[offset + k] is sent bit k, in order, over the whole overlap."""
    sent = np.asarray(sent, dtype=np.int8)
    received = np.asarray(received, dtype=np.int8)
    if offset < 0:
        raise MeasureError("negative offset")
    count = min(len(sent), len(received) - offset)
    if count <= 0:
        raise MeasureError("nothing to compare")
    errors = int(np.count_nonzero(sent[:count] != received[offset:offset + count]))
    return errors, count


# CONDITIONED EYE

def conditioned_height(values, bits, previous, thresholds, groups):
    """Twice the smaller distance of the ones and zeros from the threshold that the previous bit selects.

    thresholds is (low, high) per sample or one pair; groups labels each sample's strobe edge. The worst over
    both previous-bit conditions and every group is returned, in the unit of values.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits).astype(bool)
    previous = np.asarray(previous).astype(bool)
    groups = np.asarray(groups)
    low = np.broadcast_to(np.asarray(thresholds[0], dtype=float), values.shape)
    high = np.broadcast_to(np.asarray(thresholds[1], dtype=float), values.shape)
    if not (values.shape == bits.shape == previous.shape == groups.shape):
        raise MeasureError("samples, bits, previous bits and groups differ in length")
    if bits.all() or not bits.any():
        raise MeasureError("the pattern has no ones or no zeros")
    threshold = np.where(previous, high, low)
    margin = np.where(bits, values - threshold, threshold - values)
    worst = None
    for group in np.unique(groups):
        for condition in (False, True):
            chosen = (groups == group) & (previous == condition)
            if not chosen.any():
                continue
            distance = margin[chosen].min()
            worst = distance if worst is None else min(worst, distance)
    return 2.0 * worst


def eye_width(t, v, times, bits, previous, thresholds, groups, ui, step=0.5e-12):
    """Span of sampling offsets around the given times over which the conditioned height stays positive, in UI."""
    def height(offset):
        return conditioned_height(sample(t, v, np.asarray(times) + offset), bits, previous, thresholds, groups)

    if height(0.0) <= 0:
        return 0.0
    edges = []
    for sign in (-1.0, 1.0):
        inside, h_inside = 0.0, height(0.0)
        while True:
            offset = inside + sign * step
            if abs(offset) > ui:
                raise MeasureError("the eye stays open over more than a UI each side")
            h = height(offset)
            if h <= 0:
                edges.append(inside + (offset - inside) * h_inside / (h_inside - h))
                break
            inside, h_inside = offset, h
    return (edges[1] - edges[0]) / ui


# ENERGY

def energy(t, volts, amps, start, stop):
    """Energy delivered by a supply over [start, stop]: the integral of volts * amps, amps flowing out of it."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the energy window lies outside the record")
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    power = np.interp(grid, t, np.broadcast_to(volts, t.shape) * amps)
    return float(np.trapezoid(power, grid))
