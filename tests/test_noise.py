import math

import pytest

from quirnel import noise
from quirnel.spectrum import RecordError


def write_noise(folder, density, offset=0.013):
    (folder / "noise.txt").write_text(f"frequency inoise_spectrum onoise_spectrum\n1e7 {density:.9e} 1e-8\n")
    (folder / "noise.par").write_text(f"rsource 50\noffset {offset}\n")


def test_known_noise_factor(tmp_path):
    source = 4 * noise.BOLTZMANN * 300.15 * 50
    write_noise(tmp_path, math.sqrt(2 * source))
    figures = noise.noise_figure(str(tmp_path), 27.0)
    assert figures["nf_frozen_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2 * math.pi ** 2 / 8), abs=1e-6)


def test_temperature_moves_source_noise(tmp_path):
    source_cold = 4 * noise.BOLTZMANN * 233.15 * 50
    write_noise(tmp_path, math.sqrt(4 * source_cold))
    assert noise.noise_figure(str(tmp_path), -40.0)["nf_frozen_db"] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_bad_records_fail(tmp_path, monkeypatch):
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    write_noise(tmp_path, 1e-12)
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e7 garbage\n")
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_latched_operating_point_fails(tmp_path):
    source = 4 * noise.BOLTZMANN * 300.15 * 50
    write_noise(tmp_path, math.sqrt(2 * source), offset=0.92)
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    (tmp_path / "noise.par").write_text("rsource 50\n")
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
