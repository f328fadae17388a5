"""I/Q gain code from a measured amplitude ratio and the Q amplifier's gain per code."""

import csv
import math
import os
import sys

from quirnel.spectrum import RecordError, db, image_rejection_db, read_table
from quirnel.tones import channels, need, read_params

CODES = range(16)
MID_CODE = 8
TABLE_VARIABLE = "QUIRNEL_GAIN_TABLE"


class Choice:
    """The code whose gain change best cancels a ratio, and what it should leave."""

    def __init__(self, code, ratio_db, change_db, clamped):
        self.code = code
        self.ratio_db = ratio_db
        self.change_db = change_db  # Q gain at the code less Q gain at mid code
        self.clamped = clamped

    @property
    def expected_db(self):
        return self.ratio_db + self.change_db


def read_gain_table(path):
    """{code: complex gain} for every code 0 to 15, from the bbamp_gain.csv that quirnel.gain writes."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    gains = {}
    for row in rows:
        try:
            code = int(row["code"])
            gain = complex(float(row["real"]), float(row["imag"]))
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: unreadable row {row}") from error
        if code not in CODES or code in gains:
            raise RecordError(f"{path}: code {code} out of range or repeated")
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
            raise RecordError(f"{path}: gain at code {code} is {gain}")
        gains[code] = gain
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise RecordError(f"{path}: no gain at code {', '.join(map(str, missing))}")
    return gains


def choose_code(ratio_db, gains):
    """The code whose Q gain change best cancels ratio_db, the Q over I amplitude in dB at mid code.

    A ratio that the end code leaves by more than half its step is beyond the range, and the choice
    says so in clamped.
    """
    changes = [db(gains[code] / gains[MID_CODE]) for code in CODES]
    code = min(CODES, key=lambda candidate: abs(ratio_db + changes[candidate]))
    low = changes[0] - abs(changes[1] - changes[0]) / 2
    high = changes[-1] + abs(changes[-1] - changes[-2]) / 2
    clamped = not min(low, high) <= -ratio_db <= max(low, high)
    return Choice(code, ratio_db, changes[code], clamped)


def neighbour_code(choice, ratio_trimmed_db, gains):
    """The code next to choice.code that should leave less ratio than the measured ratio_trimmed_db, or None.

    The table's changes are scaled by what the receiver really moved at choice.code, because the
    amplifier's bench drives it from a source that does not load it as the kernel does.
    """
    changes = [db(gains[code] / gains[MID_CODE]) for code in CODES]
    scale = 1.0
    if choice.change_db != 0:
        scale = (ratio_trimmed_db - choice.ratio_db) / choice.change_db
        if not 0.5 < scale < 2:
            raise RecordError(f"code {choice.code} moved the ratio by {ratio_trimmed_db - choice.ratio_db:+.3f} dB "
                              f"against {choice.change_db:+.3f} dB in the table")
    candidates = [code for code in (choice.code - 1, choice.code + 1) if code in CODES]
    best = min(candidates, key=lambda code: abs(choice.ratio_db + scale * changes[code]))
    if abs(choice.ratio_db + scale * changes[best]) < abs(ratio_trimmed_db):
        return best
    return None


# DECK SIDE
# The irr_gaintrim deck calls main() through ngspice's shell after each transient, with the run
# folder as argument. After the mid-code record it writes gain_code.ctl, and after the record at
# that code (with --check) gain_check.ctl, each a control script that the deck sources. Each
# script is removed first, so a failure leaves nothing to source and ngspice stops the run.

def tone_ratio(folder, record):
    near, start, length = need(read_params(os.path.join(folder, "irr.par")), "near", "start", "length")
    [(a_i, a_q)], _ = channels(read_table(os.path.join(folder, record)), (near,), start, length)
    return a_i, a_q


def gain_table():
    table = os.environ.get(TABLE_VARIABLE)
    if not table:
        raise RecordError(f"{TABLE_VARIABLE} names no gain table")
    return read_gain_table(table)


def first_choice(folder):
    gains = gain_table()
    a_i, a_q = tone_ratio(folder, "irr.txt")
    choice = choose_code(db(a_q / a_i), gains)
    if choice.clamped:
        print(f"gain code: ratio {choice.ratio_db:+.3f} dB is beyond the trim range, code {choice.code} leaves "
              f"{choice.expected_db:+.3f} dB", file=sys.stderr)
    with open(os.path.join(folder, "gain_code.par"), "w") as handle:
        handle.write(f"code {choice.code}\n")
        handle.write(f"ratio_mid {choice.ratio_db:.6f}\n")
        handle.write(f"change {choice.change_db:.6f}\n")
        handle.write(f"expected {choice.expected_db:.6f}\n")
        handle.write(f"clamped {int(choice.clamped)}\n")
        handle.write(f"irr_mid {image_rejection_db(a_i, a_q):.6f}\n")
    return f"*ng_script\nalterparam gaincode={choice.code}\n"


def neighbour_check(folder):
    gains = gain_table()
    code, ratio, change, clamped = need(read_params(os.path.join(folder, "gain_code.par")), "code", "ratio_mid", "change", "clamped")
    choice = Choice(int(code), ratio, change, bool(clamped))
    a_i, a_q = tone_ratio(folder, "irr_gain.txt")
    neighbour = neighbour_code(choice, db(a_q / a_i), gains)
    with open(os.path.join(folder, "gain_check.par"), "w") as handle:
        handle.write(f"checked {int(neighbour is not None)}\n")
        handle.write(f"neighbour {choice.code if neighbour is None else neighbour}\n")
    if neighbour is None:
        return "*ng_script\nlet neighbour = 0\n"
    return f"*ng_script\nalterparam gaincode={neighbour}\nlet neighbour = 1\n"


def main(argv):
    steps = {"gain_code.ctl": first_choice, "gain_check.ctl": neighbour_check}
    name = "gain_check.ctl" if argv[1:2] == ["--check"] else "gain_code.ctl"
    words = [word for word in argv[1:] if word != "--check"]
    if len(words) != 1:
        print("usage: python3 -m quirnel.gaincode [--check] RUN_FOLDER (gain table in $QUIRNEL_GAIN_TABLE)", file=sys.stderr)
        return 2
    script = os.path.join(words[0], name)
    if os.path.exists(script):
        os.remove(script)
    try:
        text = steps[name](words[0])
    except RecordError as error:
        print(f"Error: gain code: {error}", file=sys.stderr)
        return 1
    with open(script, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
