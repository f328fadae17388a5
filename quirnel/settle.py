import sys
from pathlib import Path

import numpy as np

from quirnel.spectrum import RecordError, read_columns

CASES = ["ramp", "edge"]
CURRENTS = ["ib_i", "ib_q"]
OUTPUTS = ["out_ip", "out_in", "out_qp", "out_qn"]
CURRENT_BAND = 0.02  # of the final value
CURRENT_START = 5e-6  # amperes; a bias current that ends lower has not started (50 uA at tt)
OUTPUT_BAND = 10e-3  # volts about vcm
HOLD = 5e-6  # a signal must stay in its band this long before the record ends
VCM_ALLOWANCE = 0.3e-6  # after the bias settles, for vcm's own rise on its bypass (36 ns at tt)


class NotSettled(RecordError):
    """A readable signal that is not inside its band at the end of the record."""


# READING

def read_record(path, columns):
    return read_columns(path, ["time"] + list(columns))


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    settings = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RecordError(f"{path}: {line!r} is not a name and a number")
        if words[0] in settings:
            raise RecordError(f"{path}: {words[0]} is given twice")
        try:
            settings[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}: {line!r} is not a number") from None
    for name in ["stop"] + [f"start_{case}" for case in CASES]:
        if name not in settings:
            raise RecordError(f"{path}: no {name}")
    return settings


# SETTLING

def settling_time(time, value, band, origin, hold=0.0, target=None, relative=False):
    """Time from origin to the last entry into the band around target (default: the final value).

    With relative set, band is a fraction of the target. The signal must then stay in the band
    for at least hold before the record ends."""
    final = value[-1] if target is None else target
    width = band * abs(final) if relative else band
    if width <= 0:
        raise RecordError("the band is empty")
    after = time >= origin
    if np.count_nonzero(after) < 2:
        raise RecordError("the record ends before the origin")
    t, v = time[after], value[after]
    outside = np.abs(v - final) > width
    if outside[-1]:
        raise NotSettled(f"ends {v[-1] - final:.4g} from its target, outside the band of {width:.4g}")
    if not outside.any():
        settled = t[0]
    else:
        n = np.nonzero(outside)[0][-1]
        edge = final + np.sign(v[n] - final) * width
        settled = t[n] + (edge - v[n]) * (t[n + 1] - t[n]) / (v[n + 1] - v[n])
    if t[-1] - settled < hold:
        raise NotSettled(f"in its band only for the last {t[-1] - settled:.3g} s, {hold:.3g} s needed")
    return settled - origin


# VCM UNDER THE CLAMPS

def clamp_release(time, rdyb, begin):
    """First fall of rdyb through half of its highest level after begin."""
    after = time >= begin
    if np.count_nonzero(after) < 2:
        raise RecordError("the record ends before the clamp interval")
    level = 0.5 * np.max(rdyb[after])
    low = np.nonzero(after & (rdyb < level))[0]
    if level <= 0 or not low.size:
        raise NotSettled("rdyb never falls, so the clamps are never released")
    return time[low[0]]


def vcm_extremes(time, vcm, rdyb, begin):
    """Lowest and highest vcm from begin to the clamp release, in % of the final vcm."""
    final = vcm[-1]
    if not final > 0:
        raise RecordError(f"vcm ends at {final:.4g} V")
    release = clamp_release(time, rdyb, begin)
    inside = (time >= begin) & (time <= release)
    if np.count_nonzero(inside) < 2:
        raise NotSettled(f"the clamps let go at {release:.4g} s, before {begin:.4g} s")
    return 100 * np.min(vcm[inside]) / final, 100 * np.max(vcm[inside]) / final, release


# FIGURES

def figures(folder, hold=HOLD):
    folder = Path(folder)
    settings = read_settings(folder / "startup.par")
    stop = settings["stop"]
    table = []
    clamps = []
    for case in CASES:
        origin = settings[f"start_{case}"]
        columns = [f"{case}_{name}" for name in CURRENTS + OUTPUTS] + [f"v(x{case}.vcm)", f"v(x{case}.rdyb)"]
        record = read_record(folder / f"startup_{case}.txt", columns)
        time = record["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise RecordError(f"startup_{case}.txt ends at {time[-1]:.4g} s, before {stop:.4g} s")
        for name in CURRENTS:
            value = record[f"{case}_{name}"]
            if not value[-1] >= CURRENT_START:
                raise RecordError(f"{case} {name}: ends at {value[-1]:.4g} A, so the bias has not started")
            seconds = measure(case, name, time, value, CURRENT_BAND, origin, hold, relative=True)
            table.append((case, name, "bias", seconds, value[-1]))
        for name in OUTPUTS:
            value = record[f"{case}_{name}"]
            seconds = measure(case, name, time, value, OUTPUT_BAND, origin, hold, target=0.0)
            table.append((case, name, "bbamp", seconds, value[-1]))

        # vcm is judged once the bias is up, so a bias that never settles gives no vcm figure
        bias = [row[3] for row in table if row[0] == case and row[2] == "bias"]
        if all(isinstance(seconds, float) for seconds in bias):
            begin = origin + max(bias) + VCM_ALLOWANCE
            try:
                clamps.append((case, begin) + vcm_extremes(time, record[f"v(x{case}.vcm)"],
                                                           record[f"v(x{case}.rdyb)"], begin))
            except NotSettled as error:
                clamps.append((case, begin, f"{case} vcm: {error}"))

    # A group with a signal that never settled gets no figure, so its row fails unmeasured
    # while the other group's figure still stands.
    values = {}
    for group in ("bias", "bbamp"):
        times = [row[3] for row in table if row[2] == group]
        if all(isinstance(seconds, float) for seconds in times):
            values[f"{group}_us"] = 1e6 * max(times)
    if len(clamps) == len(CASES) and all(len(row) == 5 for row in clamps):
        values["vcm_min_pct"] = min(row[2] for row in clamps)
        values["vcm_max_pct"] = max(row[3] for row in clamps)
    return values, table, clamps


def measure(case, name, time, value, band, origin, hold, **options):
    """Settling time of one signal, or the reason why it did not settle."""
    try:
        return float(settling_time(time, value, band, origin, hold, **options))
    except NotSettled as error:
        return f"{case} {name}: {error}"
    except RecordError as error:
        raise RecordError(f"{case} {name}: {error}") from None


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.settle RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values, table, clamps = figures(argv[1])
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print("case  signal   settling (us)  final (A, or V from vcm)")
    for case, name, _, seconds, final in table:
        if isinstance(seconds, float):
            print(f"{case:5s} {name:8s} {1e6 * seconds:10.3f}   {final: .4g}")
        else:
            print(f"{case:5s} {name:8s}  not settled   {final: .4g}")
            print(f"settle: {seconds}", file=sys.stderr)
    print("case  vcm under the clamps (% of final)  from (us)  release (us)")
    for row in clamps:
        if len(row) == 5:
            case, begin, lowest, highest, release = row
            print(f"{case:5s} {lowest:7.2f} to {highest:7.2f}             {1e6 * begin:8.3f}  {1e6 * release:8.3f}")
        else:
            print(f"{row[0]:5s} not measured")
            print(f"settle: {row[2]}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
