import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("sar_trim.sv", "cal_search.sv", "encoder.sv", "adc6_logic.sv")]
BENCHES = ROOT / "tests" / "logic"


def run_bench(tmp_path, top):
    build = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(build), *map(str, RTL), str(BENCHES / f"{top}.sv")],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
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


def test_logic_synthesises_without_latches(tmp_path):
    script = "read_slang {}; hierarchy -top adc6_logic; synth -top adc6_logic; check -assert; stat".format(
        " ".join(map(str, RTL)))
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-4000:]
    statistics = log[log.rindex("Printing statistics"):]
    assert re.search(r"\$_DFF", statistics), statistics
    assert not re.search(r"latch", statistics, re.I), statistics
