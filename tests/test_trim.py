import math
import re
import sys

import numpy as np
import pytest

from quirnel import trim
from quirnel.spectrum import RecordError
from quirnel.trim import CodeSet, PairLimits, Record, TrimError
from test_gaincode import table_gains, write_table

FLO = 0.9e9
STEP_PS = 2.6


# ANALYTIC DEVICE
# Path k samples the rf tone k T/4 + t_k after path 0, and its baseband phasor turns by 2 pi fLO
# t_k, against the tone above fLO and conjugated below it. Each delay code moves its phase by a
# known step, and the Q amplifier's gain code follows the table, 3% steeper as on the receiver.

class Analytic(trim.Device):
    name = "analytic"

    def __init__(self, late_ps=(0, 0, 0, 0), gain_error_db=0.0, steps_ps=(STEP_PS,) * 4, offset=10e6,
                 tester=1.0, correction="ideal", swapped=False, points=4001, stop=200e-9, coupling_db=0.0,
                 flo=FLO, wide_ps=0.0):
        self.flo = flo
        self.wide = wide_ps * 1e-12  # lo0 and lo2 this much wider than 25%, lo1 and lo3 this much narrower
        self.late = np.array(late_ps, dtype=float) * 1e-12
        self.steps = np.array(steps_ps, dtype=float) * 1e-12
        self.gain_error = 10 ** (gain_error_db / 20)
        self.offset = offset
        self.tester = tester  # the tester's Q channel gain over its I channel gain
        self.swapped = swapped
        self.coupling = coupling_db  # Q gain change a code of phase 1 or 3, as the receiver shows
        self.points = points
        self.stop = stop
        self.gains = table_gains()
        self.asked = []
        self.correction = trim.ChannelCorrection.ideal("analytic") if correction == "ideal" else correction

    def amplitudes(self, codes):
        sense = 1 if self.offset > 0 else -1
        delays = self.late + (np.array(codes.phases) - 8) * self.steps
        paths = [np.exp(1j * sense * (k * math.pi / 2 + 2 * math.pi * self.flo * delays[k])) for k in range(4)]
        # a path's gain follows sin(pi duty)
        widths = [0.25 + (1 if k % 2 == 0 else -1) * self.wide * self.flo for k in range(4)]
        paths = [path * math.sin(math.pi * width) / math.sin(math.pi / 4) for path, width in zip(paths, widths)]
        change = self.gains[codes.gain] / self.gains[8]
        change = abs(change) ** 1.03 * np.exp(1j * np.angle(change))
        if sense < 0:
            change = np.conj(change)
        a_i = 4e-3 * (paths[0] - paths[2])
        a_q = 4e-3 * (paths[1] - paths[3]) * self.gain_error * change
        a_q *= 10 ** (self.coupling * (codes.phases[1] + codes.phases[3] - 16) / 20)
        return a_i, a_q

    def waveform(self, a_i, a_q):
        time = np.linspace(0, self.stop, self.points)
        turn = np.exp(2j * math.pi * abs(self.offset) * time)
        drift_i = 0.01 + 3e-3 * np.exp(-time / 50e-9)
        drift_q = -0.004 - 2e-3 * np.exp(-time / 70e-9)
        return Record(time, np.real(a_i * turn) + drift_i, np.real(a_q * turn) + drift_q)

    def records(self, code_sets):
        self.asked += code_sets
        results = []
        for codes in code_sets:
            a_i, a_q = self.amplitudes(codes)
            if self.swapped:
                a_i, a_q = a_q, a_i
            results.append(self.waveform(a_i, self.tester * a_q))
        return results

    def exchanged(self):
        """Mid codes with the tester's I and Q inputs exchanged."""
        a_i, a_q = self.amplitudes(CodeSet())
        return self.waveform(a_q, self.tester * a_i)


def wide_limits():
    return PairLimits.from_n_max(3)


def phase_sum(codes):
    phases = codes.phases
    return (phases[1] + phases[3]) - (phases[0] + phases[2])


# SEARCH

@pytest.mark.parametrize("late_ps, gain_error_db", [
    ((0, 5.0, 0, 0), -0.45),
    ((0, -5.0, 0, 0), 0.45),
    ((0, 0, 7.5, 0), -0.2),
    ((-7.5, 0, 0, 0), 0.3),
])
def test_planted_phase_and_gain_error_recovered(late_ps, gain_error_db):
    device = Analytic(late_ps, gain_error_db)
    result = trim.trim(device, table_gains(), wide_limits())
    assert result.before.rejection_db < 38
    # a late Q (phase 1 or 3) or an early I (phase 0 or 2) is undone by the opposite code sum
    shift_ps = late_ps[1] + late_ps[3] - late_ps[0] - late_ps[2]
    assert phase_sum(result.codes) == round(-shift_ps / STEP_PS)
    assert result.codes.phases[0] == 8
    assert abs(result.after.phase_error_deg) < 0.5 * 360 * FLO * STEP_PS * 1e-12 / 2 + 1e-3
    assert abs(result.after.ratio_db) < 0.1
    assert result.after.rejection_db > 45
    assert result.evaluations == len(set(device.asked))
    assert "rejection before trim" in result.report() and "evaluations" in result.report()


@pytest.mark.parametrize("late_ps, coupling_db", [((0, 0, 0, -10.4), 0.05), ((0, 10.4, 0, 0), 0.05), ((0, -10.4, 0, 0), -0.05)])
def test_gain_code_checked_again_after_phase_moves(late_ps, coupling_db):
    # the phase codes move the ratio by about 0.2 dB, which one pass of gain then phase would leave
    device = Analytic(late_ps, -0.45, coupling_db=coupling_db)
    result = trim.trim(device, table_gains(), wide_limits())
    assert abs(phase_sum(result.codes)) >= 3
    assert abs(result.after.ratio_db) < 0.1
    assert abs(result.after.phase_error_deg) < 0.35
    assert result.after.rejection_db > 45
    assert sum("gain code checked" in line for line in result.log) >= 1


def test_gain_code_moves_again_when_phases_pull_the_ratio():
    result = trim.trim(Analytic((0, 0, 0, -10.4), -0.45, coupling_db=0.05), table_gains(), wide_limits())
    table_code = trim.choose_code(result.before.ratio_db, table_gains()).code
    assert result.codes.gain == table_code - 1
    assert abs(result.after.ratio_db) < 0.05


def test_gain_code_follows_ratio_sign():
    low = trim.trim(Analytic(gain_error_db=-0.7), table_gains(), wide_limits())
    high = trim.trim(Analytic(gain_error_db=+0.7), table_gains(), wide_limits())
    assert low.codes.gain > 8 > high.codes.gain
    assert abs(low.after.ratio_db) < 0.1 and abs(high.after.ratio_db) < 0.1


def test_search_shares_phases_one_and_three():
    result = trim.trim(Analytic((0, 10.4, 0, 0)), table_gains(), wide_limits())
    phases = result.codes.phases
    assert phase_sum(result.codes) == -4
    assert abs(phases[1] - phases[3]) <= 1
    assert phases[1] < 8 and phases[3] < 8


def test_lo3_late_recovered_within_pair_limits():
    limits = PairLimits.from_gaps([8.5, 8.5, 8.5, 8.5], 2.7, 3)
    assert limits.limits == [2, 2, 2, 2]
    device = Analytic((0, 0, 0, 13.0))
    result = trim.trim(device, table_gains(), limits)
    assert result.before.rejection_db < 35
    assert result.after.rejection_db > 45
    for codes in device.asked:
        assert limits.permits(codes), codes
    phases = result.codes.phases
    assert all(abs(phases[k] - phases[(k + 1) % 4]) <= 2 for k in range(4))
    assert phase_sum(result.codes) == -4
    assert any("beyond the pair limits" in stop for stop in result.stops)


def test_lo3_late_with_room_is_nulled():
    device = Analytic((0, 0, 0, 13.0))
    result = trim.trim(device, table_gains(), PairLimits.from_gaps([12, 12, 12, 12], 2.6, 3))
    assert phase_sum(result.codes) == -5
    assert result.after.rejection_db > 55


def test_gain_code_at_end_of_range():
    device = Analytic(gain_error_db=-2.5)
    result = trim.trim(device, table_gains(), wide_limits())
    assert result.codes.gain == 15
    assert result.gain_choice.clamped
    assert any("end of its range" in stop for stop in result.stops)
    assert all(codes.in_range() for codes in device.asked)


def test_code_set_range_and_word():
    assert not CodeSet((8, 16, 8, 8)).in_range()
    assert not CodeSet((8, 8, 8, 8), gain=-1).in_range()
    assert CodeSet((1, 2, 3, 4), gain=5).trim_word() == 0x54321


# ERRORS

def test_swapped_i_and_q_fails():
    with pytest.raises(TrimError, match="swapped"):
        trim.trim(Analytic((0, 3.0, 0, 0), swapped=True), table_gains(), wide_limits())


class Fixed(trim.Device):
    name = "fixed"
    flo = FLO

    def __init__(self, record):
        self.record = record
        self.correction = trim.ChannelCorrection.ideal("fixed")

    def records(self, code_sets):
        return [self.record() for _ in code_sets]


@pytest.mark.parametrize("flo", [0.4e9, 1.0e9])
def test_tone_through_the_lo_average(flo):
    # unequal steps, as a simulator writes them; the average's sinc and half-period delay are undone
    time = np.cumsum(np.tile([3e-12, 7e-12, 11e-12], 10000))
    value = 6e-3 * np.cos(2 * math.pi * 10e6 * time + 0.7) + 1.5e-3 * np.sin(2 * math.pi * flo * time)
    value += 2e-3 * np.sin(6 * math.pi * flo * time + 1.0) + 4e-3 * np.exp(-time / 40e-9) + 0.28
    amplitude = trim.tone_of(time, value, flo)
    assert abs(amplitude) == pytest.approx(6e-3, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=2e-3)


def test_lo_average_removes_the_lo_alone():
    time = np.linspace(0, 20e-9, 8001)
    flo = 0.5e9
    averaged_time, averaged = trim.lo_average(time, 0.3 + np.sin(2 * math.pi * flo * time) ** 3, flo)
    assert averaged_time[0] == pytest.approx(2e-9) and averaged_time[-1] == time[-1]
    assert averaged == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(RecordError):
        trim.lo_average(time[:100], time[:100], flo)


def test_device_without_lo_frequency_fails():
    device = Fixed(lambda: Analytic().records([CodeSet()])[0])
    device.flo = None
    with pytest.raises(RecordError, match="LO frequency"):
        trim.trim(device, table_gains(), wide_limits())


def test_empty_record_fails():
    with pytest.raises(RecordError):
        trim.trim(Fixed(lambda: Record([], [], [])), table_gains(), wide_limits())


def test_short_record_fails():
    with pytest.raises(RecordError):
        trim.trim(Analytic(stop=150e-9), table_gains(), wide_limits())


def test_record_without_q_tone_fails():
    def silent_q():
        record = Analytic().records([CodeSet()])[0]
        return Record(record.time, record.i, np.full_like(record.q, 0.2))
    with pytest.raises(RecordError):
        trim.trim(Fixed(silent_q), table_gains(), wide_limits())


def test_no_channel_correction_refuses():
    device = Analytic((0, 4.0, 0, 0), correction=None)
    with pytest.raises(TrimError, match="channel correction"):
        trim.trim(device, table_gains(), wide_limits())
    assert device.asked == []


# TESTER CHANNELS

TESTER = 10 ** (0.2 / 20) * np.exp(-1j * math.radians(1.0))  # Q 0.2 dB high and 1 degree late


@pytest.mark.parametrize("late_ps, gain_error_db", [((0, 3.0, 0, 0), -0.3), ((0, 0, 0, -4.0), 0.25)])
def test_tester_mismatch_corrected_keeps_codes(late_ps, gain_error_db):
    clean = trim.trim(Analytic(late_ps, gain_error_db), table_gains(), wide_limits())
    skewed = Analytic(late_ps, gain_error_db, tester=TESTER)
    normal = trim.tone(skewed.records([CodeSet()])[0], FLO)
    skewed.asked = []
    skewed.correction = trim.ChannelCorrection.from_exchanged(normal, trim.tone(skewed.exchanged(), FLO))
    assert skewed.correction.factor == pytest.approx(TESTER, abs=1e-6)
    corrected = trim.trim(skewed, table_gains(), wide_limits())
    assert corrected.codes == clean.codes
    assert corrected.after.rejection_db == pytest.approx(clean.after.rejection_db, abs=0.01)

    # the same part on the same tester, trusted without its correction, is trimmed to other codes
    trusting = trim.trim(Analytic(late_ps, gain_error_db, tester=TESTER), table_gains(), wide_limits())
    assert trusting.codes != clean.codes


def test_common_reference_correction():
    time = np.linspace(0, 200e-9, 4001)
    turn = np.exp(2j * math.pi * 10e6 * time)
    reference = Record(time, np.real(3e-3 * turn), np.real(3e-3 * TESTER * turn))
    correction = trim.ChannelCorrection.from_reference(trim.tone(reference, FLO))
    assert correction.factor == pytest.approx(TESTER, abs=1e-6)


def test_correction_beyond_reason_fails():
    with pytest.raises(TrimError):
        trim.ChannelCorrection.from_reference((1.0, 2.0))


# SIDEBANDS

def test_tones_above_and_below_flo_give_opposite_signs():
    late = (0, 2.0, 0, 0)
    above = Analytic(late, -0.2, offset=10e6)
    below = Analytic(late, -0.2, offset=-10e6)
    upper = trim.Measurement(CodeSet(), *trim.tone(above.records([CodeSet()])[0], FLO, 10e6))
    lower = trim.Measurement(CodeSet(), *trim.tone(below.records([CodeSet()])[0], FLO, -10e6))
    assert upper.rejection_db > 30
    assert lower.rejection_db == pytest.approx(-upper.rejection_db, abs=0.01)
    with pytest.raises(TrimError, match="swapped"):
        trim.trim(below, table_gains(), wide_limits())


# PAIR LIMITS AND GAPS

@pytest.mark.parametrize("gaps, limits", [
    ([8.53, 3.0, 2.5, 12.0], [2, 0, 0, 3]),
    ([12.0, 2.5, 3.0, 8.53], [3, 0, 0, 2]),
    ([0.4, 6.3, 6.0, 3.6], [0, 2, 1, 1]),
])
def test_pair_limits_from_gaps(gaps, limits):
    assert PairLimits.from_gaps(gaps, 2.6, 3).limits == limits


def test_pair_limits_check_every_pair():
    limits = PairLimits([1, 2, 1, 2], "test")
    assert limits.permits(CodeSet((8, 9, 11, 10)))
    assert not limits.permits(CodeSet((8, 10, 11, 10)))  # 0-1 differs by 2
    assert not limits.permits(CodeSet((8, 9, 11, 9)))  # 2-3 differs by 2
    assert not limits.permits(CodeSet((8, 9, 9, 11)))  # 3-0 differs by 3


def test_pair_limits_refuse_bad_input():
    with pytest.raises(TrimError):
        PairLimits.from_gaps([8, 8, 8], 2.5, 3)
    with pytest.raises(TrimError):
        PairLimits.from_gaps([8, 8, 8, 8], 0, 3)
    with pytest.raises(TrimError):
        PairLimits.from_n_max(4)


def lo_waves(gaps_ps, width_ps=250, period_ps=1111.1, stop_ps=12000, step_ps=0.5, rise_ps=30):
    """Trapezoid LO pulses 0 to 3, each starting the given gap after the previous one ends."""
    time = np.arange(0, stop_ps, step_ps)
    starts = [0.0]
    for k in range(3):
        starts.append(starts[-1] + width_ps + gaps_ps[k])
    # phase 0 of the next period starts gaps_ps[3] after lo3 ends, which sets the period
    period = starts[3] + width_ps + gaps_ps[3]
    waves = []
    for start in starts:
        position = (time - start - 100 + period / 2) % period - period / 2
        ramp_up = np.clip(position / rise_ps + 0.5, 0, 1)
        ramp_down = np.clip((width_ps - position) / rise_ps + 0.5, 0, 1)
        waves.append(1.2 * np.minimum(ramp_up, ramp_down))
    return time * 1e-12, waves, period


@pytest.mark.parametrize("gaps_ps", [(8.5, 3.0, 12.0, 6.0), (6.0, 12.0, 3.0, 8.5)])
def test_phase_gaps_known_pulses(gaps_ps):
    time, waves, _ = lo_waves(gaps_ps)
    measured = trim.phase_gaps(time, waves, 0.6, settle=1e-9)
    assert np.array(measured) * 1e12 == pytest.approx(gaps_ps, abs=0.05)


def test_phase_gaps_overlap_reads_negative():
    time, waves, _ = lo_waves((8.5, -2.0, 8.5, 8.5))
    assert trim.phase_gaps(time, waves, 0.6)[1] * 1e12 == pytest.approx(-2.0, abs=0.05)


def test_phase_gaps_missing_pulses_fail():
    time, waves, _ = lo_waves((8.5, 8.5, 8.5, 8.5))
    waves[2] = np.zeros_like(waves[2])
    with pytest.raises(RecordError):
        trim.phase_gaps(time, waves, 0.6)
    with pytest.raises(RecordError):
        trim.phase_gaps(time, waves[:3], 0.6)


# MODEL DEVICE

def test_model_device_is_anchored():
    part = Analytic((0, 3.0, 0, 0), -0.4)
    model = Analytic((0, 0, 0, 0), 0.3)  # wrong mid-code ratio and phase, right change per code

    def evaluate(code_sets, offset):
        return [(record.time, record.i, record.q) for record in model.records(code_sets)]

    device = trim.ModelDevice(evaluate, FLO)
    with pytest.raises(TrimError, match="anchored"):
        device.records([CodeSet()])
    device.anchor(*part.amplitudes(CodeSet()))
    assert device.factor == pytest.approx(
        (part.amplitudes(CodeSet())[1] / part.amplitudes(CodeSet())[0])
        / (model.amplitudes(CodeSet())[1] / model.amplitudes(CodeSet())[0]), rel=1e-4)
    for codes in (CodeSet(), CodeSet((8, 6, 9, 7), 11)):
        a_i, a_q = trim.tone(device.records([codes])[0], FLO)
        expected_i, expected_q = part.amplitudes(codes)
        assert a_q / a_i == pytest.approx(expected_q / expected_i, rel=2e-4)
    result = trim.trim(device, table_gains(), wide_limits())
    assert result.before.rejection_db == pytest.approx(trim.Measurement(CodeSet(), *part.amplitudes(CodeSet())).rejection_db, abs=0.01)
    assert result.after.rejection_db > 45


def test_model_device_wrong_count_fails():
    device = trim.ModelDevice(lambda code_sets, offset: [], FLO)
    with pytest.raises(RecordError):
        device.anchor(1e-3, 1e-3j)


# NGSPICE DEVICE

FAKE_NGSPICE = """\
import math, re, sys
text = open(sys.argv[1]).read()
codes = dict((name, int(value)) for name, value in re.findall(r"(code\\d|gaincode)=(\\d+)", text))
record = re.search(r"wrdata (\\S+)", text).group(1)
shift = 2 * math.pi * 0.9e9 * 2.6e-12 * (codes["code1"] + codes["code3"] - codes["code0"] - codes["code2"]) / 2
with open(record, "w") as out:
    out.write("time v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)\\n")
    for n in range(4001):
        t = n * 50e-12
        i = 4e-3 * math.cos(2 * math.pi * 10e6 * t)
        q = 4e-3 * math.cos(2 * math.pi * 10e6 * t + math.pi / 2 + math.radians(1.0) + shift)
        out.write(f"{t:.12e} {0.28 + i / 2:.12e} {0.28 - i / 2:.12e} {0.28 + q / 2:.12e} {0.28 - q / 2:.12e}\\n")
"""


def test_ngspice_device_runs_one_deck_a_code_set(tmp_path):
    (tmp_path / "fake_ngspice.py").write_text(FAKE_NGSPICE)
    template = tmp_path / "deck.sp"
    template.write_text("title\n{codes}\n.control\ntran 5p 200n\nwrdata {record} v(bbi_p)\n.endc\n.end\n")
    device = trim.NgspiceDevice(str(template), str(tmp_path), FLO, command=[sys.executable, "fake_ngspice.py"])
    result = trim.trim(device, table_gains(), wide_limits())
    assert result.before.phase_deg == pytest.approx(91.0, abs=0.01)
    assert phase_sum(result.codes) == -2
    assert len(list(tmp_path.glob("trim_*.sp"))) == result.evaluations


def test_ngspice_device_failure_is_an_error(tmp_path):
    (tmp_path / "fake_ngspice.py").write_text("import sys\nsys.exit(1)\n")
    template = tmp_path / "deck.sp"
    template.write_text("title\n{codes}\n.control\nwrdata {record} v(bbi_p)\n.endc\n.end\n")
    device = trim.NgspiceDevice(str(template), str(tmp_path), FLO, command=[sys.executable, "fake_ngspice.py"])
    with pytest.raises(TrimError, match="ngspice failed"):
        trim.trim(device, table_gains(), wide_limits())


# TESTER RECORDS AND COMMAND

def write_tester_record(path, record):
    with open(path, "w") as handle:
        handle.write("time i q\n")
        for row in zip(record.time, record.i, record.q):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def part_folder(folder, part_at, exchanged=True):
    """A part's folder with one folder a band, each holding the channel correction record."""
    for band in trim.BANDS:
        (folder / band.folder).mkdir()
        if exchanged:
            write_tester_record(folder / band.folder / "exchanged.txt", part_at(band.flo).exchanged())


def run_tester(folder, part_at, arguments, capsys):
    """Run the command, measuring each record that it asks for at its band's fLO, until it ends."""
    for _ in range(200):
        status = trim.main(["trim", "tester", str(folder)] + arguments)
        if status != 3:
            return status
        asked = re.search(r"(flo-(\d+))/codes-([0-9-]+)\.txt, at fLO", capsys.readouterr().err)
        band, mhz, name = asked.group(1), float(asked.group(2)), asked.group(3)
        codes = [int(word) for word in name.split("-")]
        record = part_at(mhz * 1e6).records([CodeSet(codes[:4], codes[4])])[0]
        write_tester_record(folder / band / f"codes-{name}.txt", record)
    raise AssertionError("the tester command kept asking for records")


def gain_table(folder):
    table = folder / "bbamp_gain.csv"
    write_table(table, table_gains())
    return table


def test_bands_cover_the_lo_range():
    assert [trim.band_of(flo).mhz for flo in (0.4e9, 0.55e9, 0.6e9, 0.79e9, 0.8e9, 0.9e9, 0.92e9, 0.925e9, 1.0e9)] == \
        [500, 500, 700, 700, 900, 900, 900, 975, 975]
    assert [band.folder for band in trim.BANDS] == ["flo-500", "flo-700", "flo-900", "flo-975"]
    assert trim.BANDS[-1].describe() == "0.925 to 1 GHz, trimmed at fLO 0.975 GHz"
    for flo in (0.39e9, 1.01e9):
        with pytest.raises(TrimError, match="outside"):
            trim.band_of(flo)


def test_tester_command_asks_then_trims_every_band(tmp_path, capsys):
    def part_at(flo):
        return Analytic((0, 4.0, 0, 0), 0.0, tester=TESTER, flo=flo, wide_ps=12.0)

    part_folder(tmp_path, part_at)
    arguments = ["--gain-table", str(gain_table(tmp_path)), "--n-max", "3", "--gaps", "8.5,8.5,8.5,8.5",
                 "--step", "2.7"]
    assert trim.main(["trim", "tester", str(tmp_path)] + arguments) == 3
    assert "flo-500/codes-8-8-8-8-8.txt, at fLO 0.5 GHz" in capsys.readouterr().err

    assert run_tester(tmp_path, part_at, arguments, capsys) == 0
    output = capsys.readouterr().out
    limits = PairLimits.from_gaps([8.5] * 4, 2.7, 3)
    words = {}
    for band in trim.BANDS:
        clean = trim.trim(Analytic((0, 4.0, 0, 0), 0.0, flo=band.flo, wide_ps=12.0), table_gains(), limits)
        words[band.mhz] = clean.codes
        assert f"band {band.describe()}" in output
        assert f"0x{clean.codes.trim_word():05x}" in output
        assert clean.after.rejection_db > 40
    # the I/Q ratio grows with fLO, so the highest band needs the most gain code
    assert words[500].gain < words[900].gain

    # at the bottom of the range the low band's code holds where the 0.9 GHz code does not
    bottom = Analytic((0, 4.0, 0, 0), 0.0, flo=0.4e9, wide_ps=12.0)
    own = trim.Measurement(words[500], *trim.tone(bottom.records([words[500]])[0], 0.4e9))
    high = trim.Measurement(words[900], *trim.tone(bottom.records([words[900]])[0], 0.4e9))
    assert own.rejection_db > 38 > high.rejection_db


def test_tester_command_names_a_missing_band(tmp_path, capsys):
    part_folder(tmp_path, lambda flo: Analytic(flo=flo))
    (tmp_path / "flo-700" / "exchanged.txt").unlink()
    (tmp_path / "flo-700").rmdir()
    arguments = ["--gain-table", str(gain_table(tmp_path)), "--n-max", "3"]
    assert run_tester(tmp_path, lambda flo: Analytic(flo=flo), arguments, capsys) == 1
    assert "flo-700" in capsys.readouterr().err


def test_tester_command_refuses_without_correction(tmp_path, capsys):
    part_folder(tmp_path, lambda flo: Analytic(flo=flo), exchanged=False)
    part = Analytic((0, 4.0, 0, 0), -0.3, flo=0.5e9)
    write_tester_record(tmp_path / "flo-500" / "codes-8-8-8-8-8.txt", part.records([CodeSet()])[0])
    assert trim.main(["trim", "tester", str(tmp_path), "--gain-table", str(gain_table(tmp_path)), "--n-max", "3"]) == 1
    error = capsys.readouterr().err
    assert "channel correction" in error and "0.4 to 0.6 GHz" in error


@pytest.mark.parametrize("text", ["", "time i q\n", "time i q\n0 0.1 zero\n1e-9 0.2 0.1\n"])
def test_tester_command_fails_on_bad_record(tmp_path, capsys, text):
    part_folder(tmp_path, lambda flo: Analytic(flo=flo))
    (tmp_path / "flo-500" / "codes-8-8-8-8-8.txt").write_text(text)
    assert trim.main(["trim", "tester", str(tmp_path), "--gain-table", str(gain_table(tmp_path)), "--n-max", "3"]) == 1
    assert "trim:" in capsys.readouterr().err
