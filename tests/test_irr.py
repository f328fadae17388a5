import json
import math
import os
import shutil

import numpy as np
import pytest

from quirnel import irr, trim
from quirnel.spectrum import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1 / 0.9e9
VDDLO = 1.2


def receiver_table(ratio_db, phase_deg, gaps_ps, stop=200e-9, step=5e-12):
    """A record as the irr deck writes it: baseband at fLO+10 MHz and the four LO gate waveforms."""
    time = np.arange(0, stop + step / 2, step)
    turn = np.exp(2j * math.pi * 10e6 * time)
    a_i = 8e-3
    a_q = a_i * 10 ** (ratio_db / 20) * np.exp(1j * math.radians(phase_deg))
    i = np.real(a_i * turn) + 2e-3 * np.exp(-time / 40e-9)
    q = np.real(a_q * turn) - 1e-3 * np.exp(-time / 60e-9)
    gaps = np.array(gaps_ps) * 1e-12
    widths = PERIOD / 4 - (gaps + np.roll(gaps, 1)) / 2
    starts = [0.0]
    for k in range(3):
        starts.append(starts[-1] + widths[k] + gaps[k])
    table = {"time": time, "v(bbi_p)": 0.28 + i / 2, "v(bbi_n)": 0.28 - i / 2, "v(bbq_p)": 0.28 + q / 2,
             "v(bbq_n)": 0.28 - q / 2}
    for k in range(4):
        position = (time - starts[k] - 50e-12 + PERIOD / 2) % PERIOD - PERIOD / 2
        rise = np.clip(position / 40e-12 + 0.5, 0, 1)
        fall = np.clip((widths[k] - position) / 40e-12 + 0.5, 0, 1)
        table[f"v(xdut.lo{k})"] = VDDLO * np.minimum(rise, fall)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")


def test_record_figures_known_answer(tmp_path):
    write_table(tmp_path / "irr.txt", receiver_table(-0.4, 91.5, [8.5, 6.0, 9.0, 7.5]))
    measured, gaps = irr.record_figures(tmp_path / "irr.txt", VDDLO)
    assert measured.ratio_db == pytest.approx(-0.4, abs=0.005)
    assert measured.phase_deg == pytest.approx(91.5, abs=0.02)
    expected = -20 * math.log10(math.hypot(1 - 10 ** (-0.02), math.radians(1.5)) / 2)
    assert measured.rejection_db == pytest.approx(expected, abs=0.3)
    assert np.array(gaps) * 1e12 == pytest.approx([8.5, 6.0, 9.0, 7.5], abs=0.1)


def test_record_without_phase_nodes_fails(tmp_path):
    table = receiver_table(0, 90, [8.5] * 4)
    del table["v(xdut.lo2)"]
    write_table(tmp_path / "irr.txt", table)
    with pytest.raises(RecordError, match="lo2"):
        irr.record_figures(tmp_path / "irr.txt", VDDLO)


def test_figures_need_the_search_record(tmp_path):
    write_table(tmp_path / "irr.txt", receiver_table(-0.4, 91.5, [8.5] * 4))
    write_table(tmp_path / "irr_trim.txt", receiver_table(0.02, 90.1, [8.5, 6.0, 9.0, 7.5]))
    with pytest.raises(RecordError, match="irr_400"):
        irr.figures(tmp_path, VDDLO)
    write_table(tmp_path / "irr_400.txt", receiver_table(0.3, 89.5, [8.5, 6.0, 9.0, 7.5]))
    with pytest.raises(RecordError):
        irr.figures(tmp_path, VDDLO)
    (tmp_path / "trim.par").write_text("code0 8\n")
    with pytest.raises(RecordError, match="code1"):
        irr.figures(tmp_path, VDDLO)


SEARCH_NAMES = ("code0", "code1", "code2", "code3", "gain_code", "rx_ratio_mid_db", "model_ratio_mid_db",
                "rx_phase_mid_deg", "model_phase_mid_deg", "irr_predicted_db", "search_s", "model_setup_s",
                "search_evaluations", "pair_limit0", "pair_limit1", "pair_limit2", "pair_limit3")


def test_figures_of_each_transient(tmp_path):
    write_table(tmp_path / "irr.txt", receiver_table(-0.4, 91.5, [8.5] * 4))
    write_table(tmp_path / "irr_trim.txt", receiver_table(0.02, 90.1, [8.5, 6.0, 9.0, 7.5]))
    write_table(tmp_path / "irr_400.txt", receiver_table(0.3, 89.5, [9.5, 7.0, 5.5, 8.5]))
    (tmp_path / "trim.par").write_text("".join(f"{name} 1\n" for name in SEARCH_NAMES))
    values = irr.figures(tmp_path, VDDLO)
    assert values["iq_gain_ratio_db"] == pytest.approx(-0.4, abs=0.005)
    assert values["iq_gain_ratio_trimmed_db"] == pytest.approx(0.02, abs=0.005)
    assert values["iq_gain_ratio_400_db"] == pytest.approx(0.3, abs=0.005)
    assert values["iq_phase_400_deg"] == pytest.approx(89.5, abs=0.02)
    low = -20 * math.log10(math.hypot(1 - 10 ** (0.3 / 20), math.radians(0.5)) / 2)
    assert values["irr_trimmed_400_db"] == pytest.approx(low, abs=0.3)
    assert values["irr_trimmed_400_db"] < values["irr_trimmed_db"]
    assert values["gap_chosen_ps"] == pytest.approx(6.0, abs=0.1)
    assert values["gap_400_ps"] == pytest.approx(5.5, abs=0.1)


def setup_folder(folder, ratio_db, phase_deg, gaps_ps):
    write_table(folder / "irr.txt", receiver_table(ratio_db, phase_deg, gaps_ps))
    from test_gaincode import table_gains, write_table as write_gains
    write_gains(folder / "bbamp_gain.csv", table_gains())
    setup = {"params": os.path.join(CASES, "model_ideal_900.params"), "gain_table": str(folder / "bbamp_gain.csv"),
             "step_ps": 2.5, "n_max": 3, "vddlo": VDDLO}
    (folder / "irr_setup.json").write_text(json.dumps(setup))


def test_search_in_the_deck_writes_codes(tmp_path):
    setup_folder(tmp_path, -0.4, 91.5, [8.6, 8.6, 8.6, 8.6])
    assert trim.main(["trim", "irr", str(tmp_path)]) == 0
    values = {}
    for line in (tmp_path / "trim.par").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    assert values["rx_ratio_mid_db"] == pytest.approx(-0.4, abs=0.005)
    assert values["rx_phase_mid_deg"] == pytest.approx(91.5, abs=0.02)
    assert values["model_phase_mid_deg"] != pytest.approx(91.5, abs=0.5)
    assert values["gap_mid_ps"] == pytest.approx(8.6, abs=0.1)
    assert [values[f"pair_limit{k}"] for k in range(4)] == [3, 3, 3, 3]
    assert values["gain_code"] > 8
    # Q leads by 1.5 degrees too many, so phases 1 and 3 move earlier or phase 2 later
    assert values["code1"] + values["code3"] - values["code0"] - values["code2"] < 0
    assert values["code0"] == 8
    assert values["irr_predicted_db"] > 40
    script = (tmp_path / "trim.ctl").read_text().splitlines()
    assert script[0] == "*ng_script"
    assert f"alterparam gaincode={int(values['gain_code'])}" in script
    assert f"alterparam code1={int(values['code1'])}" in script


def test_failed_search_leaves_no_script(tmp_path):
    setup_folder(tmp_path, -0.4, 91.5, [8.5] * 4)
    (tmp_path / "trim.ctl").write_text("*ng_script\nalterparam code1=3\n")
    (tmp_path / "irr.txt").write_text("time v(bbi_p)\n0 zero\n")
    assert trim.main(["trim", "irr", str(tmp_path)]) == 1
    assert not (tmp_path / "trim.ctl").exists()


def test_command_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert irr.main(["irr", str(tmp_path)]) == 1


def test_deck_includes_no_circuit_file():
    deck = irr.receiver_deck("/run/header.spice", "/run/cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "set num_threads=1" in deck
    assert deck.count("tran 5p") == 3 and "source trim.ctl" in deck and "reset" in deck
    assert deck.index("source trim.ctl") < deck.index("alterparam flo=0.4e9") < deck.index("wrdata irr_400.txt")
    assert ".subckt quirnel_rx" in deck and "Xdut rf" in deck


# BLOCKS

def test_nominal_header_drops_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=20002 reltol=1e-4\n.param vdd=1.08\n")
    text = irr.nominal_header(header, tmp_path).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text and ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text and ".param vdd=1.08" in text


@pytest.mark.parametrize("width_ps, n_max", [(244, 2), (240, 3), (248, 0)])
def test_n_max_from_pair_records(tmp_path, width_ps, n_max):
    from test_clock import starts_at, write_record

    # every phase 2.5 ps a code, so the gap at a difference of n is the mid-code gap less 2.5 n ps
    steps = [2.5e-12] * 4
    widths = [width_ps * 1e-12, (width_ps - 3) * 1e-12, width_ps * 1e-12, (width_ps - 2) * 1e-12]
    write_record(tmp_path / "code8.txt", starts_at([8 * step for step in steps]), widths)
    for n in irr.PAIRS:
        for side, first in (("even", 0), ("odd", 1)):
            codes = [8 + n * ((k + first) % 2) for k in range(4)]
            write_record(tmp_path / f"pair{n}{side}.txt", starts_at([c * s for c, s in zip(codes, steps)]), widths)
    found, gaps = irr.n_max_from(tmp_path)
    assert found == n_max
    assert gaps[0] * 1e12 == pytest.approx(250 - width_ps, abs=0.05)
    assert gaps[n_max] * 1e12 == pytest.approx(250 - width_ps - 2.5 * n_max, abs=0.05)


def test_n_max_needs_every_pair_record(tmp_path):
    with pytest.raises(RecordError):
        irr.n_max_from(tmp_path)


def test_clock_pairs_deck():
    deck = irr.clock_pairs_deck("/run/plain.spice", "/run/cells.spice")
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ['.include "/run/plain.spice"', '.include "/run/cells.spice"']
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert "set num_threads=1" in deck and "pair{$n}odd.txt" in deck and "xdut clk2x_p" in deck
