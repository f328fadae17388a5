import sys
from pathlib import Path

import numpy as np

from quirnel.spectrum import RecordError, read_columns

CODES = 16
PHASES = 4
SETTLE_PERIODS = 2  # LO periods skipped at the start of every record
MIN_PULSES = 3  # complete pulses a phase must show after settling
COLUMNS = ["time", "v(clk2x_p)", "v(clk2x_n)", "v(lo0)", "v(lo1)", "v(lo2)", "v(lo3)", "v(vddlo)"]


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


def analyse(record):
    time = record["time"]
    half = np.mean(record["v(vddlo)"]) / 2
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
        rising, falling = crossings(time, record[f"v(lo{k})"], half)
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

    # pulse centre against that phase, as a circular mean over one LO period
    delays = []
    for p in pulses:
        angle = 2 * np.pi * ((p[:, 0] + p[:, 1]) / 2 - reference) / period
        delays.append(np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi))

    return {"period": period, "half": half, "clock_duty": clock_duty, "widths": [float(np.mean(w)) for w in widths],
            "gap_min": float(min(gaps)), "delays": np.array(delays), "clock": clock, "start": start}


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


# FIGURES

def figures(folder):
    folder = Path(folder)
    codes = [analyse(read_record(folder / f"code{code}.txt")) for code in range(CODES)]
    period = codes[0]["period"]

    delays = np.unwrap(np.array([c["delays"] for c in codes]) * 2 * np.pi / period, axis=0) * period / (2 * np.pi)
    steps = np.diff(delays, axis=0)

    def iq_width(edges):
        w = edges["widths"]
        return (w[0] + w[2]) / 2 - (w[1] + w[3]) / 2

    mid = codes[8]
    low = analyse(read_record(folder / "duty495.txt"))
    high = analyse(read_record(folder / "duty505.txt"))
    power_record = read_record(folder / "power.txt", extra=["i(vlo)"])
    power = supply_power(power_record, analyse(power_record))

    values = {
        "duty_min_pct": 100 * min(mid["widths"]) / period,
        "duty_max_pct": 100 * max(mid["widths"]) / period,
        "gap_min_ps": 1e12 * mid["gap_min"],
        "step_min_ps": 1e12 * steps.min(),
        "step_max_ps": 1e12 * steps.max(),
        "gap_code0_ps": 1e12 * codes[0]["gap_min"],
        "gap_code15_ps": 1e12 * codes[15]["gap_min"],
        "iq_width_ps": 1e12 * iq_width(mid),
        "iq_width_duty495_ps": 1e12 * iq_width(low),
        "iq_width_duty505_ps": 1e12 * iq_width(high),
        "clk2x_duty_pct": 100 * mid["clock_duty"],
        "clk2x_duty495_pct": 100 * low["clock_duty"],
        "clk2x_duty505_pct": 100 * high["clock_duty"],
        "clk_power_mw": 1e3 * power,
    }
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
    print("code   delay of lo0 lo1 lo2 lo3 against code 0 (ps)")
    for code, row in enumerate(delays):
        print(f"{code:4d}  " + " ".join(f"{1e12 * (d - d0):7.2f}" for d, d0 in zip(row, delays[0])))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
