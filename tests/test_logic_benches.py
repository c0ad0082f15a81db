from pathlib import Path

import pytest

from scripts import flow_bench, logic_bench

CASES = Path(__file__).parent / "cases"


# LOGIC BENCH

def test_logic_figures():
    log = CASES / "logic_bench.log"
    text = log.read_text()
    assert logic_bench.figure(text, "checks", log) == 60593
    assert logic_bench.figure(text, "failures", log) == 0


@pytest.mark.parametrize("case", ["logic_bench_truncated.log", "logic_bench_twice.log"])
def test_logic_failures_line_must_be_single(case):
    log = CASES / case
    with pytest.raises(SystemExit) as stop:
        logic_bench.figure(log.read_text(), "failures", log)
    assert stop.value.code == 1


# FLOW BENCH

def test_timing_figures():
    assert flow_bench.timing_figures(CASES / "flow_timing.log") == (19.3722, 0.6712, 0)


def test_antenna_violations_are_counted():
    assert flow_bench.timing_figures(CASES / "flow_timing_antenna.log")[2] == 2


@pytest.mark.parametrize("case", ["flow_timing_unclean.log", "flow_timing_no_hold.log",
                                  "flow_timing_unbounded.log"])
def test_timing_report_must_be_complete_and_clean(case):
    with pytest.raises(SystemExit) as stop:
        flow_bench.timing_figures(CASES / case)
    assert stop.value.code == 1


def test_drc_takes_the_last_iteration(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_bench.drc_violations(CASES / "flow_route.log", report) == 0
    assert flow_bench.drc_violations(CASES / "flow_route_open.log", report) == 6


def test_drc_counts_listed_violations(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("  violation type: Short\n    srcs: net1 net2\n  violation type: Short\n    srcs: net3 net4\n")
    assert flow_bench.drc_violations(CASES / "flow_route.log", report) == 2


def test_drc_needs_report_and_count(tmp_path):
    with pytest.raises(SystemExit):
        flow_bench.drc_violations(CASES / "flow_route.log", tmp_path / "missing.rpt")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(SystemExit):
        flow_bench.drc_violations(CASES / "flow_route_garbled.log", report)


def test_corner_libraries_are_the_kits_slow_and_fast():
    corners = flow_bench.corner_libraries()
    assert set(corners) == {"slow", "fast"}
    assert corners["slow"].name.startswith("sky130_fd_sc_hd__ss_")
    assert corners["fast"].name.startswith("sky130_fd_sc_hd__ff_")
    assert all(path.is_file() for path in corners.values())
