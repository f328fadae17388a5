import shutil
from pathlib import Path

import numpy as np
import pytest

from quirnel import clock

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9  # fLO 1.0 GHz
SUPPLY = 1.2
LENGTH = 6e-9
STEP = 1e-12
FIRST = 0.1e-9  # first rising crossing of lo0
LEVEL = 0.75  # vcm + Vt against the supply; the 20 ps rise and 60 ps fall lose 5 and 15 ps of width there

WIDTHS = [236e-12, 229e-12, 234e-12, 231e-12]
STEPS = [2.0e-12, 2.5e-12, 3.0e-12, 2.2e-12]
DUTY_WIDTHS = {
    "duty495": [233e-12, 236e-12, 231e-12, 238e-12],
    "duty505": [240e-12, 228e-12, 238e-12, 226e-12],
}


def pulses(time, rises, falls, rise_ramp, fall_ramp):
    """0 to 1 pulses whose edges cross 0.5 exactly at the given times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / rise_ramp + 0.5, 0, 1) - np.clip((time - fall) / fall_ramp + 0.5, 0, 1)
    return value


def write_record(path, starts, widths, clock_duty=0.5, clock_shift=0.0, length=LENGTH, current=None,
                 level=LEVEL, enable=None, phases=None):
    """One bench record. phases, if given, lists (phase, rise, fall) pulses in place of starts and widths."""
    time = np.arange(0, length + STEP / 2, STEP)

    # clk2x crossings at every half LO period, 0.3 V differential swing
    clock_rises = np.arange(-2, 2 * length / PERIOD + 2) * PERIOD / 2 + clock_shift
    clock_wave = 0.3 * (pulses(time, clock_rises, clock_rises + clock_duty * PERIOD / 2, 30e-12, 30e-12) - 0.5)
    columns = [time, 0.6 + clock_wave / 2, 0.6 - clock_wave / 2]

    # slow falls and fast rises, so a swapped edge moves the width
    for k in range(4):
        if phases is None:
            rises = starts[k] + np.arange(-2, length / PERIOD + 2) * PERIOD
            falls = rises + widths[k]
        else:
            rises = np.array([r for j, r, f in phases if j == k])
            falls = np.array([f for j, r, f in phases if j == k])
        columns.append(SUPPLY * pulses(time, rises, falls, 20e-12, 60e-12))
    columns.append(np.full_like(time, SUPPLY))
    columns.append(np.full_like(time, level * SUPPLY))

    names = list(clock.COLUMNS)
    if enable is not None:
        columns.append(SUPPLY * np.clip((time - enable) / 50e-12 + 0.5, 0, 1))
        names.append("v(en)")
    if current is not None:
        columns.append(current(time))
        names.append("i(vlo)")
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=" ".join(names), comments="")


def starts_at(delays):
    return [FIRST + k * PERIOD / 4 + delays[k] for k in range(4)]


def code_delays(code, steps):
    return [code * step for step in steps]


def write_folder(folder, widths=WIDTHS, steps=STEPS, code_widths=None, extra=None, power_ma=6.0):
    """Code records with delay code * step on each phase, duty records and the power record.

    code_widths maps a code to its own widths; extra adds (phase, from_code, seconds) to the
    delay of that phase at every code above from_code."""
    for code in range(16):
        delays = code_delays(code, steps)
        for phase, from_code, seconds in extra or []:
            if code > from_code:
                delays[phase] += seconds
        write_record(folder / f"code{code}.txt", starts_at(delays), (code_widths or {}).get(code, widths))
    mid = starts_at(code_delays(8, steps))
    write_record(folder / "duty495.txt", mid, DUTY_WIDTHS["duty495"], clock_duty=0.495)
    write_record(folder / "duty505.txt", mid, DUTY_WIDTHS["duty505"], clock_duty=0.505)
    write_record(folder / "power.txt", mid, widths,
                 current=lambda t: -power_ma * 1e-3 * (1 + 0.5 * np.sin(2 * np.pi * t / PERIOD)))
    for n in clock.PAIRS:
        for side, first in (("even", 0), ("odd", 1)):
            codes = [8 + n * ((k + first) % 2) for k in range(4)]
            write_record(folder / f"pair{n}{side}.txt", starts_at([c * s for c, s in zip(codes, steps)]), widths)
    write_start(folder / "start_common.txt", START_COMMON, enable=0.0)
    write_start(folder / "start_enable.txt", START_ENABLE, enable=ENABLE)


START_COMMON = 2.1e-9  # first lo0 rise of the ordered run
START_ENABLE = 2.6e-9
ENABLE = 1.0e-9  # en rising through VDD/2


def write_start(path, ordered_from, enable, disorder=True, order=(0, 1, 2, 3)):
    """A start record: lo2 alone until the ordered run begins at ordered_from with lo0."""
    phases = []
    if disorder:
        phases += [(2, t, t + 0.2e-9) for t in np.arange(0.3e-9, ordered_from - 0.3e-9, 0.5e-9)]
    for cycle, t in enumerate(np.arange(ordered_from, LENGTH + PERIOD, PERIOD)):
        for slot, k in enumerate(order):
            phases.append((k, t + slot * PERIOD / 4, t + slot * PERIOD / 4 + 0.235e-9))
    write_record(path, None, None, phases=phases, enable=enable)


def pair_gap(n, widths=WIDTHS, steps=STEPS):
    """Smallest gap over both pair records at code difference n."""
    result = []
    for first in (0, 1):
        codes = [8 + n * ((k + first) % 2) for k in range(4)]
        result += [PERIOD / 4 + codes[(k + 1) % 4] * steps[(k + 1) % 4] - codes[k] * steps[k] - widths[k]
                   for k in range(4)]
    return min(result)


def gaps(widths, steps, code):
    """Fall of phase k to the rise of phase k + 1."""
    return [PERIOD / 4 + code * (steps[(k + 1) % 4] - steps[k]) - widths[k] for k in range(4)]


def iq_width(widths):
    return (widths[0] + widths[2] - widths[1] - widths[3]) / 2


# KNOWN ANSWERS

@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    write_folder(folder)
    return clock.figures(folder)


def test_duty_of_mid_code(known):
    values, _ = known
    assert values["duty_min_pct"] == pytest.approx(22.9, abs=0.005)
    assert values["duty_max_pct"] == pytest.approx(23.6, abs=0.005)


def test_gaps(known):
    values, _ = known
    assert values["gap_min_ps"] == pytest.approx(1e12 * min(gaps(WIDTHS, STEPS, 8)), abs=0.01)
    assert values["gap_code0_ps"] == pytest.approx(1e12 * min(gaps(WIDTHS, STEPS, 0)), abs=0.01)
    assert values["gap_code15_ps"] == pytest.approx(1e12 * min(gaps(WIDTHS, STEPS, 15)), abs=0.01)
    assert values["gap_min_ps"] == pytest.approx(9.6, abs=0.01)
    assert values["gap_code0_ps"] == pytest.approx(14.0, abs=0.01)
    assert values["gap_code15_ps"] == pytest.approx(4.0, abs=0.01)


def test_steps_and_delays(known):
    values, delays = known
    assert values["step_min_ps"] == pytest.approx(2.0, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(3.0, abs=0.01)
    for k in range(4):
        assert 1e12 * (delays[:, k] - delays[0, k]) == pytest.approx(1e12 * np.arange(16) * STEPS[k], abs=0.01)


def test_iq_width_at_each_clock_duty(known):
    values, _ = known
    assert values["iq_width_ps"] == pytest.approx(5.0, abs=0.01)
    assert values["iq_width_duty495_ps"] == pytest.approx(-5.0, abs=0.01)
    assert values["iq_width_duty505_ps"] == pytest.approx(12.0, abs=0.01)


def test_clock_duty_of_each_record(known):
    values, _ = known
    assert values["clk2x_duty_pct"] == pytest.approx(50.0, abs=0.002)
    assert values["clk2x_duty495_pct"] == pytest.approx(49.5, abs=0.002)
    assert values["clk2x_duty505_pct"] == pytest.approx(50.5, abs=0.002)


def test_power(known):
    values, _ = known
    assert values["clk_power_mw"] == pytest.approx(6.0 * SUPPLY, rel=1e-3)


def test_main_prints_every_figure(tmp_path, capsys):
    write_folder(tmp_path)
    assert clock.main(["clock", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    names = ["duty_min_pct", "duty_max_pct", "gap_min_ps", "step_min_ps", "step_max_ps", "gap_code0_ps",
             "gap_code15_ps", "iq_width_ps", "iq_width_duty495_ps", "iq_width_duty505_ps", "clk_power_mw"]
    assert all(name in printed for name in names)
    assert float(printed["iq_width_duty505_ps"]) == pytest.approx(12.0, abs=0.01)


def test_overlap_gives_negative_gap(tmp_path):
    write_record(tmp_path / "one.txt", starts_at([0, 0, 0, 0]), [262e-12, 240e-12, 240e-12, 240e-12])
    edges = clock.analyse(clock.read_record(tmp_path / "one.txt"))
    assert 1e12 * edges["gap_min"] == pytest.approx(-12.0, abs=0.01)


def test_later_pulses_give_positive_steps(tmp_path):
    write_folder(tmp_path, steps=[-2.5e-12] * 4)
    values, _ = clock.figures(tmp_path)
    assert values["step_min_ps"] == pytest.approx(-2.5, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(-2.5, abs=0.01)


# RECORD BOUNDARIES

def test_last_fall_without_a_following_rise(tmp_path):
    # lo3 falls 4 ps before the record ends, lo0 rises after it
    widths = [240e-12, 240e-12, 240e-12, 240e-12]
    starts = [0.005e-9 + k * PERIOD / 4 for k in range(4)]
    write_record(tmp_path / "one.txt", starts, widths)
    edges = clock.analyse(clock.read_record(tmp_path / "one.txt"))
    assert 1e12 * edges["gap_min"] == pytest.approx(10.0, abs=0.01)


def test_first_clock_crossing_before_the_record(tmp_path):
    # clk2x crosses 0.2 ps before the first sample in one record only
    write_folder(tmp_path)
    delays = code_delays(5, STEPS)
    write_record(tmp_path / "code5.txt", starts_at(delays), WIDTHS, clock_shift=-0.2e-12)
    values, _ = clock.figures(tmp_path)
    assert values["step_min_ps"] == pytest.approx(2.0, abs=0.25)
    assert values["step_max_ps"] == pytest.approx(3.0, abs=0.25)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("widths", [[228e-12, 231e-12, 234e-12, 245e-12], [245e-12, 234e-12, 231e-12, 228e-12]])
def test_duty_extremes_in_either_order(tmp_path, widths):
    write_folder(tmp_path, code_widths={8: widths})
    values, _ = clock.figures(tmp_path)
    assert values["duty_min_pct"] == pytest.approx(22.8, abs=0.005)
    assert values["duty_max_pct"] == pytest.approx(24.5, abs=0.005)


@pytest.mark.parametrize("widths, smallest", [
    ([243e-12, 236e-12, 236e-12, 236e-12], 7.0),  # lo0 into lo1
    ([236e-12, 236e-12, 236e-12, 243e-12], 7.0),  # lo3 into lo0, across the period
])
def test_gap_minimum_in_either_order(tmp_path, widths, smallest):
    steps = [2.5e-12] * 4
    write_folder(tmp_path, steps=steps, code_widths={8: widths})
    values, _ = clock.figures(tmp_path)
    assert values["gap_min_ps"] == pytest.approx(smallest, abs=0.01)
    assert values["gap_code0_ps"] == pytest.approx(1e12 * min(gaps(WIDTHS, steps, 0)), abs=0.01)


@pytest.mark.parametrize("extra", [
    [(0, 3, -0.8e-12), (3, 11, 1.5e-12)],
    [(3, 3, 1.5e-12), (0, 11, -0.8e-12)],
])
def test_step_extremes_in_either_order(tmp_path, extra):
    write_folder(tmp_path, steps=[2.5e-12] * 4, extra=extra)
    values, _ = clock.figures(tmp_path)
    assert values["step_min_ps"] == pytest.approx(1.7, abs=0.01)
    assert values["step_max_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("code, smallest", [(0, 7.0), (15, 7.0)])
def test_end_code_gaps_are_their_own(tmp_path, code, smallest):
    widths = [243e-12, 236e-12, 236e-12, 236e-12]
    write_folder(tmp_path, steps=[2.5e-12] * 4, code_widths={code: widths})
    values, _ = clock.figures(tmp_path)
    other = "gap_code15_ps" if code == 0 else "gap_code0_ps"
    assert values[f"gap_code{code}_ps"] == pytest.approx(smallest, abs=0.01)
    assert values[other] == pytest.approx(1e12 * min(gaps(WIDTHS, [2.5e-12] * 4, 0)), abs=0.01)


# BAD INPUT

@pytest.mark.parametrize("name", ["code7.txt", "duty495.txt", "duty505.txt", "power.txt", "pair2odd.txt",
                                  "start_common.txt", "start_enable.txt"])
def test_missing_record_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    (tmp_path / name).unlink()
    assert clock.main(["clock", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["code3.txt", "duty505.txt", "pair1even.txt", "start_enable.txt"])
def test_garbled_record_fails(tmp_path, capsys, name):
    write_folder(tmp_path)
    shutil.copy(CASES / "clock_garbled.txt", tmp_path / name)
    assert clock.main(["clock", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_power_record_without_current_fails(tmp_path):
    write_folder(tmp_path)
    write_record(tmp_path / "power.txt", starts_at(code_delays(8, STEPS)), WIDTHS)
    with pytest.raises(clock.RecordError):
        clock.figures(tmp_path)


def test_empty_and_short_records_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(clock.RecordError):
        clock.read_record(tmp_path / "empty.txt")
    write_record(tmp_path / "short.txt", starts_at([0, 0, 0, 0]), WIDTHS, length=3e-9)
    with pytest.raises(clock.RecordError):
        clock.analyse(clock.read_record(tmp_path / "short.txt"))


def test_stuck_phase_fails(tmp_path):
    write_record(tmp_path / "one.txt", starts_at([0, 0, 0, 0]), WIDTHS)
    lines = (tmp_path / "one.txt").read_text().splitlines()
    column = clock.COLUMNS.index("v(lo2)")
    stuck = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = "0.000000000e+00"
        stuck.append(" ".join(words))
    (tmp_path / "one.txt").write_text("\n".join(stuck) + "\n")
    with pytest.raises(clock.RecordError):
        clock.analyse(clock.read_record(tmp_path / "one.txt"))


# NEW FIGURES

def test_conduction_width_above_the_switch_level(known):
    values, _ = known
    assert values["conduction_level_v"] == pytest.approx(LEVEL * SUPPLY, abs=1e-6)
    assert values["conduction_min_pct"] == pytest.approx(20.9, abs=0.005)
    assert values["conduction_max_pct"] == pytest.approx(21.6, abs=0.005)


def test_step_mean_and_neighbours(tmp_path):
    write_folder(tmp_path, steps=[2.0e-12] * 4, extra=[(0, 3, -0.8e-12)])
    values, _ = clock.figures(tmp_path)
    assert values["step_mean_ps"] == pytest.approx(2.0 - 0.8 / 60, abs=0.005)
    assert values["step_neighbour_pct"] == pytest.approx(100 * 0.8 / (2.0 - 0.8 / 15), abs=0.2)


@pytest.mark.parametrize("low, high", [([0, 0.6e-12, 0, 0], [-0.8e-12, 0, 0, 0.3e-12]),
                                       ([0, 0, -0.6e-12, 0], [0.3e-12, 0.8e-12, 0, 0])])
def test_width_change_against_mid_code(tmp_path, low, high):
    widths = {0: [w + d for w, d in zip(WIDTHS, low)], 15: [w + d for w, d in zip(WIDTHS, high)]}
    write_folder(tmp_path, code_widths=widths)
    values, _ = clock.figures(tmp_path)
    assert values["width_code0_ps"] == pytest.approx(1e12 * largest(low), abs=0.02)
    assert values["width_code15_ps"] == pytest.approx(1e12 * largest(high), abs=0.02)


def largest(values):
    return max(values, key=abs)


def test_worst_permitted_pair(known):
    values, _ = known
    expected = [pair_gap(n) for n in clock.PAIRS]
    n_max = 0
    while n_max < len(expected) and expected[n_max] >= 0:
        n_max += 1
    assert n_max == 3  # 6.6, 3.6 and 0.6 ps at differences of 1, 2 and 3
    assert values["n_max"] == n_max
    assert values["gap_nmax_ps"] == pytest.approx(1e12 * pair_gap(3), abs=0.01)
    assert values["gap_pair2_ps"] == pytest.approx(1e12 * pair_gap(2), abs=0.01)


def test_pair_gap_turns_negative(tmp_path):
    # 7 ps of gap at mid code, 4.5, 2.0 and -0.5 ps at differences of 1, 2 and 3
    widths, steps = [243e-12] * 4, [2.5e-12] * 4
    write_folder(tmp_path, widths=widths, steps=steps)
    values, _ = clock.figures(tmp_path)
    assert values["n_max"] == 2
    assert values["gap_nmax_ps"] == pytest.approx(2.0, abs=0.01)
    assert values["gap_pair3_ps"] == pytest.approx(1e12 * pair_gap(3, widths, steps), abs=0.01)
    assert values["gap_pair3_ps"] == pytest.approx(-0.5, abs=0.01)


def test_no_permitted_pair_reports_mid_code(tmp_path):
    # 1 ps of gap at mid code, used up by a difference of 1
    widths = [249e-12] * 4
    write_folder(tmp_path, widths=widths, steps=[2.5e-12] * 4)
    values, _ = clock.figures(tmp_path)
    assert values["n_max"] == 0
    assert values["gap_nmax_ps"] == pytest.approx(values["gap_min_ps"], abs=1e-9)
    assert values["gap_nmax_ps"] == pytest.approx(1.0, abs=0.01)


def test_start_cycles(known):
    values, _ = known
    assert values["start_common_cycles"] == pytest.approx(2.1, abs=1e-3)
    assert values["start_enable_cycles"] == pytest.approx(1.6, abs=1e-3)
    assert values["start_cycles"] == pytest.approx(2.1, abs=1e-3)


def test_slower_enable_start_is_the_figure(tmp_path):
    write_folder(tmp_path)
    write_start(tmp_path / "start_enable.txt", 2.9e-9, enable=ENABLE)
    write_start(tmp_path / "start_common.txt", 1.2e-9, enable=0.0)
    values, _ = clock.figures(tmp_path)
    assert values["start_cycles"] == pytest.approx(1.9, abs=1e-3)
    assert values["start_common_cycles"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 3, 2, 1), (0, 2, 1, 3)])
def test_start_out_of_order_fails(tmp_path, order):
    write_start(tmp_path / "start.txt", START_COMMON, enable=0.0, order=order)
    with pytest.raises(clock.RecordError):
        clock.start_cycles(clock.read_record(tmp_path / "start.txt", extra=["v(en)"]), from_enable=False)


def test_start_that_never_runs_fails(tmp_path):
    write_start(tmp_path / "start.txt", LENGTH + PERIOD, enable=0.0)
    with pytest.raises(clock.RecordError):
        clock.start_cycles(clock.read_record(tmp_path / "start.txt", extra=["v(en)"]), from_enable=False)


def test_start_record_without_enable_fails(tmp_path):
    write_record(tmp_path / "start.txt", starts_at([0, 0, 0, 0]), WIDTHS)
    with pytest.raises(clock.RecordError):
        clock.read_record(tmp_path / "start.txt", extra=["v(en)"])


# EDGE WEIGHTS

CROSSING = 5e-12  # the falling clk2x crossing moves 1% of 500 ps from the 49.5 to the 50.5% record
OWN = [(0, "rise", False), (0, "fall", True), (1, "rise", True), (1, "fall", False),
       (2, "rise", False), (2, "fall", True), (3, "rise", True), (3, "fall", False)]


def write_duty_pair(folder, weights):
    """Duty records whose edges move as the weights say: an edge on the falling crossing by
    weight * CROSSING, one on the rising crossing by (1 - weight) * CROSSING."""
    base = starts_at(code_delays(8, STEPS))
    for name, sign, duty in (("duty495.txt", -0.5, 0.495), ("duty505.txt", 0.5, 0.505)):
        phases = []
        for k in range(4):
            shift = {}
            for phase, edge, falling in OWN:
                if phase == k:
                    w = weights[(k, edge)]
                    shift[edge] = sign * CROSSING * (w if falling else 1 - w)
            for t in base[k] + np.arange(-2, LENGTH / PERIOD + 2) * PERIOD:
                phases.append((k, t + shift["rise"], t + WIDTHS[k] + shift["fall"]))
        write_record(folder / name, None, None, clock_duty=duty, phases=phases)


@pytest.mark.parametrize("worst", [(0, "rise"), (3, "fall"), (1, "rise")])
def test_edge_weights(tmp_path, worst):
    write_folder(tmp_path)
    weights = {(k, edge): 0.9 - 0.02 * k for k, edge, _ in OWN}
    weights[worst] = 0.6
    write_duty_pair(tmp_path, weights)
    values, _ = clock.figures(tmp_path)
    for (k, edge), weight in weights.items():
        assert values[f"weight_lo{k}_{edge}"] == pytest.approx(weight, abs=0.01)
    assert values["weight_min"] == pytest.approx(0.6, abs=0.01)


def test_edges_on_the_wrong_crossing_read_zero(tmp_path):
    write_folder(tmp_path)
    write_duty_pair(tmp_path, {(k, edge): 0.0 for k, edge, _ in OWN})
    values, _ = clock.figures(tmp_path)
    assert values["weight_min"] == pytest.approx(0.0, abs=0.01)
    assert values["weight_lo0_fall"] == pytest.approx(0.0, abs=0.01)


def test_clock_duty_that_does_not_move_fails(tmp_path):
    write_folder(tmp_path)
    write_record(tmp_path / "duty505.txt", starts_at(code_delays(8, STEPS)), WIDTHS, clock_duty=0.495)
    with pytest.raises(clock.RecordError):
        clock.figures(tmp_path)


def test_every_new_figure_is_printed(tmp_path, capsys):
    write_folder(tmp_path)
    assert clock.main(["clock", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    names = ["n_max", "gap_nmax_ps", "start_cycles", "weight_min", "conduction_min_pct", "width_code0_ps",
             "width_code15_ps", "step_neighbour_pct", "rail_min_pct"] + [f"weight_lo{k}_{e}" for k in range(4)
                                                                        for e in ("rise", "fall")]
    assert all(name in printed for name in names)
    assert float(printed["rail_min_pct"]) == pytest.approx(100.0, abs=0.1)
