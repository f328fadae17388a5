import math

import numpy as np
import pytest

from quirnel import tones

FLO = 0.9e9
PARAMS = "flo 9e8\nnear 1e7\nfar 8e7\nstart 1e-7\nearly 7.5e-8\nlength 1e-7\ntone 5e-3\nsource 50\nblock 1e-9\n"


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def receiver_record(gain_i, gain_q, far_i, far_q, q_lead=math.pi / 2, drift_i=None, drift_q=None):
    time = np.linspace(0, 200e-9, 20001)
    near_pin, far_pin = 1e-3, 2e-3

    def tone(amplitude, frequency, phase=0.0):
        return amplitude * np.cos(2 * math.pi * frequency * time + phase)

    rf = tone(near_pin, FLO + 10e6) + tone(far_pin, FLO + 80e6) + 0.28
    i_diff = tone(gain_i * near_pin, 10e6) + tone(far_i * far_pin, 80e6)
    q_diff = tone(gain_q * near_pin, 10e6, q_lead) + tone(far_q * far_pin, 80e6, q_lead)
    if drift_i is not None:
        i_diff = i_diff + drift_i(time)
    if drift_q is not None:
        q_diff = q_diff + drift_q(time)
    return {
        "time": time,
        "v(rf)": rf,
        "v(bbi_p)": 0.28 + i_diff / 2,
        "v(bbi_n)": 0.28 - i_diff / 2,
        "v(bbq_p)": 0.28 + q_diff / 2,
        "v(bbq_n)": 0.28 - q_diff / 2,
        "v(vdda)": np.full_like(time, 1.2),
        "i(vvdda)": np.full_like(time, -5e-3),
        "v(vddlo)": np.full_like(time, 1.2),
        "i(vvddlo)": np.full_like(time, -4e-3),
    }


@pytest.mark.parametrize("gain_i, gain_q", [(8.0, 6.0), (6.0, 8.0)])
def test_rx_gain_known_answer(tmp_path, gain_i, gain_q):
    write_record(tmp_path / "rx_gain.txt", receiver_record(gain_i, gain_q, 0.8, 0.4))
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    figures = tones.rx_gain(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6.0), abs=0.01)
    expected_rejection = min(20 * math.log10(gain_i / 0.8), 20 * math.log10(gain_q / 0.4))
    assert figures["rejection_db"] == pytest.approx(expected_rejection, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(10.8, rel=1e-4)
    assert figures["power_vdda_mw"] == pytest.approx(6.0, rel=1e-4)


def settling(size, constant):
    return lambda time: size * np.exp(-time / constant)


@pytest.mark.parametrize("drift_i, drift_q", [
    (settling(20e-3, 40e-9), settling(-5e-3, 60e-9)),
    (settling(-5e-3, 60e-9), settling(20e-3, 40e-9)),
])
def test_rx_gain_under_settling_drift(tmp_path, drift_i, drift_q):
    write_record(tmp_path / "rx_gain.txt", receiver_record(8.0, 6.0, 0.8, 0.4, drift_i=drift_i, drift_q=drift_q))
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    figures = tones.rx_gain(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(6.0), abs=0.05)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.2)
    assert figures["early_gain_db"] == pytest.approx(20 * math.log10(6.0), abs=0.05)
    assert figures["window_gain_delta_db"] == pytest.approx(0, abs=0.05)
    assert figures["window_phase_delta_deg"] == pytest.approx(0, abs=0.2)
    assert figures["drift_mv"] > 0.1


@pytest.mark.parametrize("lead, delta", [(math.radians(95), -5.0), (math.radians(85), 5.0)])
def test_rx_gain_window_delta_sign(tmp_path, lead, delta):
    # Q leads by 90 degrees in the main window and by another angle before 100 ns
    record = receiver_record(8.0, 8.0, 0.8, 0.8)
    time = record["time"]
    early = receiver_record(8.0, 8.0, 0.8, 0.8, q_lead=lead)
    before = time < 100e-9
    for name in ("v(bbq_p)", "v(bbq_n)"):
        record[name] = np.where(before, early[name], record[name])
    write_record(tmp_path / "rx_gain.txt", record)
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    figures = tones.rx_gain(str(tmp_path))
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["window_phase_delta_deg"] * delta > 0


def test_rx_gain_phase_sign_when_q_lags(tmp_path):
    write_record(tmp_path / "rx_gain.txt", receiver_record(8.0, 8.0, 0.8, 0.8, q_lead=-math.pi / 2))
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    assert tones.rx_gain(str(tmp_path))["iq_phase_deg"] == pytest.approx(-90.0, abs=0.1)


def test_irr_known_answer_and_swap(tmp_path):
    record = receiver_record(8.0, 8.0 * 1.02, 0.8, 0.8)
    write_record(tmp_path / "irr.txt", record)
    (tmp_path / "irr.par").write_text(PARAMS)
    good = tones.irr(str(tmp_path))["irr_untrimmed_db"]
    assert good == pytest.approx(20 * math.log10(2.02 / 0.02), abs=0.05)
    write_record(tmp_path / "irr.txt", receiver_record(8.0, 8.0 * 1.02, 0.8, 0.8, q_lead=-math.pi / 2))
    assert tones.irr(str(tmp_path))["irr_untrimmed_db"] == pytest.approx(-good, abs=0.05)


@pytest.mark.parametrize("drop_i, drop_q", [(0.9, 0.8), (0.8, 0.9)])
def test_blocker_takes_larger_drop(tmp_path, drop_i, drop_q):
    write_record(tmp_path / "quiet.txt", receiver_record(8.0, 8.0, 0.8, 0.8))
    write_record(tmp_path / "blocked.txt", receiver_record(8.0 * drop_i, 8.0 * drop_q, 0.8, 0.8))
    (tmp_path / "blocker.par").write_text(PARAMS)
    assert tones.blocker(str(tmp_path))["desense_db"] == pytest.approx(-20 * math.log10(0.8), abs=0.01)


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert tones.main(["tones", "rx_gain", str(tmp_path)]) == 1
    write_record(tmp_path / "rx_gain.txt", receiver_record(8.0, 8.0, 0.8, 0.8))
    (tmp_path / "rx_gain.par").write_text("flo 9e8\nnear ten\n")
    assert tones.main(["tones", "rx_gain", str(tmp_path)]) == 1
    (tmp_path / "rx_gain.par").write_text("flo 9e8\nnear 1e7\n")
    assert tones.main(["tones", "rx_gain", str(tmp_path)]) == 1
    (tmp_path / "rx_gain.par").write_text(PARAMS.replace("early 7.5e-8\n", ""))
    assert tones.main(["tones", "rx_gain", str(tmp_path)]) == 1
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    record = receiver_record(8.0, 8.0, 0.8, 0.8)
    del record["i(vvddlo)"]
    write_record(tmp_path / "rx_gain.txt", record)
    assert tones.main(["tones", "rx_gain", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
    assert tones.main(["tones", "nonsense", str(tmp_path)]) == 2


@pytest.mark.parametrize("near_impedance, far_impedance", [(40 + 15j, 70 - 20j), (70 - 20j, 40 + 15j)])
def test_rx_gain_input_match(tmp_path, near_impedance, far_impedance):
    record = receiver_record(8.0, 8.0, 0.8, 0.8)
    time = record["time"]
    rf = np.full_like(time, 0.28)
    for offset, impedance in ((10e6, near_impedance), (80e6, far_impedance)):
        frequency = FLO + offset
        block = 1 / (2j * math.pi * frequency * 1e-9)
        source = -1j * 5e-3  # a 5 mV sine
        pin = source * impedance / (impedance + block + 50)
        rf = rf + np.real(pin * np.exp(2j * math.pi * frequency * time))
    record["v(rf)"] = rf
    write_record(tmp_path / "rx_gain.txt", record)
    (tmp_path / "rx_gain.par").write_text(PARAMS)
    figures = tones.rx_gain(str(tmp_path))
    for name, impedance in (("s11_near_db", near_impedance), ("s11_far_db", far_impedance)):
        expected = 20 * math.log10(abs((impedance - 50) / (impedance + 50)))
        assert figures[name] == pytest.approx(expected, abs=0.02)


def test_rx_gain_needs_the_source(tmp_path):
    write_record(tmp_path / "rx_gain.txt", receiver_record(8.0, 8.0, 0.8, 0.4))
    (tmp_path / "rx_gain.par").write_text(PARAMS.replace("tone 5e-3\n", ""))
    with pytest.raises(tones.RecordError):
        tones.rx_gain(str(tmp_path))
