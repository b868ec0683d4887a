#!/usr/bin/env python3
"""Whole-converter bench: adc6 on transistors with its logic in d_cosim.

The trim codes come from the core's own search at this corner, run on adc6_core
(benches/core_search.sp) in two decks at once: the coarse comparators in one, and
the fine ones in the other with the coarse codes held. adc6_core
(benches/core_run.sp) then converts the 64 static levels, the DC inputs near
coarse thresholds 4 and 7 and, at the typical corner, a sine, in parallel chunks
loaded with those codes.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import (NAMES, PERIOD, RTL, SEARCH_CYCLES, code_from_bits, conversions, compile_logic,  # noqa: E402
                   environment, fail, in_parallel, kit_cells, measured, prepare, run_deck,
                   run_length)
from measure.adc import (CODES, code_centre, ideal_code, missing_codes, read_code, residue_gain,  # noqa: E402
                         slope, worst_code_error)
from measure.waves import MeasureError, read_wrdata, rising_edges, value_at  # noqa: E402

SINE_SAMPLES = 33
SINE_PERIODS = 2
LEVEL_CHUNKS = 4
SINE_CHUNKS = 2
WARMUP_CYCLES = 2
# a comparator still deciding at the coarse deadline counts as not fired: 0 V (coarse 4,
# where a regulated buck's error sits) and just below +300 mV (coarse 7)
NEAR_THRESHOLDS = [-40e-6, -10e-6, -1e-6, 1e-6, 10e-6, 40e-6, 0.3 - 40e-6, 0.3 - 10e-6, 0.3 - 1e-6]
CORE_WAVES = ["clk", "vinp", "vinn", "busp", "busn", "top", "clkf", "resp", "resn"] + \
    [f"d{b}" for b in range(6)] + [f"k{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)] + \
    ["clkc", "gate4p", "gate4n", "i_vpwr", "i_vrp", "i_vrn"]


def stepping():
    """Operating-point options for adc6_core: gmin stepping before source stepping. Source
    stepping straight away leaves the ladder's rppd nodes singular with slow devices, and with
    the extracted comparator it ended one typical run at a NaN operating point."""
    return ""


def core_run(env, folder, codes, sources, cycles):
    """adc6_core from given codes with the encoder in d_cosim; returns its waves and CPU seconds."""
    compile_logic(folder, "encoder_cosim", ["rtl/encoder.sv", "benches/cosim/encoder_cosim.sv"])
    (folder / "encoder_cosim.vvp").rename(folder / "encoder.vvp")
    settings = [f".param code_{name}={code}" for name, code in zip(NAMES, codes)]
    prepare(env, folder, sources + settings + run_length(cycles), stepping())
    _, seconds = run_deck(folder, "benches/core_run.sp")
    return read_wrdata(folder / "waves.txt", CORE_WAVES), seconds


def codes_after(env, table, instants):
    """Code of each sample, read from the registered output mid-way through the next cycle."""
    names = [f"d{b}" for b in range(5, -1, -1)]
    codes = []
    for instant in instants:
        edge = math.floor(instant / PERIOD) * PERIOD
        codes.append(read_code(table, names, edge + 1.5 * PERIOD, env["vdd"]))
    return codes


def levels_chunk(env, folder, codes, levels):
    """Static input levels (volts), each applied after a sampling instant and held one cycle."""
    first = WARMUP_CYCLES * PERIOD
    # each next level arrives 1.5 ns after a rising edge, once the sample is taken, so the
    # bus has the rest of the cycle and the track window to settle
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        at = first + (index - 1) * PERIOD + 1.5e-9
        points += [(at - 50e-12, points[-1][1]), (at, level)]
    sources = [f"vip ip 0 pwl({' '.join(f'{t:.6g} {0.6 + v / 2:.9g}' for t, v in points)})",
               f"vin in 0 pwl({' '.join(f'{t:.6g} {0.6 - v / 2:.9g}' for t, v in points)})"]
    table, seconds = core_run(env, folder, codes, sources, WARMUP_CYCLES + len(levels) + 1)
    samples = conversions(env, table, first - 0.5 * PERIOD)[:len(levels)]
    if len(samples) != len(levels):
        fail(f"{len(samples)} samples for {len(levels)} levels in {folder.name}")
    got = codes_after(env, table, [instant for instant, _ in samples])
    residues, gates = [], []
    coarse_strobes = rising_edges(table, "clkc", 0.1 * env["vdd"])
    for instant, strobe in samples:
        vin = value_at(table, "busp", instant) - value_at(table, "busn", instant)
        k = sum(read_code(table, [f"k{i}"], strobe, env["vdd"]) for i in range(1, 8))
        residues.append((vin, k, value_at(table, "resp", strobe) - value_at(table, "resn", strobe)))
        # coarse comparator 4's gates at its strobe, inn on the p-side array
        coarse = [t for t in coarse_strobes if instant < t < strobe][0]
        gates.append((vin, value_at(table, "gate4n", coarse) - value_at(table, "gate4p", coarse)))
    return list(levels), got, residues, gates, seconds


def sine_chunk(env, folder, codes, first_sample, samples):
    """Samples first_sample.. of a coherent full-scale sine near fs/16."""
    frequency = SINE_PERIODS / (SINE_SAMPLES * PERIOD)
    amplitude = 0.4 - 0.5 * 0.0125
    start = WARMUP_CYCLES * PERIOD
    phase = 360.0 * frequency * (first_sample * PERIOD - start)
    sources = [f"vip ip 0 sin(0.6 {amplitude / 2:.6g} {frequency:.6g} 0 0 {phase:.6g})",
               f"vin in 0 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g} 0 0 {phase:.6g})"]
    table, seconds = core_run(env, folder, codes, sources, WARMUP_CYCLES + samples + 1)
    instants = [instant for instant, _ in conversions(env, table, start - 0.5 * PERIOD)][:samples]
    if len(instants) != samples:
        fail(f"{len(instants)} sine samples for {samples} in {folder.name}")
    inputs = [value_at(table, "vinp", t) - value_at(table, "vinn", t) for t in instants]
    return inputs, codes_after(env, table, instants), seconds


def core_search(env, folder, first, count, held=None):
    """count comparators of the core's own search sequence from first (numbered as sel), run
    on adc6_core as at power-up, with the comparators in held (number to code) kept at their
    codes. Returns the codes of all fourteen lines at the end, the time at which cal_done rose
    (a run of the whole sequence only, else None) and the CPU seconds."""
    held = held or {}
    mask = sum(1 << number for number in held)
    value = sum(code << (6 * number) for number, code in held.items())
    compile_logic(folder, "core_search_cosim", RTL + ["benches/cosim/core_search_cosim.sv"],
                  [("FIRST", first), ("HOLD", f"14'h{mask:04x}"), ("CODES", f"84'h{value:021x}")])
    (folder / "core_search_cosim.vvp").rename(folder / "logic.vvp")
    whole = first == 0 and count == len(NAMES)
    prepare(env, folder, run_length(4 + count * SEARCH_CYCLES + (12 if whole else 1)), stepping())
    log, seconds = run_deck(folder, "benches/core_search.sp")
    codes = [code_from_bits(log, [f"t{name}_{bit}" for bit in range(6)], env["vdd"]) for name in NAMES]
    return codes, measured(log, "done") if whole else None, seconds


def search_stage(env, folder):
    """Trim codes of this corner, the CPU seconds and the cycles simulated.

    Both halves of the core's own search run on adc6_core at once. The coarse comparators go
    first as at power-up, with the fine ones parked. The fine comparators follow in the other
    deck with coarse 1 to 4 held at code 0 and 5 to 7 at code 63, so that every fine
    calibration level falls in segment 4 whatever the coarse offsets. Lean decks, which miss
    the charge that the other slices and the cdac draw from the references and the loads that
    set clkgen's timing, found other codes (doc/design_notes.rst)."""
    coarse_hold = {number: 0 if number < 4 else 63 for number in range(7)}
    (coarse, _, coarse_seconds), (fine, _, fine_seconds) = in_parallel(
        [lambda: core_search(env, folder / "coarse", 0, 7),
         lambda: core_search(env, folder / "fine", 7, 7, coarse_hold)])
    cycles = 2 * (4 + 7 * SEARCH_CYCLES + 1)
    return coarse[:7] + fine[7:], coarse_seconds + fine_seconds, cycles


def main():
    env = environment()
    folder = env["folder"]
    env["kit_cells"] = kit_cells(folder, env["netlist"])
    typical = env["corner"] == "typical"

    # make converter-full: the core's whole search in one deck, as at power-up
    if os.environ.get("CONVERTER_FULL") == "1":
        codes, done, search_seconds = core_search(env, folder / "full", 0, len(NAMES))
        search_cycles = 4 + len(NAMES) * SEARCH_CYCLES + 12
        print(f"full_done_ns = {1e9 * done:.2f}")
    else:
        codes, search_seconds, search_cycles = search_stage(env, folder / "search")
    print("converter: trim codes " + " ".join(f"{name}:{code}" for name, code in zip(NAMES, codes)))

    jobs = []
    size = CODES // LEVEL_CHUNKS
    for chunk in range(LEVEL_CHUNKS):
        levels = [code_centre(code) for code in range(chunk * size, (chunk + 1) * size)]
        jobs.append(lambda chunk=chunk, levels=levels: levels_chunk(env, folder / f"levels{chunk}", codes, levels))
    jobs.append(lambda: levels_chunk(env, folder / "near", codes, NEAR_THRESHOLDS))
    if typical:
        size = math.ceil(SINE_SAMPLES / SINE_CHUNKS)
        for chunk in range(SINE_CHUNKS):
            first = chunk * size
            count = min(size, SINE_SAMPLES - first)
            jobs.append(lambda chunk=chunk, first=first, count=count:
                        sine_chunk(env, folder / f"sine{chunk}", codes, first, count))
    results = in_parallel(jobs)

    inputs, got, residues, gates, level_seconds = [], [], [], [], 0.0
    for chunk_inputs, chunk_codes, chunk_residues, chunk_gates, seconds in results[:LEVEL_CHUNKS]:
        inputs += chunk_inputs
        got += chunk_codes
        residues += chunk_residues
        gates += chunk_gates
        level_seconds += seconds
    print("converter: static levels (code centre mV, code)")
    for vin, code in sorted(zip(inputs, got)):
        print(f"converter:   {1000 * vin:8.2f} {code:3d}")
    near_inputs, near_codes, _, _, near_seconds = results[LEVEL_CHUNKS]
    level_seconds += near_seconds
    print("converter: dc inputs near coarse thresholds 4 and 7 (vin mV, code, ideal)")
    for vin, code in zip(near_inputs, near_codes):
        print(f"converter:   {1000 * vin:11.4f} {code:3d} {ideal_code(vin):3d}")
    if typical:
        sine_inputs, sine_codes, sine_seconds = [], [], 0.0
        for chunk_inputs, chunk_codes, seconds in results[LEVEL_CHUNKS + 1:]:
            sine_inputs += chunk_inputs
            sine_codes += chunk_codes
            sine_seconds += seconds
        print("converter: sine samples (vin mV, code, ideal)")
        for vin, code in zip(sine_inputs, sine_codes):
            print(f"converter:   {1000 * vin:8.2f} {code:3d} {ideal_code(vin):3d}")
        print(f"sine_error_lsb = {worst_code_error(sine_inputs, sine_codes)}")
        print(f"cpu_sine_s = {sine_seconds:.1f}")
    print(f"static_error_lsb = {worst_code_error(inputs, got)}")
    print(f"missing_codes = {missing_codes(got)}")
    print(f"near_error_lsb = {worst_code_error(near_inputs, near_codes)}")
    print(f"residue_gain = {residue_gain(residues):.4f}")
    print(f"coarse_attenuation = {slope(gates):.4f}")
    print(f"search_cycles = {search_cycles}")
    print(f"cpu_search_s = {search_seconds:.1f}")
    print(f"cpu_levels_s = {level_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
