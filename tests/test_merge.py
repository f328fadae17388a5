import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_become_one_device():
    out = devices(merge.merge(CASE.read_text().split("\n")))
    assert sorted(out) == ["X0", "X3", "X4"]
    switch = dict(word.split("=") for word in out["X0"][6:])
    assert out["X0"][1:6] == ["a", "lo", "y", "vss", "sg13_lv_nmos"]
    assert switch["ng"] == "3" and merge.number(switch["w"]) == pytest.approx(21e-6)
    # X1 is turned, so its source area counts on the drain side
    assert merge.number(switch["ad"]) == pytest.approx(1.33e-12 * 3)
    assert merge.number(switch["as"]) == pytest.approx(2.38e-12 + 2 * 1.33e-12)
    assert "ng" not in dict(word.split("=") for word in out["X3"][6:])


def test_other_lines_stay():
    lines = merge.merge(CASE.read_text().split("\n"))
    assert "C0 y vss 1.5f" in lines and [line for line in lines if line][-1] == ".ends cell"


def test_bad_netlists_fail():
    text = CASE.read_text().split("\n")
    with pytest.raises(merge.NetlistError):
        merge.merge([line for line in text if not line.startswith(".ends")])
    with pytest.raises(merge.NetlistError):
        merge.merge([line.replace("w=7u", "w=7q") for line in text])
    with pytest.raises(merge.NetlistError):
        merge.merge([line.replace("l=0.13u pre_layout=0", "l=0.13u ng=2") if line.startswith("X1") else line
                     for line in text])
