#!/usr/bin/env python3
"""Stock OpenROAD flow of rtl/megra_logic.sv, with its worst slack and routing violations."""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLATFORM_RUN = Path("ihp-sg13g2") / "megra_logic" / "base"

# The clock tree builder names its buffers and nets after the clock port (din[4]).
# OpenROAD's SPEF reader does not find names with brackets inside them, and those
# nets would be timed without their parasitics, so they are renamed before extraction.
PRE_FINAL = r"""
proc unbracket {name} { return [string map {"\[" _ "\]" _} $name] }
proc bracketed {name} { return [expr {[string first "\[" $name] >= 0 && [string first "\\" $name] < 0}] }
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if {[bracketed [$inst getName]]} { $inst rename [unbracket [$inst getName]] }
}
foreach net [$block getNets] {
  if {[bracketed [$net getName]] && [llength [$net getBTerms]] == 0} { $net rename [unbracket [$net getName]] }
}
"""

# worst slack of each corner, then the slow-corner paths that the co-simulation
# bridges stand for
POST_FINAL = r"""
set report [open $::env(FLOW_SLACK_REPORT) w]
foreach corner {slow fast} {
  puts $report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $report

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -group_path_count 5 \
    -format full_clock_expanded > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}

set selects [get_ports {dout[0] dout[1] dout[2] dout[3] dout[4] dout[5]}]
set paths $::env(REPORTS_DIR)/6_bridge_paths.rpt
report_checks -corner slow -from [get_ports {din[0] din[1] din[2] din[3]}] > $paths
report_checks -corner slow -from [get_clocks rel] -to $selects >> $paths
report_checks -corner slow -from [get_clocks rel] -to [get_ports {dout[6] dout[7] dout[8]}] >> $paths
report_checks -corner slow -from [get_clocks phi1] -to [get_ports {dout[9]}] >> $paths
"""


class FlowError(Exception):
    pass


def parse_slack(text):
    """Worst slack of each corner and check, from the report of the final hook."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match[1] not in CORNERS:
            raise FlowError(f"slack report line {number} not understood: {line!r}")
        key = (match[1], match[2])
        if key in slack:
            raise FlowError(f"slack report gives {key[0]} {key[1]} twice")
        slack[key] = float(match[3])
        if abs(slack[key]) > 1e6:
            raise FlowError(f"no timed path for {key[0]} {key[1]}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError("slack report has no " + ", ".join(missing))
    return slack


def worst(slack):
    """Lowest slack, with the corner and check that give it."""
    (corner, check), value = min(slack.items(), key=lambda item: item[1])
    return value, corner, check


def parse_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed-routing log")
    if "[INFO DRT-0198] Complete detail routing." not in text.split("Number of violations")[-1]:
        raise FlowError("detailed routing did not complete after its last violation count")
    return int(counts[-1])


def run_flow(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    work.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / stale, ignore_errors=True)
    (work / "pre_final.tcl").write_text(PRE_FINAL)
    (work / "post_final.tcl").write_text(POST_FINAL)
    slack_report = work / "slack.rpt"
    slack_report.unlink(missing_ok=True)

    env = dict(os.environ)
    env.update(PRE_FINAL_REPORT_TCL=str(work / "pre_final.tcl"),
               POST_FINAL_REPORT_TCL=str(work / "post_final.tcl"),
               FLOW_SLACK_REPORT=str(slack_report))
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit code {result.returncode}, see {work / 'flow.log'}")

    if not slack_report.is_file():
        raise FlowError(f"{slack_report} not written")
    route_log = work / "logs" / PLATFORM_RUN / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} not written")
    return parse_slack(slack_report.read_text()), parse_violations(route_log.read_text()), wall, cpu


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("usage: flow/run.py WORK (or SIGNOFF_DIR set)")
    try:
        slack, violations, wall, cpu = run_flow(Path(work).resolve())
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for (corner, check), value in sorted(slack.items()):
        print(f"{corner}_{check}_slack_ns = {value:.4f}")
    value, corner, check = worst(slack)
    print(f"worst_slack_ns = {value:.4f}")
    print(f"worst slack at the {corner} corner, {check}")
    print(f"route_violations = {violations}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
