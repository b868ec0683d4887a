#!/usr/bin/env python3
"""Capture bench: the overdrive beyond its own threshold from which each coarse comparator
sets its k before the clock generator's capture window closes, at trim code 32 with cal low.

The seven coarse channels of the search bench (benches/coarse_channel.sp) run side by side on
one clock generator (benches/capture.sp), without their ladders and mux switches. Every trial
level follows a preset conversion on the not-fired side. A grid of 30 mV steps brackets each
comparator's own and capture threshold, and three more decks, one after the other, fill both
brackets with finer grids down to 0.5 mV.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import stepping  # noqa: E402
from decks import PERIOD, READ_MARGIN, environment, fail, kit_cells, prepare, run_deck  # noqa: E402
from measure.capture import capture_brackets, conversion_decisions, overdrive, worst_overdrive  # noqa: E402
from measure.search import bracket  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

CHANNELS = range(1, 8)
WAVES = ["top", "clk", "clkc", "kl"] + [f"k{i}" for i in CHANNELS] + [f"f{i}" for i in CHANNELS] + \
    [f"{side}{i}" for i in CHANNELS for side in ("vinp", "vinn")]
WARMUP_CYCLES = 2
# each next level arrives 1.5 ns after a rising edge, once the sample is taken
LEVEL_DELAY = 1.5e-9
# levels around the nominal threshold, then the steps of the finer grids
COARSE_LEVELS = [n * 30e-3 for n in range(-3, 6)]
STEPS = [7.5e-3, 2.5e-3, 0.5e-3]
PRESET = -140e-3
# Read at the pins, the inputs carry up to about 0.2 mV of kickback drop across the 100 ohm
# with the 12 um comparator tail, so a bracket of two fine levels can read wider than the step.
RESOLUTION = STEPS[-1] + 0.3e-3
# a level repeated as a filler can fire in one deck and not in another when it lies on the
# threshold, so decisions that disagree within one finest step mark the threshold
SPREAD = STEPS[-1]
# a lower bound must still exceed any overdrive the specification could accept
LEAST_BOUND = 20e-3


def nominal(env, i):
    return (i - 4) * (env["vrefp"] - env["vrefn"]) / 4


def inputs(levels, presets):
    """PWL sources d1 to d7 for warm-up, then a preset and a trial per level."""
    sources = []
    for i, (trials, preset) in zip(CHANNELS, zip(levels, presets)):
        sequence = [preset] * WARMUP_CYCLES
        for level in trials:
            sequence += [preset, level]
        points = [(0.0, sequence[0])]
        for index, level in enumerate(sequence[1:]):
            at = index * PERIOD + LEVEL_DELAY
            points += [(at - 50e-12, points[-1][1]), (at, level)]
        words = " ".join(f"{t:.6g} {v:.9g}" for t, v in points)
        sources.append(f"vd{i} d{i} 0 pwl({words})")
    return sources


def run(env, folder, levels, presets):
    """One deck of the seven channels; returns each channel's trial (input, fired, k) and the
    CPU seconds."""
    count = len(levels[0])
    if any(len(trials) != count for trials in levels):
        fail(f"{folder.name}: channels with unequal numbers of levels")
    stop = (WARMUP_CYCLES + 2 * count) * PERIOD
    prepare(env, folder, inputs(levels, presets) + [f".param tstop={stop:.6g}", ".csparam tstop=tstop"],
            stepping())
    _, seconds = run_deck(folder, "benches/capture.sp", digital=False)
    table = read_wrdata(folder / "waves.txt", WAVES)
    trials = []
    for i in CHANNELS:
        decisions = conversion_decisions(table, env["vdd"], f"vinp{i}", f"vinn{i}", f"f{i}", f"k{i}",
                                         (WARMUP_CYCLES - 0.5) * PERIOD, READ_MARGIN)
        if len(decisions) != 2 * count:
            fail(f"{folder.name}: c{i} made {len(decisions)} conversions, not {2 * count}")
        fired = [vin for vin, fired, _ in decisions[0::2] if fired]
        if fired:
            fail(f"{folder.name}: c{i} fired on its preset at {1e3 * fired[0]:.2f} mV")
        trials.append(decisions[1::2])
    return trials, seconds


def interior(low, high, step):
    """Levels a step apart strictly between two inputs already tried."""
    steps = round((high - low) / step)
    return [low + n * step for n in range(1, steps)]


def finer(decisions, step):
    """Levels a step apart inside a channel's own and capture brackets so far."""
    low, high = bracket([(vin, fired) for vin, fired, _ in decisions], SPREAD)
    if low is None or high is None:
        raise MeasureError("the own threshold lies outside the coarse grid")
    levels = interior(low, high, step)
    clear, captured = capture_brackets([(vin, k) for vin, _, k in decisions])
    if captured is not None and clear is not None and (clear, captured) != (low, high):
        levels += interior(clear, captured, step)
    return levels


def padded(levels, fillers):
    """Every channel's list filled to the longest from its filler levels in turn, so that the
    channels of one deck convert in step."""
    count = max(len(trials) for trials in levels)
    return [trials + [filler[n % len(filler)] for n in range(count - len(trials))]
            for trials, filler in zip(levels, fillers)], count


def main():
    env = environment()
    folder = env["folder"]
    env["kit_cells"] = kit_cells(folder, env["netlist"])
    centres = [nominal(env, i) for i in CHANNELS]
    presets = [centre + PRESET for centre in centres]

    # coarse grid
    coarse = [[centre + level for level in COARSE_LEVELS] for centre in centres]
    trials, seconds = run(env, folder / "grid0", coarse, presets)
    costs = [seconds]

    # finer grids
    for number, step in enumerate(STEPS, 1):
        try:
            levels = [finer(decisions, step) for decisions in trials]
        except MeasureError as error:
            fail(str(error))
        levels, count = padded(levels, [grid or [top[-1]] for grid, top in zip(levels, coarse)])
        if not count:
            continue
        fine, seconds = run(env, folder / f"grid{number}", levels, presets)
        trials = [a + b for a, b in zip(trials, fine)]
        costs.append(seconds)

    results = []
    for i, decisions in zip(CHANNELS, trials):
        try:
            results.append(overdrive(decisions, RESOLUTION, SPREAD))
            clear, captured = capture_brackets([(vin, k) for vin, _, k in decisions])
        except MeasureError as error:
            fail(f"c{i}: {error}")
        if captured is not None and clear is not None and captured - clear > RESOLUTION:
            fail(f"c{i}: capture bracket of {1e3 * (captured - clear):.3f} mV is wider than "
                 f"{1e3 * RESOLUTION:.3f} mV")
    figures = [value for value, _, _ in results]
    worst, value = worst_overdrive(figures)

    print("capture: comparator, own threshold mV, capture threshold mV, overdrive mV, trials")
    for i, (value_i, own_i, capture_i), decisions in zip(CHANNELS, results, trials):
        shown = f"{1e3 * capture_i:9.2f}" if capture_i is not None else "     none"
        mark = ">=" if capture_i is None else "  "
        print(f"capture:   c{i} {1e3 * own_i:9.2f} {shown} {mark}{1e3 * value_i:7.2f} {len(decisions)}")
    uncaptured = [i for i, (_, _, capture_i) in zip(CHANNELS, results) if capture_i is None]
    for i in uncaptured:
        bound = results[i - 1][0]
        if bound < LEAST_BOUND:
            fail(f"c{i} set no k, but only {1e3 * bound:.2f} mV beyond its own threshold was tried")
        print(f"capture: c{i} set no k up to {1e3 * bound:.2f} mV beyond its own threshold; "
              f"overdrive_c{i}_mv is a lower bound")
    if worst + 1 in uncaptured:
        print("capture: overdrive_mv is a lower bound")
    print(f"overdrive_mv = {1e3 * value:.2f}")
    for i, (value_i, own_i, capture_i) in zip(CHANNELS, results):
        print(f"overdrive_c{i}_mv = {1e3 * value_i:.2f}")
    for i, (_, own_i, _) in zip(CHANNELS, results):
        print(f"own_threshold_c{i}_mv = {1e3 * own_i:.2f}")
    for i, (_, _, capture_i) in zip(CHANNELS, results):
        if capture_i is not None:
            print(f"capture_threshold_c{i}_mv = {1e3 * capture_i:.2f}")
    print(f"worst_comparator = {worst + 1}")
    print(f"uncaptured = {len(uncaptured)}")
    for number, seconds in enumerate(costs):
        print(f"cpu_grid{number}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(costs):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
