import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from quirnel import loop

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(3, 10, 141)  # ac dec 20 1k 10g
VCM = 0.276
OUTPUT_IMPEDANCE = 150.0  # driver side of the break
LOAD_IMPEDANCE = 1200.0  # fb side of the break

BASE = (100.0, 1e6, 200e6)  # T0, first and second pole (Hz)
WORSE = (100.0, 1e6, 60e6)


def two_pole(frequency, parameters):
    gain, first, second = parameters
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(parameters):
    """Crossing (Hz) and phase margin (deg) of T0 / ((1 + s/p1)(1 + s/p2)), solved exactly."""
    gain, first, second = parameters
    # (1 + y/p1^2)(1 + y/p2^2) = T0^2 with y = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def injections(gain):
    """Half-circuit records of both injections around a driver -A (output impedance Zo) and a load Zl.

    The loop gain of that model is A Zl / (Zl + Zo), so A is chosen to give the wanted T."""
    ratio = OUTPUT_IMPEDANCE / LOAD_IMPEDANCE
    amplifier = gain * (1 + ratio)
    fb = 1 / (1 + amplifier + ratio)
    out = fb - 1
    node = 1 / (1 / LOAD_IMPEDANCE + (1 + amplifier) / OUTPUT_IMPEDANCE)
    probe = -node / LOAD_IMPEDANCE  # i(vprobe), fb to out
    return {"v": (out, fb, np.zeros_like(fb)), "i": (node, node, probe)}


def write_table(path, columns):
    names = ["frequency"]
    data = [FREQUENCY]
    for name, values in columns:
        names += [name, name]
        data += [values.real, values.imag]
    np.savetxt(path, np.column_stack(data), fmt="%.12e", header=" ".join(names), comments="")


def write_run(folder, special=None, sign=1.0, levels=None):
    """Every record of one bench run. special maps (mode, amplifier, copy, code) to other T parameters,
    and levels maps a code to the operating-point values that differ from the working state."""
    special = special or {}
    levels = levels or {}
    for code in loop.CODES:
        for amplifier in loop.AMPLIFIERS:
            for mode, side_sign in loop.MODES.items():
                tables = {"v": [], "i": []}
                for copy in loop.COPIES:
                    parameters = special.get((mode, amplifier, copy, code), BASE)
                    records = injections(sign * two_pole(FREQUENCY, parameters))
                    for kind, (out, fb, probe) in records.items():
                        tables[kind] += [
                            (f"v(o{copy}_{amplifier}p)", out),
                            (f"v(o{copy}_{amplifier}n)", side_sign * out),
                            (f"v(x{copy}.fb{amplifier}_p)", fb),
                            (f"v(x{copy}.fb{amplifier}_n)", side_sign * fb),
                            (f"i(v.x{copy}.vprobe_{amplifier}p)", probe),
                            (f"i(v.x{copy}.vprobe_{amplifier}n)", side_sign * probe),
                        ]
                for kind, columns in tables.items():
                    write_table(folder / f"loop_{amplifier}_{mode}_{kind}_code{code}.data", columns)
        write_levels(folder, code, levels.get(code, {}))


def write_levels(folder, code, changes):
    names, values = ["vdda"], [1.2]
    for copy in loop.COPIES:
        names.append(f"v(x{copy}.vcm)")
        values.append(VCM)
        for amplifier in loop.AMPLIFIERS:
            for side in "pn":
                for name in (f"v(x{copy}.vg{amplifier}_{side})", f"v(o{copy}_{amplifier}{side})"):
                    names.append(name)
                    values.append(changes.get(name, VCM - 0.012))
    (folder / f"op_levels_code{code}.data").write_text(" ".join(names) + "\n" + " ".join(f"{v:.10e}" for v in values) + "\n")


def figures(folder):
    return loop.figures(loop.margins(str(folder)))


def test_known_two_pole_margin(tmp_path):
    write_run(tmp_path)
    crossing, margin = two_pole_margin(BASE)
    result = figures(tmp_path)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["cm_pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["dc_loop_gain_db"] == pytest.approx(40.0, abs=0.01)


def test_twice_the_loop_gain_is_seen(tmp_path):
    doubled = (2 * BASE[0], BASE[1], BASE[2])
    write_run(tmp_path, special={("dm", "i", 3, 8): doubled})
    crossing, margin = two_pole_margin(doubled)
    assert abs(margin - two_pole_margin(BASE)[1]) > 3
    result = figures(tmp_path)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["dc_loop_gain_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("state", [("dm", "q", 5, 0), ("dm", "i", 0, 8), ("cm", "i", 6, 15), ("cm", "q", 1, 15)])
def test_worst_state_is_picked(tmp_path, state):
    write_run(tmp_path, special={state: WORSE})
    crossing, worse = two_pole_margin(WORSE)
    base = two_pole_margin(BASE)[1]
    assert worse < base - 10
    result = figures(tmp_path)
    picked, other = ("pm_deg", "cm_pm_deg") if state[0] == "dm" else ("cm_pm_deg", "pm_deg")
    assert result[picked] == pytest.approx(worse, abs=0.3)
    assert result[other] == pytest.approx(base, abs=0.3)
    if state[0] == "dm":
        assert result["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


def test_worst_over_the_rest_in_both_orders(tmp_path):
    low = (100.0, 1e6, 80e6)
    write_run(tmp_path, special={("dm", "i", 2, 8): WORSE, ("dm", "q", 7, 15): low})
    first = figures(tmp_path)["pm_deg"]
    write_run(tmp_path, special={("dm", "i", 2, 8): low, ("dm", "q", 7, 15): WORSE})
    second = figures(tmp_path)["pm_deg"]
    assert first == pytest.approx(two_pole_margin(WORSE)[1], abs=0.3)
    assert second == pytest.approx(first, abs=1e-9)


def test_swapped_loop_sign_fails(tmp_path):
    write_run(tmp_path, sign=-1.0)
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margins(str(tmp_path))


def test_swapped_injection_side_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "loop_q_dm_v_code15.data"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(x4.fbq_n)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{-float(row[column]):.12e}"
        row[column + 1] = f"{-float(row[column + 1]):.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(loop.LoopError, match="injection"):
        loop.margins(str(tmp_path))


def test_failed_injection_fails(tmp_path):
    write_run(tmp_path)
    frequency, vectors = loop.read_complex_table(tmp_path / "loop_i_cm_i_code0.data")
    write_table(tmp_path / "loop_i_cm_i_code0.data", [(name, 0 * values) for name, values in vectors.items()])
    with pytest.raises(loop.LoopError):
        loop.margins(str(tmp_path))


def test_latched_operating_point_fails(tmp_path):
    write_run(tmp_path, levels={15: {"v(x6.vgq_p)": 1.19, "v(o6_qp)": 1.2}})
    with pytest.raises(loop.LoopError, match="working state"):
        loop.margins(str(tmp_path))


def test_missing_record_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "loop_q_cm_i_code8.data").unlink()
    with pytest.raises(loop.LoopError):
        loop.margins(str(tmp_path))
    assert loop.main(["loop", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_missing_levels_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "op_levels_code0.data").unlink()
    with pytest.raises(loop.LoopError):
        loop.margins(str(tmp_path))


def test_garbled_record_fails(tmp_path, capsys):
    write_run(tmp_path)
    shutil.copy(CASES / "loop_garbled.data", tmp_path / "loop_i_dm_v_code8.data")
    with pytest.raises(loop.LoopError):
        loop.margins(str(tmp_path))
    assert loop.main(["loop", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path, special={("cm", "q", 2, 0): WORSE})
    assert loop.main(["loop", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    values = dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))
    per_code = {f"{name}_code{code}_deg" for name in ("pm", "cm_pm") for code in loop.CODES}
    assert set(values) == {"pm_deg", "cm_pm_deg", "ugf_mhz", "dc_loop_gain_db"} | per_code
    assert values["cm_pm_deg"] == pytest.approx(two_pole_margin(WORSE)[1], abs=0.3)
    assert values["cm_pm_code0_deg"] == pytest.approx(two_pole_margin(WORSE)[1], abs=0.3)
    assert values["cm_pm_code15_deg"] == pytest.approx(two_pole_margin(BASE)[1], abs=0.3)


@pytest.mark.parametrize("first, second", [(0, 15), (15, 0)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    low = (100.0, 1e6, 80e6)
    write_run(tmp_path, special={("dm", "q", 4, first): WORSE, ("dm", "q", 4, second): low})
    result = figures(tmp_path)
    assert result["pm_deg"] == pytest.approx(two_pole_margin(WORSE)[1], abs=0.3)
    assert result[f"pm_code{first}_deg"] == pytest.approx(two_pole_margin(WORSE)[1], abs=0.3)
    assert result[f"pm_code{second}_deg"] == pytest.approx(two_pole_margin(low)[1], abs=0.3)
    assert result["pm_code8_deg"] == pytest.approx(two_pole_margin(BASE)[1], abs=0.3)


def test_missing_code_fails(tmp_path):
    write_run(tmp_path)
    for name in ("loop_q_dm_v_code15.data", "loop_q_dm_i_code15.data"):
        (tmp_path / name).unlink()
    with pytest.raises(loop.LoopError, match="code15"):
        loop.margins(str(tmp_path))
