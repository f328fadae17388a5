import math

import pytest

from quirnel import noise
from quirnel.spectrum import RecordError


def write_raw(path, densities):
    """An ngspice ASCII raw file of one noise point, as `write` makes it."""
    names = ["frequency"] + list(densities)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t1.0e+07")
    lines += [f"\t{value:.15e}" for value in densities.values()]
    path.write_text("\n".join(lines) + "\n")


def write_noise(folder, density, offset=0.013, gain=4.0, path=45.0, baseband=None):
    (folder / "noise.txt").write_text(f"frequency inoise_spectrum onoise_spectrum\n1e7 {density:.9e} 1e-8\n")
    (folder / "noise.par").write_text(f"rsource 50\noffset {offset}\nequivalent_gain {gain}\npath_resistance {path}\n")
    if baseband is None:
        baseband = {"onoise_n.xamp_eq.xm1p.nsg13_lv_pmos": 3e-9, "onoise_n.xamp_eq.xm1p.nsg13_lv_pmos_flicker": 1e-9,
                    "onoise_n.xamp_eq.xm1n.nsg13_lv_pmos": 4e-9, "onoise_r.xbias_eq.xrb.r1": 0.0,
                    "onoise_n.xrsrc_p.nr1": 6e-9, "onoise_rsource": 0.0, "onoise_n.xsw.x3.nsg13_lv_nmos": 0.0,
                    "onoise_spectrum": 9e-9}
    write_raw(folder / "noise_baseband.raw", baseband)


def source_density(kelvin):
    return 4 * noise.BOLTZMANN * kelvin * 50


def test_known_noise_factor(tmp_path):
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)))
    figures = noise.noise_figure(str(tmp_path), 27.0)
    assert figures["nf_frozen_db"] == pytest.approx(10 * math.log10(2 * math.pi ** 2 / 8), abs=1e-6)
    floor = math.pi ** 2 / 8 * (1 + 45.0 / 50)
    assert figures["nf_floor_db"] == pytest.approx(10 * math.log10(floor), abs=1e-6)
    # the amplifier's two devices, 5 nV/rtHz at the output, against the source through the pin gain
    pin_gain = 2 * math.sin(math.pi / 4) / (math.pi / 4) * 4.0
    baseband = (3e-9 ** 2 + 4e-9 ** 2) / (2 * source_density(300.15) * (pin_gain / 2) ** 2)
    assert figures["nf_baseband_share_db"] == pytest.approx(10 * math.log10(baseband), abs=1e-6)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(floor + baseband), abs=1e-6)
    assert figures["pin_gain_db"] == pytest.approx(20 * math.log10(pin_gain), abs=1e-6)


def test_gain_and_path_move_the_figure_the_right_way(tmp_path):
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)), gain=4.0, path=45.0)
    low = noise.noise_figure(str(tmp_path), 27.0)
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)), gain=8.0, path=90.0)
    high = noise.noise_figure(str(tmp_path), 27.0)
    assert high["nf_baseband_share_db"] == pytest.approx(low["nf_baseband_share_db"] - 20 * math.log10(2), abs=1e-6)
    assert high["nf_floor_db"] > low["nf_floor_db"]


def test_temperature_moves_source_noise(tmp_path):
    write_noise(tmp_path, math.sqrt(4 * source_density(233.15)))
    figures = noise.noise_figure(str(tmp_path), -40.0)
    assert figures["nf_frozen_db"] == pytest.approx(10 * math.log10(4 * math.pi ** 2 / 8), abs=1e-6)


def test_device_parts_are_not_counted_twice():
    totals = noise.device_totals({"onoise_n.x1.m1": 2.0, "onoise_n.x1.m1_flicker": 1.0, "onoise_r2": 3.0,
                                  "onoise_r2_thermal": 3.0, "onoise_spectrum": 9.0})
    assert totals == {"n.x1.m1": 2.0, "r2": 3.0}


def test_unknown_device_fails(tmp_path):
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)),
                baseband={"onoise_n.xother.m1.nsg13_lv_nmos": 1e-9, "onoise_spectrum": 1e-9})
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)


def test_bad_records_fail(tmp_path, monkeypatch):
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    write_noise(tmp_path, 1e-12)
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e7 garbage\n")
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)))
    text = (tmp_path / "noise_baseband.raw").read_text().splitlines()
    (tmp_path / "noise_baseband.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_latched_operating_point_fails(tmp_path):
    write_noise(tmp_path, math.sqrt(2 * source_density(300.15)), offset=0.92)
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
    (tmp_path / "noise.par").write_text("rsource 50\noffset 0.01\n")
    with pytest.raises(RecordError):
        noise.noise_figure(str(tmp_path), 27.0)
