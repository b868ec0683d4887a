#!/usr/bin/env python3
"""Search length from the Icarus bench of the logic with behavioural comparators."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic_power import RTL  # noqa: E402


def main():
    with tempfile.TemporaryDirectory() as folder:
        build = Path(folder) / "adc6_logic_tb.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "adc6_logic_tb", "-o", str(build), *map(str, RTL),
                                   str(ROOT / "tests/logic/adc6_logic_tb.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            sys.exit(f"logic: iverilog failed\n{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, cwd=folder)
    cycles = re.search(r"^cal_cycles = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not cycles:
        sys.exit(f"logic: the bench failed or printed no cycle count\n{run.stdout[-3000:]}{run.stderr[-2000:]}")
    print(f"cal_cycles = {cycles[1]}")


if __name__ == "__main__":
    main()
