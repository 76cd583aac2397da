#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dwa_power  # noqa: E402
from sigma import cycles  # noqa: E402

PERIOD = 1 / 3.072e6
START = 20e-9                       # first p1 rise, after reset
SETTLE_CYCLES = 32
RECORD_CYCLES = 256
# the levels above the library cells, in the order they build on each other; a level that the
# netlist of the library cells already defines (int1, from its layout) is not read again
LEVELS_ABOVE = ["int1_network.sp", "int1.sp", "int2.sp", "quantizer.sp", "dwa_logic.sp", "tailorsigma.sp"]

# PHASES
# start and end of each phase in ns from p1 rise
PHASES = {
    "p1": (0.0, 150.0),
    "p1d": (0.0, 153.0),
    "pl": (130.0, 318.0),
    "p2": (162.8, 313.0),
    "p2d": (162.8, 316.0),
}
EDGE_NS = 1.0
STEP = "5n"                         # print step
LARGEST_STEP = "20n"
# time-step breakpoints after each pl edge, in ns
LATCH_BREAKPOINTS_NS = (0.2, 0.4, 0.8, 1.0)
# and every 0.25 ns after each pl rise while the latches regenerate, which holds the trapezoidal
# step to 0.1 ns there; a 0.2 ns step 1.2 ns after a pl rise stopped a run at ff_hot
FIRE_BREAKPOINTS_NS = ((1.25, 1.5, 1.75, 2.0), (2.25, 2.5, 2.75, 3.0))
# while the supply ramps the latch regenerates for several ns, so the start-up deck adds these
RAMP_BREAKPOINTS_NS = (2.0, 3.0, 4.0, 6.0)

# SAMPLING
# integrators and summing node are read late in p1, codes after the latch and logic,
# selections in p2
X_SAMPLE_NS = 125.0
SUMMING_SAMPLE_NS = 128.0
CODE_SAMPLE_NS = 200.0
SELECTION_SAMPLE_NS = 250.0


def corner():
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefp": float(os.environ["SIGNOFF_VREFP"]),
            "vrefn": float(os.environ["SIGNOFF_VREFN"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        sys.exit(f"modulator: {missing} is not set; run this bench through signoff")


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def level_files(netlist):
    """The files of LEVELS_ABOVE that define something the library netlist does not."""
    defined = subcircuits(netlist)
    files = []
    for name in LEVELS_ABOVE:
        path = ROOT / "circuits" / name
        own = subcircuits(path)
        if not own:
            sys.exit(f"modulator: {path} defines no subcircuit")
        if not own <= defined:
            files.append(path)
    return files


def clock_lines(vdd):
    lines = []
    for name, (start, end) in PHASES.items():
        delay = START + start * 1e-9
        width = (end - start - EDGE_NS) * 1e-9
        lines.append(f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE_NS}n {EDGE_NS}n "
                     f"{width:.4e} {PERIOD:.6e})")
        lines.append(f"r{name} {name}_src {name} 100")
    return lines


def latch_breakpoint_lines(vdd, times_ns=LATCH_BREAKPOINTS_NS, name="break", edges=("rise", "fall")):
    """Dummy pulse sources whose corners put time points just after each pl edge.

    The kit's PSP has no Newton limiting, so an iteration in a regenerating latch can overshoot
    to NaN; time points forced at times_ns after each pl edge keep the step small there."""
    first, second, third, fourth = times_ns
    lines = []
    for edge, start_ns in (("rise", PHASES["pl"][0]), ("fall", PHASES["pl"][1])):
        if edge not in edges:
            continue
        delay = START + (start_ns + first) * 1e-9
        lines.append(f"v{name}_{edge} {name}_{edge} 0 pulse(0 {vdd} {delay:.4e} {second - first:.2f}n "
                     f"{fourth - third:.2f}n {third - second:.2f}n {PERIOD:.6e})")
        lines.append(f"r{name}_{edge} {name}_{edge} 0 1meg")
    return lines


def deck(mode, env, vin_fs, cycles_total, ramp=None, ramp_breakpoints=False):
    vdd, vcm = env["vdd"], env["vcm"]
    vref = env["vrefp"] - env["vrefn"]
    model = (ROOT / "circuits" / "dwa_model.sp").read_text().replace("$ROOT", str(ROOT))
    stop = START + cycles_total * PERIOD + 10e-9
    supply = f"pwl(0 0 {ramp} {vdd})" if ramp else f"{vdd}"

    lines = [f"* tailorsigma whole modulator, {mode}",
             f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += [f".include {path}" for path in level_files(env["netlist"])]
    lines += [model.strip(),
              "* Damped trapezoidal steps (xmu=0.3) with chgtol=1e-13 take about half the Newton iterations",
              "* of gear, because the charge tolerance no longer holds the step on the small switching",
              "* nodes. Plain trapezoidal steps ring on x1 and the summing node where the step reaches",
              "* 20 ns, and xmu below 0.5 damps that. reltol=1e-3 overrides the configuration's 1e-4 on",
              "* purpose, and 2e-3 stopped at ss_cold during the supply ramp. trtol goes back to its usual 7,",
              "* which the XSPICE bridges would cut to 1 at seven times the time points. KLU is the faster",
              "* solver for this matrix.",
              ".options method=trap xmu=0.3 chgtol=1e-13 reltol=1e-3 xtrtol=7 klu",
              "* every switch is open at t = 0, so the floating plates need a shunt for the operating point;",
              "* 0.1 fF on every node keeps ngspice from stopping on the latch nodes at the pl edges",
              ".options rshunt=1e12 cshunt=1e-16",
              "",
              "* SUPPLY AND REFERENCES",
              f"vdd vdd 0 {supply}"]
    for name, value in (("vrefp", env["vrefp"]), ("vrefn", env["vrefn"]), ("vcm", vcm)):
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 50",
                  f"c{name} {name} 0 1n"]
    lines += ["",
              "* INPUT",
              f"vinp inp_src 0 {vcm + vin_fs * vref / 2}",
              "rinp inp_src inp 500",
              f"vinn inn_src 0 {vcm - vin_fs * vref / 2}",
              "rinn inn_src inn 500",
              "",
              "* CLOCKS AND CONTROL"]
    lines += clock_lines(vdd)
    lines += latch_breakpoint_lines(vdd)
    for number, times_ns in enumerate(FIRE_BREAKPOINTS_NS):
        lines += latch_breakpoint_lines(vdd, times_ns, f"fire{number}", ("rise",))
    if ramp_breakpoints:
        lines += latch_breakpoint_lines(vdd, RAMP_BREAKPOINTS_NS, "ramp_break")
    lines += [f"vrst rst_src 0 pwl(0 0 {START / 2:.3e} 0 {START / 2 + 1e-9:.3e} {vdd})",
              "rrst rst_src rst_n 100",
              f"ven en_src 0 {vdd}",
              "ren en_src dwa_en 100",
              "",
              "xdut inp inn vrefp vrefn vcm p1 p1d p2 p2d pl rst_n dwa_en code0 code1 code2 code3 "
              "vdd 0 tailorsigma"]
    return lines, stop


def run_ngspice(env, lines, name):
    """Run a deck and return its CPU time; a failed run ends the bench."""
    cpu, failure = try_ngspice(env, lines, name)
    if failure:
        print(failure, file=sys.stderr)
        sys.exit(f"modulator: ngspice failed on {env['dir'] / (name + '.sp')}")
    return cpu


def spiceinit(workdir):
    """The .spiceinit of a run folder: one thread, the kit's OSDI models. Decks that run side by
    side share it, so it is replaced whole and only when it differs."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    text = ("set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n"
            + "".join(f"osdi {pdk / lib}\n" for lib in
                      ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    path = workdir / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        draft = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        draft.write_text(text)
        os.replace(draft, path)


def try_ngspice(env, lines, name, abandon=None):
    """Run a deck; return its CPU time and, if it failed, the end of its output, else None.

    The CPU time is the user time of this ngspice process alone, so decks may run side by side.
    Where the output shows the line abandon, the run is stopped there and counts as failed."""
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    path = workdir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = []
    abandoned = None
    for line in process.stdout:
        output.append(line)
        if abandon and abandon in line and abandoned is None:
            abandoned = line.strip()
            process.kill()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(output)
    if abandoned:
        text += f"\n[the bench stopped this run at '{abandoned}']\n"
    (workdir / f"{name}.log").write_text(text)

    lower = text.lower()
    fatal = [line for line in lower.splitlines() if "error" in line and "errors" not in line]
    # ngspice goes on without a d_cosim library it cannot open, with every logic output low
    fatal += [line for line in lower.splitlines() if "cannot open shared library" in line]
    if abandoned or process.returncode != 0 or fatal or "simulation interrupted" in lower:
        return usage.ru_utime, text[-4000:]
    return usage.ru_utime, None


def per_cycle(data, first, count, vdd):
    """Samples of cycles first .. first+count-1 of a DC conversion record, one a cycle."""
    time = data["time"]
    starts = START + PERIOD * np.arange(first, first + count)

    def at(node, offset_ns):
        return cycles.sample(time, data[node], starts + offset_ns * 1e-9)

    return {
        "x1": at("v(xdut.x1p)", X_SAMPLE_NS) - at("v(xdut.x1n)", X_SAMPLE_NS),
        "x2": at("v(xdut.x2p)", X_SAMPLE_NS) - at("v(xdut.x2n)", X_SAMPLE_NS),
        "summing": at("v(xdut.yp)", SUMMING_SAMPLE_NS) - at("v(xdut.yn)", SUMMING_SAMPLE_NS),
        "code": sum(cycles.bits(at(f"v(code{bit})", CODE_SAMPLE_NS), vdd) << bit for bit in range(4)),
        "selections": np.column_stack(
            [cycles.bits(at(f"v(xdut.sel{unit})", SELECTION_SAMPLE_NS), vdd) for unit in range(8)]),
    }


def conversion(env, vin_fs):
    vdd = env["vdd"]
    vref = env["vrefp"] - env["vrefn"]
    total = SETTLE_CYCLES + RECORD_CYCLES + 1
    # the supply ramps up in the first cycles, because the operating point of the whole circuit
    # with every switch open does not always converge
    lines, stop = deck("DC conversion", env, vin_fs, total, ramp=1e-6)
    saved = ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.yp)", "v(xdut.yn)",
             "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
    saved += [f"v(xdut.sel{unit})" for unit in range(8)]
    lines += [".save " + " ".join(saved),
              ".control",
              f"tran {STEP} {stop:.6e} 0 {LARGEST_STEP}",
              "wrdata record.txt " + " ".join(saved),
              ".endc",
              ".end"]
    cpu = run_ngspice(env, lines, "modulator_dc")

    samples = per_cycle(cycles.read_wrdata(env["dir"] / "record.txt"), 0, total, vdd)

    # the input across the pins, after the 500 ohm sources
    u = vin_fs * vref
    result = cycles.figures(u, samples["x1"], samples["x2"], samples["summing"], samples["code"],
                            samples["selections"], vref, vin_fs,
                            SETTLE_CYCLES, RECORD_CYCLES)
    result["cpu_s"] = cpu
    return result


def power(env):
    # The d_cosim logic in the transient draws nothing from vdd, so the routed logic's own figure
    # is added. It is measured first, because without it the long transient is of no use.
    try:
        logic = dwa_power.logic_power_uw(env["dir"] / "logic")
    except dwa_power.FlowError as error:
        sys.exit(f"modulator: no power figure for the routed DWA logic: {error}")

    # 0.3 of full scale keeps the DAC and the logic switching every cycle
    first, count = 16, 16
    lines, stop = deck("power", env, 0.3, first + count, ramp=1e-6)
    begin = START + first * PERIOD
    lines += [".save i(vdd)",
              ".control",
              f"tran {STEP} {stop:.6e} 0 {LARGEST_STEP}",
              f"meas tran supply_current avg i(vdd) from={begin:.6e} to={begin + count * PERIOD:.6e}",
              f"let analog_uw = -supply_current * {env['vdd']} * 1e6",
              "echo \"analog_uw = $&analog_uw\"",
              ".endc",
              ".end"]
    cpu = run_ngspice(env, lines, "power")
    result = power_figures(read_figure(env["dir"] / "power.log", "analog_uw"), logic)
    result["cpu_s"] = cpu
    return result


def power_figures(analog_uw, logic_uw):
    return {"analog_uw": analog_uw, "logic_uw": logic_uw, "total_uw": analog_uw + logic_uw}


def startup(env):
    ramp, settle = 5e-6, 15e-6
    count = int((ramp + settle) / PERIOD) + 1
    lines, stop = deck("start-up", env, 0.0, count, ramp=ramp, ramp_breakpoints=True)
    # a measure exactly at the last time point is out of its interval, so the deck runs past it
    judged = ramp + settle
    outputs = ["x1p", "x1n", "x2p", "x2n"]
    lines += [".save @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] "
              + " ".join(f"v(xdut.{node})" for node in outputs),
              ".control",
              f"tran {STEP} {stop:.6e} 0 {LARGEST_STEP}",
              f"meas tran reference find @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] at={judged:.6e}",
              "let cm1 = v(xdut.x1p) + v(xdut.x1n)",
              "let cm2 = v(xdut.x2p) + v(xdut.x2n)",
              f"meas tran cm_int1 find cm1 at={judged:.6e}",
              f"meas tran cm_int2 find cm2 at={judged:.6e}",
              ".endc",
              ".end"]
    cpu = run_ngspice(env, lines, "startup")
    log = env["dir"] / "startup.log"
    errors = [abs(read_figure(log, name) / 2 - env["vcm"]) for name in ("cm_int1", "cm_int2")]
    return {"ibias_ua": 1e6 * read_figure(log, "reference"), "cm_error_mv": 1000 * max(errors),
            "cpu_s": cpu}


def read_figure(log, name):
    for line in log.read_text().splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    sys.exit(f"modulator: no {name} in {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["dc", "power", "startup"])
    args = parser.parse_args()
    env = corner()
    if args.mode == "dc":
        try:
            vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
        except KeyError:
            sys.exit("modulator: SIGNOFF_VIN_FS is not set")
        result = conversion(env, vin_fs)
    elif args.mode == "power":
        result = power(env)
        print(f"# logic_uw from the {dwa_power.CONDITIONS}")
    else:
        result = startup(env)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
