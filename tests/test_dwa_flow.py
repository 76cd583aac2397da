import json
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import dwa_flow  # noqa: E402
from dwa_flow import FlowError  # noqa: E402

GOOD_LOG = """\
Startpoint: core.sel_q[2]$_DFF_NN0_
                             12.010   slack (MET)
unannotated_nets 0
setup_slack 12.009849454863826
hold_slack 0.5655209793854893
timing_done
"""


# SLACKS
def test_slacks_known_answer():
    slacks = dwa_flow.parse_slacks(GOOD_LOG)
    assert slacks == {"setup": 12.009849454863826, "hold": 0.5655209793854893}


def test_negative_slack_keeps_its_sign():
    text = GOOD_LOG.replace("hold_slack 0.5655209793854893", "hold_slack -0.125")
    assert dwa_flow.parse_slacks(text)["hold"] == -0.125


@pytest.mark.parametrize("text", [
    "setup_slack 1.5\ntiming_done\n",
    "hold_slack 1.5\ntiming_done\n",
    "setup_slack 1.5\nhold_slack 0.x5\n",
    "setup_slack 1e+30\nhold_slack 0.2\n",
    "setup_slack INF\nhold_slack 0.2\n",
    "setup_slack nan\nhold_slack 0.2\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        dwa_flow.parse_slacks(text)


def test_good_log_passes_the_checks():
    dwa_flow.check_log(GOOD_LOG)


@pytest.mark.parametrize("change", [
    ("timing_done\n", ""),
    ("unannotated_nets 0", "unannotated_nets 3"),
    ("unannotated_nets 0\n", ""),
    ("timing_done", "Error: dwa.sdc line 3, get_ports p1 not found.\ntiming_done"),
    ("timing_done", "Warning: There are 27 unconstrained endpoints.\ntiming_done"),
    ("timing_done", "Warning: There is 1 unclocked register/latch pin.\ntiming_done"),
])
def test_broken_timing_log_fails(change):
    with pytest.raises(FlowError):
        dwa_flow.check_log(GOOD_LOG.replace(*change))


# WORST OF THE CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_both_orders(order):
    slacks = {"slow": {"setup": 3.0, "hold": 0.6}, "fast": {"setup": 5.0, "hold": 0.2}}
    by_corner = {corner: slacks[corner] for corner in order}
    assert dwa_flow.worst(by_corner) == {"setup": (3.0, "slow"), "hold": (0.2, "fast")}


def test_no_corner_fails():
    with pytest.raises(FlowError):
        dwa_flow.worst({})


# ROUTE REPORT
def test_route_violations_known_answer(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 78,
                                  "detailedroute__route__drc_errors": 3,
                                  "detailedroute__route__wirelength": 6022}))
    assert dwa_flow.route_violations(report) == 3


@pytest.mark.parametrize("text", [
    None,
    "",
    '{"detailedroute__route__drc_errors": ',
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '[0]',
])
def test_missing_or_garbled_route_report_fails(tmp_path, text):
    report = tmp_path / "5_2_route.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(FlowError):
        dwa_flow.route_violations(report)


# RUNS THAT CANNOT TIME
def test_missing_flow_results_stop_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(dwa_flow, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(dwa_flow, "LOGS", tmp_path / "logs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        dwa_flow.main()
    assert stop.value.code not in (0, None)


def test_empty_netlist_stops_the_bench(tmp_path, monkeypatch):
    results = tmp_path / "results"
    logs = tmp_path / "logs"
    results.mkdir()
    logs.mkdir()
    (results / "6_final.v").write_text("")
    (results / "6_final.spef").write_text("*SPEF\n")
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    monkeypatch.setattr(dwa_flow, "RESULTS", results)
    monkeypatch.setattr(dwa_flow, "LOGS", logs)
    with pytest.raises(FlowError):
        dwa_flow.routed_files()


def test_failed_sta_run_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module dwa_top (); endmodule\n")
    monkeypatch.setattr(dwa_flow, "CORNERS", {"slow": tmp_path / "missing.lib"})
    with pytest.raises(FlowError):
        dwa_flow.time_corners({"netlist": netlist, "spef": tmp_path / "missing.spef"}, tmp_path / "run")
