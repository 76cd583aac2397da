import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dwa_power  # noqa: E402
import modulator  # noqa: E402
from dwa_flow import FlowError  # noqa: E402
from sigma import loop  # noqa: E402

WORDS = ROOT / "tests" / "cases" / "dwa_words.mem"

POWER_JSON = {
    "Sequential": {"internal": 3.48e-06, "switching": 1.31e-07, "leakage": 8.1e-09, "total": 3.62e-06},
    "Total": {"internal": 5.4493e-06, "switching": 2.7381e-06, "leakage": 4.2157e-08,
              "total": 8.2296e-06},
}

GOOD_POWER_LOG = """\
Annotated 1005 pin activities.
vcd          1005
unannotated     0
Total                5.4493e-06 2.7381e-06 4.2157e-08 8.2296e-06 100.0%
power_done
"""


# POWER REPORT
def test_total_power_known_answer():
    assert dwa_power.total_power_w(json.dumps(POWER_JSON)) == 8.2296e-06


@pytest.mark.parametrize("text", [
    "",
    '{"Total": {"total": ',
    json.dumps({"Sequential": POWER_JSON["Sequential"]}),
    json.dumps({"Total": {"total": "n/a"}}),
    json.dumps({"Total": {"total": 0.0}}),
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(FlowError):
        dwa_power.total_power_w(text)


def test_good_power_log_passes():
    assert dwa_power.check_activity(GOOD_POWER_LOG) == 1005


@pytest.mark.parametrize("change", [
    ("power_done\n", ""),
    ("unannotated     0", "unannotated     12"),
    ("vcd          1005\n", ""),
    ("power_done", "Warning 1452: clock p1 vcd period 36.667 differs from SDC clock period 325.520\npower_done"),
    ("power_done", "Error 2204: power.tcl line 9, get_property NULL is not an object.\npower_done"),
])
def test_broken_power_log_fails(change):
    with pytest.raises(FlowError):
        dwa_power.check_activity(GOOD_POWER_LOG.replace(*change))


# TESTBENCH OUTPUT
def test_simulation_figures_known_answer():
    text = "VCD info: dumpfile opened\nwords = 4096\nrecorded_cycles = 4080\nmismatches = 0\n"
    assert dwa_power.simulation_figures(text) == {"recorded_cycles": 4080, "mismatches": 0}


@pytest.mark.parametrize("text", [
    "words = 4096\nrecorded_cycles = 4080\nmismatches = 7\n",
    "words = 4096\nrecorded_cycles = 4080\n",
    "recorded_cycles = 0\nmismatches = 0\n",
    "",
])
def test_bad_simulation_fails(text):
    with pytest.raises(FlowError):
        dwa_power.simulation_figures(text)


# COMPARATOR WORDS
def test_read_words_known_answer(tmp_path):
    path = tmp_path / "words.mem"
    path.write_text("// a comment\n0f\n\n1F // five\nff\n")
    assert dwa_power.read_words(path) == [0x0F, 0x1F, 0xFF]


@pytest.mark.parametrize("text", ["", "// only a comment\n", "0f\nzz\n", "0f\n1ff\n"])
def test_missing_or_garbled_words_fail(tmp_path, text):
    path = tmp_path / "words.mem"
    path.write_text(text)
    with pytest.raises(FlowError):
        dwa_power.read_words(path)


def test_missing_words_file_fails(tmp_path):
    with pytest.raises(FlowError):
        dwa_power.read_words(tmp_path / "none.mem")


def test_committed_words_are_the_generator_output(tmp_path):
    fresh = tmp_path / "dwa_words.mem"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "dwa_words.py"), str(fresh)], check=True)
    assert fresh.read_text() == WORDS.read_text()


def test_words_carry_the_minus_3_dbfs_sine():
    words = np.array(dwa_power.read_words(WORDS))
    assert len(words) == 4096
    # every word is a thermometer d1 upwards, as the ideal comparators give
    assert np.all((words & (words + 1)) == 0)
    codes = np.array([bin(word).count("1") for word in words])
    v = loop.VREF * (codes / 4 - 1)
    n = np.arange(len(v))
    phase = 2 * np.pi * 65 * n / 2 ** 16
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(len(v))])
    sine, cosine, offset = np.linalg.lstsq(basis, v, rcond=None)[0]
    assert sine == pytest.approx(loop.VREF * 10 ** (-3 / 20), rel=0.02)
    assert abs(cosine) < 0.01
    assert abs(offset) < 0.01


# POWER BENCH
def test_power_figures_add_up():
    assert modulator.power_figures(410.0, 8.25) == {"analog_uw": 410.0, "logic_uw": 8.25,
                                                    "total_uw": 418.25}


def bench_env(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* no subcircuits\n")
    return {"vdd": 1.2, "vrefp": 0.9, "vrefn": 0.3, "vcm": 0.6, "header": "header.lib",
            "netlist": str(netlist), "dir": tmp_path}


def test_power_bench_prints_the_sum(tmp_path, monkeypatch):
    def transient(env, lines, name):
        (env["dir"] / f"{name}.log").write_text("analog_uw = 410.5\n")
        return 12.0

    monkeypatch.setattr(dwa_power, "logic_power_uw", lambda workdir: 8.25)
    monkeypatch.setattr(modulator, "run_ngspice", transient)
    result = modulator.power(bench_env(tmp_path))
    assert result["analog_uw"] == 410.5
    assert result["logic_uw"] == 8.25
    assert result["total_uw"] == 418.75


def test_power_bench_fails_without_the_logic(tmp_path, monkeypatch):
    transients = []

    def no_logic(workdir):
        raise FlowError("build/dwa_flow/results/ihp-sg13g2/dwa/base/6_final.v is missing or empty")

    monkeypatch.setattr(dwa_power, "logic_power_uw", no_logic)
    monkeypatch.setattr(modulator, "run_ngspice", lambda *args: transients.append(args))
    with pytest.raises(SystemExit) as stop:
        modulator.power(bench_env(tmp_path))
    assert stop.value.code not in (0, None)
    assert not transients
