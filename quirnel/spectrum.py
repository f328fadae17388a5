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


# TONE FIT

# A one-cycle DFT reads a ramp of dV across its window as j dV/pi of tone, so the fit takes an
# offset and a slope beside the tones, and one exponential whose time constant is searched where a
# settling decay is left in the record. Beyond four windows a decay is a curvature that the slope
# and offset nearly cover. A decay whose time constant ends at either end of the search, or that
# removes less than half of the residual, is fitting LO ripple and not drift, so it is dropped. Kept
# on receiver records at fast, it moved the I/Q phase by 1 degree from one window start to the next.
DECAY_CANDIDATES = 32  # time constants on a log grid from SHORTEST to LONGEST times the window
DECAY_SHORTEST = 0.1
DECAY_LONGEST = 4.0
DECAY_REFINEMENTS = 40  # golden-section steps about the best candidate
DECAY_GAIN = 0.5  # share of the straight-line residual that a decay must remove to be kept


class ToneFit:
    """Least-squares fit of tones, offset, slope and one decay over a window.

    amplitudes[k] is the complex amplitude at frequencies[k], v(t) = Re(A exp(j 2 pi f t)), as in
    amplitude(). The drift is offset + slope (t - centre) + decay exp(-(t - start) / time_constant),
    with slope in V/s and the decay amplitude in volts at the window start.
    """

    def __init__(self, frequencies, amplitudes, offset, slope, decay, time_constant, residual, start, length):
        self.frequencies = list(frequencies)
        self.amplitudes = list(amplitudes)
        self.offset = offset
        self.slope = slope
        self.decay = decay
        self.time_constant = time_constant
        self.residual = residual  # rms volts over the window
        self.start = start
        self.length = length

    def drift(self, time):
        centre = self.start + self.length / 2
        shape = np.exp(-(np.asarray(time) - self.start) / self.time_constant) if self.time_constant else 0.0
        return self.offset + self.slope * (np.asarray(time) - centre) + self.decay * shape

    def drift_across(self):
        """Drift from the window start to its end, in volts."""
        return float(self.drift(self.start + self.length) - self.drift(self.start))


def _grid(time, value, start, length):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size:
        raise RecordError("record too short")
    if not np.all(np.isfinite(value)):
        raise RecordError("value that is not finite")
    begin, end = window(time, start, length)
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    if grid.size < 8:
        raise RecordError(f"only {grid.size} points in the window")
    step = np.diff(grid)
    weight = np.concatenate(([step[0]], step[:-1] + step[1:], [step[-1]])) / 2
    return grid, np.interp(grid, time, value), weight


def _solve(columns, samples, root_weight):
    basis = np.column_stack(columns) * root_weight[:, None]
    coefficients, _, _, _ = np.linalg.lstsq(basis, samples * root_weight, rcond=None)
    error = basis @ coefficients - samples * root_weight
    return coefficients, float(error @ error)


def fit_tones(time, value, frequencies, start, length, neighbours=0, decay=True):
    """Fit tones at the given frequencies with an offset, a slope and (with decay) one exponential.

    Every frequency must be a whole number of cycles in the window, so that the tones are
    orthogonal to one another there. The sum of squares is weighted by the trapezoid rule on the
    simulator's own time points, the same integral that amplitude() takes. The window's own lines
    (multiples of 1/length) are fitted too, the first neighbours above DC and neighbours on each
    side of every tone, because a strong line left out of the model leaks into the drift terms and
    from there into the tones.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies:
        raise RecordError("no frequency to fit")
    for frequency in frequencies:
        cycles = frequency * length
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise RecordError(f"{frequency:.6g} Hz is not a whole number of cycles in {length:.4g} s")
    grid, samples, weight = _grid(time, value, start, length)
    lines = {k for k in range(1, neighbours + 1)}
    for frequency in frequencies:
        centre_line = round(frequency * length)
        lines |= {k for k in range(centre_line - neighbours, centre_line + neighbours + 1) if k > 0}
    lines -= {round(frequency * length) for frequency in frequencies}
    extra = [k / length for k in sorted(lines)]
    root_weight = np.sqrt(weight / weight.sum())
    span = grid[-1] - grid[0]
    centre = grid[0] + span / 2
    columns = []
    for frequency in frequencies + extra:
        columns += [np.cos(2 * math.pi * frequency * grid), -np.sin(2 * math.pi * frequency * grid)]
    columns += [np.ones_like(grid), (grid - centre) / span]

    # Variable projection: the fixed columns are projected out once, so each trial time constant
    # costs one residual and not a whole least-squares solve.
    fixed = np.column_stack(columns) * root_weight[:, None]
    weighted = samples * root_weight
    basis, _ = np.linalg.qr(fixed)
    remainder = weighted - basis @ (basis.T @ weighted)

    def score(time_constant):
        shape = np.exp(-(grid - grid[0]) / time_constant) * root_weight
        shape -= basis @ (basis.T @ shape)
        norm = shape @ shape
        if norm <= 1e-12 * (remainder @ remainder + 1e-30):
            return float(remainder @ remainder)
        return float(remainder @ remainder - (shape @ remainder) ** 2 / norm)

    best_constant = 0.0
    best = float(remainder @ remainder)
    if decay:
        candidates = span * np.geomspace(DECAY_SHORTEST, DECAY_LONGEST, DECAY_CANDIDATES)
        scores = [score(candidate) for candidate in candidates]
        index = int(np.argmin(scores))
        low = math.log(candidates[max(index - 1, 0)])
        high = math.log(candidates[min(index + 1, len(candidates) - 1)])
        ratio = (math.sqrt(5) - 1) / 2
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        left_score, right_score = score(math.exp(left)), score(math.exp(right))
        for _ in range(DECAY_REFINEMENTS):
            if left_score < right_score:
                high, right, right_score = right, left, left_score
                left = high - ratio * (high - low)
                left_score = score(math.exp(left))
            else:
                low, left, left_score = left, right, right_score
                right = low + ratio * (high - low)
                right_score = score(math.exp(right))
        straight = best
        if 0 < index < len(candidates) - 1:
            for candidate, trial in ((candidates[index], scores[index]),
                                     (math.exp(left), left_score), (math.exp(right), right_score)):
                if trial < best:
                    best_constant, best = float(candidate), trial
        if best_constant and best > (1 - DECAY_GAIN) * straight:
            best_constant, best = 0.0, straight
    if best_constant:
        columns.append(np.exp(-(grid - grid[0]) / best_constant))
    coefficients, best = _solve(columns, samples, root_weight)
    amplitudes = [complex(coefficients[2 * k], coefficients[2 * k + 1]) for k in range(len(frequencies))]
    count = len(frequencies) + len(extra)
    offset = float(coefficients[2 * count])
    slope = float(coefficients[2 * count + 1]) / span
    decay_amplitude = float(coefficients[2 * count + 2]) if best_constant else 0.0
    return ToneFit(frequencies, amplitudes, offset, slope, decay_amplitude, best_constant,
                   math.sqrt(best), grid[0], span)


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
