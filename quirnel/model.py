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
SCALARS = ("flo", "steps", "step_fs", "rs", "cblock", "rtie", "rm", "rn", "c_rf", "c_z", "c_y", "c1", "c2",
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


def receiver_timing(params, time, lo, start=SETTLE, flo=None):
    """params with its phase timing replaced by a receiver transient's own LO gate waveforms.

    time and lo[0..3] are the record of v(xdut.lo0) .. v(xdut.lo3); the trim steps, the
    amplifier and the banks stay as characterised. The LO runs at flo, by default the
    parameters' own fLO, and the model's step grid follows it.
    """
    scalars = dict(params.scalars)
    if flo is not None:
        steps, step_fs = step_grid(flo)
        scalars.update(flo=flo, steps=steps, step_fs=step_fs)
    period = 1 / scalars["flo"]
    grid = int(scalars["grid"])
    gates = np.array([fold_period(time, wave, period, start, grid) for wave in lo])
    for k, wave in enumerate(gates):
        if np.ptp(wave) < 0.5 * np.max(params.gate):
            raise RecordError(f"lo{k} does not swing over the switch's range")
    return Params(scalars, list(params.trim_step), list(params.gain_code),
                  switch_waveforms(gates, params.gate, params.conductance), params.gate.copy(),
                  params.conductance.copy(),
                  params.notes + [f"phase timing from a receiver transient at fLO {scalars['flo'] / 1e9:g} GHz"])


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


# PARAMETERS FROM BLOCK RECORDS

def node_capacitances(switch, rm, rn):
    """Capacitance of rf, z and y from the switch deck's AC runs with every switch off.

    z and y lag rf through Rm and Rn by omega C R; rf keeps the rest of the total.
    """
    omega = 2 * math.pi * switch["lag_frequency"]
    c_z = switch["lag_z"] / (omega * rm)
    c_y = switch["lag_y"] / (omega * rn)
    c_rf = switch["c_total"] - c_z - c_y
    for name, value in (("c_rf", c_rf), ("c_z", c_z), ("c_y", c_y)):
        if not value > 0:
            raise RecordError(f"node capacitance {name} reads {value}")
    return {"c_rf": c_rf, "c_z": c_z, "c_y": c_y}


def switch_table(records, delta):
    """swbank's conductance against gate voltage, and Rm, Rn and the rf tie.

    records[k] is phase k's gate sweep (gate, c1, mix, c2, rm, rn, supply), source at vcm and rf
    delta above it. Leakage reads as a tiny conductance of either sign and is clipped at zero.
    """
    if len(records) != PHASES:
        raise RecordError(f"{len(records)} switch sweeps, one a phase needed")
    gate = records[0]["gate"]
    if gate.size < 8 or np.any(np.diff(gate) <= 0):
        raise RecordError("the switch sweep's gate voltage does not rise")
    conductance = np.empty((len(KINDS), PHASES, gate.size))
    for k, record in enumerate(records):
        if record["gate"].shape != gate.shape or np.any(record["gate"] != gate):
            raise RecordError(f"phase {k}'s sweep has other gate voltages")
        for kind, name in enumerate(KINDS):
            conductance[kind, k] = np.clip(record[name], 0, None)
        if not np.all(np.diff(conductance[:, k, gate > gate[-1] / 2], axis=-1) > 0):
            raise RecordError(f"phase {k}'s conductance does not rise with its gate above half supply")
    rm = float(np.median([record["rm"][-1] for record in records]))
    rn = float(np.median([record["rn"][-1] for record in records]))
    rtie = float(delta / np.median([record["supply"][0] for record in records]))
    for name, value in (("rm", rm), ("rn", rn), ("rtie", rtie)):
        if not value > 0:
            raise RecordError(f"{name} reads {value}")
    return gate, conductance, {"rm": rm, "rn": rn, "rtie": rtie}


def bank_capacitances(banks):
    """C1, C2, and each virtual ground's capacitance to ground and across, from the banks deck."""
    c1, c2, total, diff, c2_side = (banks[name] for name in ("c1", "c2", "vg_total", "vg_diff", "vg_c2"))
    cm = total - diff - c2_side
    for name, value in (("c1", c1), ("c2", c2), ("vg_diff", diff), ("vg_cm", cm)):
        if not value > 0:
            raise RecordError(f"bank capacitance {name} reads {value}")
    return {"c1": c1, "c2": c2, "cvg_cm": cm, "cvg_diff": diff}


def feedback_network(amp):
    """Rf || Cf at mid code as conductance and capacitance, and the amplifier's input capacitance."""
    omega = 2 * math.pi * amp["frequency"]
    conductance = amp["feedback_real"]
    capacitance = amp["feedback_imag"] / omega
    input_capacitance = (amp["input_imag"] - amp["feedback_imag"]) / omega
    if not conductance > 0 or not capacitance > 0 or input_capacitance < 0:
        raise RecordError(f"feedback network reads G = {conductance} S, C = {capacitance} F, "
                          f"input {input_capacitance} F")
    return conductance, capacitance, input_capacitance


def open_loop_at(frequency, response, at):
    """|H| at one frequency of a sweep, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:.4g} Hz is outside the open-loop sweep")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(np.abs(response))))


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_fit(frequency, response, floor=3.0):
    """A0, f1 and f2 of A0 / ((1 + jf/f1)(1 + jf/f2)) fitted to the open loop where |H| > floor.

    Above that the feedforward through Cf takes over the measured ratio, which no two-pole
    amplifier has. The fit weighs log magnitude and phase (radians) alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    used = np.abs(response) > floor
    if np.count_nonzero(used) < 10 or not used[0]:
        raise RecordError("too few open-loop points above the fit's floor")
    used &= np.cumsum(~used) == 0
    f, h = frequency[used], response[used]
    if abs(np.angle(h[0])) > math.radians(5):
        raise RecordError("the open-loop sweep starts above the first pole")
    gain = abs(h[0])
    corner = f[np.argmin(np.abs(np.abs(h) - gain / math.sqrt(2)))]
    best = None
    for scale in np.geomspace(0.5, 2, 41):
        pole1 = corner * scale
        for pole2 in np.geomspace(f[-1] / 10, f[-1] * 1000, 321):
            error = np.log(two_pole(f, gain, pole1, pole2) / h)
            score = float(np.mean(error.real ** 2 + error.imag ** 2))
            if best is None or score < best[0]:
                best = (score, pole1, pole2)
    score, pole1, pole2 = best
    if pole2 >= f[-1] * 999:
        raise RecordError("the open loop shows no second pole")
    return {"amp_gain": gain, "amp_pole1": pole1, "amp_pole2": pole2, "fit_rms": math.sqrt(score),
            "fit_top": float(f[-1])}


def gain_code_table(points, conductance, capacitance, frequency=GAIN_FREQUENCY):
    """The Q amplifier's feedback at each code: Rf || Cf at mid code scaled by bbamp_gain's ratio.

    The closed-loop gain follows the feedback impedance, so code c takes the mid-code admittance
    divided by G(c) / G(8), exact at the table's frequency.
    """
    omega = 2 * math.pi * frequency
    middle = complex(conductance, omega * capacitance)
    table = []
    for code in range(CODES):
        admittance = middle * points[MID_CODE] / points[code]
        if not admittance.real > 0 or admittance.imag < 0:
            raise RecordError(f"gain code {code} gives a feedback admittance of {admittance}")
        table.append((admittance.real, admittance.imag / omega))
    return table


def centroid(wave, period):
    """Time of a pulse train's weight over one period, by its fundamental."""
    wave = np.asarray(wave, dtype=float)
    phase = np.angle(np.sum(wave * np.exp(2j * math.pi * np.arange(wave.size) / wave.size)))
    return (phase % (2 * math.pi)) / (2 * math.pi) * period


def clock_timing(records, flo, gate, conductance, grid=GRID, settle=2):
    """Mid-code gate waveforms over one period, and each phase's delay per code.

    records maps the codes 0, 8 and 15 to clock records (time, v(lo0) .. v(lo3)); the step is
    the movement of the mixer switch's conductance centroid from code 0 to 15, over 15.
    """
    period = 1 / flo
    folded = {}
    for code in (0, MID_CODE, 15):
        if code not in records:
            raise RecordError(f"no clock record at code {code}")
        record = records[code]
        folded[code] = np.array([fold_period(record["time"], record[f"v(lo{k})"], period, settle * period, grid)
                                 for k in range(PHASES)])
    steps = []
    for k in range(PHASES):
        mixer = conductance[KINDS.index("mix"), k]
        early = centroid(np.interp(folded[0][k], gate, mixer), period)
        late = centroid(np.interp(folded[15][k], gate, mixer), period)
        shift = (late - early + period / 2) % period - period / 2
        steps.append(shift / 15)
    return folded[MID_CODE], steps


def conduction_duty(wave):
    """A switch's conductance over the period as a share of its peak, the width it conducts."""
    wave = np.asarray(wave, dtype=float)
    return float(np.mean(wave) / np.max(wave))
