import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from quirnel import irr, trim
from quirnel.spectrum import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDLO = 1.2


def receiver_table(ratio_db, phase_deg, gaps_ps, stop=200e-9, step=5e-12, flo=0.9e9, ripple=0.0):
    """A record as the irr deck writes it: baseband at fLO+10 MHz and the four LO gate waveforms.

    ripple is the LO's feedthrough to Q at fLO, in volts, with a little third harmonic.
    """
    PERIOD = 1 / flo
    time = np.arange(0, stop + step / 2, step)
    turn = np.exp(2j * math.pi * 10e6 * time)
    a_i = 8e-3
    a_q = a_i * 10 ** (ratio_db / 20) * np.exp(1j * math.radians(phase_deg))
    i = np.real(a_i * turn) + 2e-3 * np.exp(-time / 40e-9)
    q = np.real(a_q * turn) - 1e-3 * np.exp(-time / 60e-9)
    q += ripple * (np.sin(2 * math.pi * flo * time + 0.4) + 0.05 * np.sin(6 * math.pi * flo * time))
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
    measured, gaps = irr.record_figures(tmp_path / "irr.txt", VDDLO, 0.9e9)
    assert measured.ratio_db == pytest.approx(-0.4, abs=0.005)
    assert measured.phase_deg == pytest.approx(91.5, abs=0.02)
    expected = -20 * math.log10(math.hypot(1 - 10 ** (-0.02), math.radians(1.5)) / 2)
    assert measured.rejection_db == pytest.approx(expected, abs=0.3)
    assert np.array(gaps) * 1e12 == pytest.approx([8.5, 6.0, 9.0, 7.5], abs=0.1)


@pytest.mark.parametrize("flo", [0.4e9, 0.9e9])
def test_record_figures_through_lo_feedthrough(tmp_path, flo):
    # 2 mV at fLO on Q once read as 0.4 dB of I/Q ratio at 0.4 GHz
    write_table(tmp_path / "irr.txt", receiver_table(-0.1, 90.3, [8.5] * 4, flo=flo, ripple=2e-3))
    measured, _ = irr.record_figures(tmp_path / "irr.txt", VDDLO, flo)
    assert measured.ratio_db == pytest.approx(-0.1, abs=0.01)
    assert measured.phase_deg == pytest.approx(90.3, abs=0.05)


def test_record_without_phase_nodes_fails(tmp_path):
    table = receiver_table(0, 90, [8.5] * 4)
    del table["v(xdut.lo2)"]
    write_table(tmp_path / "irr.txt", table)
    with pytest.raises(RecordError, match="lo2"):
        irr.record_figures(tmp_path / "irr.txt", VDDLO, 0.9e9)


SEARCH_NAMES = irr.SEARCH_FIGURES
ENDS = irr.parse_checks("400,800")


def band_records(folder):
    """Every record and search result of one sample with checks at 0.4 and 0.8 GHz at their own bands' codes."""
    write_table(folder / "irr.txt", receiver_table(-0.4, 91.5, [8.5] * 4))
    write_table(folder / "irr_trim.txt", receiver_table(0.02, 90.1, [8.5, 6.0, 9.0, 7.5]))
    write_table(folder / "irr_trim_800.txt", receiver_table(-0.05, 90.2, [8.0, 5.8, 8.7, 7.0], flo=0.8e9))
    write_table(folder / "irr_500.txt", receiver_table(-0.2, 90.8, [9.0] * 4, flo=0.5e9))
    write_table(folder / "irr_trim_400.txt", receiver_table(0.3, 89.5, [9.5, 7.0, 5.5, 8.5], flo=0.4e9))
    (folder / "trim.par").write_text("".join(f"{name} 1\n" for name in SEARCH_NAMES))
    (folder / "trim_500.par").write_text("".join(f"{name} 2\n" for name in SEARCH_NAMES))


@pytest.mark.parametrize("missing", ["irr_trim_400.txt", "irr_trim_800.txt", "irr_500.txt", "trim.par",
                                     "trim_500.par"])
def test_figures_need_every_record(tmp_path, missing):
    band_records(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(RecordError):
        irr.figures(tmp_path, VDDLO, ENDS)


def test_figures_need_every_search_figure(tmp_path):
    band_records(tmp_path)
    (tmp_path / "trim_500.par").write_text("code0 8\n")
    with pytest.raises(RecordError, match="code1"):
        irr.figures(tmp_path, VDDLO, ENDS)


def test_figures_of_each_transient(tmp_path):
    band_records(tmp_path)
    values = irr.figures(tmp_path, VDDLO, ENDS)
    assert values["iq_gain_ratio_db"] == pytest.approx(-0.4, abs=0.005)
    assert values["iq_gain_ratio_trimmed_db"] == pytest.approx(0.02, abs=0.005)
    assert values["iq_gain_ratio_400_db"] == pytest.approx(0.3, abs=0.005)
    assert values["iq_phase_400_deg"] == pytest.approx(89.5, abs=0.02)
    assert values["iq_gain_ratio_800_db"] == pytest.approx(-0.05, abs=0.005)
    assert values["band500_iq_gain_ratio_db"] == pytest.approx(-0.2, abs=0.005)
    low = -20 * math.log10(math.hypot(1 - 10 ** (0.3 / 20), math.radians(0.5)) / 2)
    assert values["irr_trimmed_400_db"] == pytest.approx(low, abs=0.3)
    assert values["irr_trimmed_400_db"] < values["irr_trimmed_800_db"]
    assert values["gap_400_ps"] == pytest.approx(5.5, abs=0.1)
    assert values["gap_800_ps"] == pytest.approx(5.8, abs=0.1)
    # the smallest gap of every transient at chosen codes, pair by pair
    assert values["gap_chosen_ps"] == pytest.approx(5.5, abs=0.1)
    assert [values[f"gap_chosen_lo{k}_ps"] for k in range(4)] == pytest.approx([8.0, 5.8, 5.5, 7.0], abs=0.1)
    assert values["code1"] == 1 and values["band500_code1"] == 2
    assert "band900_code1" not in values


def setup_folder(folder, ratio_db, phase_deg, gaps_ps, flo=0.9e9):
    write_table(folder / trim.irr_files(flo)["record"], receiver_table(ratio_db, phase_deg, gaps_ps, flo=flo))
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


def test_search_at_a_band_of_its_own(tmp_path):
    setup_folder(tmp_path, -0.2, 90.9, [9.0] * 4, flo=0.5e9)
    assert trim.main(["trim", "irr", str(tmp_path), "500"]) == 0
    values = irr.read_params(tmp_path / "trim_500.par")
    assert values["rx_ratio_mid_db"] == pytest.approx(-0.2, abs=0.005)
    assert values["code1"] + values["code3"] - values["code0"] - values["code2"] < 0
    assert values["irr_predicted_db"] > 40
    assert (tmp_path / "trim_500.ctl").read_text().startswith("*ng_script\n")
    assert not (tmp_path / "trim.ctl").exists() and (tmp_path / "model_500").is_dir()
    # the model runs at the band's own LO
    notes = (tmp_path / "model_sample_500.par").read_text()
    assert "fLO 0.5 GHz" in notes and "\nflo 5.000000000e+08\n" in notes


def test_search_at_the_wrong_lo_fails(tmp_path):
    # a 0.9 GHz record read as the 0.5 GHz band's folds into a level that never switches
    setup_folder(tmp_path, -0.2, 90.9, [9.0] * 4)
    (tmp_path / "irr.txt").rename(tmp_path / "irr_500.txt")
    assert trim.main(["trim", "irr", str(tmp_path), "500"]) == 1
    assert not (tmp_path / "trim_500.ctl").exists()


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
    deck = irr.receiver_deck("/run/header.spice", "/run/cells.spice", checks=ENDS)
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert includes == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "set num_threads=1" in deck
    assert ".subckt quirnel_rx" in deck and "Xdut rf" in deck
    # 0.9 GHz: mid codes, search, chosen codes, then 0.8 GHz at those codes; 0.5 GHz: mid codes, search, then 0.4 GHz
    order = ["wrdata irr.txt", "quirnel.trim irr .\n", "source trim.ctl", "wrdata irr_trim.txt",
             "alterparam flo=0.8e9", "wrdata irr_trim_800.txt", "alterparam code0=8", "alterparam gaincode=8",
             "alterparam flo=0.5e9", "wrdata irr_500.txt", "quirnel.trim irr . 500", "source trim_500.ctl",
             "alterparam flo=0.4e9", "wrdata irr_trim_400.txt"]
    assert [deck.index(step) for step in order] == sorted(deck.index(step) for step in order)
    assert deck.count("tran 5p") == 5 and deck.count("reset") == 4


def test_deck_of_every_band_edge():
    checks = irr.parse_checks("400,600,800,925,1000,600@500,800@700,925@900,400@900")
    assert [check.name for check in checks] == ["400", "600", "800", "925", "1000", "600_band500", "800_band700",
                                                "925_band900", "400_band900"]
    assert [check.band.mhz for check in checks] == [500, 700, 900, 975, 975, 500, 700, 900, 900]
    deck = irr.receiver_deck("/run/header.spice", "/run/cells.spice", checks=checks)
    assert deck.count("tran 5p") == 2 + 3 + 9
    assert "alterparam flo=0.975e9" in deck and "quirnel.trim irr . 975" in deck
    for name in ("irr_trim_800_band700.txt", "irr_700.txt", "trim_700.ctl", "irr_trim_600.txt"):
        assert f"wrdata {name}" in deck or f"source {name}" in deck
    assert deck.index("wrdata irr_trim_400_band900.txt") < deck.index("source trim_700.ctl") \
        < deck.index("wrdata irr_trim_800_band700.txt") < deck.index("irr_500.txt")


@pytest.mark.parametrize("checks", ["1100", "300", "700@600", "x", "400@x"])
def test_checks_outside_the_bands_fail(checks):
    with pytest.raises((trim.TrimError, ValueError)):
        irr.parse_checks(checks)


def test_deck_without_checks_runs_the_binding_band_alone():
    for deck in (irr.receiver_deck("/run/header.spice", "/run/cells.spice"),
                 irr.receiver_deck("/run/header.spice", "/run/cells.spice", checks=())):
        assert deck.count("tran 5p") == 2 and "alterparam flo" not in deck


def test_deck_of_the_low_band_alone():
    checks = irr.parse_checks("400")
    bands = irr.parse_bands("500", checks)
    deck = irr.receiver_deck("/run/header.spice", "/run/cells.spice", checks=checks, bands=bands)
    # the band's own fLO before its first transient, and no transient at 0.9 GHz
    order = ["alterparam flo=0.5e9", "reset", "wrdata irr_500.txt", "quirnel.trim irr . 500", "source trim_500.ctl",
             "alterparam flo=0.4e9", "wrdata irr_trim_400.txt"]
    assert [deck.index(step) for step in order] == sorted(deck.index(step) for step in order)
    assert deck.count("tran 5p") == 2 and "irr.txt" not in deck and "irr_trim.txt" not in deck
    assert "alterparam code0" not in deck


def test_figures_of_the_low_band_alone(tmp_path):
    band_records(tmp_path)
    for name in ("irr.txt", "irr_trim.txt", "irr_trim_800.txt", "trim.par"):
        (tmp_path / name).unlink()
    checks = irr.parse_checks("400")
    values = irr.figures(tmp_path, VDDLO, checks, irr.parse_bands("500", checks))
    low = -20 * math.log10(math.hypot(1 - 10 ** (0.3 / 20), math.radians(0.5)) / 2)
    assert values["irr_trimmed_400_db"] == pytest.approx(low, abs=0.3) and values["band500_code1"] == 2
    assert values["gap_chosen_ps"] == pytest.approx(5.5, abs=0.1)
    assert "irr_trimmed_db" not in values and "code1" not in values


@pytest.mark.parametrize("bands, checks", [("500", ""), ("500", "1000"), ("600", "400"), ("500,x", "400"),
                                           ("900", "400")])
def test_bands_that_cannot_serve_fail(bands, checks):
    with pytest.raises(ValueError):
        irr.parse_bands(bands, irr.parse_checks(checks))


def test_bands_default_to_the_binding_band_and_the_checks():
    assert [band.mhz for band in irr.parse_bands("", ())] == [900]
    assert [band.mhz for band in irr.parse_bands("", irr.parse_checks("400,600,800"))] == [900, 700, 500]
    assert [band.mhz for band in irr.parse_bands("500,900", irr.parse_checks("400"))] == [900, 500]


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


def test_search_waits_for_the_setup_while_its_writer_lives(tmp_path, monkeypatch):
    import threading
    setup_folder(tmp_path, -0.4, 91.5, [8.6] * 4)
    setup = tmp_path / "irr_setup.json"
    text = setup.read_text()
    setup.unlink()
    monkeypatch.setenv(trim.SETUP_WRITER, str(os.getpid()))

    def write():
        (tmp_path / "setup.part").write_text(text)
        (tmp_path / "setup.part").replace(setup)

    writer = threading.Timer(1.5, write)
    writer.start()
    try:
        assert trim.main(["trim", "irr", str(tmp_path)]) == 0
    finally:
        writer.join()
    assert (tmp_path / "trim.ctl").exists()


@pytest.mark.parametrize("writer", [None, "not a pid", "999999999"])
def test_search_without_setup_or_writer_fails(tmp_path, monkeypatch, writer):
    setup_folder(tmp_path, -0.4, 91.5, [8.6] * 4)
    (tmp_path / "irr_setup.json").unlink()
    if writer is None:
        monkeypatch.delenv(trim.SETUP_WRITER, raising=False)
    else:
        monkeypatch.setenv(trim.SETUP_WRITER, writer)
    assert trim.main(["trim", "irr", str(tmp_path)]) == 1
    assert not (tmp_path / "trim.ctl").exists()


def sample_folders(tmp_path, corner, seeds):
    folders = []
    for seed in seeds:
        folder = tmp_path / f"{corner}_sample_{seed}"
        folder.mkdir()
        (folder / "header.spice").write_text(f"* {corner} sample {seed}\n.lib models.lib mos_{corner}_mismatch\n"
                                             f".option seed={seed} reltol=1e-4 method=trap\n")
        (folder / "cells.spice").write_text(".subckt clkgen a b\n.ends\n")
        folders.append(folder)
    return folders


def test_samples_of_a_corner_share_one_characterisation(tmp_path, monkeypatch):
    import threading
    import time
    calls = []

    def characterise(folder, header, netlist):
        calls.append(Path(folder).name)
        time.sleep(0.3)
        return {"params": str(Path(folder) / "model.params"), "n_max": 3}

    monkeypatch.setattr(irr, "characterise", characterise)
    folders = sample_folders(tmp_path, "tt", (1, 2, 3)) + sample_folders(tmp_path, "slow", (1, 2))
    found = {}

    def run(folder):
        found[folder.name] = irr.shared_characterise(folder, folder / "header.spice", folder / "cells.spice")

    threads = [threading.Thread(target=run, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 2 and len(set(calls)) == 2
    assert found["tt_sample_1"] == found["tt_sample_2"] == found["tt_sample_3"]
    assert found["slow_sample_1"] == found["slow_sample_2"] != found["tt_sample_1"]


def test_failed_characterisation_is_run_again_by_the_next_sample(tmp_path, monkeypatch):
    calls = []

    def characterise(folder, header, netlist):
        calls.append(header)
        if len(calls) == 1:
            raise RecordError("amp failed")
        return {"n_max": 2}

    monkeypatch.setattr(irr, "characterise", characterise)
    first, second = sample_folders(tmp_path, "fast", (1, 2))
    with pytest.raises(RecordError):
        irr.shared_characterise(first, first / "header.spice", first / "cells.spice")
    assert irr.shared_characterise(second, second / "header.spice", second / "cells.spice") == {"n_max": 2}
    assert len(calls) == 2
