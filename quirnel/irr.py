"""irr with the trim: block characterisation, then one receiver deck a mismatch sample."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from quirnel.spectrum import RecordError, db, read_table
from quirnel.tones import read_params
from quirnel import trim

ROOT = Path(__file__).resolve().parent.parent
BASEBAND = ["v(bbi_p)", "v(bbi_n)", "v(bbq_p)", "v(bbq_n)"]
PHASE_NODES = [f"v(xdut.lo{k})" for k in range(4)]
STOP = "200n"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|could not open|can't open|"
                   r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


# RECEIVER DECK

def without_includes(path):
    return "".join(line for line in open(path) if not re.match(r"(?i)\s*\.include\b", line))


def receiver_deck(header, netlist, duty=0.5, root=ROOT):
    """Mid-code transient, the trim search on the anchored model, and the transient at the chosen codes.

    Both transients run in one ngspice session, so alterparam and reset keep the sample's mismatch.
    """
    saved = " ".join(BASEBAND + PHASE_NODES)
    python = f"PYTHONPATH={root} OPENBLAS_NUM_THREADS=1 {sys.executable}"
    return f"""Quirnel irr: mid codes, trim search on the anchored model, chosen codes, one mismatch sample
.include "{header}"
.include "{netlist}"

{without_includes(root / "circuits" / "quirnel_rx.sp")}
{without_includes(root / "benches" / "harness.sp")}
.param duty={duty}

* TONE
.param near=10e6 tone=5m
Vnear rfsrc 0 sin(0 {{tone}} {{flo+near}})

.save {saved}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {STOP} 0 10p
wrdata irr.txt {saved}

* The search writes trim.ctl, an *ng_script of alterparam lines, after removing any old one, so
* a failed search leaves nothing to source and the command finds the error in the log.
shell {python} -m quirnel.trim irr .
source trim.ctl
reset
tran 5p {STOP} 0 10p
wrdata irr_trim.txt {saved}
.endc
.end
"""


def simulate(deck, folder, name):
    """Run one deck with ngspice in folder; any error line, a non-zero exit or a missing record fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in ERROR.finditer(text)]
    if status != 0 or found:
        raise RecordError(f"ngspice failed on {path.name} (exit {status}{', ' + found[0] if found else ''}), see {log}")
    return text


# BLOCKS
# The model of this corner, bbamp_gain's table for the first gain code, and the trim step and n_max
# from the clock generator's characterisation, all simulated here on this run's header and netlist.

FLO = 0.9e9


def characterise(folder, header, netlist):
    from quirnel import model_bench

    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    found = model_bench.characterise(blocks, [FLO])
    return {"params": str(found[FLO]), **model_bench.trim_figures(blocks)}


# FIGURES

def channels(table):
    return trim.Record(table["time"], table["v(bbi_p)"] - table["v(bbi_n)"], table["v(bbq_p)"] - table["v(bbq_n)"])


def record_figures(path, vddlo):
    """Rejection, I/Q ratio and phase at fLO+10 MHz, and the smallest neighbouring gap at VDD/2."""
    table = read_table(path)
    missing = [name for name in BASEBAND + PHASE_NODES if name not in table]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    measured = trim.Measurement(trim.CodeSet(), *trim.tone(channels(table)))
    waves = [table[node] for node in PHASE_NODES]
    gaps = trim.phase_gaps(table["time"], waves, vddlo / 2, settle=trim.START)
    return measured, gaps


def figures(folder, vddlo):
    folder = Path(folder)
    before, gaps_before = record_figures(folder / "irr.txt", vddlo)
    after, gaps_after = record_figures(folder / "irr_trim.txt", vddlo)
    search = read_params(folder / "trim.par")
    values = {
        "irr_untrimmed_db": before.rejection_db,
        "irr_trimmed_db": after.rejection_db,
        "gap_chosen_ps": 1e12 * min(gaps_after),
        "gap_mid_ps": 1e12 * min(gaps_before),
        "iq_gain_ratio_db": before.ratio_db,
        "iq_phase_deg": before.phase_deg,
        "iq_gain_ratio_trimmed_db": after.ratio_db,
        "iq_phase_trimmed_deg": after.phase_deg,
    }
    for name in ("code0", "code1", "code2", "code3", "gain_code", "rx_ratio_mid_db", "model_ratio_mid_db",
                 "rx_phase_mid_deg", "model_phase_mid_deg", "irr_predicted_db", "search_s", "model_setup_s",
                 "search_evaluations", "pair_limit0", "pair_limit1", "pair_limit2", "pair_limit3"):
        if name not in search:
            raise RecordError(f"trim.par: no {name}")
        values[name] = search[name]
    for k in range(4):
        values[f"gap_chosen_lo{k}_ps"] = 1e12 * gaps_after[k]
    return values


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"${name} is not set: run this through signoff")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.irr RUN_FOLDER (from signoff, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vddlo = float(environment("SIGNOFF_VDDLO"))
        duty = float(os.environ.get("SIGNOFF_DUTY") or 0.5)
        setup = characterise(folder, header, netlist)
        setup["vddlo"] = vddlo
        (folder / "irr_setup.json").write_text(json.dumps(setup, indent=1) + "\n")
        for stale in ("irr.txt", "irr_trim.txt", "trim.ctl", "trim.par"):
            (folder / stale).unlink(missing_ok=True)
        log = simulate(receiver_deck(header, netlist, duty), folder, "irr_trim")
        if not (folder / "trim.ctl").exists():
            raise RecordError(f"the trim search wrote no codes, see {folder / 'irr_trim.log'}")
        values = figures(folder, vddlo)
    except (RecordError, trim.TrimError, OSError, ValueError) as error:
        print(f"irr: {error}", file=sys.stderr)
        return 1
    print(log[log.find("channel correction"):log.find("evaluations") + len("evaluations")])
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"irr: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
