import sys
from pathlib import Path

from quirnel.clock import analyse, read_record
from quirnel.spectrum import RecordError


def figures(folder):
    """Phase widths of the clkgen_width record, at VDD/2 and at the conduction level."""
    record = read_record(Path(folder) / "width.txt")
    half = analyse(record)
    level = float(record["v(vton)"].mean())
    conduction = analyse(record, level=level)
    period = half["period"]
    duties = [100 * width / period for width in half["widths"]]
    return {
        "duty_pct": duties,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "gap_min_ps": 1e12 * half["gap_min"],
        "rail_min_pct": 100 * half["rail"],
        "conduction_level_v": level,
        "conduction_min_pct": 100 * min(conduction["widths"]) / period,
        "conduction_max_pct": 100 * max(conduction["widths"]) / period,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.width RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except RecordError as error:
        print(f"width: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
