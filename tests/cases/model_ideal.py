"""Writes model_ideal_900.params: an ideal receiver for the model's tests, not a measured one.

Four 24% pulses with 20 ps edges, one switch conductance ramp from 0.6 to 1.2 V, the banks and
the feedback at their schematic values, 10 fF on rf, z and y, and a 1000x
amplifier with poles at 1 MHz and 800 MHz.
Run from the project's root: python3 tests/cases/model_ideal.py
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from quirnel import model  # noqa: E402

FLO = 0.9e9
GRID = 256
WIDTH = 0.24  # of the period, between the half-swing points
EDGE = 20e-12  # full swing
VDD = 1.2
GATE = np.linspace(0, VDD, 13)
ON = {"c1": 0.1, "mix": 1 / 15, "c2": 1 / 15}  # siemens at full gate drive
FEEDBACK = (1 / 891.6, 5.96e-12)
STEP = 2.5e-12


def ideal_params(flo=FLO, grid=GRID):
    steps, step_fs = model.step_grid(flo)
    period = steps * step_fs * 1e-15
    time = np.arange(grid) / grid * period
    gates = np.empty((model.PHASES, grid))
    for k in range(model.PHASES):
        since = (time - k * period / 4) % period
        rise = np.clip((since + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((WIDTH * period + EDGE / 2 - since) / EDGE, 0, 1)
        late = np.clip((since - period + EDGE / 2) / EDGE, 0, 1)
        gates[k] = VDD * np.maximum(np.minimum(rise, fall), late)
    conductance = np.empty((len(model.KINDS), model.PHASES, GATE.size))
    for kind, name in enumerate(model.KINDS):
        conductance[kind] = ON[name] * np.clip((GATE - VDD / 2) / (VDD / 2), 0, 1)
    scalars = dict(flo=flo, steps=steps, step_fs=step_fs, rs=50.0, cblock=1e-9, rtie=2e4, rm=35.0, rn=35.0,
                   c_rf=10e-15, c_z=10e-15, c_y=10e-15,
                   c1=36.8e-12, c2=36.8e-12, cvg_cm=6.45e-12, cvg_diff=12e-12, amp_gain=1000.0,
                   amp_pole1=1e6, amp_pole2=800e6, grid=grid)
    # each code moves the Q feedback conductance by 2%, the time constant unchanged
    gain_code = [(FEEDBACK[0] * (1 + 0.02 * (model.MID_CODE - code)), FEEDBACK[1] * (1 + 0.02 * (model.MID_CODE - code)))
                 for code in range(model.CODES)]
    return model.Params(scalars, [STEP] * model.PHASES, gain_code,
                        model.switch_waveforms(gates, GATE, conductance), GATE, conductance,
                        ["ideal receiver for the model's tests, written by tests/cases/model_ideal.py"])


if __name__ == "__main__":
    model.write_params(Path(__file__).with_name("model_ideal_900.params"), ideal_params())
