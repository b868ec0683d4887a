#!/usr/bin/env python3
"""Whole-converter bench: adc6 on transistors with its logic in d_cosim.

The trim codes come from the searches of this corner: each coarse comparator's
in its own lean deck (benches/coarse_search.sp) and the fine comparators' in
one deck of the whole fine section (benches/fine_search.sp), all in parallel.
adc6_core (benches/core_run.sp) then converts the 64 static levels and, at the
typical corner, a sine, in parallel chunks loaded with those codes.
"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.adc import (CODES, code_centre, ideal_code, logic_level, missing_codes, read_code,  # noqa: E402
                         residue_gain, slope, worst_code_error)
from measure.waves import MeasureError, falling_edges, read_wrdata, rising_edges, value_at  # noqa: E402

PERIOD = 5e-9
RELEASE = 2.5e-9
SEARCH_CYCLES = 13
SINE_SAMPLES = 33
SINE_PERIODS = 2
LEVEL_CHUNKS = 4
SINE_CHUNKS = 2
WARMUP_CYCLES = 2
# ngspice's own transient tolerance, which d_cosim devices would otherwise cut to 1
XTRTOL = 7
LEVELS_ABOVE = ["circuits/coarse_slice.spice", "circuits/fine_slice.spice", "circuits/adc6_core.spice"]
DECKS = ["benches/coarse_search.sp", "benches/fine_search.sp", "benches/core_run.sp"]
RTL = ["rtl/clock_gate.sv", "rtl/sar_trim.sv", "rtl/cal_search.sv", "rtl/encoder.sv", "rtl/adc6_logic.sv"]
CORE_WAVES = ["clk", "vinp", "vinn", "busp", "busn", "top", "clkf", "resp", "resn"] + \
    [f"d{b}" for b in range(6)] + [f"k{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)] + \
    ["clkc", "gate4p", "gate4n", "i_vpwr", "i_vrp", "i_vrn"]
FINE_WAVES = ["busp", "busn", "resp", "resn", "top", "clkf", "sel0", "sel1", "sel2", "sel3", "skip"]
NAMES = [f"c{i}" for i in range(1, 8)] + [f"f{j}" for j in range(1, 8)]


class Search(NamedTuple):
    """What one search deck returns: its trim codes, the CPU seconds of its ngspice run, the
    residue gain measured in it (fine deck only) and the clock cycles it simulated."""
    codes: list
    seconds: float
    residue_gain: float | None
    cycles: int


def fail(message):
    print(f"converter: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefp": float(os.environ.get("SIGNOFF_VREFP", "0.8")),
            "vrefn": float(os.environ.get("SIGNOFF_VREFN", "0.4")),
        }
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete: {error}")


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def kit_cells(folder, netlist):
    """Kit cells that the decks and the levels above the leaves use and the netlist lacks."""
    defined = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    used = set()
    for path in LEVELS_ABOVE + DECKS:
        for line in (ROOT / path).read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower().startswith("x") and words[-1].lower().startswith("sg13g2_"):
                used.add(words[-1].lower())
    missing = sorted(used - defined)
    blocks, keep = [], False
    library = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for line in library.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in missing
        if keep:
            blocks.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    found = {line.split()[1].lower() for line in blocks if line.lower().startswith(".subckt")}
    if found != set(missing):
        fail(f"kit cells not found: {sorted(set(missing) - found)}")
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def prepare(env, folder, stimulus):
    """A run folder with setup.spice, stimulus.spice and .spiceinit for one deck."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = [env["header"], env["netlist"], env["kit_cells"]] + [ROOT / path for path in LEVELS_ABOVE]
    (folder / "setup.spice").write_text(
        "".join(f".include {path}\n" for path in includes)
        + ".option method=gear reltol=1e-3 klu noopiter gminsteps=0 noinit\n")
    (folder / "stimulus.spice").write_text("\n".join(stimulus) + "\n")
    osdi = kit() / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + f"set xtrtol={XTRTOL}\n"
        + "".join(f"osdi {osdi / model}\n" for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]))


def run_deck(folder, deck):
    """Runs one deck in its folder; returns the log and the CPU seconds that ngspice used.

    No wall-clock limit of its own: the bench's time-out in signoff/adc6.toml ends a hung run."""
    log = folder / "run.log"
    with open(log, "w") as stream:
        # the run folder's .spiceinit must win over the one that signoff points ngspice to
        process = Timed(["ngspice", "-b", str(ROOT / deck)], cwd=folder, stdout=stream,
                        stderr=subprocess.STDOUT, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        process.wait()
    text = log.read_text(errors="replace")
    if f"Override trtol to {XTRTOL}" not in text:
        fail(f"{folder.name} did not take xtrtol = {XTRTOL} from its .spiceinit")
    if process.returncode != 0 or "simulation interrupted" in text or "Transient solution failed" in text:
        tail = "\n".join(text.splitlines()[-20:])
        fail(f"{folder.name} failed (exit {process.returncode}); log tail:\n{tail}")
    return text, process.cpu_seconds


class Timed(subprocess.Popen):
    """Popen that keeps the CPU time of its finished child."""

    cpu_seconds = None

    def _try_wait(self, wait_flags):
        pid, status, usage = os.wait4(self.pid, wait_flags)
        if pid == self.pid:
            self.cpu_seconds = usage.ru_utime + usage.ru_stime
        return pid, status


def compile_logic(folder, top, sources, parameters=()):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    arguments = [f"-P{top}.{name}={value}" for name, value in parameters]
    done = subprocess.run(["iverilog", "-g2012", "-s", top, *arguments, "-o", str(target)]
                          + [str(ROOT / s) for s in sources], capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"iverilog failed for {top}:\n{done.stderr}")
    return target


def measured(log, name):
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    fail(f"measure {name} is missing from the log")


def code_from_bits(log, names, vdd):
    """A trim code from the final levels of its six lines, bit 0 first."""
    code = 0
    for bit, name in enumerate(names):
        try:
            code |= logic_level(measured(log, name), vdd) << bit
        except MeasureError as error:
            fail(f"trim line {name}: {error}")
    return code


def run_length(cycles):
    """Reset release and run length; the clock's rising edges lie at whole periods."""
    stop = cycles * PERIOD
    return [f".param release={RELEASE:.6g} tstop={stop:.6g} tread={stop - 0.5 * PERIOD:.6g}",
            ".csparam tstop=tstop", ".csparam tread=tread"]


def coarse_search(env, folder, index):
    """Coarse comparator index (1..7) searched in its own lean deck."""
    unit = index - 1
    compile_logic(folder, "unit_search_cosim", RTL + ["benches/cosim/unit_search_cosim.sv"], [("UNIT", unit)])
    (folder / "unit_search_cosim.vvp").rename(folder / "search.vvp")
    cycles = 4 + SEARCH_CYCLES + 1
    prepare(env, folder, [f".param slice={index}"] + run_length(cycles))
    log, seconds = run_deck(folder, "benches/coarse_search.sp")
    return Search([code_from_bits(log, [f"code{b}" for b in range(6)], env["vdd"])], seconds, None, cycles)


def fine_search(env, folder):
    """The seven fine comparators searched in sequence on the whole fine section."""
    compile_logic(folder, "fine_search_cosim", RTL + ["benches/cosim/fine_search_cosim.sv"])
    (folder / "fine_search_cosim.vvp").rename(folder / "search.vvp")
    cycles = 4 + 7 * SEARCH_CYCLES + 2
    prepare(env, folder, run_length(cycles))
    log, seconds = run_deck(folder, "benches/fine_search.sp")
    codes = [code_from_bits(log, [f"code{j}_{b}" for b in range(6)], env["vdd"]) for j in range(1, 8)]
    table = read_wrdata(folder / "waves.txt", FINE_WAVES)
    points = []
    for instant, strobe in conversions(env, table, 4 * PERIOD):
        vin = value_at(table, "busp", instant) - value_at(table, "busn", instant)
        points.append((vin, 4, value_at(table, "resp", strobe) - value_at(table, "resn", strobe)))
    return Search(codes, seconds, residue_gain(points), cycles)


def conversions(env, table, start):
    """(sampling instant, fine strobe) of every conversion after start.

    The strobe is taken where clkf passes a tenth of the supply, before the fine
    comparators' tails turn on and kick the residue.
    """
    instants = [t for t in falling_edges(table, "top", env["vdd"] / 2) if t >= start]
    strobes = rising_edges(table, "clkf", 0.1 * env["vdd"])
    pairs = []
    for instant in instants:
        after = [t for t in strobes if instant < t < instant + PERIOD]
        if after:
            pairs.append((instant, after[0]))
    return pairs


def core_run(env, folder, codes, sources, cycles):
    """adc6_core from given codes with the encoder in d_cosim; returns its waves and CPU seconds."""
    compile_logic(folder, "encoder_cosim", ["rtl/encoder.sv", "benches/cosim/encoder_cosim.sv"])
    (folder / "encoder_cosim.vvp").rename(folder / "encoder.vvp")
    settings = [f".param code_{name}={code}" for name, code in zip(NAMES, codes)]
    prepare(env, folder, sources + settings + run_length(cycles))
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
    """Static levels at code centres, each applied after a sampling instant and held one cycle."""
    first = WARMUP_CYCLES * PERIOD
    # each next level arrives 1.5 ns after a rising edge, once the sample is taken, and
    # differs from the last by one code, so the bus settles long before the next sample
    points = [(0.0, code_centre(levels[0]))]
    for index, code in enumerate(levels[1:], 1):
        at = first + (index - 1) * PERIOD + 1.5e-9
        points += [(at - 50e-12, points[-1][1]), (at, code_centre(code))]
    sources = [f"vip ip 0 pwl({' '.join(f'{t:.6g} {0.6 + v / 2:.6g}' for t, v in points)})",
               f"vin in 0 pwl({' '.join(f'{t:.6g} {0.6 - v / 2:.6g}' for t, v in points)})"]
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
    return [code_centre(code) for code in levels], got, residues, gates, seconds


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


def in_parallel(jobs):
    workers = min(len(jobs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


def search(env, folder):
    """Trim codes of this corner, with the CPU seconds, the fine deck's residue gain and the
    clock cycles simulated on transistors (the seven coarse decks and the fine deck together)."""
    jobs = [lambda index=index: coarse_search(env, folder / f"coarse{index}", index) for index in range(1, 8)]
    jobs.append(lambda: fine_search(env, folder / "fine"))
    results = in_parallel(jobs)
    codes = [code for result in results for code in result.codes]
    return Search(codes, sum(result.seconds for result in results), results[7].residue_gain,
                  sum(result.cycles for result in results))


def main():
    env = environment()
    folder = env["folder"]
    env["kit_cells"] = kit_cells(folder, env["netlist"])
    typical = env["corner"] == "typical"
    if not typical and "--corners" not in sys.argv[1:] + os.environ.get("CONVERTER_ARGS", "").split():
        fail(f"not run at the {env['corner']} corner yet; make converter-corners runs it")

    codes, search_seconds, fine_gain, search_cycles = search(env, folder / "search")
    print("converter: trim codes " + " ".join(f"{name}:{code}" for name, code in zip(NAMES, codes)))

    jobs = []
    size = CODES // LEVEL_CHUNKS
    for chunk in range(LEVEL_CHUNKS):
        levels = list(range(chunk * size, (chunk + 1) * size))
        jobs.append(lambda chunk=chunk, levels=levels: levels_chunk(env, folder / f"levels{chunk}", codes, levels))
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
    if typical:
        sine_inputs, sine_codes, sine_seconds = [], [], 0.0
        for chunk_inputs, chunk_codes, seconds in results[LEVEL_CHUNKS:]:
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
    print(f"residue_gain = {residue_gain(residues):.4f}")
    print(f"search_residue_gain = {fine_gain:.4f}")
    print(f"coarse_attenuation = {slope(gates):.4f}")
    print(f"search_cycles = {search_cycles}")
    print(f"cpu_search_s = {search_seconds:.1f}")
    print(f"cpu_levels_s = {level_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
