"""Receiver model: its parameter file, the Icarus runner, and the parameters from block records."""

import math
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quirnel.spectrum import RecordError, fit_tones

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "quirnel_rx.sv", ROOT / "model" / "quirnel_rx_batch.sv")

PHASES = 4
CODES = 16
MID_CODE = 8
KINDS = ("c1", "mix", "c2")  # the three switches of a phase, in the order of a switch line
STEP_TARGET = 10e-12  # model step, about a sixth of an LO edge
GRID = 2048  # points of the conductance waveforms over one LO period
SETTLE = 100e-9
WINDOW = 100e-9
OFFSET = 10e6
AMPLITUDE = 5e-3  # open circuit, as rx_gain's tones
GAIN_FREQUENCY = 10e6  # where bbamp_gain takes the complex gain per code
NEIGHBOURS = 16  # as quirnel.tones
EVERY = 2  # model steps a recorded sample
SCALARS = ("flo", "steps", "step_fs", "rs", "cblock", "rtie", "rm", "rn", "c1", "c2",
           "cvg_cm", "cvg_diff", "amp_gain", "amp_pole1", "amp_pole2", "grid")


# TRIM WORD

def trim_word(codes):
    """20-bit trim word from (code0, code1, code2, code3, gain code), or a word passed through."""
    if isinstance(codes, (int, np.integer)):
        if not 0 <= int(codes) < 1 << 20:
            raise ValueError(f"trim word {codes} is not 20 bits")
        return int(codes)
    codes = [int(code) for code in codes]
    if len(codes) != PHASES + 1 or any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"a code set is four delay codes and a gain code, each 0 to 15: {codes}")
    return sum(code << (4 * field_index) for field_index, code in enumerate(codes))


def trim_codes(word):
    return tuple((int(word) >> (4 * k)) & 0xF for k in range(PHASES + 1))


# PARAMETER FILE

@dataclass
class Params:
    scalars: dict
    trim_step: list  # s per code, phases 0 to 3
    gain_code: list  # (G, C) of the Q amplifier's feedback at each code
    switch: np.ndarray  # conductance, [kind c1/mix/c2][phase][grid point over one LO period]
    gate: np.ndarray  # gate voltages of swbank's conductance table, rising
    conductance: np.ndarray  # [kind][phase][gate voltage]
    notes: list = field(default_factory=list)  # comment lines, written at the top

    @property
    def period(self):
        return self.scalars["steps"] * self.scalars["step_fs"] * 1e-15


def step_grid(flo):
    """Steps per LO period and the step in whole fs, the period as close to 1/flo as fs allow."""
    period_fs = 1e15 / flo
    steps = max(16, round(period_fs * 1e-15 / STEP_TARGET))
    return steps, round(period_fs / steps)


def write_params(path, params):
    switch = np.asarray(params.switch, dtype=float)
    grid = int(params.scalars["grid"])
    if switch.shape != (len(KINDS), PHASES, grid):
        raise ValueError(f"switch waveforms of shape {switch.shape}, expected {(len(KINDS), PHASES, grid)}")
    with open(path, "w") as handle:
        for note in params.notes:
            handle.write(f"# {note}\n")
        handle.write("quirnel_rx_params 1\n")
        for name in SCALARS:
            value = params.scalars[name]
            if name in ("steps", "step_fs", "grid"):
                handle.write(f"{name} {int(value)}\n")
            else:
                handle.write(f"{name} {value:.9e}\n")
        for k in range(PHASES):
            handle.write(f"trim_step {k} {params.trim_step[k]:.9e}\n")
        for code in range(CODES):
            conductance, capacitance = params.gain_code[code]
            handle.write(f"gain_code {code} {conductance:.9e} {capacitance:.9e}\n")
        for j in range(grid):
            values = " ".join(f"{value:.6e}" for value in switch[:, :, j].ravel())
            handle.write(f"switch {j} {values}\n")
        for n, gate in enumerate(params.gate):
            values = " ".join(f"{value:.6e}" for value in params.conductance[:, :, n].ravel())
            handle.write(f"conductance {gate:.6f} {values}\n")
        handle.write("end\n")


def read_params(path):
    """The parameter file as the model reads it, with the same refusals."""
    scalars, trim_step, gain_code, rows, table = {}, {}, {}, [], []
    header = ended = False
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            break
        name, numbers = words[0], words[1:]
        try:
            values = [float(word) for word in numbers]
        except ValueError as error:
            raise RecordError(f"{path}: unreadable number in {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: number that is not finite in {line.strip()!r}")
        if not header:
            if name != "quirnel_rx_params" or values != [1.0]:
                raise RecordError(f"{path}: first item must be 'quirnel_rx_params 1'")
            header = True
            continue
        if name in SCALARS:
            if len(values) != 1:
                raise RecordError(f"{path}: '{name}' takes 1 number")
            if name in scalars:
                raise RecordError(f"{path}: '{name}' appears twice")
            if not values[0] > 0:
                raise RecordError(f"{path}: '{name}' must be positive")
            scalars[name] = values[0]
        elif name == "trim_step":
            if len(values) != 2 or values[0] not in range(PHASES) or int(values[0]) in trim_step:
                raise RecordError(f"{path}: bad trim_step line {line.strip()!r}")
            trim_step[int(values[0])] = values[1]
        elif name == "gain_code":
            if len(values) != 3 or values[0] not in range(CODES) or int(values[0]) in gain_code:
                raise RecordError(f"{path}: bad gain_code line {line.strip()!r}")
            if not values[1] > 0 or values[2] < 0:
                raise RecordError(f"{path}: gain_code {int(values[0])} needs G > 0 and C >= 0")
            gain_code[int(values[0])] = (values[1], values[2])
        elif name == "switch":
            if len(values) != 1 + len(KINDS) * PHASES or values[0] != len(rows):
                raise RecordError(f"{path}: switch line out of order or of the wrong width: {line.strip()[:40]!r}")
            if min(values[1:]) < 0:
                raise RecordError(f"{path}: negative conductance")
            rows.append(values[1:])
        elif name == "conductance":
            if len(values) != 1 + len(KINDS) * PHASES:
                raise RecordError(f"{path}: conductance line of the wrong width: {line.strip()[:40]!r}")
            if table and values[0] <= table[-1][0]:
                raise RecordError(f"{path}: conductance table's gate voltage does not rise")
            if min(values[1:]) < 0:
                raise RecordError(f"{path}: negative conductance")
            table.append(values)
        elif name == "end":
            if numbers:
                raise RecordError(f"{path}: words after 'end'")
            ended = True
        else:
            raise RecordError(f"{path}: unknown item '{name}'")
    if not header:
        raise RecordError(f"{path}: empty")
    if not ended:
        raise RecordError(f"{path}: no 'end' line")
    missing = [name for name in SCALARS if name not in scalars]
    missing += [f"trim_step {k}" for k in range(PHASES) if k not in trim_step]
    missing += [f"gain_code {code}" for code in range(CODES) if code not in gain_code]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    if len(rows) != scalars["grid"]:
        raise RecordError(f"{path}: {len(rows)} switch lines for a grid of {int(scalars['grid'])}")
    if len(table) < 2:
        raise RecordError(f"{path}: no conductance table")
    switch = np.array(rows).T.reshape(len(KINDS), PHASES, len(rows))
    table = np.array(table)
    return Params(scalars, [trim_step[k] for k in range(PHASES)],
                  [gain_code[code] for code in range(CODES)], switch,
                  table[:, 0], table[:, 1:].T.reshape(len(KINDS), PHASES, len(table)))


# PHASE TIMING

def fold_period(time, value, period, start, grid=GRID):
    """Mean of a periodic record over whole periods from start, on `grid` points of one period.

    Position 0 of the grid is the record's time 0 modulo the period, so waveforms folded from
    one record keep their relative timing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    first = math.ceil(start / period - 1e-9)
    last = math.floor(time[-1] / period + 1e-9)
    if time.size < 2 or last - first < 1 or time[0] > first * period:
        raise RecordError(f"no whole LO period between {start:.4g} s and the record's end {time[-1]:.4g} s")
    points = (np.arange(first, last)[:, None] + np.arange(grid)[None, :] / grid) * period
    return np.interp(points.ravel(), time, value).reshape(points.shape).mean(axis=0)


def switch_waveforms(gates, gate, conductance):
    """Conductance of every switch over one period from its phase's gate voltage over that period.

    gates[phase][point]; gate and conductance are swbank's table, conductance[kind][phase][n].
    Outside the table the end values hold.
    """
    gates = np.asarray(gates, dtype=float)
    if gates.ndim != 2 or gates.shape[0] != PHASES:
        raise ValueError("one gate waveform a phase is needed")
    waves = np.empty((len(KINDS), PHASES, gates.shape[1]))
    for kind in range(len(KINDS)):
        for k in range(PHASES):
            waves[kind, k] = np.interp(gates[k], gate, conductance[kind, k])
    return waves


def receiver_timing(params, time, lo, start=SETTLE):
    """params with its phase timing replaced by a receiver transient's own LO gate waveforms.

    time and lo[0..3] are the record of v(xdut.lo0) .. v(xdut.lo3); the trim steps, the
    amplifier and the banks stay as characterised. The LO must run at the parameters' fLO.
    """
    period = 1 / params.scalars["flo"]
    grid = int(params.scalars["grid"])
    gates = np.array([fold_period(time, wave, period, start, grid) for wave in lo])
    for k, wave in enumerate(gates):
        if np.ptp(wave) < 0.5 * np.max(params.gate):
            raise RecordError(f"lo{k} does not swing over the switch's range")
    return Params(dict(params.scalars), list(params.trim_step), list(params.gain_code),
                  switch_waveforms(gates, params.gate, params.conductance), params.gate.copy(),
                  params.conductance.copy(), params.notes + ["phase timing from a receiver transient"])


# RUNNER

@dataclass
class Evaluation:
    codes: tuple  # code0 to code3 and the gain code
    flo: float  # the model's own LO, steps * step_fs
    offset: float
    amplitude: float
    time: np.ndarray
    i: np.ndarray  # bbi_p - bbi_n
    q: np.ndarray
    pin_time: np.ndarray
    pin: np.ndarray  # rf pin voltage against vcm


class Runner:
    """The model compiled once in a folder, evaluated on batches of trim code sets in one vvp call."""

    def __init__(self, folder, params_path):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params_path = Path(params_path).resolve()
        self.params = read_params(self.params_path)
        self.binary = self.folder / "quirnel_rx.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise RecordError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")

    def evaluate(self, code_sets, offset=OFFSET, amplitude=AMPLITUDE, length=SETTLE + WINDOW):
        """One tone transient of `length` from en rising for each code set, in one vvp call."""
        words = [trim_word(codes) for codes in code_sets]
        if not words:
            raise ValueError("no code set to evaluate")
        with tempfile.TemporaryDirectory(dir=self.folder) as scratch:
            jobs = Path(scratch) / "jobs.txt"
            out = Path(scratch) / "out.txt"
            jobs.write_text("".join(f"{word:05x} {offset:.9e} {amplitude:.9e}\n" for word in words))
            done = subprocess.run(["vvp", "-n", str(self.binary), f"+quirnel_params={self.params_path}",
                                   f"+jobs={jobs}", f"+out={out}", f"+length_ns={length * 1e9:.6f}", f"+every={EVERY}"],
                                  capture_output=True, text=True, cwd=scratch)
            if done.returncode != 0 or "quirnel_rx" in done.stdout and "fatal" in done.stdout.lower():
                raise RecordError(f"vvp failed: {(done.stdout + done.stderr).strip()[-2000:]}")
            return read_batch(out, len(words))


def read_batch(path, expected):
    """The batch testbench's record: 'flo', then per job a 'job' line and its samples, then 'done'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("flo ") or lines[-1] != f"done {expected}":
        raise RecordError(f"{path}: not a complete batch of {expected} jobs")
    flo = float(lines[0].split()[1])
    starts = [n for n, line in enumerate(lines) if line.startswith("job ")]
    if len(starts) != expected:
        raise RecordError(f"{path}: {len(starts)} jobs, {expected} expected")
    evaluations = []
    for number, begin in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines) - 1
        _, _, word, offset, amplitude = lines[begin].split()
        try:
            data = np.array([line.split() for line in lines[begin + 1:end]], dtype=float)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable samples in job {number}") from error
        if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 16 or not np.all(np.isfinite(data)):
            raise RecordError(f"{path}: job {number} has no usable samples")
        step = data[1, 0] - data[0, 0]
        # The pin voltage of a line is solved at the start of the step that ends at its time.
        evaluations.append(Evaluation(trim_codes(int(word, 16)), flo, float(offset), float(amplitude),
                                      data[:, 0], data[:, 1], data[:, 2], data[:, 0] - step / EVERY, data[:, 3]))
    return evaluations


# MEASUREMENT

def _exact_tones(time, value, frequencies, start, length):
    """Least-squares tones at frequencies that need not be whole cycles in the window."""
    inside = (time >= start) & (time <= start + length)
    if np.count_nonzero(inside) < 8:
        raise RecordError("too few samples in the window")
    t = time[inside] - start
    columns = [np.ones_like(t), t / length]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * time[inside]), -np.sin(2 * math.pi * frequency * time[inside])]
    solution, _, _, _ = np.linalg.lstsq(np.column_stack(columns), value[inside], rcond=None)
    return [complex(solution[2 + 2 * k], solution[3 + 2 * k]) for k in range(len(frequencies))]


def tone_gains(evaluation, start=SETTLE, length=WINDOW):
    """Complex gains of I and Q at flo + offset against that component of the pin voltage."""
    offset = evaluation.offset
    fit_i = fit_tones(evaluation.time, evaluation.i, [offset], start, length, neighbours=NEIGHBOURS)
    fit_q = fit_tones(evaluation.time, evaluation.q, [offset], start, length, neighbours=NEIGHBOURS)
    flo = evaluation.flo
    harmonics = [flo + offset, flo - offset, 2 * flo + offset, 2 * flo - offset, 3 * flo + offset, 3 * flo - offset]
    pin = _exact_tones(evaluation.pin_time, evaluation.pin, harmonics, start, length)[0]
    if abs(pin) == 0:
        raise RecordError("no tone on the model's rf pin")
    return fit_i.amplitudes[0] / pin, fit_q.amplitudes[0] / pin
