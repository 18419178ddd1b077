import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests/fixtures"
CASES = ROOT / "tests/cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow_bench", ROOT / "flow/flow.py")


def fixture(name):
    return (FIXTURES / name).read_text()


def case(name):
    return (CASES / name).read_text()


# Slack at each corner

CORNER_REPORT = "flow_6_finish_corners.rpt"
ROUTED_WORST = {("slow", "max"): 0.1203, ("slow", "min"): 0.3486, ("fast", "max"): 1.0074, ("fast", "min"): 0.0296}
ROUTED_SLOW_SETUP = "0.1203   slack (MET)"
CORNER_WORST = {("slow", "max"): 0.1250, ("slow", "min"): 0.3100, ("fast", "max"): 0.9000, ("fast", "min"): 0.0300}


def test_routed_report_gives_each_corner_its_worst_path():
    assert flow.worst_slacks(fixture(CORNER_REPORT)) == ROUTED_WORST


@pytest.mark.parametrize("name", ["flow_corners_worst_first.rpt", "flow_corners_worst_last.rpt"])
def test_worst_path_is_found_in_either_order(name):
    assert flow.worst_slacks(case(name)) == CORNER_WORST


def test_violated_slack_keeps_its_sign():
    slacks = flow.worst_slacks(case("flow_corners_violated.rpt"))
    assert slacks[("slow", "max")] == -0.1609
    assert slacks[("fast", "max")] == 0.9000


def test_missing_corner_section_fails():
    report = fixture(CORNER_REPORT)
    cut = report[:report.index("finish report_checks -path_delay min -corner fast")]
    with pytest.raises(flow.FlowError, match="no min paths section for corner fast"):
        flow.worst_slacks(cut)


def test_garbled_slack_line_fails():
    report = fixture(CORNER_REPORT).replace(ROUTED_SLOW_SETUP, ROUTED_SLOW_SETUP.replace(".", ","))
    with pytest.raises(flow.FlowError, match="unreadable slack line"):
        flow.worst_slacks(report)


def test_slack_against_its_verdict_fails():
    report = case("flow_corners_worst_first.rpt").replace("0.1250   slack (MET)", "-0.1250   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.worst_slacks(report)


def test_path_of_another_corner_fails():
    report = case("flow_corners_worst_first.rpt").replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(flow.FlowError, match="holds other paths"):
        flow.worst_slacks(report)


# Derate

def test_derate_of_the_routed_design():
    assert flow.timing_derate_pct(fixture("flow_6_1_fill.sdc")) == 5.0


@pytest.mark.parametrize("name", ["flow_derate_early_first.sdc", "flow_derate_late_first.sdc"])
def test_smaller_derate_wins_in_either_order(name):
    assert flow.timing_derate_pct(case(name)) == 4.0


def test_nets_without_derate_count_as_none():
    assert flow.timing_derate_pct(case("flow_derate_cells_only.sdc")) == 0.0


def test_garbled_derate_fails():
    sdc = fixture("flow_6_1_fill.sdc").replace("-late 1.0500", "-late 1.05OO")
    with pytest.raises(flow.FlowError, match="unreadable derate"):
        flow.timing_derate_pct(sdc)


def test_final_report_names_its_sdc():
    assert flow.final_sdc(fixture("flow_6_report.log")).name == "6_1_fill.sdc"


def test_final_report_without_sdc_fails():
    log = "\n".join(line for line in fixture("flow_6_report.log").splitlines() if not line.startswith("read_sdc"))
    with pytest.raises(flow.FlowError, match="expected one read_sdc"):
        flow.final_sdc(log)


# Routing

def test_routed_design_is_clean():
    assert flow.route_violations(fixture("flow_5_2_route.log")) == 0


def test_last_pass_counts_when_it_ends_higher():
    assert flow.route_violations(case("flow_route_rising.log")) == 5


def test_last_pass_counts_when_it_ends_lower():
    assert flow.route_violations(case("flow_route_falling.log")) == 1


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in fixture("flow_5_2_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.route_violations(log)


def test_antenna_check_before_the_last_pass_fails():
    log = case("flow_route_rising.log") + "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(flow.FlowError, match="no antenna check after the last routing pass"):
        flow.route_violations(log)


def test_garbled_route_count_fails():
    log = fixture("flow_5_2_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.route_violations(log)


def test_route_log_without_counts_fails():
    log = "\n".join(line for line in fixture("flow_5_2_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no detailed-route violation count"):
        flow.route_violations(log)


# The run's folder

def test_folder_without_the_flow_reports_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing .*6_finish_corners.rpt"):
        flow.figures(tmp_path)
