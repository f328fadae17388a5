"""Receiver figures from the transient records of rx_gain, irr and blocker."""

import math
import os
import sys

import numpy as np

from quirnel.spectrum import RecordError, db, fit_tones, image_rejection_db, mean_value, read_table

NEIGHBOURS = 16  # window lines fitted beside each tone and above DC, 160 MHz each way in 100 ns


def read_params(path):
    """Read the 'name value' lines that a deck echoes next to its record."""
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 2:
                    raise RecordError(f"{path}: unreadable line {line.strip()!r}")
                try:
                    params[words[0]] = float(words[1])
                except ValueError as error:
                    raise RecordError(f"{path}: unreadable number in {line.strip()!r}") from error
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise RecordError(f"parameters missing: {', '.join(missing)}")
    return [params[name] for name in names]


def fitted(record, name, frequencies, start, length):
    """One fit of the listed tones with the drift; the differential pairs go by their base name."""
    time = record["time"]
    if name in ("i", "q"):
        value = record[f"v(bb{name}_p)"] - record[f"v(bb{name}_n)"]
    else:
        value = record[name]
    return fit_tones(time, value, frequencies, start, length, neighbours=NEIGHBOURS)


def channels(record, offsets, start, length):
    """Complex baseband amplitudes (I, Q) at each offset, all offsets and the drift fitted together."""
    fit_i = fitted(record, "i", offsets, start, length)
    fit_q = fitted(record, "q", offsets, start, length)
    return list(zip(fit_i.amplitudes, fit_q.amplitudes)), (fit_i, fit_q)


def tone_gains(record, flo, offsets, start, length):
    """Gains (I, Q) at each flo + offset against that component of the rf pin voltage."""
    pins = fitted(record, "v(rf)", [flo + offset for offset in offsets], start, length).amplitudes
    baseband, fits = channels(record, offsets, start, length)
    gains = []
    for offset, pin, (a_i, a_q) in zip(offsets, pins, baseband):
        if abs(pin) == 0:
            raise RecordError(f"no tone at {flo + offset:.6g} Hz on rf")
        if abs(a_i) == 0 or abs(a_q) == 0:
            raise RecordError(f"no baseband tone at {offset:.6g} Hz on I or Q")
        gains.append((a_i / pin, a_q / pin))
    return gains, fits


def phase_deg(gain):
    """I-to-Q phase, positive when Q leads."""
    return math.degrees(np.angle(gain[1] / gain[0]))


def mean_power(record, supplies, start, length):
    """Mean power drawn from each supply source over the window, in watts."""
    time = record["time"]
    powers = {}
    for supply in supplies:
        voltage = record.get(f"v({supply})")
        current = record.get(f"i(v{supply})")
        if voltage is None or current is None:
            raise RecordError(f"supply {supply} is not in the record")
        # ngspice counts a source's current into its positive node, so drawn power is -v i
        powers[supply] = -mean_value(time, voltage * current, start, length)
    return powers


def reflection(pin, source, frequency, resistance, block):
    """Reflection at the rf pin against the source resistance, from the pin voltage and the source.

    The source (complex amplitude, open circuit) drives the pin through its resistance and the
    off-chip block capacitor.
    """
    block_impedance = 1 / (2j * math.pi * frequency * block)
    port = (pin + source * block_impedance / resistance) / (1 + block_impedance / resistance)
    current = (source - port) / resistance
    if abs(current) == 0:
        raise RecordError(f"no current into the rf pin at {frequency:.6g} Hz")
    impedance = pin / current
    return (impedance - resistance) / (impedance + resistance)


def rx_gain(folder):
    record = read_table(os.path.join(folder, "rx_gain.txt"))
    params = read_params(os.path.join(folder, "rx_gain.par"))
    flo, near, far, start, early, length = need(params, "flo", "near", "far", "start", "early", "length")
    tone, resistance, block = need(params, "tone", "source", "block")
    (gain_near, gain_far), fits = tone_gains(record, flo, (near, far), start, length)
    pins = fitted(record, "v(rf)", [flo + near, flo + far], start, length).amplitudes
    # a sine source of amplitude tone is -j tone against exp(j 2 pi f t)
    s11 = [reflection(pin, -1j * tone, flo + offset, resistance, block) for pin, offset in zip(pins, (near, far))]
    (early_near, _), _ = tone_gains(record, flo, (near, far), early, length)
    powers = mean_power(record, ("vdda", "vddlo"), start, length)
    gain = min(db(value) for value in gain_near)
    early_gain = min(db(value) for value in early_near)
    return {
        "gain_db": gain,
        "gain_i_db": db(gain_near[0]),
        "gain_q_db": db(gain_near[1]),
        "rejection_db": min(db(gain_near[k]) - db(gain_far[k]) for k in (0, 1)),
        "iq_phase_deg": phase_deg(gain_near),
        "early_gain_db": early_gain,
        "early_iq_phase_deg": phase_deg(early_near),
        "window_gain_delta_db": gain - early_gain,
        "window_phase_delta_deg": phase_deg(gain_near) - phase_deg(early_near),
        "drift_mv": 1e3 * max(abs(fit.drift_across()) for fit in fits),
        "power_mw": 1e3 * sum(powers.values()),
        "power_vdda_mw": 1e3 * powers["vdda"],
        "power_vddlo_mw": 1e3 * powers["vddlo"],
        "s11_near_db": db(s11[0]),
        "s11_far_db": db(s11[1]),
    }


def irr(folder):
    record = read_table(os.path.join(folder, "irr.txt"))
    params = read_params(os.path.join(folder, "irr.par"))
    near, start, length = need(params, "near", "start", "length")
    [(a_i, a_q)], _ = channels(record, (near,), start, length)
    return {
        "irr_untrimmed_db": image_rejection_db(a_i, a_q),
        "iq_phase_deg": math.degrees(np.angle(a_q / a_i)),
        "iq_gain_ratio_db": db(a_q / a_i),
    }


def irr_gaintrim(folder):
    """Mid code, the table's code and, where the deck measured it, its neighbour; the smaller ratio is kept."""
    params = read_params(os.path.join(folder, "irr.par"))
    near, start, length = need(params, "near", "start", "length")
    code, clamped, change = need(read_params(os.path.join(folder, "gain_code.par")), "code", "clamped", "change")
    checked, neighbour = need(read_params(os.path.join(folder, "gain_check.par")), "checked", "neighbour")

    def measured(name):
        [(a_i, a_q)], _ = channels(read_table(os.path.join(folder, name)), (near,), start, length)
        return a_q / a_i, image_rejection_db(a_i, a_q)

    (mid, irr_mid), (table, irr_table) = measured("irr.txt"), measured("irr_gain.txt")
    kept, irr_kept, kept_code = table, irr_table, code
    if checked:
        other, irr_other = measured("irr_neighbour.txt")
        if abs(db(other)) < abs(db(table)):
            kept, irr_kept, kept_code = other, irr_other, neighbour
    return {
        "irr_untrimmed_db": irr_mid,
        "iq_gain_ratio_db": db(mid),
        "iq_phase_deg": math.degrees(np.angle(mid)),
        "table_code": code,
        "gain_code_clamped": clamped,
        "table_change_db": change,
        "receiver_change_db": db(table) - db(mid),
        "iq_gain_ratio_table_code_db": db(table),
        "neighbour_checked": checked,
        "gain_code": kept_code,
        "irr_gain_trimmed_db": irr_kept,
        "iq_gain_ratio_trimmed_db": db(kept),
        "iq_phase_trimmed_deg": math.degrees(np.angle(kept)),
        "iq_gain_residual_db": abs(db(kept)),
    }


def blocker(folder):
    params = read_params(os.path.join(folder, "blocker.par"))
    flo, near, start, length = need(params, "flo", "near", "start", "length")
    [quiet], _ = tone_gains(read_table(os.path.join(folder, "quiet.txt")), flo, (near,), start, length)
    [blocked], _ = tone_gains(read_table(os.path.join(folder, "blocked.txt")), flo, (near,), start, length)
    drops = [db(quiet[k]) - db(blocked[k]) for k in (0, 1)]
    return {
        "desense_db": max(drops),
        "gain_quiet_db": min(db(gain) for gain in quiet),
        "gain_blocked_db": min(db(gain) for gain in blocked),
    }


BENCHES = {"rx_gain": rx_gain, "irr": irr, "irr_gaintrim": irr_gaintrim, "blocker": blocker}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m quirnel.tones {{{','.join(BENCHES)}}} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](argv[2])
    except RecordError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
