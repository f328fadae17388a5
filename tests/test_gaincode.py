import math
import os
import shutil

import pytest

from quirnel import gain, gaincode, tones
from quirnel.spectrum import RecordError
from test_tones import PARAMS, receiver_record, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")

# Steps grow from 0.12 dB at code 0 to 0.20 dB at code 15, with a small phase per code.
STEPS_DB = [0.12 + 0.08 * step / 14 for step in range(15)]


def table_gains():
    level, gains = 0.0, {}
    for code in range(16):
        gains[code] = 10 ** (level / 20) * complex(math.cos(math.radians(0.04 * code)), math.sin(math.radians(0.04 * code)))
        level += STEPS_DB[code] if code < 15 else 0.0
    middle = abs(gains[8])
    return {code: 7.5 * gain / middle for code, gain in gains.items()}


def change_db(gains, code):
    return 20 * math.log10(abs(gains[code] / gains[8]))


def write_table(path, gains, header="code,real,imag"):
    lines = [header] + [f"{code},{gain.real:.9e},{gain.imag:.9e}" for code, gain in sorted(gains.items())]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("code", [0, 3, 7, 8, 9, 12, 15])
def test_known_ratio_gives_known_code(code):
    gains = table_gains()
    # a Q channel low by exactly the code's change, off by a fifth of the smallest step
    ratio = -change_db(gains, code) + 0.02
    choice = gaincode.choose_code(ratio, gains)
    assert choice.code == code
    assert not choice.clamped
    assert choice.expected_db == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("ratio, code", [(-0.45, 11), (0.45, 5), (-0.72, 12), (0.72, 3)])
def test_both_signs(ratio, code):
    # code 11 adds 0.514 dB, 12 adds 0.697, 5 takes off 0.463 and 3 takes off 0.743
    choice = gaincode.choose_code(ratio, table_gains())
    assert choice.code == code
    assert abs(choice.expected_db) < 0.1


@pytest.mark.parametrize("ratio, code", [(-3.0, 15), (3.0, 0)])
def test_ratio_beyond_range_clamps(ratio, code, tmp_path, capsys, monkeypatch):
    choice = gaincode.choose_code(ratio, table_gains())
    assert choice.code == code
    assert choice.clamped
    assert abs(choice.expected_db) > 1.5

    write_table(tmp_path / "gains.csv", table_gains())
    write_record(tmp_path / "irr.txt", receiver_record(8.0, 8.0 * 10 ** (ratio / 20), 0.8, 0.8))
    (tmp_path / "irr.par").write_text(PARAMS)
    monkeypatch.setenv(gaincode.TABLE_VARIABLE, str(tmp_path / "gains.csv"))
    assert gaincode.main(["gaincode", str(tmp_path)]) == 0
    assert "beyond the trim range" in capsys.readouterr().err
    assert tones.read_params(str(tmp_path / "gain_code.par"))["clamped"] == 1


def test_deck_script_and_record(tmp_path, monkeypatch):
    write_table(tmp_path / "gains.csv", table_gains())
    write_record(tmp_path / "irr.txt", receiver_record(8.0, 8.0 * 10 ** (-0.45 / 20), 0.8, 0.8))
    (tmp_path / "irr.par").write_text(PARAMS)
    monkeypatch.setenv(gaincode.TABLE_VARIABLE, str(tmp_path / "gains.csv"))
    assert gaincode.main(["gaincode", str(tmp_path)]) == 0
    assert (tmp_path / "gain_code.ctl").read_text().split("\n")[:2] == ["*ng_script", "alterparam gaincode=11"]
    record = tones.read_params(str(tmp_path / "gain_code.par"))
    assert record["code"] == 11
    assert record["ratio_mid"] == pytest.approx(-0.45, abs=0.01)
    assert record["clamped"] == 0


def ratio_record(ratio_db, q_lead=math.pi / 2):
    return receiver_record(8.0, 8.0 * 10 ** (ratio_db / 20), 0.8, 0.8, q_lead=q_lead)


def test_trimmed_record_figures(tmp_path):
    gains = table_gains()
    write_record(tmp_path / "irr.txt", ratio_record(-0.45))
    trimmed = -0.45 + change_db(gains, 11)
    write_record(tmp_path / "irr_gain.txt", ratio_record(trimmed, q_lead=math.radians(89)))
    (tmp_path / "irr.par").write_text(PARAMS)
    (tmp_path / "gain_code.par").write_text(f"code 11\nclamped 0\nchange {change_db(gains, 11)}\n")
    (tmp_path / "gain_check.par").write_text("checked 0\nneighbour 11\n")
    figures = tones.irr_gaintrim(str(tmp_path))
    assert figures["gain_code"] == 11
    assert figures["neighbour_checked"] == 0
    assert figures["iq_gain_ratio_db"] == pytest.approx(-0.45, abs=0.01)
    assert figures["iq_gain_ratio_trimmed_db"] == pytest.approx(trimmed, abs=0.01)
    assert figures["receiver_change_db"] == pytest.approx(change_db(gains, 11), abs=0.01)
    assert figures["iq_phase_trimmed_deg"] == pytest.approx(89.0, abs=0.1)
    # a 1 degree error and the quantised ratio alone leave about 40 dB
    a_q = 10 ** (trimmed / 20) * complex(math.cos(math.radians(89)), math.sin(math.radians(89)))
    expected = 20 * math.log10(abs(1 - 1j * a_q) / abs(1 + 1j * a_q))
    assert 38 < expected < 42
    assert figures["irr_gain_trimmed_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("table_ratio, neighbour_ratio, kept", [(0.124, -0.064, 12), (-0.064, 0.124, 13)])
def test_trimmed_record_keeps_smaller_ratio(tmp_path, table_ratio, neighbour_ratio, kept):
    write_record(tmp_path / "irr.txt", ratio_record(-0.79))
    write_record(tmp_path / "irr_gain.txt", ratio_record(table_ratio))
    write_record(tmp_path / "irr_neighbour.txt", ratio_record(neighbour_ratio))
    (tmp_path / "irr.par").write_text(PARAMS)
    (tmp_path / "gain_code.par").write_text("code 13\nclamped 0\nchange 0.877\n")
    (tmp_path / "gain_check.par").write_text("checked 1\nneighbour 12\n")
    figures = tones.irr_gaintrim(str(tmp_path))
    assert figures["table_code"] == 13
    assert figures["gain_code"] == kept
    assert figures["iq_gain_ratio_table_code_db"] == pytest.approx(table_ratio, abs=0.005)
    assert figures["iq_gain_residual_db"] == pytest.approx(0.064, abs=0.005)


def test_neighbour_from_the_receiver_step():
    gains = table_gains()
    # the receiver moved 4% more than the table, so code 13 overshoots and 12 is predicted closer
    choice = gaincode.choose_code(-0.80, gains)
    assert choice.code == 13
    overshoot = -0.80 + 1.04 * change_db(gains, 13)
    assert gaincode.neighbour_code(choice, overshoot, gains) == 12
    # the same miss with the sign swapped goes one code up
    choice = gaincode.choose_code(-0.58, gains)
    assert choice.code == 11
    short = -0.58 + 0.85 * change_db(gains, 11)
    assert short < -0.1
    assert gaincode.neighbour_code(choice, short, gains) == 12
    # a ratio that the table's code met is left alone
    choice = gaincode.choose_code(-0.45, gains)
    assert gaincode.neighbour_code(choice, -0.45 + 1.04 * change_db(gains, 11), gains) is None


def test_neighbour_refuses_a_step_of_the_wrong_sign():
    gains = table_gains()
    choice = gaincode.choose_code(-0.45, gains)
    with pytest.raises(RecordError):
        gaincode.neighbour_code(choice, -0.45 - change_db(gains, 11), gains)


@pytest.mark.parametrize("trimmed, script, checked", [
    (0.124, "*ng_script\nalterparam gaincode=12\nlet neighbour = 1\n", 1),
    (0.03, "*ng_script\nlet neighbour = 0\n", 0),
])
def test_deck_check_script(tmp_path, monkeypatch, trimmed, script, checked):
    gains = table_gains()
    write_table(tmp_path / "gains.csv", gains)
    monkeypatch.setenv(gaincode.TABLE_VARIABLE, str(tmp_path / "gains.csv"))
    (tmp_path / "irr.par").write_text(PARAMS)
    # code 13 chosen for -0.80 dB, then the receiver's record at code 13
    write_record(tmp_path / "irr_gain.txt", ratio_record(trimmed))
    (tmp_path / "gain_code.par").write_text(f"code 13\nratio_mid -0.80\nchange {change_db(gains, 13)}\nclamped 0\n")
    assert gaincode.main(["gaincode", "--check", str(tmp_path)]) == 0
    assert (tmp_path / "gain_check.ctl").read_text() == script
    assert tones.read_params(str(tmp_path / "gain_check.par"))["checked"] == checked


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "irr.txt", receiver_record(8.0, 8.0, 0.8, 0.8))
    (tmp_path / "irr.par").write_text(PARAMS)
    (tmp_path / "gain_code.ctl").write_text("*ng_script\nalterparam gaincode=8\n")
    monkeypatch.delenv(gaincode.TABLE_VARIABLE, raising=False)
    assert gaincode.main(["gaincode", str(tmp_path)]) == 1
    assert not (tmp_path / "gain_code.ctl").exists()
    monkeypatch.setenv(gaincode.TABLE_VARIABLE, str(tmp_path / "absent.csv"))
    assert gaincode.main(["gaincode", str(tmp_path)]) == 1
    assert not (tmp_path / "gain_code.ctl").exists()
    assert "Error: gain code" in capsys.readouterr().err
    with pytest.raises(RecordError):
        gaincode.read_gain_table(str(tmp_path / "absent.csv"))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(RecordError):
        gaincode.read_gain_table(os.path.join(CASES, "gain_table_garbled.csv"))
    gains = table_gains()
    short = dict(gains)
    del short[15]
    write_table(tmp_path / "short.csv", short)
    with pytest.raises(RecordError):
        gaincode.read_gain_table(str(tmp_path / "short.csv"))
    write_table(tmp_path / "names.csv", gains, header="code,re,im")
    with pytest.raises(RecordError):
        gaincode.read_gain_table(str(tmp_path / "names.csv"))
    write_table(tmp_path / "good.csv", gains)
    text = (tmp_path / "good.csv").read_text()
    (tmp_path / "repeated.csv").write_text(text.replace("\n9,", "\n8,"))
    with pytest.raises(RecordError):
        gaincode.read_gain_table(str(tmp_path / "repeated.csv"))
    assert gaincode.read_gain_table(str(tmp_path / "good.csv"))[15] == pytest.approx(gains[15], rel=1e-8)


def test_missing_trimmed_record_fails(tmp_path, monkeypatch):
    write_record(tmp_path / "irr.txt", receiver_record(8.0, 8.0, 0.8, 0.8))
    (tmp_path / "irr.par").write_text(PARAMS)
    (tmp_path / "gain_code.par").write_text("code 8\nratio_mid 0\nclamped 0\nchange 0\n")
    (tmp_path / "gain_check.par").write_text("checked 0\nneighbour 8\n")
    assert tones.main(["tones", "irr_gaintrim", str(tmp_path)]) == 1
    shutil.copy(os.path.join(CASES, "clock_garbled.txt"), tmp_path / "irr_gain.txt")
    assert tones.main(["tones", "irr_gaintrim", str(tmp_path)]) == 1
    write_record(tmp_path / "irr_gain.txt", receiver_record(8.0, 8.0, 0.8, 0.8))
    assert tones.main(["tones", "irr_gaintrim", str(tmp_path)]) == 0
    (tmp_path / "gain_check.par").write_text("checked 1\nneighbour 9\n")
    assert tones.main(["tones", "irr_gaintrim", str(tmp_path)]) == 1

    write_table(tmp_path / "gains.csv", table_gains())
    monkeypatch.setenv(gaincode.TABLE_VARIABLE, str(tmp_path / "gains.csv"))
    (tmp_path / "irr_gain.txt").unlink()
    (tmp_path / "gain_check.ctl").write_text("*ng_script\nlet neighbour = 0\n")
    assert gaincode.main(["gaincode", "--check", str(tmp_path)]) == 1
    assert not (tmp_path / "gain_check.ctl").exists()


def test_reads_the_table_that_bbamp_gain_writes(tmp_path):
    gains = table_gains()
    gain.write_table(str(tmp_path / "bbamp_gain.csv"), gains)
    read = gaincode.read_gain_table(str(tmp_path / "bbamp_gain.csv"))
    assert all(read[code] == pytest.approx(gains[code], rel=1e-8) for code in range(16))
    assert gaincode.choose_code(-0.45, read).code == 11
