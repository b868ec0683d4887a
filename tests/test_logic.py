import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_power  # noqa: E402
from logic_power import RTL, LogicPowerError, logic_power_mw, parse_power  # noqa: E402

BENCHES = ROOT / "tests" / "logic"


def run_bench(tmp_path, top, parameters=()):
    build = tmp_path / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in parameters]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", *overrides, "-s", top, "-o", str(build), *map(str, RTL),
         str(BENCHES / f"{top}.sv")],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "ERROR" not in log and "FATAL" not in log, log

    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, log
    assert int(summary[1]) > 0 and int(summary[2]) == 0, log
    assert re.search(r"^PASS$", run.stdout, re.M), log
    return run.stdout, log


def test_sar_trim_alone(tmp_path):
    run_bench(tmp_path, "sar_trim_tb")


def test_logic_bench(tmp_path):
    output, log = run_bench(tmp_path, "adc6_logic_tb")

    cycles = re.search(r"^cal_cycles = (\d+)$", output, re.M)
    assert cycles and int(cycles[1]) <= 200, log
    unknown = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    assert unknown and int(unknown[1]) == 0, log


@pytest.mark.parametrize("first", [0, 7, 13])
def test_search_from_a_later_comparator(tmp_path, first):
    output, log = run_bench(tmp_path, "adc6_logic_first_tb", [("FIRST", first)])
    cycles = re.search(r"^cal_cycles = (\d+)$", output, re.M)
    assert cycles and int(cycles[1]) == 13 * (14 - first) + 6, log


def test_logic_synthesises_without_latches(tmp_path):
    liberty = logic_power.kit()["liberty"]
    script = "read_liberty -lib {}; read_slang {} --top adc6_logic; synth -top adc6_logic; check -assert; stat".format(
        liberty, " ".join(map(str, RTL)))
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, TMPDIR="/tmp"))
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-4000:]
    statistics = log[log.rindex("Printing statistics"):]
    assert re.search(r"\$_DFF", statistics), statistics
    assert not re.search(r"latch", statistics, re.I), statistics
    assert re.search(r"^\s+1\s+(\S+\s+)?sg13g2_lgcp_1$", statistics, re.M), statistics


# logic power

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.162774e-04 0.000000e+00 8.804982e-08 1.163655e-04  70.7%
Combinational        2.124404e-05 2.367777e-05 9.172276e-08 4.501353e-05  27.3%
Clock                3.244817e-06 0.000000e+00 4.231174e-10 3.245240e-06   2.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.407663e-04 2.367777e-05 1.801951e-07 1.646242e-04 100.0%
                            85.5%        14.4%         0.1%
"""


def rates(value):
    return {name: value for name in logic_power.INPUTS}


@pytest.fixture(scope="module")
def power_runs(tmp_path_factory):
    runs = {}
    for name, value, gate_open in (("gated", 0.5, False), ("open", 0.5, True),
                                   ("gated_still", 0.0, False), ("open_still", 0.0, True)):
        runs[name] = logic_power_mw(tmp_path_factory.mktemp(name), rates(value), gate_open)
    return runs


def test_power_report_known_answer():
    groups = parse_power(REPORT)
    assert groups["total"]["total"] == pytest.approx(1.646242e-04, rel=1e-9)
    assert groups["sequential"]["internal"] == pytest.approx(1.162774e-04, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total       ", "Sum         "),
    REPORT.replace("(Watts)", ""),
    REPORT.replace("1.646242e-04", "nan"),
    REPORT.replace("1.646242e-04", "3.292484e-04"),
    REPORT.replace("1.646242e-04", "0.000000e+00").replace("1.407663e-04", "0.000000e+00")
          .replace("2.367777e-05", "0.000000e+00").replace("1.801951e-07", "0.000000e+00"),
])
def test_power_report_garbled_fails(text):
    with pytest.raises(LogicPowerError):
        parse_power(text)


def test_logic_power_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "report", lambda folder, netlist, vcd: "")
    with pytest.raises(LogicPowerError):
        logic_power_mw(tmp_path, rates(0.5))


def test_logic_power_failing_tool_fails(tmp_path, monkeypatch):
    liberty = tmp_path / "broken.lib"
    liberty.write_text("library (broken) {\n")
    paths = logic_power.kit()
    monkeypatch.setattr(logic_power, "kit", lambda: {**paths, "liberty": liberty})
    with pytest.raises(LogicPowerError):
        logic_power_mw(tmp_path / "run", rates(0.5))


@pytest.mark.parametrize("toggles", [
    {name: 0.5 for name in logic_power.INPUTS[1:]},
    {**rates(0.5), "co8": 0.5},
    {**rates(0.5), "fo3": -0.1},
    {**rates(0.5), "co2": 2.5},
    {**rates(0.5), "fo7": float("nan")},
])
def test_logic_power_rejects_bad_toggles(tmp_path, toggles):
    with pytest.raises(ValueError):
        logic_power_mw(tmp_path, toggles)


def test_stimulus_meets_the_rates():
    toggles = {name: 0.25 * (index % 9) for index, name in enumerate(logic_power.INPUTS)}
    first, second = logic_power.stimulus(toggles)
    for bit, name in enumerate(logic_power.INPUTS):
        count = sum(word >> bit & 1 for word in first) + sum(word >> bit & 1 for word in second)
        assert count == round(toggles[name] * logic_power.CYCLES), name


def test_logic_power_gate_matters(power_runs):
    gated, gated_details = power_runs["gated"]
    held_open, open_details = power_runs["open"]
    assert gated_details["cal_cycles"] <= 200 and open_details["cal_cycles"] <= 200
    assert held_open > 5 * gated, (held_open, gated)


def test_logic_power_tracks_clocked_flops(power_runs):
    # with still inputs the sequential power is the clock load of the clocked flops
    still, details = power_runs["gated_still"]
    still_open, details_open = power_runs["open_still"]
    ratio = details_open["groups_mw"]["sequential"]["total"] / details["groups_mw"]["sequential"]["total"]
    expected = details["flops"] / details["ungated_flops"]
    assert 0.75 * expected < ratio < 1.33 * expected, (ratio, expected)
    assert power_runs["gated"][0] > still and power_runs["open"][0] > still_open
