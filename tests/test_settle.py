import shutil
from pathlib import Path

import numpy as np
import pytest

from quirnel import settle

CASES = Path(__file__).parent / "cases"
STOP = 20e-6
EDGE_START = 0.99e-6
CURRENT = 50e-6
US = 1e-6


def current_wave(time, begin, end):
    """0 A until begin, then linear to CURRENT at end: inside 2% at begin + 0.98 (end - begin)."""
    return np.interp(time, [0, begin, end, STOP], [0, 0, CURRENT, CURRENT])


def output_wave(time, begin, end, level, final=0.0, rise=None):
    """level from rise (or from t = 0) to begin, then linear to final at end.

    Inside 10 mV of vcm (0 here) at begin + (end - begin) (1 - 0.01 / |level - final|) while final is 0."""
    if rise is None:
        return np.interp(time, [0, begin, end, STOP], [level, level, final, final])
    return np.interp(time, [0, rise, begin, end, STOP], [0, level, level, final, final])


VCM = 0.2744
RELEASE = {"ramp": 2.5 * US, "edge": 2.8 * US}


def flat_vcm(time):
    return np.full_like(time, VCM)


def write_case(folder, case, currents, outputs, length=STOP, name=None, vcm=flat_vcm, release=None):
    time = np.arange(0, length + 5e-9, 10e-9)
    columns = {"time": time}
    for signal, (begin, end) in zip(settle.CURRENTS, currents):
        columns[f"{case}_{signal}"] = current_wave(time, begin, end)
    for signal, wave in zip(settle.OUTPUTS, outputs):
        columns[f"{case}_{signal}"] = wave(time)
    columns[f"v(x{case}.vcm)"] = vcm(time)
    fall = RELEASE[case] if release is None else release
    columns[f"v(x{case}.rdyb)"] = np.interp(time, [0, fall, fall + 20e-9, STOP], [1.2, 1.2, 0, 0])
    path = folder / (name or f"startup_{case}.txt")
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=" ".join(columns), comments="")


def write_settings(folder, text=None):
    (folder / "startup.par").write_text(text if text is not None else
                                        f"stop {STOP:.6E}\nstart_ramp 0\nstart_edge {EDGE_START:.6E}\n")


# ramp: supply and en rise from t = 0, every output first follows the supply up to 0.5 V
RAMP_CURRENTS = [(0.2 * US, 1.2 * US), (0.2 * US, 1.2 * US)]  # inside at 1.18 us


def ramp_outputs(ends):
    return [lambda t, end=end: output_wave(t, 2 * US, end, 0.5, rise=0.5 * US) for end in ends]


# edge: the outputs start latched 0.6 V from vcm and are let go at the en edge
EDGE_CURRENTS = [(1.0 * US, 1.05 * US), (1.0 * US, 1.05 * US)]  # inside at 1.049 us


def edge_outputs(ends):
    return [lambda t, end=end: output_wave(t, 1.5 * US, end, 0.6) for end in ends]


def write_folder(folder, ramp_currents=RAMP_CURRENTS, edge_currents=EDGE_CURRENTS,
                 ramp_ends=(3 * US,) * 4, edge_ends=(3.5 * US,) * 4):
    write_case(folder, "ramp", ramp_currents, ramp_outputs(ramp_ends))
    write_case(folder, "edge", edge_currents, edge_outputs(edge_ends))
    write_settings(folder)


def rows(table):
    return {(case, name): seconds / US for case, name, _, seconds, _ in table}


# KNOWN ANSWERS

def test_ramp_counts_from_its_start(tmp_path):
    write_folder(tmp_path)
    values, table, _ = settle.figures(tmp_path)
    times = rows(table)
    assert times[("ramp", "ib_i")] == pytest.approx(1.18, abs=1e-6)
    assert times[("ramp", "ib_q")] == pytest.approx(1.18, abs=1e-6)
    assert times[("ramp", "out_ip")] == pytest.approx(2.98, abs=1e-6)
    assert values["bias_us"] == pytest.approx(1.18, abs=1e-6)


def test_edge_counts_from_the_en_edge(tmp_path):
    write_folder(tmp_path, ramp_currents=[(0.01 * US, 0.03 * US)] * 2, edge_ends=(5.5 * US,) * 4)
    values, table, _ = settle.figures(tmp_path)
    times = rows(table)
    assert times[("edge", "ib_i")] == pytest.approx(1.049 - 0.99, abs=1e-6)
    assert times[("edge", "out_qn")] == pytest.approx(1.5 + 4 * (1 - 0.01 / 0.6) - 0.99, abs=1e-6)
    assert values["bias_us"] == pytest.approx(0.059, abs=1e-6)
    assert values["bbamp_us"] == pytest.approx(4.44333, abs=1e-5)


def test_output_from_below_vcm(tmp_path):
    write_folder(tmp_path)
    write_case(tmp_path, "ramp", RAMP_CURRENTS,
               [lambda t: output_wave(t, 2 * US, 6 * US, -0.39, final=-0.004, rise=0.5 * US)] + ramp_outputs([3 * US] * 3))
    values, table, _ = settle.figures(tmp_path)
    assert rows(table)[("ramp", "out_ip")] == pytest.approx(2 + 4 * (1 - 0.006 / 0.386), abs=1e-6)
    assert values["bbamp_us"] == pytest.approx(2 + 4 * (1 - 0.006 / 0.386), abs=1e-6)


def test_main_keeps_its_output(tmp_path, capsys):
    write_folder(tmp_path)
    assert settle.main(["settle", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:2] == ["case", "signal"]
    assert len(lines) == 1 + 12 + 1 + 2 + 4
    assert lines[-4] == "bias_us = 1.18"
    assert lines[-3].startswith("bbamp_us = ")
    assert lines[-2] == "vcm_min_pct = 100"
    assert lines[-1] == "vcm_max_pct = 100"


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("ramp_currents, edge_currents, expected", [
    ([(0.2 * US, 1.2 * US), (0.2 * US, 2.2 * US)], EDGE_CURRENTS, 0.2 + 0.98 * 2.0),
    ([(0.2 * US, 2.2 * US), (0.2 * US, 1.2 * US)], EDGE_CURRENTS, 0.2 + 0.98 * 2.0),
    ([(0.01 * US, 0.03 * US)] * 2, [(1.0 * US, 3.0 * US), (1.0 * US, 1.05 * US)], 1.0 + 0.98 * 2.0 - 0.99),
    ([(0.01 * US, 0.03 * US)] * 2, [(1.0 * US, 1.05 * US), (1.0 * US, 3.0 * US)], 1.0 + 0.98 * 2.0 - 0.99),
])
def test_bias_worst_in_either_order(tmp_path, ramp_currents, edge_currents, expected):
    write_folder(tmp_path, ramp_currents=ramp_currents, edge_currents=edge_currents)
    assert settle.figures(tmp_path)[0]["bias_us"] == pytest.approx(expected, abs=1e-6)


SLOW = 2 + 5 * (1 - 0.01 / 0.5)  # a ramp output ending at 7 us
SLOW_EDGE = 1.5 + 6.5 * (1 - 0.01 / 0.6) - 0.99  # an edge output ending at 8 us


@pytest.mark.parametrize("ramp_ends, edge_ends, expected", [
    ((7 * US, 3 * US, 3 * US, 3 * US), (3.5 * US,) * 4, SLOW),
    ((3 * US, 3 * US, 3 * US, 7 * US), (3.5 * US,) * 4, SLOW),
    ((3 * US,) * 4, (8 * US, 3.5 * US, 3.5 * US, 3.5 * US), SLOW_EDGE),
    ((3 * US,) * 4, (3.5 * US, 3.5 * US, 3.5 * US, 8 * US), SLOW_EDGE),
])
def test_bbamp_worst_in_either_order(tmp_path, ramp_ends, edge_ends, expected):
    write_folder(tmp_path, ramp_ends=ramp_ends, edge_ends=edge_ends)
    assert settle.figures(tmp_path)[0]["bbamp_us"] == pytest.approx(expected, abs=1e-6)


# VCM UNDER THE CLAMPS

def vcm_dip(bottom, at):
    """VCM flat but for a dip (or bump) to bottom at the given time, 0.2 us wide at its foot."""
    return lambda time: np.interp(time, [0, at - 0.1 * US, at, at + 0.1 * US, STOP], [VCM, VCM, bottom, VCM, VCM])


@pytest.mark.parametrize("ramp_vcm, edge_vcm", [
    (vcm_dip(0.25, 1.8 * US), vcm_dip(0.30, 2.2 * US)),
    (vcm_dip(0.30, 1.8 * US), vcm_dip(0.25, 2.2 * US)),
])
def test_vcm_extremes_in_either_case(tmp_path, ramp_vcm, edge_vcm):
    write_folder(tmp_path)
    write_case(tmp_path, "ramp", RAMP_CURRENTS, ramp_outputs([3 * US] * 4), vcm=ramp_vcm)
    write_case(tmp_path, "edge", EDGE_CURRENTS, edge_outputs([3.5 * US] * 4), vcm=edge_vcm)
    values, _, clamps = settle.figures(tmp_path)
    assert values["vcm_min_pct"] == pytest.approx(100 * 0.25 / VCM, abs=1e-6)
    assert values["vcm_max_pct"] == pytest.approx(100 * 0.30 / VCM, abs=1e-6)
    begins = {row[0]: row[1] for row in clamps}
    assert begins["ramp"] == pytest.approx(1.18 * US + settle.VCM_ALLOWANCE, abs=1e-12)
    assert begins["edge"] == pytest.approx(0.99 * US + 0.059 * US + settle.VCM_ALLOWANCE, abs=1e-12)


@pytest.mark.parametrize("at", [1.3 * US, 2.7 * US])
def test_vcm_outside_the_clamp_interval_is_not_counted(tmp_path, at):
    # 1.3 us falls before the bias settles and vcm has risen, 2.7 us after the release at 2.5 us
    write_folder(tmp_path)
    write_case(tmp_path, "ramp", RAMP_CURRENTS, ramp_outputs([3 * US] * 4), vcm=vcm_dip(0.1, at))
    values, _, _ = settle.figures(tmp_path)
    assert values["vcm_min_pct"] == pytest.approx(100, abs=1e-6)


def test_clamps_never_released_give_no_vcm_figure(tmp_path, capsys):
    write_folder(tmp_path)
    write_case(tmp_path, "edge", EDGE_CURRENTS, edge_outputs([3.5 * US] * 4), release=2 * STOP)
    values, _, _ = settle.figures(tmp_path)
    assert "vcm_min_pct" not in values and "vcm_max_pct" not in values
    assert values["bias_us"] == pytest.approx(1.18, abs=1e-6)
    assert settle.main(["settle", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "vcm_min_pct" not in captured.out
    assert "never released" in captured.err


def test_missing_vcm_column_fails(tmp_path, capsys):
    write_folder(tmp_path)
    path = tmp_path / "startup_ramp.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(xramp.vcm)"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    assert settle.main(["settle", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# CIRCUITS THAT DO NOT START

def test_bias_that_never_starts_fails(tmp_path):
    write_folder(tmp_path)
    time = np.arange(0, STOP + 5e-9, 10e-9)
    record = np.loadtxt(tmp_path / "startup_edge.txt", skiprows=1)
    names = (tmp_path / "startup_edge.txt").read_text().splitlines()[0].split()
    for signal in settle.CURRENTS:
        record[:, names.index(f"edge_{signal}")] = 2e-12 + 1e-15 * np.sin(time / 1e-7)
    np.savetxt(tmp_path / "startup_edge.txt", record, fmt="%.10e", header=" ".join(names), comments="")
    with pytest.raises(settle.RecordError):
        settle.figures(tmp_path)


def test_latched_output_gives_no_bbamp_figure(tmp_path, capsys):
    write_folder(tmp_path)
    write_case(tmp_path, "edge", EDGE_CURRENTS,
               [lambda t: output_wave(t, 1.5 * US, 3 * US, 0.61, final=0.92)] + edge_outputs([3.5 * US] * 3))
    values, _, _ = settle.figures(tmp_path)
    assert "bbamp_us" not in values
    assert values["bias_us"] == pytest.approx(1.18, abs=1e-6)
    assert settle.main(["settle", str(tmp_path)]) == 0
    assert "bbamp_us" not in capsys.readouterr().out


def test_output_settled_off_vcm_gives_no_bbamp_figure(tmp_path, capsys):
    write_folder(tmp_path)
    write_case(tmp_path, "ramp", RAMP_CURRENTS,
               ramp_outputs([3 * US] * 3) + [lambda t: output_wave(t, 2 * US, 3 * US, 0.5, final=0.014, rise=0.5 * US)])
    values, _, _ = settle.figures(tmp_path)
    assert "bbamp_us" not in values
    assert values["bias_us"] == pytest.approx(1.18, abs=1e-6)
    assert settle.main(["settle", str(tmp_path)]) == 0
    assert "bbamp_us" not in capsys.readouterr().out


def test_output_still_moving_at_the_end_gives_no_bbamp_figure(tmp_path, capsys):
    write_folder(tmp_path, ramp_ends=(3 * US, 3 * US, 3 * US, 18 * US))
    values, _, _ = settle.figures(tmp_path)
    assert "bbamp_us" not in values
    assert values["bias_us"] == pytest.approx(1.18, abs=1e-6)
    assert settle.main(["settle", str(tmp_path)]) == 0
    assert "bbamp_us" not in capsys.readouterr().out


# BAD INPUT

@pytest.mark.parametrize("name", ["startup_ramp.txt", "startup_edge.txt", "startup.par"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    (tmp_path / name).unlink()
    assert settle.main(["settle", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["startup_ramp.txt", "startup_edge.txt"])
def test_garbled_record_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    shutil.copy(CASES / f"startup_garbled_{name.split('_')[1]}", tmp_path / name)
    assert settle.main(["settle", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "stop 2E-05\nstart_ramp 0\n",
    "stop 2E-05\nstart_ramp 0\nstart_edge 9.9u\n",
    "stop 2E-05\nstart_ramp 0\nstart_edge 9.9E-07\nError: start_edge is not a parameter\n",
    "stop 2E-05\nstart_ramp 0 9.9E-07\nstart_edge 9.9E-07\n",
    "stop 2E-05\nstart_ramp 0\nstart_edge 9.9E-07\nstart_edge 0\n",
    "origin 1E-06\nstop 2E-05\n",
])
def test_garbled_settings_fail(tmp_path, text):
    write_folder(tmp_path)
    write_settings(tmp_path, text)
    with pytest.raises(settle.RecordError):
        settle.figures(tmp_path)


def test_record_that_ends_early_fails(tmp_path):
    write_folder(tmp_path)
    write_case(tmp_path, "ramp", RAMP_CURRENTS, ramp_outputs([3 * US] * 4), length=12 * US)
    with pytest.raises(settle.RecordError):
        settle.figures(tmp_path)


def test_empty_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "startup_edge.txt").write_text("")
    with pytest.raises(settle.RecordError):
        settle.figures(tmp_path)
