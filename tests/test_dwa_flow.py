import json

import pytest

from tools.dwa_flow import FlowError, read_route_violations, read_timing

TIMING = """[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
slack slow setup {slow_setup}
slack slow hold 1.1404
slack fast setup 4.3555
slack fast hold {fast_hold}
delay therm_sel {therm}
delay p1e_output {clock}
"""


def timing(slow_setup=0.4195, fast_hold=0.22, therm=5.1243, clock=3.605):
    return TIMING.format(slow_setup=slow_setup, fast_hold=fast_hold, therm=therm, clock=clock)


def test_known_figures():
    figures = read_timing(timing())
    assert figures == {"setup_slack_ns": 0.4195, "hold_slack_ns": 0.22, "slow_delay_ns": 5.1243}


def test_worst_slack_in_either_corner():
    assert read_timing(timing(slow_setup=5.0))["setup_slack_ns"] == 4.3555
    assert read_timing(timing(slow_setup=-0.3))["setup_slack_ns"] == -0.3
    assert read_timing(timing(fast_hold=2.0))["hold_slack_ns"] == 1.1404
    assert read_timing(timing(fast_hold=-0.05))["hold_slack_ns"] == -0.05


def test_longest_delay_in_either_order():
    assert read_timing(timing(therm=5.1, clock=3.6))["slow_delay_ns"] == 5.1
    assert read_timing(timing(therm=3.6, clock=5.1))["slow_delay_ns"] == 5.1


@pytest.mark.parametrize("text, message", [
    ("", "no setup slack for the slow corner"),
    (timing().replace("slack fast hold", "slack fast other"), "no hold slack for the fast corner"),
    (timing().replace("delay p1e_output", "delay other"), "no p1e_output delay"),
    (timing(slow_setup="nan"), "not a number"),
    (timing(therm="5.1x"), "cannot read a number"),
    (timing(slow_setup="1e+30"), "unconstrained"),
])
def test_missing_or_garbled_timing_fails(text, message):
    with pytest.raises(FlowError, match=message):
        read_timing(text)


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


def route_files(folder, drc=2, nets=1, pins=1, metrics=None):
    metrics_path = folder / "5_2_route.json"
    metrics_path.write_text(json.dumps(
        metrics if metrics is not None else {"detailedroute__route__drc_errors": drc}))
    log_path = folder / "5_2_route.log"
    log_path.write_text(ROUTE_LOG.format(nets=nets, pins=pins))
    return metrics_path, log_path


def test_route_violations_add_drc_and_last_antenna_check(tmp_path):
    assert read_route_violations(*route_files(tmp_path, drc=2, nets=1, pins=1)) == 4
    assert read_route_violations(*route_files(tmp_path, drc=0, nets=0, pins=0)) == 0


def test_route_metrics_missing_or_garbled_fails(tmp_path):
    metrics_path, log_path = route_files(tmp_path, metrics={"other": 1})
    with pytest.raises(FlowError, match="no detailed-route DRC count"):
        read_route_violations(metrics_path, log_path)
    metrics_path.write_text("{not json")
    with pytest.raises(FlowError, match="cannot read route metrics"):
        read_route_violations(metrics_path, log_path)
    with pytest.raises(FlowError, match="cannot read route metrics"):
        read_route_violations(tmp_path / "none.json", log_path)


def test_route_log_without_antenna_check_fails(tmp_path):
    metrics_path, log_path = route_files(tmp_path)
    log_path.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError, match="no antenna counts"):
        read_route_violations(metrics_path, log_path)
