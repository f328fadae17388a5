import math

import numpy as np
import pytest

from quirnel.spectrum import RecordError, amplitude, fit_tones, image_rejection_db, read_table


def uneven_grid(stop, points=4000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_amplitude_of_known_tone_on_uneven_grid():
    time = uneven_grid(200e-9)
    value = 0.3 * np.cos(2 * math.pi * 10e6 * time + 0.5) + 0.1
    result = amplitude(time, value, 10e6, 100e-9, 100e-9)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.5, abs=1e-3)


def test_amplitude_separates_coherent_tones():
    time = uneven_grid(200e-9, points=20000)
    value = 2e-3 * np.cos(2 * math.pi * 910e6 * time) + 5e-3 * np.cos(2 * math.pi * 980e6 * time)
    assert abs(amplitude(time, value, 910e6, 100e-9, 100e-9)) == pytest.approx(2e-3, rel=2e-3)
    assert abs(amplitude(time, value, 980e6, 100e-9, 100e-9)) == pytest.approx(5e-3, rel=2e-3)


def test_window_outside_record_fails():
    time = uneven_grid(150e-9)
    with pytest.raises(RecordError):
        amplitude(time, np.zeros_like(time), 10e6, 100e-9, 100e-9)


def test_rejection_sign_follows_sideband():
    a_i = 0.2 * np.exp(0.3j)
    error = 0.01
    above = image_rejection_db(a_i, 1j * a_i * (1 + error))
    assert above == pytest.approx(20 * math.log10((2 + error) / error), rel=1e-6)
    assert image_rejection_db(a_i, -1j * a_i * (1 + error)) == pytest.approx(-above, rel=1e-6)


def test_rejection_without_signal_fails():
    with pytest.raises(RecordError):
        image_rejection_db(0j, 0j)


def test_read_table_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert read_table(good)["v(a)"].tolist() == [1.0, 2.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nonsense\n")
    short_row = tmp_path / "short.txt"
    short_row.write_text("time v(a)\n0 1\n1e-9\n")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n1e-9 1\n0 2\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (garbled, short_row, backwards, empty, tmp_path / "absent.txt"):
        with pytest.raises(RecordError):
            read_table(path)


# TONE FIT WITH DRIFT

def tone(time, size, phase, frequency=10e6):
    return size * np.cos(2 * math.pi * frequency * time + phase)


def decay(time, size=5e-3, constant=50e-9, origin=100e-9):
    return size * np.exp(-(time - origin) / constant)


def assert_recovered(result, size, phase, db_tolerance=0.05, degree_tolerance=0.2):
    assert 20 * math.log10(abs(result) / size) == pytest.approx(0, abs=db_tolerance)
    assert math.degrees(np.angle(result)) == pytest.approx(math.degrees(phase), abs=degree_tolerance)


@pytest.mark.parametrize("size, phase", [(10e-3, 0.7), (10e-3, -2.2), (4e-3, 2.9)])
def test_fit_recovers_tone_under_exponential(size, phase):
    time = uneven_grid(200e-9, points=20000)
    value = tone(time, size, phase) + decay(time) + 0.28
    fit = fit_tones(time, value, [10e6], 100e-9, 100e-9, neighbours=16)
    assert_recovered(fit.amplitudes[0], size, phase)
    assert fit.time_constant == pytest.approx(50e-9, rel=0.05)
    assert fit.drift_across() == pytest.approx(5e-3 * (math.exp(-2) - 1), rel=0.02)
    # the plain one-cycle DFT misses by far more, which is why the fit exists
    plain = amplitude(time, value, 10e6, 100e-9, 100e-9)
    assert abs(math.degrees(np.angle(plain / fit.amplitudes[0]))) > 2


def test_fit_recovers_tone_under_ramp():
    time = uneven_grid(200e-9, points=20000)
    size, phase, step = 8e-3, 0.4, 2e-3
    value = tone(time, size, phase) + step * (time - 100e-9) / 100e-9 - 0.1
    fit = fit_tones(time, value, [10e6], 100e-9, 100e-9)
    assert_recovered(fit.amplitudes[0], size, phase, 0.005, 0.02)
    assert fit.slope == pytest.approx(step / 100e-9, rel=1e-3)
    # a ramp of dV reads as j dV / pi in the plain DFT
    plain = amplitude(time, value, 10e6, 100e-9, 100e-9)
    assert plain - fit.amplitudes[0] == pytest.approx(1j * step / math.pi, abs=0.02 * step)


@pytest.mark.parametrize("factor", [0.5, 1.0, 2.0])
def test_fit_scales_with_tone(factor):
    time = uneven_grid(200e-9, points=20000)
    value = tone(time, factor * 6e-3, 1.0) + decay(time, -3e-3, 30e-9)
    fit = fit_tones(time, value, [10e6], 100e-9, 100e-9, neighbours=16)
    assert abs(fit.amplitudes[0]) == pytest.approx(factor * 6e-3, rel=5e-3)


def test_fit_phase_sign_follows_the_tone():
    time = uneven_grid(200e-9, points=20000)
    leading = fit_tones(time, tone(time, 5e-3, 0.5) + decay(time), [10e6], 100e-9, 100e-9).amplitudes[0]
    lagging = fit_tones(time, tone(time, 5e-3, -0.5) + decay(time), [10e6], 100e-9, 100e-9).amplitudes[0]
    assert np.angle(leading) == pytest.approx(0.5, abs=4e-3)
    assert np.angle(lagging) == pytest.approx(-0.5, abs=4e-3)


def test_fit_separates_two_tones_and_a_strong_neighbour():
    time = uneven_grid(200e-9, points=20000)
    value = (tone(time, 8e-3, 0.3) + tone(time, 0.2e-3, -1.0, 80e6) + tone(time, 60e-3, 2.0, 20e6)
             + decay(time, 4e-3, 40e-9) + 0.25)
    fit = fit_tones(time, value, [10e6, 80e6], 100e-9, 100e-9, neighbours=16)
    assert_recovered(fit.amplitudes[0], 8e-3, 0.3)
    assert_recovered(fit.amplitudes[1], 0.2e-3, -1.0, 0.1, 0.5)


def test_fit_rejects_bad_input():
    time = uneven_grid(200e-9, points=2000)
    value = tone(time, 5e-3, 0.0)
    with pytest.raises(RecordError):
        fit_tones(time, value, [10e6], 150e-9, 100e-9)  # window past the end
    with pytest.raises(RecordError):
        fit_tones(np.array([]), np.array([]), [10e6], 0.0, 100e-9)
    with pytest.raises(RecordError):
        fit_tones(time[:2], value[:2], [10e6], 0.0, 1e-10)
    with pytest.raises(RecordError):
        fit_tones(time, value[:-1], [10e6], 100e-9, 100e-9)
    garbled = value.copy()
    garbled[1500] = np.nan
    with pytest.raises(RecordError):
        fit_tones(time, garbled, [10e6], 100e-9, 100e-9)
    with pytest.raises(RecordError):
        fit_tones(time, value, [15e6], 100e-9, 100e-9)  # not a whole number of cycles
    with pytest.raises(RecordError):
        fit_tones(time, value, [], 100e-9, 100e-9)
    sparse = np.linspace(0, 200e-9, 9)
    with pytest.raises(RecordError):
        fit_tones(sparse, tone(sparse, 5e-3, 0.0), [10e6], 100e-9, 100e-9)


def test_ripple_takes_no_decay():
    # LO ripple at 3.6 GHz is outside the fitted lines and must not be taken for a drift
    time = uneven_grid(200e-9, points=40000)
    value = tone(time, 8e-3, 0.9) + tone(time, 1e-3, 0.2, 3.6e9) + 0.3e-3 * (time - 100e-9) / 100e-9
    fit = fit_tones(time, value, [10e6], 100e-9, 100e-9, neighbours=16)
    assert fit.time_constant == 0
    assert fit.decay == 0
    assert_recovered(fit.amplitudes[0], 8e-3, 0.9, 0.01, 0.05)
