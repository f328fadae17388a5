"""Model bench: block simulations build the model's parameters, and the model meets the transistors."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from quirnel import model, tones
from quirnel.gain import read_curve, read_points
from quirnel.spectrum import RecordError, db, read_table

ROOT = model.ROOT
BENCHES = ROOT / "benches"
CELLS = ("clkgen", "swbank", "capbank", "bbamp", "bias")
FLOS = (0.5e9, 0.9e9)
CLOCKS = {0.5e9: "1g", 0.9e9: "1.8g"}  # clk2x as the clock deck names its records
TRIM_CODES = (0, 8, 15)
SETTLE_PERIODS = 2  # LO periods of the clock records left out of the fold


# DECKS
# A command bench's decks must not include the cells' own files, because signoff's netlist
# already holds them (extracted where drawn). compose() inlines the project's deck files and
# drops every include of a cell, then places the corner header and the netlist under the title.

def compose(path, header, netlist, replace=()):
    """The deck at path with its includes resolved as above; replace holds (old, new) lines."""
    path = Path(path)
    lines = inline(path)
    text = "\n".join(lines[1:])
    for old, new in replace:
        if text.count(old) != 1:
            raise RecordError(f"{path.name}: '{old}' is not in the deck exactly once")
        text = text.replace(old, new)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{text}\n"


def inline(path):
    """Lines of a deck file with its includes inlined, every include of a cell's own file dropped."""
    path = Path(path)
    circuits = (ROOT / "circuits").resolve()
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if target.parent == circuits and target.stem in CELLS:
                continue
            if not target.is_file():
                raise RecordError(f"{path.name}: included file {words[1]} not found")
            out += inline(target)
            continue
        out.append(line)
    return out


def spiceinit():
    """The kit's compiled models and one thread a run, as signoff's own decks get them."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    missing = [name for name in names if not (kit / name).is_file()]
    if missing:
        raise RecordError(f"the kit's {', '.join(missing)} not under {kit} (PDK_ROOT)")
    return "".join(f"osdi '{kit / name}'\n" for name in names) + "set num_threads=1\n"


def start_ngspice(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit())
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(process, folder, name, outputs):
    """Wait for a run; any error line in its log or a missing output fails it."""
    code = process.wait()
    folder = Path(folder)
    log = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|aborted|too small|singular|not found|cannot", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if code != 0 or errors or missing:
        detail = "; ".join(errors[:3]) or (f"missing {', '.join(missing)}" if missing else f"exit {code}")
        raise RecordError(f"{name} failed ({folder / (name + '.log')}): {detail}")


def run_ngspice(deck_text, folder, name, outputs):
    finish_ngspice(start_ngspice(deck_text, folder, name), folder, name, outputs)


# BLOCK CHARACTERISATION

def tag(flo):
    return f"{round(flo / 1e6)}"


def characterise(folder, header, netlist, flos=FLOS):
    """Runs the block decks one after another and writes a parameter file for each fLO.

    Returns {flo: parameter file} and the figures that the benches print.
    """
    folder = Path(folder)
    deck = BENCHES / "model"

    run_ngspice(compose(deck / "amp.sp", header, netlist), folder, "amp", ["amp.par", "amp_open.data"])
    amp = tones.read_params(folder / "amp.par")
    tones.need(amp, "offset", "vcm", "feedback_real", "feedback_imag", "input_real", "input_imag", "frequency")
    if not amp["offset"] < 0.1:
        raise RecordError(f"an amplifier node sits {amp['offset']:.3f} V from vcm, not the working state")
    frequency, response = read_curve(folder / "amp_open.data")
    fit = model.two_pole_fit(frequency, response)
    gain_10mhz = model.open_loop_at(frequency, response, 10e6)
    conductance, capacitance, input_capacitance = model.feedback_network(amp)

    # swbank at the bias block's own vcm
    run_ngspice(compose(deck / "switch.sp", header, netlist,
                        replace=[(".param level={0.23*vdd}", f".param level={amp['vcm']:.6f}")]),
                folder, "switch", [f"switch{k}.txt" for k in range(model.PHASES)] + ["switch.par"])
    switch = tones.read_params(folder / "switch.par")
    delta = tones.need(switch, "step", "c_total", "lag_z", "lag_y", "lag_frequency")[0]
    gate, table, resistors = model.switch_table(
        [read_table(folder / f"switch{k}.txt") for k in range(model.PHASES)], delta)
    nodes = model.node_capacitances(switch, resistors["rm"], resistors["rn"])

    run_ngspice(compose(deck / "banks.sp", header, netlist), folder, "banks", ["banks.par"])
    banks = tones.read_params(folder / "banks.par")
    tones.need(banks, "c1", "c2", "vg_total", "vg_diff", "vg_c2")
    capacitances = model.bank_capacitances(banks)

    run_ngspice(compose(BENCHES / "bbamp_gain.sp", header, netlist), folder, "bbamp_gain",
                ["bbamp_gain.data", "bbamp_gain.par"])
    codes = model.gain_code_table(read_points(folder / "bbamp_gain.data"), conductance, capacitance)

    clock_files = [f"clock_900_{code}.txt" for code in (0, 8, 15)] + ["clock_500_8.txt"]
    run_ngspice(compose(deck / "clock.sp", header, netlist), folder, "clock", clock_files)
    clocks = {code: read_table(folder / f"clock_900_{code}.txt") for code in (0, 8, 15)}
    gates_900, steps = model.clock_timing(clocks, 0.9e9, gate, table)
    gates = {0.9e9: gates_900,
             0.5e9: np.array([model.fold_period(record["time"], record[f"v(lo{k})"], 2e-9, 2 * 2e-9)
                              for record in [read_table(folder / "clock_500_8.txt")] for k in range(model.PHASES)])}

    figures = {
        "amp_gain": fit["amp_gain"],
        "amp_pole1_mhz": fit["amp_pole1"] / 1e6,
        "amp_pole2_mhz": fit["amp_pole2"] / 1e6,
        "amp_gbw_mhz": fit["amp_gain"] * fit["amp_pole1"] / 1e6,
        "amp_gain_10mhz": gain_10mhz,
        "amp_fit_rms": fit["fit_rms"],
        "rf_ohm": 1 / conductance,
        "cf_pf": capacitance * 1e12,
        "amp_input_pf": input_capacitance * 1e12,
        "rm_ohm": resistors["rm"],
        "rn_ohm": resistors["rn"],
        "rtie_kohm": resistors["rtie"] / 1e3,
        "c_rf_pf": nodes["c_rf"] * 1e12,
        "c_z_pf": nodes["c_z"] * 1e12,
        "c_y_pf": nodes["c_y"] * 1e12,
        "c1_pf": capacitances["c1"] * 1e12,
        "c2_pf": capacitances["c2"] * 1e12,
        "cvg_cm_pf": (capacitances["cvg_cm"] + input_capacitance) * 1e12,
        "cvg_diff_pf": capacitances["cvg_diff"] * 1e12,
        "vcm_v": amp["vcm"],
    }
    for kind, name in enumerate(model.KINDS):
        figures[f"ron_{name}_ohm"] = 1 / float(np.max(table[kind, :, -1]))
    for k in range(model.PHASES):
        figures[f"trim_step_lo{k}_ps"] = steps[k] * 1e12
    for code in (0, 15):
        ratio = complex(codes[model.MID_CODE][0], 0) / complex(codes[code][0], 0)
        figures[f"feedback_ratio_code{code}"] = abs(ratio)

    paths = {}
    for flo in flos:
        steps_per_period, step_fs = model.step_grid(flo)
        waves = model.switch_waveforms(gates[flo], gate, table)
        for k in range(model.PHASES):
            figures[f"conduction_{tag(flo)}_lo{k}_pct"] = 100 * model.conduction_duty(waves[1, k])
        scalars = dict(flo=flo, steps=steps_per_period, step_fs=step_fs, rs=50.0, cblock=1e-9,
                       rtie=resistors["rtie"], rm=resistors["rm"], rn=resistors["rn"], **nodes,
                       c1=capacitances["c1"], c2=capacitances["c2"],
                       cvg_cm=capacitances["cvg_cm"] + input_capacitance, cvg_diff=capacitances["cvg_diff"],
                       amp_gain=fit["amp_gain"], amp_pole1=fit["amp_pole1"], amp_pole2=fit["amp_pole2"],
                       grid=model.GRID)
        notes = [f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, fLO {flo / 1e9:g} GHz, "
                 f"from the model bench's block decks in {folder}"]
        params = model.Params(scalars, steps, codes, waves, gate, table, notes)
        paths[flo] = folder / f"model_{tag(flo)}.params"
        model.write_params(paths[flo], params)
    return paths, figures


# RECEIVER TRANSIENTS

def receiver_deck(header, netlist, flo):
    """rx_gain's deck at flo, saving the LO gate nodes beside its record."""
    return compose(BENCHES / "rx_gain.sp", header, netlist, replace=[
        (".param flo=0.9e9 ", f".param flo={flo:g} "),
        (".save v(rf) v(bbi_p)", ".save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(rf) v(bbi_p)"),
        ('echo "flo $&flo" > rx_gain.par',
         'wrdata lo.txt v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)\necho "flo $&flo" > rx_gain.par'),
    ])


def model_figures(folder, params_path):
    runner = model.Runner(folder, params_path)
    began = time.process_time()
    [evaluation] = runner.evaluate([(model.MID_CODE,) * (model.PHASES + 1)])
    with open(Path(folder) / "model_record.txt", "w") as handle:
        handle.write("time i q pin_time pin\n")
        for row in zip(evaluation.time, evaluation.i, evaluation.q, evaluation.pin_time, evaluation.pin):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    gain_i, gain_q = model.tone_gains(evaluation)
    return {"gain_db": min(db(gain_i), db(gain_q)), "gain_i_db": db(gain_i), "gain_q_db": db(gain_q),
            "iq_phase_deg": math.degrees(np.angle(gain_q / gain_i))}


def environment():
    paths = [os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for name, path in zip(("SIGNOFF_HEADER", "SIGNOFF_NETLIST"), paths):
        if not path or not Path(path).is_file():
            raise RecordError(f"{name} does not name a file")
    return paths


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] == "--blocks":
        print("usage: python3 -m quirnel.model_bench RUN_FOLDER  (or: --blocks RUN_FOLDER)", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    receivers = {}
    try:
        header, netlist = environment()
        for flo in FLOS:
            place = folder / f"rx_{tag(flo)}"
            receivers[flo] = (start_ngspice(receiver_deck(header, netlist, flo), place, "rx"), place)
        paths, figures = characterise(folder / "blocks", header, netlist)
        for flo in FLOS:
            found = model_figures(folder / f"model_{tag(flo)}", paths[flo])
            for name, value in found.items():
                figures[f"model_{tag(flo)}_{name}"] = value
        for flo in FLOS:
            process, place = receivers[flo]
            finish_ngspice(process, place, "rx", ["rx_gain.txt", "rx_gain.par", "lo.txt"])
            found = tones.rx_gain(place)
            figures[f"rx_{tag(flo)}_gain_db"] = found["gain_db"]
            figures[f"rx_{tag(flo)}_iq_phase_deg"] = found["iq_phase_deg"]
            figures[f"err_{tag(flo)}_db"] = abs(figures[f"model_{tag(flo)}_gain_db"] - found["gain_db"])
        print_figures(figures)
    except (RecordError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for process, _ in receivers.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return 0


def blocks(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.model_bench --blocks RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        header, netlist = environment()
        _, figures = characterise(Path(argv[1]) / "blocks", header, netlist)
        print_figures(figures)
    except (RecordError, OSError, ValueError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--blocks":
        sys.exit(blocks(sys.argv[1:]))
    sys.exit(main(sys.argv))
