import re
import sys
from pathlib import Path

from quirnel.spectrum import RecordError

CORNERS = ["slow", "fast"]
RESULTS = Path("ihp-sg13g2") / "rxctl" / "base"
TIMING_ITEMS = {
    "corner": str,
    "setup slack ns": float,
    "hold slack ns": float,
    "slew violations": int,
    "capacitance violations": int,
    "fanout violations": int,
    "setup check clean": int,
}
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    return path.read_text(errors="replace")


# ROUTING

def route_markers(path):
    """Markers in the detailed router's final DRC report; an empty report means none."""
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise RecordError(f"{path}: unexpected line {line!r}")
    return count


def antenna_nets(path):
    """Nets that break the antenna rule in the last check of the routing log."""
    found = ANTENNA.findall(read_text(path))
    if not found:
        raise RecordError(f"{path}: no antenna check")
    return int(found[-1])


# TIMING

def read_timing(path, corner):
    items = {}
    for line in read_text(path).splitlines():
        name, colon, value = line.partition(":")
        if not colon or name not in TIMING_ITEMS:
            continue
        if name in items:
            raise RecordError(f"{path}: {name} is given twice")
        try:
            items[name] = TIMING_ITEMS[name](value.strip())
        except ValueError:
            raise RecordError(f"{path}: {line!r} is not a number") from None
    missing = [name for name in TIMING_ITEMS if name not in items]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    if items["corner"] != corner:
        raise RecordError(f"{path}: corner {items['corner']}, not {corner}")
    for name in ("setup slack ns", "hold slack ns"):
        if not abs(items[name]) < 1e6:
            raise RecordError(f"{path}: {name} {items[name]}, so no path was timed")
    if items["setup check clean"] != 1:
        raise RecordError(f"{path}: check_setup found unconstrained endpoints, loops or clock problems")
    return items


def worst_slack(items):
    return min(items["setup slack ns"], items["hold slack ns"])


def electrical(items):
    return items["slew violations"] + items["capacitance violations"] + items["fanout violations"]


# FIGURES

def figures(folder):
    folder = Path(folder)
    routing = route_markers(folder / "reports" / RESULTS / "5_route_drc.rpt")
    antenna = antenna_nets(folder / "logs" / RESULTS / "5_2_route.log")
    timing = {corner: read_timing(folder / f"sta_{corner}.log", corner) for corner in CORNERS}
    drv = sum(electrical(timing[corner]) for corner in CORNERS)
    return {
        "routing": routing,
        "antenna": antenna,
        "electrical": drv,
        "violations": routing + antenna + drv,
        "timing": timing,
    }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m quirnel.flow FLOW_FOLDER")
    try:
        found = figures(argv[1])
    except RecordError as error:
        raise SystemExit(f"quirnel.flow: {error}")
    print(f"routing markers {found['routing']}, antenna nets {found['antenna']}, "
          f"slew, capacitance and fanout violations {found['electrical']}")
    for corner in CORNERS:
        items = found["timing"][corner]
        print(f"{corner}: setup slack {items['setup slack ns']:.4f} ns, hold slack {items['hold slack ns']:.4f} ns")
    print(f"violations = {found['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(found['timing'][corner]):.4f}")


if __name__ == "__main__":
    main(sys.argv)
