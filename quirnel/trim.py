"""Production trim of the receiver's I/Q gain and phase codes."""

import argparse
import json
import math
import os
import subprocess
import sys
import time as clock

import numpy as np

from quirnel.gaincode import choose_code, read_gain_table
from quirnel.spectrum import RecordError, db, fit_tones, image_rejection_db, read_table
from quirnel.tones import NEIGHBOURS

CODES = range(16)
MID_CODE = 8
PHASES = 4
N_MAX_CEILING = 3
GAP_MARGIN_PS = 1.0  # gap kept free at the chosen code against mismatch of the step
OFFSET = 10e6  # tone at fLO + OFFSET
START = 100e-9
LENGTH = 100e-9
MAX_STEPS = 24  # accepted single-code moves of the phase search
MAX_ROUNDS = 4  # gain checks and phase searches in turn
RATIO_LIMIT_DB = 6.0  # an I/Q ratio beyond this is a broken channel, not a receiver


class TrimError(RuntimeError):
    """The procedure cannot trim this part."""


# LO BANDS
# An I/Q width error is a fixed time, so the I/Q ratio that it makes grows with fLO, while the gain
# code's correction does not. Each band gets its own code and the application loads the code of the
# band that holds its LO through rxctl's trim_in and load. The two lower bands are trimmed at their
# middles and the 0.8 to 0.925 GHz band at the binding rows' 0.9 GHz. Near 1 GHz the width error itself
# grows with fLO at slow, where clkgen's divider latches do not settle within a clk2x half period, so
# the top band is trimmed at 0.975 GHz, above its middle, where the growth is fastest.

class Band:
    def __init__(self, low, high, flo):
        self.low, self.high, self.flo = low, high, flo

    @property
    def mhz(self):
        return round(self.flo / 1e6)

    @property
    def folder(self):
        """The tester's records of this band, inside the part's folder."""
        return f"flo-{self.mhz}"

    def describe(self):
        return f"{self.low / 1e9:g} to {self.high / 1e9:g} GHz, trimmed at fLO {self.flo / 1e9:g} GHz"


BANDS = (Band(0.4e9, 0.6e9, 0.5e9), Band(0.6e9, 0.8e9, 0.7e9), Band(0.8e9, 0.925e9, 0.9e9),
         Band(0.925e9, 1.0e9, 0.975e9))


def band_of(flo):
    """The band whose code the receiver runs at flo; an edge between two bands belongs to the upper one."""
    for band in reversed(BANDS):
        if band.low <= flo <= band.high:
            return band
    raise TrimError(f"fLO {flo / 1e9:g} GHz is outside the receiver's {BANDS[0].low / 1e9:g} to "
                    f"{BANDS[-1].high / 1e9:g} GHz")


# CODE SETS

class CodeSet:
    """Four delay codes (phase 0 to 3) and the Q amplifier's gain code."""

    def __init__(self, phases=(MID_CODE,) * PHASES, gain=MID_CODE):
        self.phases = tuple(int(code) for code in phases)
        self.gain = int(gain)
        if len(self.phases) != PHASES:
            raise ValueError(f"{len(self.phases)} delay codes, {PHASES} needed")

    @property
    def key(self):
        return self.phases + (self.gain,)

    def in_range(self):
        return all(code in CODES for code in self.key)

    def moved(self, phase, delta):
        phases = list(self.phases)
        phases[phase] += delta
        return CodeSet(phases, self.gain)

    def with_gain(self, gain):
        return CodeSet(self.phases, gain)

    def trim_word(self):
        """trim[19:0]: phase k on bits 4k+3 to 4k, the gain code on bits 19 to 16."""
        word = self.gain << 16
        for phase, code in enumerate(self.phases):
            word |= code << (4 * phase)
        return word

    def name(self):
        return "-".join(str(code) for code in self.key)

    def __eq__(self, other):
        return isinstance(other, CodeSet) and self.key == other.key

    def __hash__(self):
        return hash(self.key)

    def __repr__(self):
        return f"CodeSet(phases={self.phases}, gain={self.gain})"


# RECORDS AND TONES

class Record:
    """Differential I and Q baseband voltages against time."""

    def __init__(self, time, i, q):
        self.time = np.asarray(time, dtype=float)
        self.i = np.asarray(i, dtype=float)
        self.q = np.asarray(q, dtype=float)
        if self.time.size == 0:
            raise RecordError("empty record")
        if not (self.time.shape == self.i.shape == self.q.shape):
            raise RecordError("time, I and Q of unequal length")


def lo_average(time, value, flo):
    """The record's mean over the LO period that ends at each of its time points from one period on.

    On some mismatch samples the LO reaches one baseband pair at fLO by about 2 mV, and the fit's
    drift terms turn that line into a tone error near 0.4 dB. The mean removes fLO and every
    harmonic of it exactly.
    """
    if flo is None or not flo > 0:
        raise RecordError(f"no LO frequency for the record ({flo})")
    period = 1 / flo
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - time[0] < 2 * period:
        raise RecordError(f"record of {time[-1] - time[0]:.3g} s, under two LO periods")
    # the integral of the piecewise-linear record, exact at its own points, then read a period back
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    later = time >= time[0] + period
    back = time[later] - period
    index = np.clip(np.searchsorted(time, back, side="right") - 1, 0, time.size - 2)
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    partial = (back - time[index]) * (value[index] + slope * (back - time[index]) / 2)
    earlier = integral[index] + partial
    return time[later], (integral[later] - earlier) / period


def tone_of(time, value, flo, offset=OFFSET, start=START, length=LENGTH):
    """Complex amplitude at |offset| of one channel, the LO averaged out, with its offset and drift fitted."""
    frequency = abs(offset)
    averaged_time, averaged = lo_average(time, value, flo)
    fit = fit_tones(averaged_time, averaged, [frequency], start, length, neighbours=NEIGHBOURS)
    # the mean over the period before t passes a tone at f as sinc(f / fLO), half a period late
    turns = frequency / flo
    return fit.amplitudes[0] / (np.sinc(turns) * np.exp(-1j * math.pi * turns))


def tone(record, flo, offset=OFFSET, start=START, length=LENGTH):
    """Complex amplitudes (A_I, A_Q) at |offset| of a record taken at fLO flo."""
    return (tone_of(record.time, record.i, flo, offset, start, length),
            tone_of(record.time, record.q, flo, offset, start, length))


class Measurement:
    """I and Q amplitudes of one code set, after the tester's channel correction."""

    def __init__(self, codes, a_i, a_q):
        self.codes = codes
        self.a_i = a_i
        self.a_q = a_q
        if a_i == 0 or a_q == 0:
            raise RecordError(f"no tone on {'I' if a_i == 0 else 'Q'} at codes {codes.name()}")
        if abs(self.ratio_db) > RATIO_LIMIT_DB:
            raise RecordError(f"I/Q amplitude ratio {self.ratio_db:+.2f} dB at codes {codes.name()}")
        self.rejection_db = image_rejection_db(a_i, a_q)

    @property
    def ratio_db(self):
        """Q over I amplitude."""
        return db(self.a_q / self.a_i)

    @property
    def phase_deg(self):
        """I-to-Q phase, positive when Q leads."""
        return math.degrees(np.angle(self.a_q / self.a_i))

    @property
    def phase_error_deg(self):
        return self.phase_deg - 90.0


# TESTER CHANNEL CORRECTION

class ChannelCorrection:
    """The tester's Q channel gain over its I channel gain, divided out of every measured A_Q."""

    def __init__(self, factor, source):
        if factor == 0 or not np.isfinite(factor):
            raise TrimError(f"channel correction {factor} from {source}")
        if abs(db(factor)) > 3.0:
            raise TrimError(f"tester channels differ by {db(factor):+.2f} dB ({source}), beyond any correction")
        self.factor = complex(factor)
        self.source = source

    @classmethod
    def ideal(cls, device):
        return cls(1.0, f"ideal: the {device} device has no tester channel")

    @classmethod
    def from_exchanged(cls, normal, exchanged):
        """From (A_I, A_Q) read at one code set, and again with the tester's I and Q inputs exchanged.

        Normal: I = gI A_I, Q = gQ A_Q. Exchanged: I = gI A_Q, Q = gQ A_I. The product of the
        two Q readings over that of the two I readings is (gQ / gI) squared, and the root near 1
        is taken, as two tester channels never differ by half a turn.
        """
        (normal_i, normal_q), (swap_i, swap_q) = normal, exchanged
        if 0 in (normal_i, normal_q, swap_i, swap_q):
            raise TrimError("channel correction record without a tone on I or Q")
        factor = np.sqrt(complex(normal_q * swap_q / (normal_i * swap_i)))
        if factor.real < 0:
            factor = -factor
        return cls(factor, "record with the tester's I and Q inputs exchanged")

    @classmethod
    def from_reference(cls, reference):
        """From (A_I, A_Q) of one common reference fed to both tester inputs."""
        reference_i, reference_q = reference
        if reference_i == 0:
            raise TrimError("common reference record without a tone on I")
        return cls(reference_q / reference_i, "common reference on both tester inputs")

    def apply(self, a_i, a_q):
        return a_i, a_q / self.factor

    def describe(self):
        return f"{db(self.factor):+.3f} dB, {math.degrees(np.angle(self.factor)):+.3f} deg ({self.source})"


# DEVICES UNDER TEST
# A device sets code sets and returns one Record each. Its correction is a ChannelCorrection, or
# None where the tester channels were never characterised.

class Device:
    name = "device"
    correction = None
    offset = OFFSET
    flo = None  # the LO frequency of its records

    def records(self, code_sets):
        raise NotImplementedError


class ModelDevice(Device):
    """The real-number model through a runner, anchored to the transistors' mid-code I/Q ratio and phase.

    evaluate(code_sets, offset) returns one (time, I, Q) per code set at fLO flo. anchor() replaces the
    model's mid-code Q/I by the transistors' own, so the model supplies only the change that each code makes.
    """

    name = "model"

    def __init__(self, evaluate, flo, offset=OFFSET):
        self.evaluate = evaluate
        self.flo = flo
        self.offset = offset
        self.correction = ChannelCorrection.ideal("model")
        self.factor = None  # transistor Q/I over the model's, at mid codes
        self.model_mid = None

    def raw(self, code_sets):
        results = self.evaluate(list(code_sets), self.offset)
        if len(results) != len(code_sets):
            raise RecordError(f"the model returned {len(results)} records for {len(code_sets)} code sets")
        return [Record(*result) for result in results]

    def anchor(self, transistor_i, transistor_q):
        [record] = self.raw([CodeSet()])
        model_i, model_q = tone(record, self.flo, self.offset)
        self.model_mid = (model_i, model_q)
        self.factor = (transistor_q / transistor_i) / (model_q / model_i)

    def records(self, code_sets):
        if self.factor is None:
            raise TrimError("the model device is not anchored to the transistors")
        return [scaled_q(record, self.factor, self.flo, self.offset) for record in self.raw(code_sets)]


def scaled_q(record, factor, flo, offset=OFFSET, start=START, length=LENGTH):
    """The record with its fitted Q tone multiplied by factor, the rest of Q left as it is."""
    frequency = abs(offset)
    amplitude = tone_of(record.time, record.q, flo, offset, start, length)
    # a tone below fLO turns the other way at baseband, so its phase enters conjugated
    change = factor if offset > 0 else np.conj(factor)
    phasor = np.exp(2j * math.pi * frequency * record.time)
    q = record.q + np.real((change - 1) * amplitude * phasor)
    return Record(record.time, record.i, q)


class NgspiceDevice(Device):
    """One batch ngspice run a code set, from a deck template that holds the line {codes}.

    The deck writes its baseband nodes with wrdata to the file named by {record}.
    """

    name = "ngspice"

    def __init__(self, template, folder, flo, command=("ngspice", "-b"), offset=OFFSET):
        with open(template) as handle:
            self.template = handle.read()
        if "{codes}" not in self.template or "{record}" not in self.template:
            raise TrimError(f"{template}: no {{codes}} or {{record}} line")
        self.folder = folder
        self.flo = flo
        self.command = list(command)
        self.offset = offset
        self.correction = ChannelCorrection.ideal("ngspice")

    def records(self, code_sets):
        results = []
        for codes in code_sets:
            stem = f"trim_{codes.name()}"
            line = " ".join(f"code{phase}={code}" for phase, code in enumerate(codes.phases))
            deck = self.template.replace("{codes}", f".param {line} gaincode={codes.gain}")
            deck = deck.replace("{record}", f"{stem}.txt")
            with open(os.path.join(self.folder, f"{stem}.sp"), "w") as handle:
                handle.write(deck)
            with open(os.path.join(self.folder, f"{stem}.log"), "w") as log:
                status = subprocess.run(self.command + [f"{stem}.sp"], cwd=self.folder, stdout=log,
                                        stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise TrimError(f"ngspice failed at codes {codes.name()} (exit {status}, {stem}.log)")
            table = read_table(os.path.join(self.folder, f"{stem}.txt"))
            missing = [name for name in ("v(bbi_p)", "v(bbi_n)", "v(bbq_p)", "v(bbq_n)") if name not in table]
            if missing:
                raise RecordError(f"{stem}.txt: no column {', '.join(missing)}")
            results.append(Record(table["time"], table["v(bbi_p)"] - table["v(bbi_n)"],
                                  table["v(bbq_p)"] - table["v(bbq_n)"]))
        return results


class RecordNeeded(TrimError):
    """The tester has not measured a code set yet."""

    def __init__(self, codes, path):
        super().__init__(f"no record for codes {codes.name()}: measure it into {path}")
        self.codes = codes
        self.path = path


def read_tester_record(path):
    table = read_table(path)
    missing = [name for name in ("time", "i", "q") if name not in table]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return Record(table["time"], table["i"], table["q"])


class TesterDevice(Device):
    """Records from a tester in one folder, one file a code set.

    codes-P0-P1-P2-P3-G.txt holds the columns time, i and q at those codes. The channel correction
    comes from exchanged.txt (mid codes, the tester's I and Q inputs exchanged, beside the normal
    mid-code record) or reference.txt (one common reference on both inputs).
    """

    name = "tester"

    def __init__(self, folder, flo, offset=OFFSET, start=START, length=LENGTH):
        self.folder = folder
        self.flo = flo
        self.offset = offset
        exchanged = os.path.join(folder, "exchanged.txt")
        reference = os.path.join(folder, "reference.txt")
        if os.path.exists(exchanged):
            normal = tone(self.records([CodeSet()])[0], flo, offset, start, length)
            swapped = tone(read_tester_record(exchanged), flo, offset, start, length)
            self.correction = ChannelCorrection.from_exchanged(normal, swapped)
        elif os.path.exists(reference):
            self.correction = ChannelCorrection.from_reference(
                tone(read_tester_record(reference), flo, offset, start, length))
        else:
            self.correction = None

    def path(self, codes):
        return os.path.join(self.folder, f"codes-{codes.name()}.txt")

    def records(self, code_sets):
        results = []
        for codes in code_sets:
            path = self.path(codes)
            if not os.path.exists(path):
                raise RecordNeeded(codes, path)
            results.append(read_tester_record(path))
        return results


# NEIGHBOURING PHASE LIMITS

class PairLimits:
    """Largest code difference of each neighbouring pair (0-1, 1-2, 2-3, 3-0)."""

    def __init__(self, limits, reason):
        self.limits = [int(limit) for limit in limits]
        self.reason = reason

    @classmethod
    def from_gaps(cls, gaps_ps, step_ps, n_max):
        """floor((gap - 1 ps) / step) from this sample's mid-code gaps, never above n_max.

        A pair whose mid-code gap is already under 1 ps may not move at all.
        """
        if len(gaps_ps) != PHASES:
            raise TrimError(f"{len(gaps_ps)} gaps, {PHASES} needed")
        if not step_ps > 0:
            raise TrimError(f"trim step {step_ps} ps")
        if n_max not in range(N_MAX_CEILING + 1):
            raise TrimError(f"n_max {n_max} out of 0 to {N_MAX_CEILING}")
        limits = [max(0, min(n_max, math.floor((gap - GAP_MARGIN_PS) / step_ps))) for gap in gaps_ps]
        gaps = ", ".join(f"{gap:.2f}" for gap in gaps_ps)
        return cls(limits, f"mid-code gaps {gaps} ps, step {step_ps:.2f} ps, n_max {n_max}")

    @classmethod
    def from_n_max(cls, n_max):
        if n_max not in range(N_MAX_CEILING + 1):
            raise TrimError(f"n_max {n_max} out of 0 to {N_MAX_CEILING}")
        return cls([n_max] * PHASES, f"n_max {n_max}, no gaps of this sample")

    def permits(self, codes):
        phases = codes.phases
        return all(abs(phases[k] - phases[(k + 1) % PHASES]) <= self.limits[k] for k in range(PHASES))


def phase_gaps(time, waves, level, settle=0.0):
    """Smallest gap of each pair (fall of lo k to the next rise of lo k+1), in seconds, from the LO gate waveforms.

    Only pulses that start after settle count. A fall with no rise of the next phase before the
    record ends is skipped; one whose next phase rises only after a whole pulse is missing fails.
    """
    if len(waves) != PHASES:
        raise RecordError(f"{len(waves)} LO waveforms, {PHASES} needed")
    time = np.asarray(time, dtype=float)
    rises, falls = [], []
    for k, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        above = wave > level
        index = np.nonzero(above[1:] != above[:-1])[0]
        edges = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
        rising, falling = edges[above[index + 1]], edges[~above[index + 1]]
        rising, falling = rising[rising >= settle], falling[falling >= settle]
        if len(rising) < 3 or len(falling) < 3:
            raise RecordError(f"lo{k} shows fewer than three pulses after {settle:.3g} s")
        rises.append(rising)
        falls.append(falling)
    period = float(np.median(np.diff(rises[0])))
    gaps = []
    for k in range(PHASES):
        following = rises[(k + 1) % PHASES]
        pair = []
        for fall in falls[k]:
            near = following[np.abs(following - fall) < period / 2]
            if len(near):
                pair.append(near[0] - fall)
            elif fall + period / 2 < time[-1]:
                raise RecordError(f"lo{(k + 1) % PHASES} does not rise within half a period of a fall of lo{k}")
        if not pair:
            raise RecordError(f"no gap found between lo{k} and lo{(k + 1) % PHASES}")
        gaps.append(float(min(pair)))
    return gaps


# SEARCH

class Result:
    def __init__(self):
        self.before = None
        self.after = None
        self.gain_choice = None
        self.evaluations = 0
        self.seconds = 0.0
        self.stops = []  # what ended the phase search where a limit or range end did
        self.log = []

    @property
    def codes(self):
        return self.after.codes

    def report(self):
        lines = list(self.log)
        lines.append(f"rejection before trim {self.before.rejection_db:.2f} dB "
                     f"(ratio {self.before.ratio_db:+.3f} dB, phase {self.before.phase_deg:.2f} deg)")
        lines.append(f"rejection after trim {self.after.rejection_db:.2f} dB "
                     f"(ratio {self.after.ratio_db:+.3f} dB, phase {self.after.phase_deg:.2f} deg)")
        lines.append(f"codes: phase 0 to 3 {' '.join(map(str, self.codes.phases))}, gain {self.codes.gain}")
        for stop in self.stops:
            lines.append(f"note: {stop}")
        lines.append(f"search {self.seconds:.1f} s, {self.evaluations} evaluations")
        return "\n".join(lines)


class Trim:
    """The gain code from the mid-code ratio and the table, then phases 1 to 3 one code at a time."""

    def __init__(self, device, gains, limits, start=START, length=LENGTH):
        if device.correction is None:
            raise TrimError(f"no tester channel correction for the {device.name} device: measure a record with "
                            "the tester's I and Q inputs exchanged, or a common reference on both")
        self.device = device
        self.gains = gains
        self.limits = limits
        self.start = start
        self.length = length
        self.cache = {}
        self.result = Result()

    def measure(self, code_sets):
        fresh = [codes for codes in dict.fromkeys(code_sets) if codes not in self.cache]
        for codes in fresh:
            if not codes.in_range():
                raise TrimError(f"code set {codes.name()} out of range")
        if fresh:
            for codes, record in zip(fresh, self.device.records(fresh)):
                a_i, a_q = self.device.correction.apply(
                    *tone(record, self.device.flo, self.device.offset, self.start, self.length))
                self.cache[codes] = Measurement(codes, a_i, a_q)
            self.result.evaluations += len(fresh)
        return [self.cache[codes] for codes in code_sets]

    def run(self):
        began = clock.monotonic()
        result = self.result
        result.log.append(f"channel correction {self.device.correction.describe()}")
        result.log.append(f"pair limits {' '.join(map(str, self.limits.limits))} ({self.limits.reason})")
        [mid] = self.measure([CodeSet()])
        if mid.rejection_db < 0:
            raise TrimError(f"rejection {mid.rejection_db:.2f} dB at mid codes: I and Q are swapped")
        result.before = mid
        # A delay code moves the I/Q ratio a little too (about 0.05 dB a code on the receiver), so
        # the gain code is checked again at the phase codes found, and the phases searched again
        # after any change, until neither moves.
        best = self.gain_code(mid)
        ends = []
        for _ in range(MAX_ROUNDS):
            best = self.phase_search(best)
            ends.append(best)
            checked = self.gain_check(best)
            if checked.codes == best.codes:
                break
            best = checked
        else:
            self.note(f"gain and phase codes still moving after {MAX_ROUNDS} rounds, the best round kept")
        result.after = max(ends, key=lambda measurement: measurement.rejection_db)
        result.seconds = clock.monotonic() - began
        return result

    def gain_code(self, mid):
        choice = choose_code(mid.ratio_db, self.gains)
        self.result.gain_choice = choice
        if choice.clamped:
            self.result.stops.append(f"I/Q ratio {mid.ratio_db:+.3f} dB is beyond the gain trim, code {choice.code} "
                                     f"at the end of its range")
        codes = [mid.codes.with_gain(code) for code in (choice.code - 1, choice.code, choice.code + 1) if code in CODES]
        measured = self.measure(codes)
        best = min(measured, key=lambda measurement: abs(measurement.ratio_db))
        self.result.log.append(f"gain code {choice.code} from the table (expected {choice.expected_db:+.3f} dB), "
                               + ", ".join(f"code {m.codes.gain} {m.ratio_db:+.3f} dB" for m in measured)
                               + f", kept {best.codes.gain}")
        return best

    def gain_check(self, best):
        """One gain code either way at the present phase codes, the smallest I/Q ratio kept."""
        codes = [best.codes.with_gain(code) for code in (best.codes.gain - 1, best.codes.gain + 1) if code in CODES]
        measured = [best] + self.measure(codes)
        kept = min(measured, key=lambda measurement: abs(measurement.ratio_db))
        self.result.log.append(f"gain code checked at phase codes {' '.join(map(str, best.codes.phases))}, "
                               + ", ".join(f"code {m.codes.gain} {m.ratio_db:+.3f} dB" for m in measured)
                               + f", kept {kept.codes.gain}")
        return kept

    def phase_search(self, best):
        # A later Q phase raises the I-to-Q phase, and a higher code delays its phase. Phases 1 and 3
        # take turns, and phase 2 moves the other way once both are held by a limit or overshoot.
        turn = 1
        for _ in range(MAX_STEPS):
            towards = -1 if best.phase_error_deg > 0 else 1
            accepted = False
            for phase in (turn, 4 - turn, 2):
                candidate = best.codes.moved(phase, towards if phase != 2 else -towards)
                if not candidate.in_range():
                    self.note(f"phase {phase} at the end of its range at code {best.codes.phases[phase]}")
                    continue
                if not self.limits.permits(candidate):
                    self.note(f"codes {candidate.name()} beyond the pair limits")
                    continue
                [trial] = self.measure([candidate])
                if trial.rejection_db > best.rejection_db:
                    best, accepted = trial, True
                    if phase != 2:
                        turn = 4 - phase
                    break
            if not accepted:
                return best
        raise TrimError(f"phase search still moving after {MAX_STEPS} steps")

    def note(self, text):
        if text not in self.result.stops:
            self.result.stops.append(text)


def trim(device, gains, limits, start=START, length=LENGTH):
    return Trim(device, gains, limits, start, length).run()


# TESTER COMMAND

def tester_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m quirnel.trim tester",
                                     description="Trim one part in every LO band from tester records in FOLDER.")
    parser.add_argument("folder", help="the part's folder, with one folder of records a band (flo-500, flo-700, flo-900, flo-975)")
    parser.add_argument("--gain-table", required=True, help="bbamp_gain.csv of the corner")
    parser.add_argument("--n-max", type=int, required=True, help="largest neighbouring code difference")
    parser.add_argument("--gaps", help="mid-code gaps lo0-lo1,lo1-lo2,lo2-lo3,lo3-lo0 in ps")
    parser.add_argument("--step", type=float, help="trim step in ps, with --gaps")
    parser.add_argument("--offset", type=float, default=OFFSET, help="tone offset from fLO in Hz")
    args = parser.parse_args(argv)
    trimmed = []
    try:
        if args.gaps:
            if args.step is None:
                raise TrimError("--gaps needs --step")
            gaps = [float(word) for word in args.gaps.split(",")]
            limits = PairLimits.from_gaps(gaps, args.step, args.n_max)
        else:
            limits = PairLimits.from_n_max(args.n_max)
        gains = read_gain_table(args.gain_table)
        for band in BANDS:
            folder = os.path.join(args.folder, band.folder)
            if not os.path.isdir(folder):
                raise TrimError(f"no folder {folder} for the band {band.describe()}")
            try:
                result = trim(TesterDevice(folder, band.flo, args.offset), gains, limits)
            except RecordNeeded:
                raise
            except (TrimError, RecordError) as error:
                raise TrimError(f"band {band.describe()}: {error}") from error
            trimmed.append((band, result))
    except RecordNeeded as needed:
        print(f"trim: {needed}, at fLO {band.flo / 1e9:g} GHz", file=sys.stderr)
        return 3
    except (TrimError, RecordError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for band, result in trimmed:
        print(f"band {band.describe()}")
        print(result.report())
        print()
    print("trim_in for each band:")
    for band, result in trimmed:
        print(f"{band.low / 1e9:g} to {band.high / 1e9:g} GHz  0x{result.codes.trim_word():05x}  "
              f"{result.after.rejection_db:.2f} dB at fLO {band.flo / 1e9:g} GHz")
    return 0


# IRR DECK
# The irr deck calls this through ngspice's shell after each mid-code transient. irr_setup.json,
# written by quirnel.irr while the first transient runs, names the corner's model parameters and
# gain table and gives the trim step, n_max and vddlo. The search runs on the model with this
# sample's LO timing at the band's fLO, anchored to this sample's mid-code record there, and writes
# its figures and an ngspice script of alterparam lines.

IRR_FLO = 0.9e9  # the binding rows' fLO, whose files keep the plain names


def irr_files(flo=IRR_FLO):
    """Names of the mid-code record, the search's figures and script, and the model's folder at flo."""
    if round(flo) == round(IRR_FLO):
        return {"record": "irr.txt", "figures": "trim.par", "script": "trim.ctl", "model": "model",
                "sample": "model_sample.par"}
    mhz = round(flo / 1e6)
    return {"record": f"irr_{mhz}.txt", "figures": f"trim_{mhz}.par", "script": f"trim_{mhz}.ctl",
            "model": f"model_{mhz}", "sample": f"model_sample_{mhz}.par"}


SETUP_WRITER = "QUIRNEL_SETUP_PID"  # the process that writes irr_setup.json while the deck runs


def wait_for_setup(path):
    """Wait for irr_setup.json for as long as the process named in $QUIRNEL_SETUP_PID lives.

    quirnel.irr characterises the blocks beside the first transient and writes the file whole, by a
    rename, so it is there or absent, never half written. Without a writer the file must be there.
    """
    while not os.path.exists(path):
        writer = os.environ.get(SETUP_WRITER, "")
        try:
            os.kill(int(writer), 0)
        except (ValueError, ProcessLookupError, PermissionError):
            raise RecordError(f"no {os.path.basename(path)}, and no process to write it "
                              f"(${SETUP_WRITER} {writer or 'unset'})") from None
        clock.sleep(1)


def irr_search(folder, flo=IRR_FLO):
    from quirnel import model

    folder = os.path.abspath(folder)
    files = irr_files(flo)
    wait_for_setup(os.path.join(folder, "irr_setup.json"))
    with open(os.path.join(folder, "irr_setup.json")) as handle:
        setup = json.load(handle)
    table = read_table(os.path.join(folder, files["record"]))
    columns = ["v(bbi_p)", "v(bbi_n)", "v(bbq_p)", "v(bbq_n)"] + [f"v(xdut.lo{k})" for k in range(PHASES)]
    missing = [name for name in columns if name not in table]
    if missing:
        raise RecordError(f"{files['record']}: no column {', '.join(missing)}")
    time = table["time"]
    record = Record(time, table["v(bbi_p)"] - table["v(bbi_n)"], table["v(bbq_p)"] - table["v(bbq_n)"])
    transistors = Measurement(CodeSet(), *tone(record, flo))
    waves = [table[f"v(xdut.lo{k})"] for k in range(PHASES)]
    gaps = phase_gaps(time, waves, setup["vddlo"] / 2, settle=START)
    limits = PairLimits.from_gaps([1e12 * gap for gap in gaps], setup["step_ps"], int(setup["n_max"]))

    began = clock.monotonic()
    sample = os.path.join(folder, files["sample"])
    timed = model.receiver_timing(model.read_params(setup["params"]), time, waves, start=START, flo=flo)
    model.write_params(sample, timed)
    runner = model.Runner(os.path.join(folder, files["model"]), sample)

    def evaluate(code_sets, offset):
        return [(run.time, run.i, run.q) for run in runner.evaluate([codes.key for codes in code_sets], offset=offset)]

    device = ModelDevice(evaluate, 1 / timed.period)
    device.anchor(transistors.a_i, transistors.a_q)
    model_mid = Measurement(CodeSet(), *device.model_mid)
    prepared = clock.monotonic() - began
    result = trim(device, read_gain_table(setup["gain_table"]), limits)
    print(f"fLO {flo / 1e9:g} GHz")
    print(result.report())

    chosen = result.codes
    figures = {f"code{phase}": code for phase, code in enumerate(chosen.phases)}
    figures |= {
        "gain_code": chosen.gain,
        "irr_predicted_db": result.after.rejection_db,
        "rx_ratio_mid_db": transistors.ratio_db,
        "rx_phase_mid_deg": transistors.phase_deg,
        "model_ratio_mid_db": model_mid.ratio_db,
        "model_phase_mid_deg": model_mid.phase_deg,
        "search_s": result.seconds,
        "model_setup_s": prepared,
        "search_evaluations": result.evaluations,
        "gap_mid_ps": 1e12 * min(gaps),
    }
    figures |= {f"pair_limit{k}": limit for k, limit in enumerate(limits.limits)}
    with open(os.path.join(folder, files["figures"]), "w") as handle:
        handle.write("".join(f"{name} {value:.6f}\n" for name, value in figures.items()))
    lines = [f"alterparam code{phase}={code}" for phase, code in enumerate(chosen.phases)]
    with open(os.path.join(folder, files["script"]), "w") as handle:
        handle.write("*ng_script\n" + "\n".join(lines + [f"alterparam gaincode={chosen.gain}"]) + "\n")


def irr_main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m quirnel.trim irr RUN_FOLDER [FLO_MHZ]", file=sys.stderr)
        return 2
    try:
        flo = float(argv[1]) * 1e6 if len(argv) == 2 else IRR_FLO
    except ValueError:
        print(f"trim search failed: fLO {argv[1]!r} is not a number of MHz", file=sys.stderr)
        return 2
    script = os.path.join(argv[0], irr_files(flo)["script"])
    if os.path.exists(script):
        os.remove(script)
    try:
        irr_search(argv[0], flo)
    except (TrimError, RecordError, OSError, KeyError, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "tester":
        return tester_main(argv[2:])
    if len(argv) >= 2 and argv[1] == "irr":
        return irr_main(argv[2:])
    print("usage: python3 -m quirnel.trim tester FOLDER --gain-table CSV --n-max N [--gaps ... --step PS]\n"
          "       python3 -m quirnel.trim irr RUN_FOLDER [FLO_MHZ]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
