"""Noise figure estimate from a frozen-phase .noise run and the baseband on the kernel's equivalent source."""

import math
import os
import sys

from quirnel.spectrum import RecordError, read_table
from quirnel.tones import need, read_params

BOLTZMANN = 1.380649e-23
WORKING_OFFSET = 0.1  # volts; an amplifier node farther from vcm is in the latched state

# With the switches frozen, .noise sees one path for the whole period. Switching,
# each path is on for a quarter of it: the differential output of one channel
# carries half of the white input noise, folded from every odd harmonic, while
# the wanted sidebands at fLO convert with 2 sin(pi/4)/pi = 0.45 each. The
# double-sideband noise factor of the source and the kernel is then the frozen
# one times 0.5 / (2 * 0.45**2) = pi**2 / 8.
FOLDING = math.pi ** 2 / 8

# A path averages the rf voltage over its quarter of the LO cycle, so at baseband
# the kernel drives each virtual ground from sinc(1/4) = 0.900 of the rf amplitude
# through four times the path resistance.
WINDOW = math.sin(math.pi / 4) / (math.pi / 4)

# Device groups by instance path. The frozen receiver is silent at the equivalent's
# output, and the next stage's load and the bench's ties are the bench's.
EQUIVALENT_BASEBAND = ("xamp_eq.", "xbias_eq.")
RECEIVER = ("rsource", "xsw.", "xcap.", "xbbi.", "xbbq.", "xbias.")
BENCH = ("rbi", "rbq", "rhold", "xrsrc_", "xmsrc_", "xcap_eq.", "reqo")


def read_raw(path):
    """Names and first-point values of an ngspice ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    count = None
    names = []
    values = []
    section = None
    for line in lines:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            section = "variables"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "variables" and line.strip():
            fields = line.split("\t")
            if len(fields) < 4:
                raise RecordError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[2])
        elif section == "values" and line.strip():
            fields = line.split()
            try:
                values.append(float(fields[-1]))
            except (ValueError, IndexError) as error:
                raise RecordError(f"{path}: unreadable value line {line!r}") from error
            if len(values) == len(names):
                break
    if count is None or len(names) != count or len(values) != count:
        raise RecordError(f"{path}: expected {count} variables with a value each, read {len(names)} and {len(values)}")
    return dict(zip(names, values))


def device_totals(densities):
    """Each device's whole output noise density, without its parts (name_thermal, name_flicker)."""
    devices = {name[len("onoise_"):]: value for name, value in densities.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not devices:
        raise RecordError("no device's noise in the record")
    totals = {}
    for name, value in devices.items():
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in devices for index in cuts):
            continue
        totals[name] = value
    return totals


def instance(name):
    """The device's instance path, without ngspice's element prefix (r., n.)."""
    head, _, rest = name.partition(".")
    return rest if head in ("r", "n", "c", "m", "q", "d") and rest else name


def grouped(totals, groups):
    """Output noise power density of each group; every device must fall in one group."""
    powers = {group: 0.0 for group in groups}
    for name, density in totals.items():
        path = instance(name)
        owners = [group for group, prefixes in groups.items() if path.startswith(prefixes)]
        if len(owners) != 1:
            raise RecordError(f"device {name} belongs to {len(owners)} noise groups")
        powers[owners[0]] += density ** 2
    return powers


def noise_figure(folder, temperature_c):
    record = read_table(os.path.join(folder, "noise.txt"))
    params = read_params(os.path.join(folder, "noise.par"))
    resistance, offset, equivalent_gain, path = need(params, "rsource", "offset", "equivalent_gain", "path_resistance")
    if not offset < WORKING_OFFSET:
        raise RecordError(f"an amplifier node sits {offset:.3f} V from vcm, so the operating point is not the working one")
    if "inoise_spectrum" not in record:
        raise RecordError("no input-referred noise in the record")
    density = record["inoise_spectrum"][0]
    source = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    if not density > 0:
        raise RecordError("input-referred noise is not positive")
    frozen = density ** 2 / source
    if frozen < 1:
        raise RecordError("noise below the source's own noise")
    if not equivalent_gain > 0:
        raise RecordError("the equivalent source has no gain to the output")
    if not path > 0:
        raise RecordError("the path resistance is not positive")

    groups = grouped(device_totals(read_raw(os.path.join(folder, "noise_baseband.raw"))), {
        "baseband": EQUIVALENT_BASEBAND, "receiver": RECEIVER, "bench": BENCH,
    })

    # Source and path resistance fold alike from every odd harmonic.
    floor = FOLDING * (1 + path / resistance)

    # Each side of the equivalent source is sinc(1/4) of the rf pin voltage, with opposite signs,
    # and a matched pin carries half of the source's open-circuit voltage. The source's noise
    # reaches the output in both sidebands at the fundamental.
    gain = 2 * WINDOW * equivalent_gain / 2
    baseband = groups["baseband"] / (2 * source * gain ** 2)
    return {
        "nf_frozen_db": 10 * math.log10(frozen * FOLDING),
        "nf_floor_db": 10 * math.log10(floor),
        "nf_baseband_share_db": 10 * math.log10(baseband),
        "nf_db": 10 * math.log10(floor + baseband),
        "path_resistance_ohm": path,
        "pin_gain_db": 20 * math.log10(2 * WINDOW * equivalent_gain),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quirnel.noise RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("noise: SIGNOFF_TEMP is not set to a temperature", file=sys.stderr)
        return 1
    try:
        figures = noise_figure(argv[1], temperature)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
