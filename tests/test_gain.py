import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from quirnel import gain
from quirnel.spectrum import RecordError

CASES = Path(__file__).parent / "cases"
FEEDBACK = 1 / 1034.6  # siemens, Rf alone
UNIT = 0.0229 * FEEDBACK  # branch of g0
TAU = 5.32e-9
FREQUENCY = 10e6


def network(code, unit=UNIT):
    """Closed-loop gain of an ideal amplifier from a 200 ohm source: 2 Zf / 400 ohm."""
    conductance = FEEDBACK + (15 - code) * unit
    return 1 / (conductance * (1 + 2j * math.pi * FREQUENCY * TAU) * 200)


def write_run(folder, points=None, offset=0.004, supply=2.4646e-3, corner_hz=28e6, skip=()):
    points = points if points is not None else {code: network(code) for code in gain.CODES}
    lines = ["code real imag"] + [f"{code} {value.real:.9e} {value.imag:.9e}" for code, value in points.items()]
    (folder / "bbamp_gain.data").write_text("\n".join(lines) + "\n")
    (folder / "bbamp_gain.par").write_text(f"offset {offset}\nsupply {supply}\n")
    frequency = np.logspace(5, 9, 81)  # ac dec 20 100k 1g
    curve = 4 / (1 + 1j * frequency / corner_hz)
    for code, bits in gain.CURVE_CODES.items():
        if code in skip:
            continue
        rows = np.column_stack([frequency, curve.real, curve.imag])
        np.savetxt(folder / f"bbamp_gain_curve_{bits}.data", rows, fmt="%.10e", header="frequency curve curve", comments="")


def ideal_level(code):
    return 20 * math.log10(abs(network(code)))


def test_known_trim():
    points = {code: network(code) for code in gain.CODES}
    figures = gain.trim_figures(points)
    assert figures["step_min_db"] == pytest.approx(ideal_level(1) - ideal_level(0), abs=1e-9)
    assert figures["step_max_db"] == pytest.approx(20 * math.log10(1.0229), abs=1e-9)
    assert figures["low_end_db"] == pytest.approx(-20 * math.log10((1 + 15 * 0.0229) / (1 + 7 * 0.0229)), abs=1e-9)
    assert figures["high_end_db"] == pytest.approx(20 * math.log10(1 + 7 * 0.0229), abs=1e-9)
    assert figures["span_db"] == pytest.approx(20 * math.log10(1 + 15 * 0.0229), abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["phase_span_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_mid_db"] == pytest.approx(ideal_level(8), abs=1e-9)


def test_double_branch_doubles_the_steps():
    single = gain.trim_figures({code: network(code) for code in gain.CODES})
    double = gain.trim_figures({code: network(code, 2 * UNIT) for code in gain.CODES})
    assert double["step_max_db"] == pytest.approx(20 * math.log10(1 + 2 * 0.0229), abs=1e-9)
    assert double["step_max_db"] > 1.9 * single["step_max_db"]


def test_phase_span_sign():
    # code 15 lags code 0 by one degree
    points = {code: network(code) * np.exp(-1j * math.radians(code / 15)) for code in gain.CODES}
    assert gain.trim_figures(points)["phase_span_deg"] == pytest.approx(-1.0, abs=1e-9)
    points = {code: network(code) * np.exp(1j * math.radians(code / 15)) for code in gain.CODES}
    assert gain.trim_figures(points)["phase_span_deg"] == pytest.approx(1.0, abs=1e-9)


def test_gain_falling_with_the_code():
    points = {code: network(15 - code) for code in gain.CODES}
    figures = gain.trim_figures(points)
    assert figures["monotonic"] == 0
    assert figures["step_min_db"] == pytest.approx(-20 * math.log10(1.0229), abs=1e-9)
    assert figures["step_max_db"] < 0
    assert figures["low_end_db"] > 1.2


@pytest.mark.parametrize("first, second", [(2, 12), (12, 2)])
def test_smallest_and_largest_steps_in_both_orders(first, second):
    levels = [0.15 * code for code in gain.CODES]
    for code in range(first + 1, 16):
        levels[code] -= 0.05  # step first to first + 1 is 0.10 dB
    for code in range(second + 1, 16):
        levels[code] += 0.08  # step second to second + 1 is 0.23 dB
    points = {code: 10 ** (level / 20) for code, level in zip(gain.CODES, levels)}
    figures = gain.trim_figures(points)
    assert figures["step_min_db"] == pytest.approx(0.10, abs=1e-9)
    assert figures["step_max_db"] == pytest.approx(0.23, abs=1e-9)


def test_one_falling_step_is_not_monotonic():
    levels = [0.15 * code for code in gain.CODES]
    levels[5] = levels[4] - 0.01
    points = {code: 10 ** (level / 20) for code, level in zip(gain.CODES, levels)}
    figures = gain.trim_figures(points)
    assert figures["monotonic"] == 0
    assert figures["step_min_db"] == pytest.approx(-0.01, abs=1e-9)


def test_known_corner_frequency():
    frequency = np.logspace(5, 9, 81)
    assert gain.corner_frequency(frequency, 4 / (1 + 1j * frequency / 28e6)) == pytest.approx(28e6, rel=0.01)
    assert gain.corner_frequency(frequency, 4 / (1 + 1j * frequency / 56e6)) == pytest.approx(56e6, rel=0.01)
    with pytest.raises(RecordError):
        gain.corner_frequency(frequency, np.full(frequency.shape, 4 + 0j))


def test_bench_figures_and_table(tmp_path, capsys):
    write_run(tmp_path)
    assert gain.main(["gain", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["supply_ma"]) == pytest.approx(2.4646, abs=1e-4)
    assert float(printed["corner_code15_mhz"]) == pytest.approx(28.0, rel=0.01)
    assert float(printed["high_end_db"]) == pytest.approx(20 * math.log10(1 + 7 * 0.0229), abs=1e-4)
    table = (tmp_path / "bbamp_gain.csv").read_text().splitlines()
    assert table[0] == "code,real,imag,gain_db,phase_deg,relative_db,relative_deg"
    assert len(table) == 17
    mid = table[9].split(",")
    assert mid[0] == "8" and float(mid[5]) == 0 and float(mid[6]) == 0
    top = table[16].split(",")
    assert complex(float(top[1]), float(top[2])) == pytest.approx(network(15), rel=1e-8)
    assert float(top[4]) == pytest.approx(-math.degrees(math.atan(2 * math.pi * FREQUENCY * TAU)), abs=1e-5)


def test_latched_operating_point_fails(tmp_path):
    write_run(tmp_path, offset=0.9)
    with pytest.raises(RecordError, match="working"):
        gain.bench_figures(str(tmp_path))


def test_missing_code_fails(tmp_path, capsys):
    points = {code: network(code) for code in gain.CODES if code != 11}
    write_run(tmp_path, points=points)
    with pytest.raises(RecordError, match="11"):
        gain.bench_figures(str(tmp_path))
    assert gain.main(["gain", str(tmp_path)]) == 1
    assert "step_min_db" not in capsys.readouterr().out
    assert not (tmp_path / "bbamp_gain.csv").exists()


def test_repeated_code_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "bbamp_gain.data"
    path.write_text(path.read_text() + "3 1.0 0.0\n")
    with pytest.raises(RecordError, match="twice"):
        gain.bench_figures(str(tmp_path))


def test_garbled_record_fails(tmp_path, capsys):
    write_run(tmp_path)
    shutil.copy(CASES / "gain_garbled.data", tmp_path / "bbamp_gain.data")
    with pytest.raises(RecordError):
        gain.bench_figures(str(tmp_path))
    assert gain.main(["gain", str(tmp_path)]) == 1
    assert "span_db" not in capsys.readouterr().out


def test_missing_records_fail(tmp_path):
    with pytest.raises(RecordError):
        gain.bench_figures(str(tmp_path))
    write_run(tmp_path, skip=(15,))
    with pytest.raises(RecordError, match="1111"):
        gain.bench_figures(str(tmp_path))
    write_run(tmp_path)
    (tmp_path / "bbamp_gain.par").write_text("offset 0.004\n")
    with pytest.raises(RecordError, match="supply"):
        gain.bench_figures(str(tmp_path))


def test_zero_or_nan_gain_fails(tmp_path):
    points = {code: network(code) for code in gain.CODES}
    points[4] = complex(float("nan"), 0)
    write_run(tmp_path, points=points)
    with pytest.raises(RecordError, match="code 4"):
        gain.bench_figures(str(tmp_path))
    points[4] = 0j
    write_run(tmp_path, points=points)
    with pytest.raises(RecordError, match="code 4"):
        gain.bench_figures(str(tmp_path))
