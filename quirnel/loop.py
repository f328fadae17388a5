"""Loop gain and phase margin of the baseband amplifiers from the ota_loop records."""

import math
import os
import sys

import numpy as np

AMPLIFIERS = ("i", "q")
CODES = (0, 8, 15)  # gain codes of the Q amplifier; the I amplifier stays at 8
MODES = {"dm": -1, "cm": 1}
COPIES = {copy: (copy % 4, "none" if copy < 4 else "full") for copy in range(8)}  # copy: (held phase, load)
LATCH_LIMIT = 0.1  # volts from vcm; an amplifier node farther away is in the latched state
INJECTION_TOLERANCE = 1e-6


class LoopError(ValueError):
    """A record that is missing, empty, garbled, or a loop with no unity-gain crossing."""


# READING

def read_lines(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise LoopError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise LoopError(f"{path}: unreadable number or ragged rows") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise LoopError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value that is not finite")
    return header, data


def read_complex_table(path):
    """Read an ngspice AC wrdata file (wr_singlescale, wr_vecnames), each vector as re and im columns."""
    header, data = read_lines(path)
    if len(header) < 3 or (len(header) - 1) % 2:
        raise LoopError(f"{path}: no frequency and re, im pairs in the header")
    names = header[1::2]
    if names != header[2::2]:
        raise LoopError(f"{path}: columns are not re and im pairs")
    if data.shape[0] < 2:
        raise LoopError(f"{path}: too short")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency does not increase")
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def read_levels(path):
    """Read the operating-point record, one row of values under one row of names."""
    header, data = read_lines(path)
    if data.shape[0] != 1:
        raise LoopError(f"{path}: {data.shape[0]} rows, one expected")
    return dict(zip(header, data[0]))


def pick(vectors, name, path):
    if name not in vectors:
        raise LoopError(f"{path}: no vector {name}")
    return vectors[name]


# OPERATING POINT

def check_levels(levels, path):
    """Every virtual ground and output near vcm, else the operating point is the latched one."""
    for copy in COPIES:
        vcm = pick(levels, f"v(x{copy}.vcm)", path)
        for amplifier in AMPLIFIERS:
            for side in "pn":
                for name in (f"v(x{copy}.vg{amplifier}_{side})", f"v(o{copy}_{amplifier}{side})"):
                    offset = pick(levels, name, path) - vcm
                    if abs(offset) > LATCH_LIMIT:
                        raise LoopError(f"{path}: {name} is {offset:+.3f} V from vcm, not the working state")


# LOOP GAIN

def tian(return_voltage, probe_voltage, probe_current):
    """Loop gain from the two injections at one break.

    return_voltage and probe_voltage are the driving (out) and driven (fb) sides with a unit
    voltage injected between them. probe_current is the current from out to fb with a unit
    current injected into out. T = (Tv Ti - 1) / (Tv + Ti + 2), positive for negative feedback.
    """
    voltage_gain = -return_voltage / probe_voltage
    current_gain = (1 - probe_current) / probe_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def loop_gains(folder, amplifier, mode, code):
    """T(f) of one amplifier in one mode at one gain code, for each copy."""
    sign = MODES[mode]
    base = os.path.join(folder, f"loop_{amplifier}_{mode}")
    voltage_path, current_path = f"{base}_v_code{code}.data", f"{base}_i_code{code}.data"
    frequency, voltage_run = read_complex_table(voltage_path)
    current_frequency, current_run = read_complex_table(current_path)
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency):
        raise LoopError(f"{base}: the two injections have different frequencies")
    gains = {}
    for copy in COPIES:
        def side(run, path, name, letter):
            return pick(run, name.format(copy=copy, amp=amplifier, side=letter), path)

        def half(run, path, name):
            return (side(run, path, name, "p") + sign * side(run, path, name, "n")) / 2

        # the probe sources hold fb - out at exactly 1 on the p side and at sign on the n side
        for letter, expected in (("p", 1), ("n", sign)):
            injected = (side(voltage_run, voltage_path, "v(x{copy}.fb{amp}_{side})", letter)
                        - side(voltage_run, voltage_path, "v(o{copy}_{amp}{side})", letter))
            if np.max(np.abs(injected - expected)) > INJECTION_TOLERANCE:
                raise LoopError(f"{voltage_path}: copy {copy}, side {letter} does not carry the {mode} injection")
        out = half(voltage_run, voltage_path, "v(o{copy}_{amp}{side})")
        fb = half(voltage_run, voltage_path, "v(x{copy}.fb{amp}_{side})")
        # the probe source sits with its positive node on fb, so its current flows fb to out
        current = -half(current_run, current_path, "i(v.x{copy}.vprobe_{amp}{side})")
        if np.any(fb == 0) or np.any(current == 0):
            raise LoopError(f"{base}: copy {copy} has no injected signal")
        gains[copy] = tian(out, fb, current)
    return frequency, gains


def phase_margin(frequency, gain):
    """Smallest margin over every downward unity-gain crossing, its frequency, and |T| at the lowest frequency."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("loop gain is not finite or is zero")
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise LoopError(f"loop phase is {np.angle(gain[0], deg=True):.1f} deg at the lowest frequency, not negative feedback")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise LoopError("loop gain never falls through 0 dB")
    angle = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    results = []
    for k in crossings:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        crossing = log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])
        lag = angle[k] + share * (angle[k + 1] - angle[k])
        results.append((180 + lag, 10 ** crossing))
    margin, crossing = min(results)
    return margin, crossing, magnitude[0]


def margins(folder):
    """Margin, crossing and low-frequency gain of every state: mode, amplifier, copy and gain code."""
    states = {}
    for code in CODES:
        levels_path = os.path.join(folder, f"op_levels_code{code}.data")
        check_levels(read_levels(levels_path), levels_path)
        for mode in MODES:
            for amplifier in AMPLIFIERS:
                frequency, gains = loop_gains(folder, amplifier, mode, code)
                for copy, gain in gains.items():
                    try:
                        states[mode, amplifier, copy, code] = phase_margin(frequency, gain)
                    except LoopError as error:
                        raise LoopError(f"{mode} loop of amplifier {amplifier}, copy {copy}, code {code}: {error}") from error
    return states


def figures(states):
    """Worst margins of both modes, with the crossing of the worst differential state and the lowest DC loop gain,
    then the worst margins at each gain code."""
    worst = {mode: min((states[key], key) for key in states if key[0] == mode) for mode in MODES}
    (dm_margin, dm_crossing, _), _ = worst["dm"]
    (cm_margin, _, _), _ = worst["cm"]
    dc_gain = min(states[key][2] for key in states if key[0] == "dm")
    result = {
        "pm_deg": dm_margin,
        "cm_pm_deg": cm_margin,
        "ugf_mhz": dm_crossing / 1e6,
        "dc_loop_gain_db": 20 * math.log10(dc_gain),
    }
    for code in CODES:
        for mode, name in (("dm", "pm"), ("cm", "cm_pm")):
            result[f"{name}_code{code}_deg"] = min(states[key][0] for key in states if key[0] == mode and key[3] == code)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.loop RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        states = margins(argv[1])
    except LoopError as error:
        print(f"ota_loop: {error}", file=sys.stderr)
        return 1
    print("mode amp code phase load  margin (deg)  crossing (MHz)  low-frequency gain (dB)")
    for (mode, amplifier, copy, code), (margin, crossing, gain) in sorted(states.items()):
        phase, load = COPIES[copy]
        print(f"{mode:4s} {amplifier:3s} {code:4d} {phase:5d} {load:4s} {margin:12.2f} {crossing / 1e6:15.2f} {20 * math.log10(gain):14.2f}")
    for name, value in figures(states).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
