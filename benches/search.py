#!/usr/bin/env python3
"""Search bench: every comparator's threshold after its power-up search, input-referred.

The searches run as in the converter bench (benches/decks.py), and each deck goes on in the
same run, with cal low, to bisect every threshold on the input, so the thresholds belong to the
mismatch draw that the search trimmed.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import NAMES, PROBE_STEP, environment, fail, kit_cells, probe  # noqa: E402
from measure.search import bracket, threshold_from_trials, worst_comparator  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

# The probe closes each bracket to two steps of its source. Read at the pins, the inputs
# also carry up to a few tens of microvolts of kickback drop across the 100 ohm.
RESOLUTION = 4 * PROBE_STEP


def targets(env):
    span = env["vrefp"] - env["vrefn"]
    return [(i - 4) * span / 4 for i in range(1, 8)] + [j * span / 32 for j in range(1, 8)]


def threshold(name, trials):
    """A comparator's threshold, or, outside the probed window, the window edge that bounds it."""
    try:
        return threshold_from_trials(trials, RESOLUTION)
    except MeasureError as error:
        low, high = bracket(trials)
        if low is not None and high is not None:
            raise MeasureError(f"{name}: {error}") from None
        print(f"search: {name} {error}; its error is at least the printed one")
        return low if high is None else high


def main():
    env = environment()
    folder = env["folder"]
    env["kit_cells"] = kit_cells(folder, env["netlist"])
    sample = os.environ.get("SIGNOFF_SEED", "0")

    result = probe(env, folder / "search")
    values = [threshold(name, trials) for name, trials in zip(NAMES, result.trials)]
    errors = [value - target for value, target in zip(values, targets(env))]
    worst, _ = worst_comparator(errors)

    print("search: comparator, code, threshold mV, ideal mV, error mV, trials")
    for name, code, value, target, error, trials in zip(NAMES, result.search.codes, values,
                                                          targets(env), errors, result.trials):
        print(f"search:   {name} {code:3d} {1e3 * value:9.3f} {1e3 * target:8.2f} {1e3 * error:7.3f} {len(trials)}")
    print("search: codes " + " ".join(f"{name}:{code}" for name, code in zip(NAMES, result.search.codes)))
    print(f"threshold_error_mv = {1e3 * abs(errors[worst]):.3f}")
    for name, error in zip(NAMES, errors):
        print(f"error_{name}_mv = {1e3 * error:.3f}")
    print(f"mean_error_mv = {1e3 * sum(errors) / len(errors):.3f}")
    print(f"worst_comparator = {worst + 1}")
    print(f"sample = {sample}")
    print(f"search_residue_gain = {result.search.residue_gain:.4f}")
    print(f"cycles = {result.search.cycles}")
    print(f"cpu_coarse_s = {result.deck_seconds[0]:.1f}")
    print(f"cpu_fine_s = {result.deck_seconds[1]:.1f}")
    print(f"cpu_s = {result.search.seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
