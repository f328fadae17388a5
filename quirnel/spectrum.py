"""Coherent tone measurement on transient records."""

import math

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty, short or unreadable."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, errors="replace") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if len(header) < 2 or not rows:
        raise RecordError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_columns(path, wanted):
    """read_table, keeping only the wanted columns, each of which must be there."""
    record = read_table(path)
    missing = [name for name in wanted if name not in record]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if len(record["time"]) < 2:
        raise RecordError(f"{path}: too short")
    return {name: record[name] for name in wanted}


def window(time, start, length):
    """Indices and end points of a window, checked against the record."""
    stop = start + length
    if length <= 0 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError(
            f"window {start:.4g} to {stop:.4g} s is not inside the record "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return start, min(stop, time[-1])


def amplitude(time, value, frequency, start, length):
    """Complex amplitude of one tone, v(t) = Re(A exp(j 2 pi f t)), over a coherent window.

    The product with exp(-j 2 pi f t) is integrated by the trapezoid rule on the
    simulator's own time points, so no resampling error enters.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size:
        raise RecordError("record too short")
    begin, end = window(time, start, length)
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    samples = np.interp(grid, time, value)
    phasor = samples * np.exp(-2j * math.pi * frequency * grid)
    integral = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))
    return 2 * integral / (end - begin)


def mean_value(time, value, start, length):
    """Time average over a window, by the same trapezoid rule."""
    return amplitude(time, value, 0.0, start, length).real / 2


def db(ratio):
    return 20 * math.log10(abs(ratio))


def image_rejection_db(a_i, a_q):
    """Wanted sideband A_I - jA_Q over the image A_I + jA_Q, in dB.

    Path k is sampled k T/4 after path 0, so Q leads I for a tone above fLO.
    A negative result means that I and Q are swapped.
    """
    wanted = abs(a_i - 1j * a_q)
    image = abs(a_i + 1j * a_q)
    if wanted == 0 and image == 0:
        raise RecordError("no signal on I or Q")
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / image)
