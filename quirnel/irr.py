"""irr with the trim: the block characterisation beside one receiver deck a mismatch sample."""

import argparse
import fcntl
import hashlib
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


class Check:
    """A transient at flo with the codes that the trim search chose for band."""

    def __init__(self, flo, band=None):
        self.flo = flo
        self.band = band or trim.band_of(flo)

    @property
    def name(self):
        """The fLO in MHz, followed by the band's trim fLO where the codes are another band's."""
        mhz = f"{round(self.flo / 1e6)}"
        return mhz if self.band is trim.band_of(self.flo) else f"{mhz}_band{self.band.mhz}"

    @property
    def record(self):
        return f"irr_trim_{self.name}.txt"


def ordered(bands):
    """The binding rows' band first, then the others highest first."""
    first = trim.band_of(trim.IRR_FLO)
    return sorted(set(bands), key=lambda band: (band is not first, -band.flo))


def bands_of(checks):
    """The binding rows' band and every other band that a check needs."""
    return ordered([trim.band_of(trim.IRR_FLO)] + [check.band for check in checks])


def ghz(flo):
    return f"{flo / 1e9:g}e9"


def receiver_deck(header, netlist, duty=0.5, checks=(), bands=None, root=ROOT):
    """For each band: mid-code transient, trim search on the anchored model, transients at the chosen codes.

    The binding rows' band also runs at its chosen codes at its own fLO. Every transient runs in one
    ngspice session, so alterparam and reset keep the sample's mismatch.
    """
    bands = ordered(bands) if bands else bands_of(checks)
    outside = [check.name for check in checks if check.band not in bands]
    if outside:
        raise ValueError(f"checks at codes of a band that the deck does not trim: {', '.join(outside)}")
    saved = " ".join(BASEBAND + PHASE_NODES)
    python = f"PYTHONPATH={root} OPENBLAS_NUM_THREADS=1 {sys.executable}"
    transient = f"tran 5p {STOP} 0 10p"
    binding = trim.band_of(trim.IRR_FLO)
    control = []
    for index, band in enumerate(bands):
        files = trim.irr_files(band.flo)
        control.append(f"* {band.low / 1e9:g} TO {band.high / 1e9:g} GHZ BAND")
        if index:
            control += [f"alterparam code{k}={trim.MID_CODE}" for k in range(trim.PHASES)]
            control += [f"alterparam gaincode={trim.MID_CODE}"]
        if index or band is not binding:
            control += [f"alterparam flo={ghz(band.flo)}", "reset"]
        argument = "" if band is binding else f" {band.mhz}"
        control += [transient, f"wrdata {files['record']} {saved}",
                    f"shell {python} -m quirnel.trim irr .{argument}", f"source {files['script']}"]
        if band is binding:
            control += ["reset", transient, f"wrdata irr_trim.txt {saved}"]
        for check in checks:
            if check.band is band:
                control += [f"alterparam flo={ghz(check.flo)}", "reset", transient, f"wrdata {check.record} {saved}"]
        control.append("")
    body = "\n".join(control)
    return f"""Quirnel irr: for each LO band mid codes, trim search on the anchored model, chosen codes, one mismatch sample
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
* 13 digits, since the step after a breakpoint can be under 1 fs
option numdgt=12

* Each search writes its script, an *ng_script of alterparam lines, after removing any old one,
* so a failed search leaves nothing to source and the command finds the error in the log.
{body}
.endc
.end
"""


def start(deck, folder, name):
    """Start ngspice on one deck in folder, with this process named as the writer of irr_setup.json."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, **{trim.SETUP_WRITER: str(os.getpid())})
    with open(Path(folder) / f"{name}.log", "w") as handle:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)


def finish(process, folder, name):
    """Wait for a run; any error line, a non-zero exit or a missing record fails it."""
    status = process.wait()
    log = Path(folder) / f"{name}.log"
    text = log.read_text(errors="replace")
    found = [match.group(0).strip() for match in ERROR.finditer(text)]
    if status != 0 or found:
        raise RecordError(f"ngspice failed on {name}.sp (exit {status}{', ' + found[0] if found else ''}), see {log}")
    return text


def simulate(deck, folder, name):
    """Run one deck with ngspice in folder to its end."""
    return finish(start(deck, folder, name), folder, name)


# BLOCKS
# The model takes its blocks at this corner without mismatch, as the model bench does, and this
# sample enters it through its own LO waveforms and the anchor. n_max is defined without mismatch
# too. The header's mismatch sections are swapped for the plain ones in a copy, and the samples of a
# corner share one run of the block decks.

FLO = 0.9e9
PAIRS = (1, 2, 3)


def nominal_header(header, folder):
    text = Path(header).read_text()
    nominal, count = re.subn(r"(?im)^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text)
    if count == 0 and "_mismatch" in text:
        raise RecordError(f"{header}: mismatch sections that this command cannot replace")
    path = folder / "header_nominal.spice"
    path.write_text(nominal)
    return path


def clock_pairs_deck(header, netlist, root=ROOT):
    """The clkgen bench at mid code and at neighbouring codes n apart, in both orders."""
    # the bench's one include is its cell, which the netlist holds
    text = without_includes(root / "benches" / "clkgen.sp").split("\n", 1)[1]
    begin, end = text.find(".control"), text.find(".endc")
    if begin < 0 or end < 0:
        raise RecordError("benches/clkgen.sp has no control block")
    nodes = "v(clk2x_p) v(clk2x_n) v(lo0) v(lo1) v(lo2) v(lo3) v(vddlo) v(vton)"
    control = f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
alterparam code = 8
reset
tran 1p 6n 0 2p
wrdata code8.txt {nodes}
destroy all
foreach n {' '.join(map(str, PAIRS))}
  alterparam shift0 = 0
  alterparam shift1 = $n
  alterparam shift2 = 0
  alterparam shift3 = $n
  reset
  tran 1p 6n 0 2p
  wrdata pair{{$n}}even.txt {nodes}
  destroy all
  alterparam shift0 = $n
  alterparam shift1 = 0
  alterparam shift2 = $n
  alterparam shift3 = 0
  reset
  tran 1p 6n 0 2p
  wrdata pair{{$n}}odd.txt {nodes}
  destroy all
end
"""
    return f'Quirnel irr: clkgen gaps at neighbouring code differences\n.include "{header}"\n.include "{netlist}"\n' \
        + text[:begin] + control + text[end:] + "\n"


def n_max_from(folder):
    """The largest n up to 3 whose gap, and that of every smaller n, stays at 0 ps or more, and its gap."""
    from quirnel import clock

    gaps = {0: clock.analyse(clock.read_record(folder / "code8.txt"))["gap_min"]}
    for n in PAIRS:
        gaps[n] = min(clock.analyse(clock.read_record(folder / f"pair{n}{side}.txt"))["gap_min"]
                      for side in ("even", "odd"))
    n_max = 0
    while n_max + 1 in gaps and gaps[n_max + 1] >= 0:
        n_max += 1
    return n_max, gaps


def characterise(folder, header, netlist):
    """Model parameters at FLO, bbamp_gain's table, the largest trim step and n_max at this corner."""
    from quirnel import model_bench
    from quirnel.gain import read_points, write_table

    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    plain = nominal_header(header, folder)
    paths, block_figures = model_bench.characterise(blocks, plain, netlist, flos=(FLO,))
    table = blocks / "bbamp_gain.csv"
    write_table(table, read_points(blocks / "bbamp_gain.data"))
    steps = [abs(block_figures[f"trim_step_lo{k}_ps"]) for k in range(4)]

    pairs = folder / "pairs"
    pairs.mkdir(exist_ok=True)
    simulate(clock_pairs_deck(plain, netlist), pairs, "pairs")
    n_max, gaps = n_max_from(pairs)
    return {"params": str(paths[FLO]), "gain_table": str(table), "step_ps": max(steps), "n_max": n_max,
            "gap_nmax_ps": 1e12 * gaps[n_max], "steps_ps": steps}


def write_whole(path, data):
    """JSON by a rename, so a reader finds the file whole or not at all."""
    written = path.with_name(path.name + ".part")
    written.write_text(json.dumps(data, indent=1) + "\n")
    written.replace(path)


def shared_characterise(folder, header, netlist):
    """characterise once for every sample of a corner that runs beside folder.

    The block decks run without mismatch, so every sample of a corner gets the same figures. The
    first sample to take the lock runs them, and the others wait for it and read its setup.
    """
    text = Path(header).read_text() + Path(netlist).read_text()
    key = hashlib.sha256(re.sub(r"(?m)^\*.*$|\bseed=\d+", "", text).encode()).hexdigest()[:16]
    shared = Path(folder).parent / f"blocks_nominal_{key}"
    with open(f"{shared}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = shared / "setup.json"
        if done.exists():
            return json.loads(done.read_text())
        shared.mkdir(exist_ok=True)
        setup = characterise(shared, header, netlist)
        write_whole(done, setup)
        return setup


# FIGURES

def channels(table):
    return trim.Record(table["time"], table["v(bbi_p)"] - table["v(bbi_n)"], table["v(bbq_p)"] - table["v(bbq_n)"])


def record_figures(path, vddlo, flo):
    """Rejection, I/Q ratio and phase at fLO+10 MHz, and the smallest neighbouring gap at VDD/2."""
    table = read_table(path)
    missing = [name for name in BASEBAND + PHASE_NODES if name not in table]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    measured = trim.Measurement(trim.CodeSet(), *trim.tone(channels(table), flo))
    waves = [table[node] for node in PHASE_NODES]
    gaps = trim.phase_gaps(table["time"], waves, vddlo / 2, settle=trim.START)
    return measured, gaps


SEARCH_FIGURES = ("code0", "code1", "code2", "code3", "gain_code", "rx_ratio_mid_db", "model_ratio_mid_db",
                  "rx_phase_mid_deg", "model_phase_mid_deg", "irr_predicted_db", "search_s", "model_setup_s",
                  "search_evaluations", "gap_mid_ps", "pair_limit0", "pair_limit1", "pair_limit2", "pair_limit3")


def search_figures(folder, flo, prefix=""):
    name = trim.irr_files(flo)["figures"]
    search = read_params(folder / name)
    missing = [figure for figure in SEARCH_FIGURES if figure not in search]
    if missing:
        raise RecordError(f"{name}: no {', '.join(missing)}")
    return {prefix + figure: search[figure] for figure in SEARCH_FIGURES}


def figures(folder, vddlo, checks=(), bands=None):
    folder = Path(folder)
    bands = ordered(bands) if bands else bands_of(checks)
    binding = trim.band_of(trim.IRR_FLO)
    values, chosen = {}, []
    if binding in bands:
        before, gaps_before = record_figures(folder / "irr.txt", vddlo, trim.IRR_FLO)
        after, gaps_after = record_figures(folder / "irr_trim.txt", vddlo, trim.IRR_FLO)
        values |= {
            "irr_untrimmed_db": before.rejection_db,
            "irr_trimmed_db": after.rejection_db,
            "gap_mid_ps": 1e12 * min(gaps_before),
            "iq_gain_ratio_db": before.ratio_db,
            "iq_phase_deg": before.phase_deg,
            "iq_gain_ratio_trimmed_db": after.ratio_db,
            "iq_phase_trimmed_deg": after.phase_deg,
        }
        values |= search_figures(folder, trim.IRR_FLO)
        chosen.append(gaps_after)
    for band in bands:
        if band is binding:
            continue
        prefix = f"band{band.mhz}_"
        mid, _ = record_figures(folder / trim.irr_files(band.flo)["record"], vddlo, band.flo)
        values |= {prefix + "irr_untrimmed_db": mid.rejection_db, prefix + "iq_gain_ratio_db": mid.ratio_db,
                   prefix + "iq_phase_deg": mid.phase_deg}
        values |= search_figures(folder, band.flo, prefix)
    for check in checks:
        measured, gaps = record_figures(folder / check.record, vddlo, check.flo)
        chosen.append(gaps)
        values |= {f"irr_trimmed_{check.name}_db": measured.rejection_db,
                   f"iq_gain_ratio_{check.name}_db": measured.ratio_db,
                   f"iq_phase_{check.name}_deg": measured.phase_deg, f"gap_{check.name}_ps": 1e12 * min(gaps)}
    if not chosen:
        raise ValueError("no transient at chosen codes: a band other than the binding rows' needs a check")
    # every transient at chosen codes, since an overlap at any of them shorts two paths
    values["gap_chosen_ps"] = 1e12 * min(min(gaps) for gaps in chosen)
    for k in range(4):
        values[f"gap_chosen_lo{k}_ps"] = 1e12 * min(gaps[k] for gaps in chosen)
    return values


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"${name} is not set: run this through signoff")
    return value


def band_at(mhz):
    chosen = [band for band in trim.BANDS if band.mhz == float(mhz)]
    if not chosen:
        raise ValueError(f"no band is trimmed at {mhz} MHz")
    return chosen[0]


def parse_checks(text):
    """Checks from 'F' (fLO F MHz at its own band's codes) and 'F@B' (at the codes of the band trimmed at B MHz)."""
    found = []
    for word in filter(None, text.split(",")):
        at, _, band = word.partition("@")
        flo = float(at) * 1e6
        trim.band_of(flo)
        found.append(Check(flo, band_at(band)) if band else Check(flo))
    return tuple(found)


def parse_bands(text, checks):
    """Bands from their trim fLO in MHz ('500,900'), or, where none is given, the binding rows' and the checks'."""
    words = list(filter(None, text.split(",")))
    bands = ordered([band_at(word) for word in words]) if words else bands_of(checks)
    if trim.band_of(trim.IRR_FLO) not in bands and not checks:
        raise ValueError("a deck without the 0.9 GHz band needs a check at the codes of its bands")
    outside = [check.name for check in checks if check.band not in bands]
    if outside:
        raise ValueError(f"checks at codes of a band that the deck does not trim: {', '.join(outside)}")
    return bands


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m quirnel.irr",
                                     description="irr with the trim in each LO band, from signoff with "
                                                 "$SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    parser.add_argument("folder")
    parser.add_argument("--checks", default="",
                        help="fLO in MHz of the transients at their own band's codes, or F@B at the codes of the band "
                             "trimmed at B MHz")
    parser.add_argument("--bands", default="",
                        help="trim fLO in MHz of the bands that the deck trims (default: 900 and the checks' bands)")
    try:
        args = parser.parse_args(argv[1:])
    except SystemExit:
        return 2
    folder = Path(args.folder).resolve()
    try:
        checks = parse_checks(args.checks)
        bands = parse_bands(args.bands, checks)
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vddlo = float(environment("SIGNOFF_VDDLO"))
        duty = float(os.environ.get("SIGNOFF_DUTY") or 0.5)
        deck = receiver_deck(header, netlist, duty, checks, bands)
        stale = ["irr_setup.json", "irr_trim.txt"] + [check.record for check in checks]
        for band in bands:
            files = trim.irr_files(band.flo)
            stale += [files["record"], files["figures"], files["script"]]
        for name in stale:
            (folder / name).unlink(missing_ok=True)
        # The first transient needs no block figures, so it runs beside the block decks, and its
        # search waits for irr_setup.json.
        process = start(deck, folder, "irr_trim")
        try:
            setup = shared_characterise(folder, header, netlist)
            setup["vddlo"] = vddlo
            write_whole(folder / "irr_setup.json", setup)
            log = finish(process, folder, "irr_trim")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
        for band in bands:
            if not (folder / trim.irr_files(band.flo)["script"]).exists():
                raise RecordError(f"the trim search at fLO {band.flo / 1e9:g} GHz wrote no codes, "
                                  f"see {folder / 'irr_trim.log'}")
        values = figures(folder, vddlo, checks, bands)
        values |= {"n_max": setup["n_max"], "gap_nmax_ps": setup["gap_nmax_ps"], "trim_step_ps": setup["step_ps"]}
    except (RecordError, trim.TrimError, OSError, ValueError) as error:
        print(f"irr: {error}", file=sys.stderr)
        return 1
    for report in re.findall(r"^fLO [0-9.]+ GHz$.*?evaluations$", log, re.M | re.S):
        print(report)
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"irr: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
