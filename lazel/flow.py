"""Runs the self-test controller through the kit's stock OpenROAD flow and prints its figures.

The flow runs from an empty folder under the run folder ($SIGNOFF_DIR, else build/flow). Slack is
then timed again on the routed design with the extracted parasitics, one corner at a time, with the
design's own SDC and its derate. Any flow error, missing report or unparsed figure fails the run.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lazel_bist.sdc"
CORNERS = ("slow", "fast")
VARIABLES = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")

STA = """read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


# REPORTS
def make_variables(text, names=VARIABLES):
    """Values of the flow's print-NAME lines."""
    found = dict(re.findall(r"(?m)^([A-Z_]+): (.*)$", text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow did not give {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def route_violations(log_text, drc_text):
    """Violations left by detailed routing; the log's last count must match the DRC report."""
    if "DRT-0198" not in log_text:
        raise FlowError("the detailed-route log does not report a completed routing (DRT-0198)")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no number of violations")
    entries = re.findall(r"(?m)^violation type: \S", drc_text)
    if re.search(r"(?m)^(?!violation type: |\s)\S", drc_text):
        raise FlowError("the DRC report has a line outside its violation entries")
    if len(entries) != int(counts[-1]):
        raise FlowError(f"the log counts {counts[-1]} violations and the DRC report lists {len(entries)}")
    return len(entries)


def worst_slacks(text):
    """Worst setup and hold slack, ns, from report_worst_slack."""
    slacks = []
    for kind in ("max", "min"):
        values = re.findall(rf"(?m)^worst slack {kind} (\S+)$", text)
        if len(values) != 1:
            raise FlowError(f"the timing log gives {len(values)} worst {kind} slacks, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack '{values[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"worst {kind} slack {values[0]} means that nothing is timed")
        slacks.append(value)
    return tuple(slacks)


def read_report(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path).read_text(errors="replace")


# RUNS
def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with status {result.returncode}, see {log}")
    return read_report(log)


def flow(out):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    work = Path(out) / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
            f"WORK_HOME={work}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    # Busy-waiting OpenMP threads cost global placement 25 times its CPU time on this design.
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")

    run(make + ["finish"], work / "flow.log", env)
    paths = make_variables(run(make + ["-s"] + [f"print-{name}" for name in VARIABLES], work / "variables.log", env))

    figures = {"route_violations": route_violations(read_report(Path(paths["LOG_DIR"]) / "5_2_route.log"),
                                                    read_report(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"))}
    for corner in CORNERS:
        libs = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libs) != 1:
            raise FlowError(f"{corner} corner: expected one Liberty file, got {len(libs)}")
        for name in ("6_final.odb", "6_final.spef"):
            if not (Path(paths["RESULTS_DIR"]) / name).is_file():
                raise FlowError(f"{name} is missing")
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA.format(lib=libs[0], results=paths["RESULTS_DIR"], sdc=SDC))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], work / f"sta_{corner}.log", env)
        # A warning here is an SDC name that matches nothing or a net that the SPEF misses.
        if re.search(r"(?m)^\[(ERROR|WARNING)", text):
            raise FlowError(f"openroad warned while timing the {corner} corner, see {work / f'sta_{corner}.log'}")
        figures[f"slack_{corner}_ns"] = min(worst_slacks(text))
    return figures


def main(argv=None):
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    try:
        figures = flow(out)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
