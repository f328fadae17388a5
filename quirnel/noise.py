"""Noise figure estimate from a frozen-phase .noise run."""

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
# double-sideband noise factor of one channel is then the frozen one times
# 0.5 / (2 * 0.45**2) = pi**2 / 8, for the source, the switches and the
# baseband alike.
FOLDING = math.pi ** 2 / 8


def noise_figure(folder, temperature_c):
    record = read_table(os.path.join(folder, "noise.txt"))
    resistance, offset = need(read_params(os.path.join(folder, "noise.par")), "rsource", "offset")
    if not offset < WORKING_OFFSET:
        raise RecordError(f"an amplifier node sits {offset:.3f} V from vcm, so the operating point is not the working one")
    if "inoise_spectrum" not in record:
        raise RecordError("no input-referred noise in the record")
    density = record["inoise_spectrum"][0]
    source = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    if not density > 0:
        raise RecordError("input-referred noise is not positive")
    factor = density ** 2 / source
    if factor < 1:
        raise RecordError("noise below the source's own noise")
    return {
        "nf_frozen_db": 10 * math.log10(factor),
        "nf_db": 10 * math.log10(factor * FOLDING),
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
