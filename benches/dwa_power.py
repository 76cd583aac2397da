#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from dwa_flow import FLOW, LIBERTY, ROOT, FlowError, design_lines, routed_files, run_sta  # noqa: E402

TYPICAL = LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = LIBERTY.parent / "verilog" / "sg13g2_stdcell.v"
TESTBENCH = ROOT / "benches" / "dwa_power_tb.sv"
WORDS = ROOT / "tests" / "cases" / "dwa_words.mem"
SCOPE = "dwa_power_tb/dut"
CONDITIONS = "typical Liberty of sg13g2_stdcell, 1.2 V and 25 C"


def read_words(path):
    """Comparator words of a $readmemh file, one two-digit hexadecimal word a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    words = []
    for number, line in enumerate(lines, 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{2}", text):
            raise FlowError(f"{path}:{number}: {line!r} is not a word")
        words.append(int(text, 16))
    if not words:
        raise FlowError(f"{path} holds no words")
    return words


def run(command, workdir, log_name):
    try:
        result = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}")
    (workdir / log_name).write_text(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-4000:], file=sys.stderr)
        raise FlowError(f"{command[0]} failed, log {workdir / log_name}")
    return result.stdout


def simulation_figures(text):
    """recorded_cycles and mismatches from the testbench output; a run without them fails."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(recorded_cycles|mismatches) = (\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"recorded_cycles", "mismatches"}:
        raise FlowError("the power testbench did not finish")
    if figures["mismatches"]:
        raise FlowError(f"the routed netlist missed {figures['mismatches']} codes in the power run")
    if not figures["recorded_cycles"]:
        raise FlowError("the power run recorded no cycles")
    return figures


def simulate(netlist, workdir):
    """Gate-level run of the routed netlist on the comparator words, writing activity.vcd."""
    count = len(read_words(WORDS))
    program = workdir / "dwa_power_tb.vvp"
    vcd = workdir / "activity.vcd"
    vcd.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), str(netlist), str(CELL_MODELS)],
        workdir, "iverilog.log")
    output = run(["vvp", "-n", str(program), f"+words={WORDS}", f"+count={count}", f"+vcd={vcd}"],
                 workdir, "vvp.log")
    simulation_figures(output)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the power run wrote no {vcd}")
    return vcd


def power_script(netlist, spef, vcd, report):
    return "\n".join(design_lines(TYPICAL, netlist, spef) + [
        f"read_vcd -scope {SCOPE} {vcd}",
        "report_activity_annotation",
        "sta::with_output_to_variable power { report_power -format json -digits 4 }",
        f"set file [open {report} w]",
        "puts $file $power",
        "close $file",
        "report_power -digits 4",
        'puts "power_done"',
    ]) + "\n"


def check_activity(text):
    """Fail unless the VCD gave every pin its activity at the clock period of the SDC."""
    lines = text.splitlines()
    if "power_done" not in lines:
        raise FlowError("the power run stopped before its end")
    for line in lines:
        if line.startswith("Error") or line.startswith("Warning 1452") or line.startswith("Warning 1450"):
            raise FlowError(line)
    counts = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("vcd", "unannotated") and words[1].isdigit():
            counts[words[0]] = int(words[1])
    if set(counts) != {"vcd", "unannotated"}:
        raise FlowError("no activity annotation summary in the power log")
    if counts["unannotated"] or not counts["vcd"]:
        raise FlowError(f"{counts['unannotated']} pins have no activity from the VCD")
    return counts["vcd"]


def total_power_w(text):
    """Total power in W from report_power -format json."""
    try:
        total = float(json.loads(text)["Total"]["total"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable power report: {error}")
    if not total > 0:
        raise FlowError(f"total power of {total:g} W")
    return total


def logic_power_uw(workdir):
    """Power of the routed DWA logic in uW at the typical corner, from its own VCD."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = routed_files()
    vcd = simulate(files["netlist"], workdir)
    report = workdir / "power.json"
    report.unlink(missing_ok=True)
    log = run_sta(power_script(files["netlist"], files["spef"], vcd, report), workdir, "power")
    check_activity(log)
    try:
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"no power report: {error}")
    return 1e6 * total_power_w(text)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", FLOW / "power"))
    try:
        logic = logic_power_uw(workdir)
    except FlowError as error:
        sys.exit(f"dwa_power: {error}")
    print(f"# {CONDITIONS}")
    print(f"logic_uw = {logic:.4g}")


if __name__ == "__main__":
    main()
