import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quirnel import model
from quirnel.spectrum import RecordError

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

from model_ideal import ideal_params  # noqa: E402


# GATE WAVEFORM TO CONDUCTANCE

def trapezoid(period, grid, rise, top, start=0.0, high=1.2):
    time = np.arange(grid) / grid * period
    since = (time - start) % period
    up = np.clip(since / rise, 0, 1)
    down = np.clip((rise + top + rise - since) / rise, 0, 1)
    return high * np.minimum(up, down)


def test_conduction_width_of_a_known_gate_waveform():
    # 100 ps edges and a 200 ps top in 1 ns; conduction ramps from 0.6 to 1.2 V, so the switch
    # conducts 200 + 2 x 50 / 2 = 250 ps at full conductance, while the VDD/2 width is 300 ps
    period, grid = 1e-9, 4000
    gate = np.linspace(0, 1.2, 121)
    conductance = np.empty((3, 4, gate.size))
    for kind, peak in enumerate((0.1, 0.05, 0.02)):
        conductance[kind] = peak * np.clip((gate - 0.6) / 0.6, 0, 1)
    gates = np.array([trapezoid(period, grid, 100e-12, 200e-12, start=k * period / 4) for k in range(4)])
    waves = model.switch_waveforms(gates, gate, conductance)
    for kind, peak in enumerate((0.1, 0.05, 0.02)):
        for k in range(4):
            assert np.max(waves[kind, k]) == pytest.approx(peak)
            assert model.conduction_duty(waves[kind, k]) == pytest.approx(0.25, abs=0.001)
    assert np.mean(gates[0] > 0.6) == pytest.approx(0.30, abs=0.001)


def test_centroid_and_trim_step_follow_each_phase_and_sign():
    period, grid = 1 / 0.9e9, 2048
    gate = np.linspace(0, 1.2, 121)
    conductance = np.zeros((3, 4, gate.size))
    conductance[:] = 0.05 * np.clip((gate - 0.6) / 0.6, 0, 1)
    shift = {0: 0.0, 1: 2.5e-12, 2: 1.0e-12, 3: -2.0e-12}  # per code, unequal and of both signs
    time = np.arange(0, 8 * period, period / 1000)
    records = {}
    for code in (0, 8, 15):
        record = {"time": time}
        for k in range(4):
            delay = k * period / 4 + (code - 8) * shift[k]
            since = (time - delay) % period
            record[f"v(lo{k})"] = 1.2 * np.clip(np.minimum(since / 50e-12, (250e-12 - since) / 50e-12), 0, 1)
        records[code] = record
    gates, steps = model.clock_timing(records, 0.9e9, gate, conductance, grid=grid)
    for k in range(4):
        assert steps[k] == pytest.approx(shift[k], abs=0.02e-12)
    assert gates.shape == (4, grid)


def test_fold_refuses_a_record_without_a_whole_period():
    time = np.linspace(0, 1.5e-9, 100)
    with pytest.raises(RecordError):
        model.fold_period(time, np.sin(time * 1e9), 1e-9, 1e-9)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    params = ideal_params(grid=128)
    path = tmp_path / "ideal.params"
    model.write_params(path, params)
    back = model.read_params(path)
    assert back.scalars["steps"] == params.scalars["steps"]
    assert back.scalars["rm"] == pytest.approx(35.0)
    assert back.trim_step == pytest.approx(params.trim_step)
    assert back.gain_code[3] == pytest.approx(params.gain_code[3])
    assert np.allclose(back.switch, params.switch, rtol=1e-6, atol=1e-12)
    assert np.allclose(back.conductance, params.conductance, rtol=1e-6, atol=1e-12)
    assert back.switch[1, 2].argmax() != back.switch[1, 0].argmax()


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("rm 3.5", "rm 3.5x"),
    ("rn 3.500000000e+01\n", ""),
    ("c2 3.68", "c2 -3.68"),
    ("gain_code 5 ", "gain_code 4 "),
    ("switch 7 ", "switch 8 "),
    ("\nend\n", "\n"),
    ("quirnel_rx_params 1", "quirnel_rx_params 2"),
])
def test_garbled_parameter_file_is_refused(tmp_path, old, new):
    path = tmp_path / "bad.params"
    model.write_params(path, ideal_params(grid=128))
    garble(path, old, new)
    with pytest.raises(RecordError):
        model.read_params(path)


def probe(folder, params_path, trim="88888"):
    binary = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.SOURCES[0]),
                    str(Path(__file__).with_name("model_probe.sv"))], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+quirnel_params={params_path}", f"+trim={trim}"],
                          capture_output=True, text=True)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "bad.params"
    model.write_params(path, ideal_params(grid=128))
    garble(path, "cvg_diff 1.2", "cvg_diff 1.2e-11x")
    done = probe(tmp_path, path)
    assert "FATAL" in done.stdout + done.stderr or done.returncode != 0
    assert "cvg_diff" in done.stdout


def test_model_refuses_a_missing_parameter_file(tmp_path):
    done = probe(tmp_path, tmp_path / "none.params")
    assert "cannot open" in done.stdout


def probe_table(tmp_path, params, trim):
    path = tmp_path / "probe.params"
    model.write_params(path, params)
    done = probe(tmp_path, path, trim)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = np.array([line.split()[2:] for line in done.stdout.splitlines() if line.startswith("g ")], dtype=float)
    feedback = [float(word) for line in done.stdout.splitlines() if line.startswith("feedback")
                for word in line.split()[1:]]
    return rows, feedback


def test_model_takes_the_conductance_and_moves_each_phase_by_its_code(tmp_path):
    params = ideal_params(grid=512)
    params.trim_step = [2.5e-12, 4.0e-12, -3.0e-12, 1.0e-12]
    period = params.period
    mid, feedback = probe_table(tmp_path, params, "88888")
    for k in range(4):
        # the step average keeps the mean conductance of the fine waveform
        assert np.mean(mid[:, k]) == pytest.approx(np.mean(params.switch[1, k]), rel=1e-3)
    # phase 1 at code 11, phase 2 at code 5: +3 x 4 ps and -3 x -3 ps
    moved, _ = probe_table(tmp_path, params, "885b8")
    for k, expected in ((0, 0.0), (1, 12e-12), (2, 9e-12), (3, 0.0)):
        shift = model.centroid(moved[:, k], period) - model.centroid(mid[:, k], period)
        shift = (shift + period / 2) % period - period / 2
        assert shift == pytest.approx(expected, abs=0.1e-12)
    assert feedback[0] == pytest.approx(params.gain_code[8][0], rel=1e-6)


def test_model_takes_the_gain_code_on_q_alone(tmp_path):
    params = ideal_params(grid=128)
    _, feedback = probe_table(tmp_path, params, "38888")
    assert feedback[0] == pytest.approx(params.gain_code[8][0], rel=1e-6)
    assert feedback[2] == pytest.approx(params.gain_code[3][0], rel=1e-6)
    assert feedback[3] == pytest.approx(params.gain_code[3][1], rel=1e-6)


# TRIM WORD

def test_trim_word_places_each_field():
    assert model.trim_word((1, 2, 3, 4, 5)) == 0x54321
    assert model.trim_codes(0x54321) == (1, 2, 3, 4, 5)
    assert model.trim_word(0x88888) == 0x88888
    with pytest.raises(ValueError):
        model.trim_word((8, 8, 8, 16, 8))
    with pytest.raises(ValueError):
        model.trim_word((8, 8, 8, 8))


# AMPLIFIER AND FEEDBACK

def test_two_pole_fit_recovers_known_poles():
    frequency = np.geomspace(1e4, 5e9, 200)
    response = model.two_pole(frequency, 80.0, 5e6, 500e6)
    fit = model.two_pole_fit(frequency, response)
    assert fit["amp_gain"] == pytest.approx(80.0, rel=0.01)
    assert fit["amp_pole1"] == pytest.approx(5e6, rel=0.03)
    assert fit["amp_pole2"] == pytest.approx(500e6, rel=0.05)


def test_two_pole_fit_refuses_a_sweep_that_starts_above_the_pole():
    frequency = np.geomspace(1e7, 5e9, 100)
    with pytest.raises(RecordError):
        model.two_pole_fit(frequency, model.two_pole(frequency, 80.0, 5e6, 500e6))


def test_gain_code_scales_the_feedback_admittance():
    omega = 2 * math.pi * model.GAIN_FREQUENCY
    points = {code: complex(10.0, 0.0) for code in range(16)}
    points[0] = complex(10.0, 0.0) * 10 ** (-1.2 / 20)
    points[15] = complex(10.0, 0.0) * 10 ** (1.2 / 20) * np.exp(0.01j)
    table = model.gain_code_table(points, 1 / 900, 6e-12)
    assert table[8] == pytest.approx((1 / 900, 6e-12))
    assert table[0][0] > table[8][0] > table[15][0]
    middle = complex(1 / 900, omega * 6e-12)
    code15 = complex(table[15][0], omega * table[15][1])
    assert middle / code15 == pytest.approx(points[15] / points[8])


# RUNNER

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "ideal.params"
    model.write_params(path, ideal_params())
    return model.Runner(folder, path)


def test_runner_gain_phase_and_order(runner):
    mid, late, gain = runner.evaluate([(8, 8, 8, 8, 8), (8, 9, 8, 9, 8), (8, 8, 8, 8, 15)])
    gain_i, gain_q = model.tone_gains(mid)
    # 0.45 Rf / (Rm + Ron) against the pin for ideal 24% pulses, about 17 dB
    assert 20 * math.log10(abs(gain_i)) == pytest.approx(17.0, abs=1.0)
    assert abs(gain_q) == pytest.approx(abs(gain_i), rel=0.01)
    # Q leads I by 90 degrees for a tone above fLO
    assert math.degrees(np.angle(gain_q / gain_i)) == pytest.approx(90.0, abs=1.0)
    # lo1 and lo3 later by 2.5 ps: Q sampled later, so it leads more by about 0.8 degree
    late_i, late_q = model.tone_gains(late)
    change = math.degrees(np.angle(late_q / late_i) - np.angle(gain_q / gain_i))
    assert change == pytest.approx(360 * 0.9e9 * 2.5e-12, rel=0.25)
    # a smaller feedback conductance raises Q alone
    code_i, code_q = model.tone_gains(gain)
    assert abs(code_q) / abs(gain_q) == pytest.approx(1 / (1 - 0.14), rel=0.03)
    assert abs(code_i) == pytest.approx(abs(gain_i), rel=0.002)


def test_runner_outputs_stay_at_zero_with_en_low(tmp_path):
    params = tmp_path / "ideal.params"
    model.write_params(params, ideal_params(grid=128))
    bench = tmp_path / "low.sv"
    bench.write_text("""`timescale 1fs / 1fs
module low;
  real rf, bbi, bbq, peak;
  logic en = 1'b0;
  logic [19:0] trim = 20'h88888;
  quirnel_rx dut (.rf(rf), .en(en), .trim(trim), .bbi(bbi), .bbq(bbq));
  initial begin
    peak = 0;
    repeat (20000) begin
      rf = 0.1 * $sin(2 * 3.14159 * 0.91e9 * $realtime * 1e-15);
      #5000;
      if (bbi > peak || -bbi > peak) peak = bbi > 0 ? bbi : -bbi;
      if (bbq > peak || -bbq > peak) peak = bbq > 0 ? bbq : -bbq;
    end
    $display("peak %g", peak);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "low.vvp"), str(model.SOURCES[0]), str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "low.vvp"), f"+quirnel_params={params}"],
                          capture_output=True, text=True, check=True)
    assert "peak 0\n" in done.stdout


def test_runner_refuses_a_garbled_parameter_file(tmp_path):
    path = tmp_path / "bad.params"
    model.write_params(path, ideal_params(grid=128))
    garble(path, "switch 3 ", "switch 3 x")
    with pytest.raises(RecordError):
        model.Runner(tmp_path, path)


def test_receiver_timing_replaces_the_phases(tmp_path):
    params = ideal_params(grid=256)
    period = 1 / params.scalars["flo"]
    time = np.arange(0, 200e-9, period / 200)
    lo = []
    for k in range(4):
        since = (time - k * period / 4) % period
        lo.append(1.2 * np.clip(np.minimum(since / 30e-12, (200e-12 - since) / 30e-12), 0, 1))
    timed = model.receiver_timing(params, time, lo)
    for k in range(4):
        # 140 ps at the top, and each 30 ps edge conducts above 0.6 V for 15 ps at half on average
        expected = (140e-12 + 2 * 7.5e-12) / period
        assert model.conduction_duty(timed.switch[1, k]) == pytest.approx(expected, rel=0.02)
    with pytest.raises(RecordError):
        model.receiver_timing(params, time, [0.1 * wave for wave in lo])


def test_receiver_timing_at_another_lo(tmp_path):
    params = ideal_params(grid=256)
    flo = 0.5e9
    period = 1 / flo
    time = np.arange(0, 200e-9, period / 200)
    lo = []
    for k in range(4):
        since = (time - k * period / 4) % period
        lo.append(1.2 * np.clip(np.minimum(since / 30e-12, (470e-12 - since) / 30e-12), 0, 1))
    timed = model.receiver_timing(params, time, lo, flo=flo)
    assert timed.scalars["flo"] == flo and params.scalars["flo"] != flo
    assert timed.period == pytest.approx(period, rel=1e-3)
    assert (timed.scalars["steps"], timed.scalars["step_fs"]) == model.step_grid(flo)
    for k in range(4):
        assert model.conduction_duty(timed.switch[1, k]) == pytest.approx((410e-12 + 15e-12) / period, rel=0.02)
    # folded at the parameters' own 0.9 GHz, the record smears into a level that never switches
    with pytest.raises(RecordError, match="swing"):
        model.receiver_timing(params, time, lo)


# BLOCK RECORDS

def sweep(rm=35.8, rn=36.2, rtie=19.4e3, delta=5e-3, peak=0.1):
    gate = np.linspace(0, 1.2, 121)
    on = peak * np.clip((gate - 0.5) / 0.7, 0, 1) ** 1.5
    return {"gate": gate, "c1": 1.5 * on, "mix": on, "c2": on, "rm": np.full_like(gate, rm),
            "rn": np.full_like(gate, rn), "supply": np.full_like(gate, delta / rtie)}


def test_switch_table_reads_resistors_and_conductance():
    records = [sweep(peak=0.1 + 0.01 * k) for k in range(4)]
    gate, table, resistors = model.switch_table(records, 5e-3)
    assert resistors == pytest.approx({"rm": 35.8, "rn": 36.2, "rtie": 19.4e3})
    assert table[model.KINDS.index("c1"), 2, -1] == pytest.approx(1.5 * 0.12)
    assert table[model.KINDS.index("mix"), 3, -1] == pytest.approx(0.13)


def test_switch_table_refuses_a_sweep_that_does_not_rise():
    records = [sweep() for _ in range(4)]
    records[2] = dict(records[2])
    records[2]["mix"] = records[2]["mix"][::-1].copy()
    with pytest.raises(RecordError):
        model.switch_table(records, 5e-3)
    with pytest.raises(RecordError):
        model.switch_table(records[:3], 5e-3)


def test_node_and_bank_capacitances():
    omega = 2 * math.pi * 900e6
    nodes = model.node_capacitances({"c_total": 1.3e-12, "lag_z": omega * 0.3e-12 * 35.0,
                                     "lag_y": omega * 0.4e-12 * 36.0, "lag_frequency": 900e6}, 35.0, 36.0)
    assert nodes == pytest.approx({"c_rf": 0.6e-12, "c_z": 0.3e-12, "c_y": 0.4e-12})
    banks = model.bank_capacitances({"c1": 36e-12, "c2": 37e-12, "vg_total": 56e-12, "vg_diff": 12e-12, "vg_c2": 37e-12})
    assert banks == pytest.approx({"c1": 36e-12, "c2": 37e-12, "cvg_cm": 7e-12, "cvg_diff": 12e-12})
    with pytest.raises(RecordError):
        model.bank_capacitances({"c1": 36e-12, "c2": 37e-12, "vg_total": 40e-12, "vg_diff": 12e-12, "vg_c2": 37e-12})


def test_feedback_network_and_open_loop_at():
    omega = 2 * math.pi * 10e6
    conductance, capacitance, extra = model.feedback_network(
        {"frequency": 10e6, "feedback_real": 1 / 900, "feedback_imag": omega * 6e-12,
         "input_real": 1 / 900, "input_imag": omega * 7.3e-12})
    assert (conductance, capacitance, extra) == pytest.approx((1 / 900, 6e-12, 1.3e-12))
    frequency = np.geomspace(1e4, 1e9, 101)
    assert model.open_loop_at(frequency, model.two_pole(frequency, 80, 5e6, 5e8), 10e6) == pytest.approx(
        abs(model.two_pole(10e6, 80, 5e6, 5e8)), rel=0.01)
    with pytest.raises(RecordError):
        model.open_loop_at(frequency, frequency, 2e9)


def test_compose_drops_the_cells_and_inlines_the_harness(tmp_path):
    from quirnel import model_bench
    text = model_bench.compose(model_bench.BENCHES / "rx_gain.sp", "HEADER", "NETLIST",
                               replace=[(".param flo=0.9e9 ", ".param flo=0.5e9 ")])
    lines = text.splitlines()
    assert lines[0].startswith("Quirnel rx_gain")
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]
    assert not [line for line in lines[3:] if line.lower().startswith(".include")]
    assert ".subckt quirnel_rx " in text and ".param flo=0.5e9 " in text
    with pytest.raises(RecordError):
        model_bench.compose(model_bench.BENCHES / "rx_gain.sp", "HEADER", "NETLIST", replace=[("nothing", "")])
