"""Datasheet curves from the records that one signoff run of signoff/quirnel.toml leaves behind."""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from quirnel import model, tones  # noqa: E402
from quirnel.loop import loop_gains  # noqa: E402
from quirnel.spectrum import RecordError, db, read_table  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def printed(path):
    """The 'name = number' lines of a bench's log."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    if not figures:
        raise RecordError(f"{path}: no figure printed")
    return figures


def run_folders(spec, bench, corner):
    """The run folder of a bench at a corner, or its mismatch samples in seed order."""
    folder = os.path.join(spec, bench)
    plain = os.path.join(folder, corner)
    if os.path.isdir(plain):
        return [plain]
    samples = sorted((name for name in os.listdir(folder) if name.startswith(f"{corner}_sample_")),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if not samples:
        raise RecordError(f"{folder}: no run at {corner}")
    return [os.path.join(folder, name) for name in samples]


def bench_figures(folder):
    """Figures of one run: a deck's post script prints to post.log, a command to command.log."""
    for name in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            try:
                return printed(path)
            except RecordError:
                continue
    raise RecordError(f"{folder}: no printed figures")


# LO PULSES

def lo_pulses(spec, out):
    fig, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for axis, corner in zip(axes, ("slow", "fast")):
        [folder] = run_folders(spec, "clkgen", corner)
        record = read_table(os.path.join(folder, "code8.txt"))
        time = record["time"]
        shown = time >= time[-1] - 2e-9
        for phase in range(4):
            axis.plot((time[shown] - time[shown][0]) * 1e9, record[f"v(lo{phase})"][shown], label=f"lo{phase}")
        axis.set_ylabel(f"{corner} (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(ncol=4, fontsize=8, loc="upper right")
    axes[-1].set_xlabel("time (ns), fLO 1.0 GHz, mid code, extracted clkgen")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "lo_pulses.png"), dpi=90)
    plt.close(fig)


# BBAMP LOOP GAIN

def loop_gain(spec, out):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        [folder] = run_folders(spec, "ota_loop", corner)
        frequency, gains = loop_gains(folder, "q", "dm", 0)
        for index, (copy, gain) in enumerate(sorted(gains.items())):
            label = corner if index == 0 else None
            line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), lw=0.8, label=label,
                                       color=f"C{CORNERS.index(corner)}")
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), lw=0.8, color=line.get_color())
    magnitude.axhline(0, color="k", lw=0.5)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz), Q amplifier, differential loop, gain code 0, each held phase")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "loop_gain.png"), dpi=90)
    plt.close(fig)


# IMAGE REJECTION BEFORE AND AFTER TRIM

# irr's 0.9 GHz band; the other bands' figures come from make bands, outside CI
BARS = (("irr_untrimmed_db", "mid code, 0.9 GHz"), ("irr_trimmed_db", "after trim, 0.9 GHz"))


def image_rejection(spec, out):
    fig, axis = plt.subplots(figsize=(6.4, 3.4))
    labels, bars = [], {name: [] for name, _ in BARS}
    for corner in CORNERS:
        for seed, folder in enumerate(run_folders(spec, "irr", corner), start=1):
            figures = bench_figures(folder)
            labels.append(f"{corner}\nseed {seed}")
            for name, _ in BARS:
                bars[name].append(figures.get(name, math.nan))
    position = np.arange(len(labels))
    width = 0.8 / len(BARS)
    for index, (name, label) in enumerate(BARS):
        axis.bar(position + (index - (len(BARS) - 1) / 2) * width, bars[name], width, label=label)
    axis.axhline(35, color="k", lw=0.8, ls="--", label="35 dB")
    axis.set_xticks(position, labels, fontsize=7)
    axis.set_ylabel("image rejection (dB)")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "image_rejection.png"), dpi=90)
    plt.close(fig)


# GAIN AGAINST OFFSET FREQUENCY
# The model at each corner's fLO 0.9 GHz parameters, at mid codes, at offsets that are whole
# cycles of its 100 ns window; the transistor points are rx_gain's own record at +10 and +80 MHz.

OFFSETS_MHZ = list(range(10, 160, 10))


def gain_offset(spec, out):
    import tempfile

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        color = f"C{CORNERS.index(corner)}"
        [folder] = run_folders(spec, "model", corner)
        params = os.path.join(folder, "blocks", "model_900.params")
        with tempfile.TemporaryDirectory() as scratch:
            runner = model.Runner(scratch, params)
            gains = []
            for offset in OFFSETS_MHZ:
                [evaluation] = runner.evaluate([(model.MID_CODE,) * (model.PHASES + 1)], offset=offset * 1e6)
                gains.append(min(db(gain) for gain in model.tone_gains(evaluation)))
        axis.plot(OFFSETS_MHZ, gains, color=color, lw=1, marker=".", label=f"model, {corner}")
        [rx] = run_folders(spec, "rx_gain", corner)
        record = read_table(os.path.join(rx, "rx_gain.txt"))
        params_rx = tones.read_params(os.path.join(rx, "rx_gain.par"))
        flo, near, far, start, length = tones.need(params_rx, "flo", "near", "far", "start", "length")
        (gain_near, gain_far), _ = tones.tone_gains(record, flo, (near, far), start, length)
        points = [min(db(value) for value in gain_near), min(db(value) for value in gain_far)]
        axis.plot([near / 1e6, far / 1e6], points, ls="none", marker="o", mfc="none", color=color,
                  label=f"transistors, {corner}")
    axis.set_xlabel("offset from fLO (MHz), fLO 0.9 GHz, mid codes")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "gain_offset.png"), dpi=90)
    plt.close(fig)


PLOTS = {"gain_offset": gain_offset, "lo_pulses": lo_pulses, "loop_gain": loop_gain, "image_rejection": image_rejection}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of one signoff run, build/signoff/quirnel/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="draw only these")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), help="corners of the curves")
    options = parser.parse_args(argv[1:])
    CORNERS[:] = options.corners
    failed = 0
    for name in options.only or PLOTS:
        try:
            PLOTS[name](options.spec, options.out)
            print(f"{name}: {os.path.join(options.out, name + '.png')}")
        except (RecordError, OSError, KeyError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
