#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "dwa_flow"
RESULTS = FLOW / "results" / "ihp-sg13g2" / "dwa" / "base"
LOGS = FLOW / "logs" / "ihp-sg13g2" / "dwa" / "base"
SDC = ROOT / "flow" / "dwa" / "dwa.sdc"
TOP = "dwa_top"
LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05
ROUTE_ERRORS = "detailedroute__route__drc_errors"
# worst_slack answers this when no path is constrained
UNCONSTRAINED = 1e29


class FlowError(Exception):
    pass


def routed_files():
    """The routed netlist, the flow's SPEF and its detailed-route report, each checked non-empty."""
    files = {
        "netlist": RESULTS / "6_final.v",
        "spef": RESULTS / "6_final.spef",
        "route": LOGS / "5_2_route.json",
    }
    for path in files.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"{path} is missing or empty; run make dwa_flow")
    return files


def design_lines(liberty, netlist, spef):
    """Tcl that loads one corner's Liberty, the routed netlist, its SPEF and the constraints."""
    return [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"read_spef {spef}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        # the SDC carries the same derate, which is set again here in case it is ever dropped there
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
    ]


# Unannotated drivers whose pin has a net. CTS leaves dummy clock loads with a bare output,
# which the SPEF cannot annotate and which drive nothing.
BARE_NETS_TCL = """
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set bare 0
foreach line [split $annotation "\\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { set pin [get_ports -quiet $name] }
  if {$pin eq ""} { incr bare; continue }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && $net ne "NULL"} { incr bare }
}
puts "unannotated_nets $bare"
"""


def timing_script(liberty, netlist, spef):
    return "\n".join(design_lines(liberty, netlist, spef) + [
        "check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks",
        BARE_NETS_TCL.strip(),
        "report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3",
        "report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3",
        'puts "setup_slack [worst_slack -max]"',
        'puts "hold_slack [worst_slack -min]"',
        'puts "timing_done"',
    ]) + "\n"


def parse_slacks(text):
    """Setup and hold slack in ns from the log of one timing run.

    A missing or unreadable figure, or one that says no path was timed, raises FlowError."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("setup_slack", "hold_slack"):
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise FlowError(f"unreadable slack: {line!r}")
    for name in ("setup_slack", "hold_slack"):
        if name not in found:
            raise FlowError(f"no {name} in the timing log")
        if not math.isfinite(found[name]) or abs(found[name]) >= UNCONSTRAINED:
            raise FlowError(f"{name} of {found[name]:g}: no constrained path")
    return {"setup": found["setup_slack"], "hold": found["hold_slack"]}


def check_log(text):
    """Fail on a timing log that stopped early, lost parasitics or left paths untimed."""
    lines = text.splitlines()
    if "timing_done" not in lines:
        raise FlowError("the timing run stopped before its end")
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        raise FlowError(errors[0])
    # check_setup: "There are N unconstrained endpoints", "There is 1 unclocked register pin"
    warnings = [line for line in lines if line.startswith("Warning: There ")]
    if warnings:
        raise FlowError(warnings[0])
    counts = [line.split() for line in lines if line.startswith("unannotated_nets ")]
    if len(counts) != 1 or len(counts[0]) != 2 or not counts[0][1].isdigit():
        raise FlowError("no count of unannotated nets in the timing log")
    if int(counts[0][1]):
        raise FlowError(f"{counts[0][1]} nets have no parasitics from the SPEF")


def worst(by_corner):
    """Worst setup and hold slack over the corners, each with the corner it comes from."""
    if not by_corner:
        raise FlowError("no corner was timed")
    setup = min(by_corner, key=lambda corner: by_corner[corner]["setup"])
    hold = min(by_corner, key=lambda corner: by_corner[corner]["hold"])
    return {"setup": (by_corner[setup]["setup"], setup), "hold": (by_corner[hold]["hold"], hold)}


def route_violations(path):
    """Detailed-route violations from the flow's 5_2_route.json."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    value = report.get(ROUTE_ERRORS) if isinstance(report, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"no count of {ROUTE_ERRORS} in {path}")
    return value


def run_sta(script, workdir, name):
    """Run one OpenSTA script and return its log. sta -exit stops at an error with status 0,
    so the log is checked as well."""
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.tcl"
    path.write_text(script)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=workdir,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise FlowError(f"cannot run sta: {error}")
    (workdir / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-4000:], file=sys.stderr)
        raise FlowError(f"sta failed on {path}")
    return result.stdout


def time_corners(files, workdir):
    by_corner = {}
    for corner, liberty in CORNERS.items():
        log = run_sta(timing_script(liberty, files["netlist"], files["spef"]), workdir, f"timing_{corner}")
        try:
            check_log(log)
            by_corner[corner] = parse_slacks(log)
        except FlowError as error:
            raise FlowError(f"{corner} corner: {error} (log {workdir / f'timing_{corner}.log'})")
    return by_corner


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", FLOW / "timing"))
    try:
        files = routed_files()
        by_corner = time_corners(files, workdir)
        result = worst(by_corner)
        violations = route_violations(files["route"])
    except FlowError as error:
        sys.exit(f"dwa_flow: {error}")

    for corner, slacks in by_corner.items():
        print(f"# {corner}: setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns")
    print(f"# worst setup at {result['setup'][1]}, worst hold at {result['hold'][1]}, 5% derate")
    print(f"setup_slack_ns = {result['setup'][0]:.4f}")
    print(f"hold_slack_ns = {result['hold'][0]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
