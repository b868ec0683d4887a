#!/usr/bin/env python3
"""Power bench: adc6_core converting a sine on transistors, plus the logic.

The core runs benches/core_run.sp with every trim code at 32, cal and skip low
and the encoder in d_cosim. Trim codes move only the bank capacitance of each
comparator, so the analog power does not depend on them to first order. The
logic's power comes from its gate-level netlist in conversion, with each
comparator input toggling as often as it did in the transistor run.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
import decks  # noqa: E402
from logic_power import logic_power_mw  # noqa: E402
from measure.power import supply_power  # noqa: E402
from measure.waves import MeasureError, rising_edges  # noqa: E402

CYCLES = 12
SKIPPED = 4


def analog(env, folder):
    period = decks.PERIOD
    frequency = converter.SINE_PERIODS / (converter.SINE_SAMPLES * period)
    amplitude = 0.4 - 0.5 * 0.0125
    sources = [f"vip ip 0 sin(0.6 {amplitude / 2:.6g} {frequency:.6g})",
               f"vin in 0 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g})"]
    # one cycle past the window, so that its end lies inside the simulation
    table, seconds = converter.core_run(env, folder, [32] * 14, sources, CYCLES + 1)
    start = SKIPPED * period
    stop = CYCLES * period
    watts = supply_power(table, {"i_vpwr": env["vdd"], "i_vrp": env["vrefp"], "i_vrn": env["vrefn"]}, start, stop)
    toggles = {}
    for name in [f"k{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]:
        up = [t for t in rising_edges(table, name, env["vdd"] / 2) if start <= t <= stop]
        toggles[name.replace("k", "co")] = 2 * len(up) / ((stop - start) / period)
    return watts, toggles, seconds


def main():
    env = decks.environment()
    folder = env["folder"]
    env["kit_cells"] = decks.kit_cells(folder, env["netlist"])
    core, toggles, seconds = analog(env, folder / "analog")
    gates, _ = logic_power_mw(folder / "logic", toggles)
    print("power: comparator output toggles a cycle " + " ".join(f"{k}={v:.2f}" for k, v in toggles.items()))
    print(f"analog_mw = {core * 1e3:.4f}")
    print(f"logic_mw = {gates:.4f}")
    print(f"power_mw = {core * 1e3 + gates:.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        decks.fail(str(error))
