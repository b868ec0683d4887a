#!/usr/bin/env python3
"""Power bench: adc6_core converting a sine on transistors, plus the logic.

The core runs with every trim code at 32, cal and skip low, and the encoder in
d_cosim (the converter bench's preset run). Trim codes move only the bank capacitance of each comparator, which
is a small part of its load, so the analog power does not depend on them to
first order. The logic is synthesised onto the kit's cells with yosys and its
power comes from OpenSTA, with each comparator input toggling as often as it
did in the transistor run.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
from measure.power import supply_power  # noqa: E402
from measure.waves import MeasureError, rising_edges  # noqa: E402

CYCLES = 12
SKIPPED = 4
LIBERTY = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def analog(env, folder):
    period = converter.PERIOD
    frequency = converter.SINE_PERIODS / (converter.SINE_SAMPLES * period)
    amplitude = 0.4 - 0.5 * 0.0125
    sources = [f"vip ip 0 sin(0.6 {amplitude / 2:.6g} {frequency:.6g})",
               f"vin in 0 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g})"]
    # the kit inverters that stand for the logic's output stage get a supply of their own
    table = converter.preset_run(env, folder, [32] * 14, "power", sources, CYCLES, currents=("vpwr", "vrp", "vrn"),
                                 driver_supply="vlogic")
    comparators = [f"co{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]
    start = converter.RESET_RELEASE + SKIPPED * period
    stop = converter.RESET_RELEASE + CYCLES * period
    watts = supply_power(table, {"vpwr": env["vdd"], "vrp": env["vrefp"], "vrn": env["vrefn"]}, start, stop)
    toggles = {}
    for name in comparators:
        up = [t for t in rising_edges(table, name, env["vdd"] / 2) if start <= t <= stop]
        toggles[name] = 2 * len(up) / ((stop - start) / period)
    return watts, toggles


def logic(folder, toggles):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "adc6_logic_syn.v"
    sources = " ".join(str(ROOT / path) for path in converter.RTL)
    script = (f"read_slang {sources} --top adc6_logic; synth -top adc6_logic -flatten; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; write_verilog -noattr -noexpr {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or not netlist.exists():
        converter.fail(f"yosys failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    lines = [f"read_liberty {LIBERTY}", f"read_verilog {netlist}", "link_design adc6_logic",
             f"create_clock -name clkd -period {converter.PERIOD * 1e9:.4g} [get_ports clkd]",
             "set_power_activity -input_ports [get_ports rst_n] -activity 0"]
    for name, activity in toggles.items():
        port = f"coarse[{name[2:]}]" if name.startswith("co") else f"fine[{name[2:]}]"
        lines.append(f"set_power_activity -input_ports [get_ports {{{port}}}] -activity {activity:.4f}")
    lines.append("report_power -digits 6")
    (folder / "power.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"], capture_output=True, text=True, cwd=folder)
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        converter.fail(f"OpenSTA failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] == "Total" and len(words) >= 5:
            try:
                return float(words[4])
            except ValueError:
                break
    converter.fail("OpenSTA printed no total power")


def main():
    env = converter.environment()
    folder = env["folder"]
    core, toggles = analog(env, folder / "analog")
    gates = logic(folder / "logic", toggles)
    print("power: comparator output toggles a cycle " + " ".join(f"{k}={v:.2f}" for k, v in toggles.items()))
    print(f"analog_mw = {core * 1e3:.4f}")
    print(f"logic_mw = {gates * 1e3:.4f}")
    print(f"power_mw = {(core + gates) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        converter.fail(str(error))
