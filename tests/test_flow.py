import importlib.util
import os
import re
from pathlib import Path

import pytest

from lazel import flow
from lazel.flow import FlowError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MEASURED = CASES / "constraints_measured.csv"
spec = importlib.util.spec_from_file_location("constraints", ROOT / "flow/constraints.py")
constraints = importlib.util.module_from_spec(spec)
spec.loader.exec_module(constraints)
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


# PARASITICS
RULES = "Extraction Rules for OpenRCX\n\nDIAGMODEL ON\n\nLayerCount 7\nDensityRate 1  0\n\nDensityModel 0\n\nMetal 1 RESOVER\n"


def test_one_extraction_corner_is_the_platforms_one_set(tmp_path):
    rules = tmp_path / "IHP_rcx_patterns.rules"
    rules.write_text(RULES)
    line = flow.parasitics("slow", rules, RULES)
    assert line.startswith("slow corner: timed with the platform's one set of parasitics")
    assert str(rules) in line and "6_final.spef" in line


def test_linked_rules_file_is_named_with_its_target(tmp_path):
    (tmp_path / "IHP_rcx_patterns.rules").write_text(RULES)
    (tmp_path / "rcx_patterns.rules").symlink_to("IHP_rcx_patterns.rules")
    line = flow.parasitics("fast", tmp_path / "rcx_patterns.rules", RULES)
    assert f"{tmp_path / 'rcx_patterns.rules'} (IHP_rcx_patterns.rules)" in line


def test_several_extraction_corners_are_not_called_the_corners_own():
    text = RULES + "END DensityModel 0\nDensityModel 1\n\nEND DensityModel 1\nDensityModel 2\n"
    line = flow.parasitics("fast", "rules", text)
    assert "extraction corner 0 of the 3 in rules" in line and "not with parasitics of its own" in line


@pytest.mark.parametrize("text", ["", RULES.replace("DensityModel 0", "DensityModel")])
def test_rules_without_an_extraction_corner_fail(text):
    with pytest.raises(FlowError, match="no extraction corner"):
        flow.parasitics("slow", "rules", text)


def test_platform_gives_one_extraction_corner():
    rules = Path(os.environ.get("FLOW_HOME", "/nokit"), "platforms/ihp-sg13g2/rcx_patterns.rules")
    if not rules.is_file():
        pytest.skip("no OpenROAD flow here")
    assert "the platform's one set" in flow.parasitics("slow", rules, rules.read_text())


def test_notes_are_printed_ahead_of_the_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "flow", lambda out: (["constraints: from here", "slow corner: one set"],
                                                   {"route_violations": 0, "slack_slow_ns": 0.25}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 0
    assert capsys.readouterr().out == ("constraints: from here\nslow corner: one set\n"
                                       "route_violations = 0\nslack_slow_ns = 0.25\n")


# GENERATED CONSTRAINTS
def test_flow_reads_the_generated_constraints_header(tmp_path):
    sdc = tmp_path / "macro.sdc"
    sdc.write_text(constraints.generate(MEASURED))
    assert flow.macro_constraints(sdc).startswith("Generated by flow/constraints.py (make constraints) from ")
    sdc.write_text("set_input_delay -clock clk -max 5.0 [get_ports mem_dout*]\n")
    with pytest.raises(FlowError, match="does not begin"):
        flow.macro_constraints(sdc)
    with pytest.raises(FlowError, match="missing"):
        flow.macro_constraints(tmp_path / "none.sdc")


def test_committed_constraints_match_their_source():
    text = flow.MACRO_SDC.read_text()
    source = re.match(r"# Generated by flow/constraints.py \(make constraints\) from (\S+), runs ", text).group(1)
    assert constraints.generate(ROOT / source) == text


def test_sdc_sources_the_generated_part_from_the_path_that_the_flow_sets():
    assert "source $::env(LAZEL_MACRO_SDC)" in flow.SDC.read_text()
    assert "export LAZEL_MACRO_SDC ?= $(FLOW_DIR)/lazel_bist_macro.sdc" in flow.CONFIG.read_text()
    assert flow.MACRO_SDC == flow.CONFIG.parent / "lazel_bist_macro.sdc"


def delays(text):
    return re.findall(r"(?m)^set_(output|input)_delay -clock clk -(max|min) (\S+) ", text)


def test_delays_take_the_worst_figures_rounded_outwards():
    text = constraints.generate(MEASURED)
    assert delays(text) == [("output", "max", "0.813"), ("output", "min", "-0.563"),
                            ("input", "max", "1.751"), ("input", "min", "0.625")]
    assert "largest setup 0.8125 ns at ss, -40 C, largest hold 0.5625 ns at fs, 125 C" in text
    assert "slowest read 1.7505 ns at ss, 125 C, fastest read 0.6255 ns at ff, -40 C" in text
    first = text.split("\n", 1)[0]
    assert "from tests/cases/constraints_measured.csv" in first and "never edit" in first
    assert "characterise-window-fs-125" in first and "characterise-access-ss-m40" in first
    assert "characterise-energy-tt" not in first and "characterise-access-fs" not in first


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def swap_values(text, figure, first, second):
    """Exchanges the values of a figure at two points."""
    pattern = r"(?m)^{figure},{point},([^,]+),"
    values = [re.search(pattern.format(figure=re.escape(figure), point=point), text).group(1) for point in (first, second)]
    for point, value in zip((first, second), reversed(values)):
        text = re.sub(pattern.format(figure=re.escape(figure), point=point), f"{figure},{point},{value},", text)
    return text


@pytest.mark.parametrize("figure, first, second, line", [
    ("window.setup_ns", "ss,-40", "ff,125", "largest setup 0.8125 ns at ff, 125 C"),
    ("window.hold_ns", "fs,125", "tt,-40", "largest hold 0.5625 ns at tt, -40 C"),
    ("access.read_ns", "ss,-40", "ss,125", "slowest read 1.7505 ns at ss, -40 C"),
    ("access.read_ns", "ff,-40", "ff,125", "fastest read 0.6255 ns at ff, 125 C"),
])
def test_worst_is_found_in_either_order(tmp_path, figure, first, second, line):
    swapped = tmp_path / "swapped.csv"
    swapped.write_text(swap_values(MEASURED.read_text(), figure, first, second))
    text = constraints.generate(swapped)
    assert line in text
    assert delays(text) == delays(constraints.generate(MEASURED))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("window.hold_ns,sf,125,0.1875,ns,schematic,build/signoff/characterise-window-sf-125\n", ""),
     "window.hold_ns is missing at sf, 125 C"),
    (lambda text: text.replace("access.read_ns,ss,-40,", "access.read_ns,sf,-40,"), "access.read_ns is missing at ss, -40 C"),
    (lambda text: text + "window.setup_ns,tt,-40.0,0.25,ns,schematic,build/signoff/again\n", "given twice"),
    (lambda text: text.replace("0.8125", "0.81.25"), "reads '0.81.25', not a number"),
    (lambda text: text.replace("0.8125", "nan"), "reads 'nan', not a number"),
    (lambda text: text.replace("1.7505", "inf"), "reads 'inf', not a number"),
    (lambda text: text.replace("0.8125", ""), "reads '', not a number"),
    (lambda text: text.replace("ss,125,1.7505,ns", "ss,125,1750.5,ps"), "in 'ps', not ns"),
    (lambda text: text.replace("window.hold_ns,tt,-40", "window.hold_ns,typ,-40"), "names no corner"),
    (lambda text: text.replace("window.hold_ns,tt,-40", "window.hold_ns,tt,cold"), "not a number"),
    (lambda text: text.replace(",build/signoff/characterise-access-ff-m40", ","), "names no run"),
    (lambda text: text.replace("figure,corner,temperature,value,unit,netlist,run", "figure,corner,temperature,value,unit,run"),
     "has the columns"),
    (lambda text: text.replace("0.8125,ns,schematic", "0.8125,ns"), "wrong number of fields"),
    (lambda text: swap(text, "access.read_ns,ff,", "access.read_ns,ss,"), "ff read .* is slower than the ss read"),
    (lambda text: re.sub(r"(?m)^(window.hold_ns,\w+,-?\d+),[^,]+,", r"\1,-1.0,", text), "leave no window"),
    (lambda text: text.replace("0.6255", "-0.6255"), "not after the edge"),
])
def test_missing_or_garbled_figures_fail(tmp_path, change, message):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(change(MEASURED.read_text()))
    with pytest.raises(constraints.ConstraintError, match=message):
        constraints.generate(garbled)


def test_command_fails_on_a_missing_file_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "macro.sdc"
    assert constraints.main(["--characterisation", str(tmp_path / "none.csv"), "--out", str(out)]) == 1
    assert "constraints: " in capsys.readouterr().err and not out.exists()
    assert constraints.main(["--characterisation", str(MEASURED), "--out", str(out)]) == 0
    assert out.read_text() == constraints.generate(MEASURED)
