from pathlib import Path

import pytest

from lazel import flow
from lazel.flow import FlowError

CASES = Path(__file__).parent / "cases"
CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
DIRTY_LOG = (CASES / "flow_route_violations.log").read_text()
DIRTY_DRC = (CASES / "flow_route_violations.rpt").read_text()
STA = (CASES / "flow_sta_slow.log").read_text()


# ROUTE
def test_clean_route_has_no_violations():
    assert flow.route_violations(CLEAN_LOG, "") == 0


def test_stopped_route_counts_the_last_iteration():
    assert flow.route_violations(DIRTY_LOG, DIRTY_DRC) == 19


@pytest.mark.parametrize("log, drc", [
    (CLEAN_LOG, DIRTY_DRC),                                        # report disagrees with the log
    (DIRTY_LOG, ""),                                               # report empty
    (CLEAN_LOG.replace("DRT-0198", "DRT-0000"), ""),               # routing not completed
    (CLEAN_LOG.replace("Number of violations", "Violations"), ""),  # count garbled
    ("", ""),                                                      # empty log
    (DIRTY_LOG, DIRTY_DRC.replace("violation type:", "violation:", 1)),
])
def test_garbled_route_reports_fail(log, drc):
    with pytest.raises(FlowError):
        flow.route_violations(log, drc)


# SLACK
def test_slack_is_read_from_report_worst_slack():
    assert flow.worst_slacks(STA) == (1.5496, 0.4138)


@pytest.mark.parametrize("text", [
    STA.replace("worst slack min 0.4138\n", ""),
    STA.replace("worst slack max 1.5496", "worst slack max INF"),
    STA.replace("worst slack max 1.5496", "worst slack max 1e+30"),
    STA.replace("worst slack min 0.4138", "worst slack min 0.41.38"),
    STA + "worst slack max 1.0\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow.worst_slacks(text)


# FLOW VARIABLES
def test_flow_variables_are_read_and_missing_ones_fail():
    text = "".join(f"{name}: /x/{name.lower()}\n" for name in flow.VARIABLES)
    assert flow.make_variables(text)["SLOW_LIB_FILES"] == "/x/slow_lib_files"
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow.make_variables(text.replace("FAST_LIB_FILES: /x/fast_lib_files", "FAST_LIB_FILES: "))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_missing_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.flow(tmp_path)


def test_file_system_error_is_a_clear_failure(monkeypatch, tmp_path, capsys):
    def broken(out):
        raise FileExistsError(f"{out}/work exists")
    monkeypatch.setattr(flow, "flow", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert "flow:" in capsys.readouterr().err
