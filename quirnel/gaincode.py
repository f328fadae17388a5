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


# DECK SIDE
# The irr_gaintrim deck calls main() through ngspice's shell after its mid-code transient, with
# the run folder as argument. main() writes gain_code.ctl, a control script that the deck sources,
# and gain_code.par for the record. It removes the script first, so a failure leaves nothing to
# source and ngspice stops the run.

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.gaincode RUN_FOLDER (gain table in $QUIRNEL_GAIN_TABLE)", file=sys.stderr)
        return 2
    folder = argv[1]
    script = os.path.join(folder, "gain_code.ctl")
    if os.path.exists(script):
        os.remove(script)
    try:
        table = os.environ.get(TABLE_VARIABLE)
        if not table:
            raise RecordError(f"{TABLE_VARIABLE} names no gain table")
        gains = read_gain_table(table)
        record = read_table(os.path.join(folder, "irr.txt"))
        near, start, length = need(read_params(os.path.join(folder, "irr.par")), "near", "start", "length")
        [(a_i, a_q)], _ = channels(record, (near,), start, length)
        choice = choose_code(db(a_q / a_i), gains)
    except RecordError as error:
        print(f"Error: gain code: {error}", file=sys.stderr)
        return 1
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
    with open(script, "w") as handle:
        handle.write(f"*ng_script\nalterparam gaincode={choice.code}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
