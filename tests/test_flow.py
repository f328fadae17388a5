import pytest

from quirnel import flow
from quirnel.spectrum import RecordError

MARKER = "violation type: {kind}\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.2, 2.2) on Layer Metal2\n"


def timing_text(corner, setup, hold, slew=0, capacitance=0, fanout=0, clean=1):
    return (
        "Startpoint: load (input port clocked by clk)\n"
        f"corner: {corner}\n"
        f"setup slack ns: {setup}\n"
        f"hold slack ns: {hold}\n"
        f"slew violations: {slew}\n"
        f"capacitance violations: {capacitance}\n"
        f"fanout violations: {fanout}\n"
        f"setup check clean: {clean}\n"
    )


def write_run(folder, markers=0, antenna=0, slow=(14.7, 0.59), fast=(15.4, 0.09), drv=(0, 0, 0)):
    reports = folder / "reports" / flow.RESULTS
    logs = folder / "logs" / flow.RESULTS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("".join(MARKER.format(kind="Short") for _ in range(markers)))
    (logs / "5_2_route.log").write_text(
        "[INFO ANT-0002] Found 3 net violations.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n"
    )
    (folder / "sta_slow.log").write_text(timing_text("slow", *slow, *drv))
    (folder / "sta_fast.log").write_text(timing_text("fast", *fast))


# ROUTING

def test_markers_counted(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text(MARKER.format(kind="Short") + MARKER.format(kind="Metal Spacing") + MARKER.format(kind="Recheck"))
    assert flow.route_markers(report) == 3


def test_empty_report_is_clean(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert flow.route_markers(report) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(RecordError):
        flow.route_markers(tmp_path / "drc.rpt")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("Segmentation fault\n")
    with pytest.raises(RecordError):
        flow.route_markers(report)


def test_last_antenna_check_counts(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n")
    assert flow.antenna_nets(log) == 2
    log.write_text("[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.antenna_nets(log) == 0


def test_log_without_antenna_check_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(RecordError):
        flow.antenna_nets(log)


# TIMING

def test_worst_slack_either_order(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(timing_text("slow", 14.7, 0.59))
    assert flow.worst_slack(flow.read_timing(log, "slow")) == pytest.approx(0.59)
    log.write_text(timing_text("slow", -0.3, 0.59))
    assert flow.worst_slack(flow.read_timing(log, "slow")) == pytest.approx(-0.3)


@pytest.mark.parametrize("text", [
    timing_text("fast", 14.7, 0.59),
    timing_text("slow", "INF", 0.59),
    timing_text("slow", 14.7, "-INF"),
    timing_text("slow", 14.7, "abc"),
    timing_text("slow", 14.7, 0.59, clean=0),
    timing_text("slow", 14.7, 0.59).replace("fanout violations: 0\n", ""),
    timing_text("slow", 14.7, 0.59) + "hold slack ns: 0.3\n",
    "",
])
def test_bad_timing_log_fails(tmp_path, text):
    log = tmp_path / "sta.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        flow.read_timing(log, "slow")


# FIGURES

def test_figures_add_every_kind(tmp_path):
    write_run(tmp_path, markers=2, antenna=1, drv=(1, 2, 3))
    found = flow.figures(tmp_path)
    assert found["violations"] == 2 + 1 + 6


def test_printed_figures(tmp_path, capsys):
    write_run(tmp_path, slow=(14.7, 0.59), fast=(-0.2, 0.09))
    flow.main(["flow", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = 0.5900" in lines
    assert "slack_fast_ns = -0.2000" in lines


def test_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sta_fast.log").unlink()
    with pytest.raises(SystemExit) as stop:
        flow.main(["flow", str(tmp_path)])
    assert stop.value.code != 0
