"""OpenROAD flow report reading"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# Routing and rule violations

def test_route_counts_of_a_clean_run():
    log = case("flow_route_clean.txt")
    assert flow.route_drc_violations(log) == 0
    assert flow.antenna_violations(log) == 0


def test_route_counts_take_the_last_check():
    log = case("flow_route_dirty.txt")
    assert flow.route_drc_violations(log) == 5
    assert flow.antenna_violations(log) == 2


def test_unfinished_route_fails():
    log = case("flow_route_unfinished.txt")
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations(log)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_electrical_violations_add_up():
    assert flow.electrical_violations(case("flow_finish.txt")) == 3


def test_garbled_electrical_count_fails():
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(case("flow_finish_garbled.txt"))


# Slack

def test_corner_slacks():
    assert flow.worst_slacks(case("flow_sta_slow.txt")) == {"setup": 0.4984, "hold": 0.1933}
    assert flow.worst_slacks(case("flow_sta_fast.txt")) == {"setup": 0.4851, "hold": 0.0993}
    assert flow.worst_slacks(case("flow_sta_violated.txt")) == {"setup": -0.2150, "hold": 0.0412}


def test_worst_slack_in_either_corner_order():
    slow = flow.worst_slacks(case("flow_sta_slow.txt"))
    fast = flow.worst_slacks(case("flow_sta_fast.txt"))
    violated = flow.worst_slacks(case("flow_sta_violated.txt"))
    assert flow.worst_slack({"slow": slow, "fast": fast}) == 0.0993
    assert flow.worst_slack({"slow": fast, "fast": slow}) == 0.0993
    assert flow.worst_slack({"slow": violated, "fast": fast}) == -0.2150
    assert flow.worst_slack({"slow": fast, "fast": violated}) == -0.2150


def test_worst_slack_of_setup_and_hold_in_either_order():
    assert flow.worst_slack({"slow": {"setup": 0.3, "hold": 0.7}}) == 0.3
    assert flow.worst_slack({"slow": {"setup": 0.7, "hold": 0.3}}) == 0.3
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_capture_setup_slack():
    assert flow.capture_setup_slack(case("flow_sta_slow.txt")) == 1.0906
    assert flow.capture_setup_slack(case("flow_sta_fast.txt")) == 0.4851
    assert flow.capture_setup_slack(case("flow_sta_violated.txt")) == -0.2150


def test_capture_path_from_elsewhere_fails():
    with pytest.raises(flow.FlowError, match="comparator rail"):
        flow.capture_setup_slack(case("flow_sta_wrong_path.txt"))


def test_capture_clock_without_the_delay_chain_fails():
    report = case("flow_sta_slow.txt").replace("capture_delay_2/X", "clkbuf_9/X")
    with pytest.raises(flow.FlowError, match="capture_delay_2"):
        flow.capture_setup_slack(report)


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_truncated.txt"])
def test_garbled_capture_fails(name):
    with pytest.raises(flow.FlowError):
        flow.capture_setup_slack(case(name))


def test_truncated_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_sta_truncated.txt").replace("worst slack min 0.1933\n", ""))


def test_untimed_parts_fail():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.worst_slacks(case("flow_sta_untimed.txt"))


def test_slack_that_is_no_number_fails():
    report = case("flow_sta_slow.txt").replace("worst slack max 0.4984", "worst slack max INF")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report)


# Area, power and the delay chain

def test_power_in_microwatts():
    assert flow.power_uw(case("flow_power.txt")) == pytest.approx(69.9, abs=1e-6)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.power_uw(case("flow_power_garbled.txt"))


def test_area_leaves_out_fill():
    assert flow.stdcell_area(case("flow_metrics.txt")) == pytest.approx(4479.75)


@pytest.mark.parametrize("name", ["flow_metrics_missing.txt", "flow_metrics_garbled.txt"])
def test_missing_area_fails(name):
    with pytest.raises(flow.FlowError):
        flow.stdcell_area(case(name))


def test_delay_cells_kept():
    assert flow.delay_cells_kept(case("flow_netlist.txt")) == list(flow.DELAY_CELLS)


def test_resized_delay_cell_fails():
    with pytest.raises(flow.FlowError, match="capture_delay_2"):
        flow.delay_cells_kept(case("flow_netlist_resized.txt"))


# Flow variables and files

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "6_finish.rpt")


def test_make_variables():
    names = ["RESULTS_DIR", "SLOW_LIB_FILES", "TYP_LIB_FILES"]
    values = flow.make_variables(case("flow_make_print.txt"), names)
    assert values["RESULTS_DIR"] == "build/flow/orfs/results/ihp-sg13g2/sar_engine/base"
    assert values["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert values["TYP_LIB_FILES"].endswith("sg13g2_stdcell_typ_1p20V_25C.lib")


def test_missing_variable_fails():
    with pytest.raises(flow.FlowError, match="SLOW_LIB_FILES"):
        flow.make_variables(case("flow_make_print_missing.txt"), ["RESULTS_DIR", "SLOW_LIB_FILES"])


# Constraints

def test_constraints_keep_the_derate():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert "set_timing_derate -early 0.95" in sdc
    assert "set_timing_derate -late 1.05" in sdc


def test_delay_cell_supplies_connected():
    flow.delay_cell_supplies((CASES / "flow_sta_slow.txt").read_text())
    flow.delay_cell_supplies((CASES / "flow_sta_fast.txt").read_text())


def test_delay_cell_supply_open_fails():
    text = (CASES / "flow_sta_slow.txt").read_text().replace("capture_delay_2 VSS VSS", "capture_delay_2 VSS open")
    with pytest.raises(flow.FlowError, match="capture_delay_2 pin VSS is on open"):
        flow.delay_cell_supplies(text)


def test_delay_cell_supplies_swapped_fail():
    text = (CASES / "flow_sta_slow.txt").read_text().replace("capture_delay_3 VDD VDD", "capture_delay_3 VDD VSS")
    with pytest.raises(flow.FlowError, match="capture_delay_3 pin VDD is on VSS"):
        flow.delay_cell_supplies(text)


def test_delay_cell_supplies_missing_fails():
    text = (CASES / "flow_sta_slow.txt").read_text().replace("capture_delay_1 VDD VDD\n", "")
    with pytest.raises(flow.FlowError, match="capture_delay_1 pin VDD is not listed"):
        flow.delay_cell_supplies(text)
