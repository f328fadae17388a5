import shutil

import pytest

from quirnel import width
from test_clock import CASES, PERIOD, WIDTHS, starts_at, write_record


def write(folder, widths):
    write_record(folder / "width.txt", starts_at([0, 0, 0, 0]), widths)


def test_duties_of_known_widths(tmp_path):
    write(tmp_path, WIDTHS)
    values = width.figures(tmp_path)
    assert values["duty_pct"] == pytest.approx([100 * w / PERIOD for w in WIDTHS], abs=0.02)
    assert values["duty_min_pct"] == pytest.approx(22.9, abs=0.02)
    assert values["duty_max_pct"] == pytest.approx(23.6, abs=0.02)


def test_shortest_and_longest_in_either_order(tmp_path):
    write(tmp_path, WIDTHS[::-1])
    values = width.figures(tmp_path)
    assert values["duty_pct"][0] == pytest.approx(23.1, abs=0.02)
    assert values["duty_min_pct"] == pytest.approx(22.9, abs=0.02)
    assert values["duty_max_pct"] == pytest.approx(23.6, abs=0.02)


def test_conduction_width_is_narrower(tmp_path):
    # 20 ps rises and 60 ps falls through 0.5 VDD, read at 0.75 VDD: 5 + 15 ps less
    write(tmp_path, WIDTHS)
    values = width.figures(tmp_path)
    assert values["conduction_min_pct"] == pytest.approx(100 * (min(WIDTHS) - 20e-12) / PERIOD, abs=0.05)


def test_every_phase_printed(tmp_path, capsys):
    write(tmp_path, WIDTHS)
    assert width.main(["width", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("duty_pct = ")]
    assert len(lines) == 4


def test_missing_record_fails(tmp_path, capsys):
    assert width.main(["width", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    shutil.copy(CASES / "clock_garbled.txt", tmp_path / "width.txt")
    assert width.main(["width", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out
