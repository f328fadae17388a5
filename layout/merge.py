import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("w", "ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Fingers with the same gate, bulk, length and channel nets become one device of ng fingers."""
    out, groups, inside = [], {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            raise NetlistError("continuation lines are not read")
        if head == ".subckt":
            inside = True
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(device(group) for group in groups.values())
            groups, inside = {}, False
        if len(words) < 6 or head[0] != "x" or words[5] not in MOS:
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"device {words[0]} outside a subcircuit")
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if params.get("ng", "1") != "1" or "m" in params:
            raise NetlistError(f"{name} is already more than one finger")
        key = (model, gate, bulk, params.get("l"), frozenset((drain, source)))
        group = groups.setdefault(key, {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                                        "fingers": []})
        if drain != group["nodes"][0]:
            params = {SWAP.get(k, k): v for k, v in params.items()}
        group["fingers"].append(params)
    if inside:
        raise NetlistError("subcircuit without .ends")
    return out


def device(group):
    fingers = group["fingers"]
    first = fingers[0]
    shared = [k for k in first if k not in GEOMETRY]
    for finger in fingers[1:]:
        if sorted(finger) != sorted(first) or any(finger[k] != first[k] for k in shared):
            raise NetlistError(f"fingers of {group['name']} differ in their parameters")
    sizes = [f"{k}={sum(number(f[k]) for f in fingers):.6g}" for k in GEOMETRY if k in first]
    rest = [f"{k}={first[k]}" for k in shared]
    count = [f"ng={len(fingers)}"] if len(fingers) > 1 else []
    return " ".join([group["name"], *group["nodes"], group["model"], *sizes, *count, *rest])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED.spice OUT.spice")
    try:
        merged = merge(open(sys.argv[1]).read().split("\n"))
    except NetlistError as error:
        sys.exit(f"merge: {sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by layout/merge.py from {sys.argv[1]}, parallel fingers merged\n")
        handle.write("\n".join(merged))
