import sys
from pathlib import Path

import numpy as np

from quirnel.spectrum import RecordError, read_columns

CODES = 16
PHASES = 4
SETTLE_PERIODS = 2  # LO periods skipped at the start of every record
MIN_PULSES = 3  # complete pulses a phase must show after settling
MID = 8
PAIRS = (1, 2, 3)  # code differences run by the bench, neighbours at 8 and 8 + n in both orders
RAIL = 0.95  # fraction of vddlo that every pulse must reach
COLUMNS = ["time", "v(clk2x_p)", "v(clk2x_n)", "v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)", "v(vddlo)", "v(vton)"]

# Edges timed by the falling clk2x crossing (the slave's); the others follow the rising crossing.
FALLING_TIMED = {(0, "fall"), (1, "rise"), (2, "fall"), (3, "rise")}


# READING

def read_record(path, extra=()):
    return read_columns(path, COLUMNS + list(extra))


# EDGES

def crossings(time, value, level):
    """Rising and falling crossings of level, linearly interpolated."""
    above = value > level
    rising, falling = [], []
    for n in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[n] + (level - value[n]) * (time[n + 1] - time[n]) / (value[n + 1] - value[n])
        (rising if above[n + 1] else falling).append(t)
    return np.array(rising), np.array(falling)


def circular(times, reference, period):
    """Circular mean of event times against reference, in 0 to period."""
    angle = 2 * np.pi * (np.asarray(times) - reference) / period
    return np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi)


def analyse(record, level=None):
    """Pulses of the four phases at level (default VDD/2), with the clk2x timing they follow."""
    time = record["time"]
    supply = np.mean(record["v(vddlo)"])
    half = supply / 2 if level is None else level
    clock, clock_falls = crossings(time, record["v(clk2x_p)"] - record["v(clk2x_n)"], 0.0)
    if len(clock) < 4:
        raise RecordError("clk2x does not toggle")
    period = 2 * np.median(np.diff(clock))
    start = time[0] + SETTLE_PERIODS * period

    # clk2x duty at the differential crossing
    highs = [clock_falls[clock_falls > r][0] - r for r in clock[clock >= start] if np.any(clock_falls > r)]
    if len(highs) < 2 * MIN_PULSES:
        raise RecordError(f"clk2x shows {len(highs)} complete pulses after settling, {2 * MIN_PULSES} needed")
    clock_duty = 2 * float(np.mean(highs)) / period

    pulses, rises = [], []
    for k in range(PHASES):
        wave = record[f"v(lo{k})"]
        rising, falling = crossings(time, wave, half)
        rises.append(rising)
        pairs = []
        for r in rising[rising >= start]:
            later = falling[falling > r]
            if len(later):
                pairs.append((r, later[0]))
        if len(pairs) < MIN_PULSES:
            raise RecordError(f"lo{k} shows {len(pairs)} complete pulses after settling, {MIN_PULSES} needed")
        pulses.append(np.array(pairs))

    widths = [p[:, 1] - p[:, 0] for p in pulses]

    # gap from each fall to the rise of the next phase within half an LO period
    # A fall whose window runs past the end of the record is skipped, because the rise that
    # belongs to it is not recorded and the one before it would read as an overlap of a period.
    gaps = []
    for k in range(PHASES):
        following = rises[(k + 1) % PHASES]
        for fall in pulses[k][:, 1]:
            near = following[np.abs(following - fall) < period / 2]
            if len(near):
                gaps.append(near[0] - fall)
            elif fall + period / 2 < time[-1]:
                raise RecordError(f"lo{(k + 1) % PHASES} does not rise within half a period of a fall of lo{k}")

    # clk2x phase from its rising crossings after settling, as a circular mean over one clk2x period,
    # so a crossing that falls just before the first sample cannot move the reference
    after = clock[clock >= start]
    turn = np.angle(np.mean(np.exp(2j * np.pi * after / (period / 2))))
    reference = turn / (2 * np.pi) * period / 2

    # pulse centre and each edge against that phase, as circular means over one LO period
    delays = np.array([circular((p[:, 0] + p[:, 1]) / 2, reference, period) for p in pulses])
    edges = {}
    for k, p in enumerate(pulses):
        edges[(k, "rise")] = circular(p[:, 0], reference, period)
        edges[(k, "fall")] = circular(p[:, 1], reference, period)
    clock_fall = circular(clock_falls[clock_falls >= start], reference, period / 2)

    # lowest peak of any pulse after settling, against vddlo
    lowest = min(float(np.min([np.max(record[f"v(lo{k})"][(time >= a) & (time <= b)]) for a, b in p]))
                 for k, p in enumerate(pulses)) / supply

    return {"period": period, "half": half, "clock_duty": clock_duty, "widths": [float(np.mean(w)) for w in widths],
            "gap_min": float(min(gaps)), "delays": delays, "edges": edges, "clock_fall": clock_fall,
            "clock": clock, "start": start, "rail": lowest}


def supply_power(record, edges):
    """Mean power from vddlo over whole LO periods after settling."""
    time, power = record["time"], -record["v(vddlo)"] * record["i(vlo)"]
    clock = edges["clock"][edges["clock"] >= edges["start"]]
    whole = (len(clock) - 1) // 2 * 2
    if whole < 2:
        raise RecordError("too few clk2x periods for the power")
    begin, end = clock[0], clock[whole]
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (end - begin))


# EDGE TIMING

def wrapped(shift, period):
    return (shift + period / 2) % period - period / 2


def edge_weights(low, high):
    """Weight of every LO edge on its own clk2x crossing, from runs at two clk2x duties.

    The two runs move only the falling crossing. An edge timed by it must move by the same amount
    (weight = moved / crossing shift), an edge timed by the rising crossing must stay (weight =
    1 - moved / crossing shift), so an ideal edge reads 1 either way."""
    period = low["period"]
    crossing = wrapped(high["clock_fall"] - low["clock_fall"], period / 2)
    if abs(crossing) < 1e-13:
        raise RecordError("the falling clk2x crossing does not move between the duty records")
    weights = {}
    for k in range(PHASES):
        for edge in ("rise", "fall"):
            moved = wrapped(high["edges"][(k, edge)] - low["edges"][(k, edge)], period) / crossing
            weights[(k, edge)] = moved if (k, edge) in FALLING_TIMED else 1 - moved
    return weights, crossing


# START

def start_cycles(record, from_enable):
    """LO periods from the start (t = 0, or en rising through VDD/2) until the phases run in order."""
    time = record["time"]
    half = np.mean(record["v(vddlo)"]) / 2
    clock, _ = crossings(time, record["v(clk2x_p)"] - record["v(clk2x_n)"], 0.0)
    if len(clock) < 4:
        raise RecordError("clk2x does not toggle")
    period = 2 * np.median(np.diff(clock))
    begin = time[0]
    if from_enable:
        enabled, _ = crossings(time, record["v(en)"], half)
        if not len(enabled):
            raise RecordError("en does not rise")
        begin = enabled[0]

    pulses = []
    for k in range(PHASES):
        rising, falling = crossings(time, record[f"v(lo{k})"], half)
        for r in rising[rising > begin]:
            later = falling[falling > r]
            if len(later):
                pulses.append((r, later[0], k))
    pulses.sort()

    # the last run in which each pulse is the next phase, one period apart, lasting to the record's end
    first = None
    for n in range(len(pulses)):
        tail = pulses[n:]
        ordered = all(b[2] == (a[2] + 1) % PHASES and abs(b[0] - a[0] - period / 4) < period / 8
                      for a, b in zip(tail, tail[1:]))
        if ordered:
            first = n
            break
    if first is None or len(pulses) - first < PHASES * MIN_PULSES or time[-1] - pulses[-1][0] > period:
        raise RecordError("the four phases never run in order to the end of the start record")
    return float((pulses[first][0] - begin) / period)


# FIGURES

def largest(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def figures(folder):
    folder = Path(folder)
    codes = [analyse(read_record(folder / f"code{code}.txt")) for code in range(CODES)]
    period = codes[0]["period"]

    delays = np.unwrap(np.array([c["delays"] for c in codes]) * 2 * np.pi / period, axis=0) * period / (2 * np.pi)
    steps = np.diff(delays, axis=0)
    neighbours = np.abs(np.diff(steps, axis=0)) / np.mean(steps, axis=0)

    def iq_width(edges):
        w = edges["widths"]
        return (w[0] + w[2]) / 2 - (w[1] + w[3]) / 2

    mid = codes[MID]
    low = analyse(read_record(folder / "duty495.txt"))
    high = analyse(read_record(folder / "duty505.txt"))
    weights, _ = edge_weights(low, high)
    power_record = read_record(folder / "power.txt", extra=["i(vlo)"])
    power = supply_power(power_record, analyse(power_record))

    # width where the switches conduct, above vcm + Vt from the bench's replica device
    mid_record = read_record(folder / f"code{MID}.txt")
    level = float(np.mean(mid_record["v(vton)"]))
    conduction = analyse(mid_record, level=level)

    # worst permitted code pair: the largest n whose gap, and that of every smaller n, stays at 0 or more
    pair_gaps = {0: mid["gap_min"]}
    for n in PAIRS:
        pair_gaps[n] = min(analyse(read_record(folder / f"pair{n}{side}.txt"))["gap_min"] for side in ("even", "odd"))
    n_max = 0
    while n_max + 1 in pair_gaps and pair_gaps[n_max + 1] >= 0:
        n_max += 1

    common = start_cycles(read_record(folder / "start_common.txt", extra=["v(en)"]), from_enable=False)
    enable = start_cycles(read_record(folder / "start_enable.txt", extra=["v(en)"]), from_enable=True)

    values = {
        "duty_min_pct": 100 * min(mid["widths"]) / period,
        "duty_max_pct": 100 * max(mid["widths"]) / period,
        "gap_min_ps": 1e12 * mid["gap_min"],
        "step_min_ps": 1e12 * steps.min(),
        "step_max_ps": 1e12 * steps.max(),
        "step_mean_ps": 1e12 * steps.mean(),
        "step_neighbour_pct": 100 * neighbours.max(),
        "gap_code0_ps": 1e12 * codes[0]["gap_min"],
        "gap_code15_ps": 1e12 * codes[15]["gap_min"],
        "width_code0_ps": 1e12 * largest([a - b for a, b in zip(codes[0]["widths"], mid["widths"])]),
        "width_code15_ps": 1e12 * largest([a - b for a, b in zip(codes[15]["widths"], mid["widths"])]),
        "rail_min_pct": 100 * min(c["rail"] for c in codes),
        "n_max": n_max,
        "gap_nmax_ps": 1e12 * pair_gaps[n_max],
        "start_common_cycles": common,
        "start_enable_cycles": enable,
        "start_cycles": max(common, enable),
        "weight_min": min(weights.values()),
        "conduction_level_v": level,
        "conduction_min_pct": 100 * min(conduction["widths"]) / period,
        "conduction_max_pct": 100 * max(conduction["widths"]) / period,
        "iq_width_ps": 1e12 * iq_width(mid),
        "iq_width_duty495_ps": 1e12 * iq_width(low),
        "iq_width_duty505_ps": 1e12 * iq_width(high),
        "clk2x_duty_pct": 100 * mid["clock_duty"],
        "clk2x_duty495_pct": 100 * low["clock_duty"],
        "clk2x_duty505_pct": 100 * high["clock_duty"],
        "clk_power_mw": 1e3 * power,
    }
    for n in PAIRS:
        values[f"gap_pair{n}_ps"] = 1e12 * pair_gaps[n]
    for (k, edge), weight in sorted(weights.items()):
        values[f"weight_lo{k}_{edge}"] = weight
    for k in range(PHASES):
        values[f"width_lo{k}_ps"] = 1e12 * mid["widths"][k]
    return values, delays


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.clock RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values, delays = figures(argv[1])
    except RecordError as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    print("code   delay of lo0 lo1 lo2 lo3 against code 0, and the step from the code below (ps)")
    for code, row in enumerate(delays):
        steps = "" if code == 0 else "   " + " ".join(f"{1e12 * (d - e):5.2f}" for d, e in zip(row, delays[code - 1]))
        print(f"{code:4d}  " + " ".join(f"{1e12 * (d - d0):7.2f}" for d, d0 in zip(row, delays[0])) + steps)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
