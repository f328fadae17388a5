"""Gain trim of the Q amplifier from the bbamp_gain records."""

import math
import os
import sys

import numpy as np

from quirnel.spectrum import RecordError
from quirnel.tones import need, read_params

CODES = range(16)
MID_CODE = 8
CURVE_CODES = {0: "0000", 8: "1000", 15: "1111"}  # code: g3 g2 g1 g0 in the curve file's name
WORKING_OFFSET = 0.1  # volts; an amplifier node farther from vcm is in the latched state


# READING

def read_points(path):
    """Complex gain per code from the 'code real imag' lines, every code exactly once."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != ["code", "real", "imag"]:
        raise RecordError(f"{path}: no 'code real imag' header")
    points = {}
    for words in lines[1:]:
        if len(words) != 3:
            raise RecordError(f"{path}: unreadable line {' '.join(words)!r}")
        try:
            code, real, imag = (float(word) for word in words)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable number in {' '.join(words)!r}") from error
        if code != round(code) or int(code) not in CODES:
            raise RecordError(f"{path}: {words[0]} is not a gain code")
        if int(code) in points:
            raise RecordError(f"{path}: code {int(code)} appears twice")
        gain = complex(real, imag)
        if not math.isfinite(abs(gain)) or gain == 0:
            raise RecordError(f"{path}: code {int(code)} has no usable gain")
        points[int(code)] = gain
    missing = [code for code in CODES if code not in points]
    if missing:
        raise RecordError(f"{path}: codes missing: {', '.join(map(str, missing))}")
    return points


def read_curve(path):
    """Frequency and complex gain of an AC sweep written by wrdata (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array(rows, dtype=float)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number or ragged rows") from error
    if len(header) != 3 or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise RecordError(f"{path}: not one complex vector against frequency")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: a value that is not finite, or frequency that does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# FIGURES

def decibels(gain):
    return 20 * math.log10(abs(gain))


def trim_figures(points):
    """Steps, range about mid code, span and the phase that the range moves."""
    level = [decibels(points[code]) for code in CODES]
    steps = np.diff(level)
    mid = level[MID_CODE]
    return {
        "step_min_db": float(np.min(steps)),
        "step_max_db": float(np.max(steps)),
        "low_end_db": level[0] - mid,
        "high_end_db": level[-1] - mid,
        "span_db": level[-1] - level[0],
        "monotonic": 1.0 if np.all(steps > 0) else 0.0,
        "phase_span_deg": math.degrees(np.angle(points[CODES[-1]] / points[CODES[0]])),
        "gain_mid_db": mid,
    }


def corner_frequency(frequency, gain):
    """Frequency where |gain| first falls 3 dB under its value at the lowest frequency."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise RecordError("a zero gain in the sweep")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level <= -10 * math.log10(2))[0]
    if below.size == 0:
        raise RecordError("the gain never falls by 3 dB in the sweep")
    k = below[0]
    if k == 0:
        raise RecordError("the sweep starts above the corner")
    target = -10 * math.log10(2)
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    log_frequency = np.log10(frequency)
    return 10 ** (log_frequency[k - 1] + share * (log_frequency[k] - log_frequency[k - 1]))


def bench_figures(folder):
    params = read_params(os.path.join(folder, "bbamp_gain.par"))
    offset, supply = need(params, "offset", "supply")
    if not offset < WORKING_OFFSET:
        raise RecordError(f"an amplifier node sits {offset:.3f} V from vcm, so the operating point is not the working one")
    points = read_points(os.path.join(folder, "bbamp_gain.data"))
    figures = trim_figures(points)
    for code, bits in CURVE_CODES.items():
        path = os.path.join(folder, f"bbamp_gain_curve_{bits}.data")
        try:
            figures[f"corner_code{code}_mhz"] = corner_frequency(*read_curve(path)) / 1e6
        except RecordError as error:
            raise RecordError(f"{path}: {error}") from error
    figures["supply_ma"] = supply * 1e3
    return points, figures


def write_table(path, points):
    """The complex gain per code for the receiver model, and the same against mid code."""
    mid = points[MID_CODE]
    with open(path, "w") as handle:
        handle.write("code,real,imag,gain_db,phase_deg,relative_db,relative_deg\n")
        for code in CODES:
            gain = points[code]
            handle.write(f"{code},{gain.real:.9e},{gain.imag:.9e},{decibels(gain):.6f},"
                         f"{math.degrees(np.angle(gain)):.6f},{decibels(gain) - decibels(mid):.6f},"
                         f"{math.degrees(np.angle(gain / mid)):.6f}\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.gain RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        points, figures = bench_figures(argv[1])
        write_table(os.path.join(argv[1], "bbamp_gain.csv"), points)
    except (RecordError, OSError) as error:
        print(f"bbamp_gain: {error}", file=sys.stderr)
        return 1
    print("code  gain (dB)  against mid (dB)  phase against mid (deg)")
    for code in CODES:
        relative = points[code] / points[MID_CODE]
        print(f"{code:4d} {decibels(points[code]):10.4f} {decibels(relative):17.4f} {math.degrees(np.angle(relative)):24.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
