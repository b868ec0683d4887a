"""Runs the ngspice decks of the converter and search benches: run folders, the logic in
d_cosim, and the trim searches.

The coarse comparators are searched side by side in one deck (benches/coarse_search.sp), each
with its own input, sampler, ladder and mux switches as a lean deck of its own would hold, on
one clock generator, and the capture bench shares that channel (benches/coarse_channel.sp).
The fine comparators are searched in sequence on one deck of the whole fine section
(benches/fine_search.sp). Both decks run in parallel, and either can go on to bisect every
threshold on the input after the search. Benches that simulate adc6_core
(benches/core_run.sp) use the same folders.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.adc import logic_level, residue_gain  # noqa: E402
from measure.search import sampled_trials  # noqa: E402
from measure.waves import MeasureError, falling_edges, read_wrdata, rising_edges, value_at  # noqa: E402

PERIOD = 5e-9
RELEASE = 2.5e-9
SEARCH_CYCLES = 13
# rising edges from time 0 to the one that loads a comparator's final code, for the first
# comparator of a sequence; cal falls on it
FIRST_SEARCH_END = 4 + SEARCH_CYCLES
# bisection trials a threshold and the half window in probe steps of 0.05 mV
TRIALS = 7
HALF = 128
PROBE_STEP = 50e-6
# the latched decisions stay valid until the next conversion clears them
READ_MARGIN = 0.3e-9
# ngspice's own transient tolerance, which d_cosim devices would otherwise cut to 1
XTRTOL = 7
LEVELS_ABOVE = ["circuits/coarse_slice.spice", "circuits/fine_slice.spice", "circuits/adc6_core.spice"]
DECKS = ["benches/coarse_search.sp", "benches/coarse_channel.sp", "benches/fine_search.sp", "benches/core_run.sp",
         "benches/core_search.sp", "benches/capture.sp"]
RTL = ["rtl/clock_gate.sv", "rtl/sar_trim.sv", "rtl/cal_search.sv", "rtl/encoder.sv", "rtl/adc6_logic.sv"]
PROBE = ["benches/cosim/threshold_probe.sv"]
COARSE_WAVES = ["top", "clk", "trial"] + [f"k{i}" for i in range(1, 8)] + \
    [f"{side}{i}" for i in range(1, 8) for side in ("vinp", "vinn")] + \
    [f"s{i}_{b}" for i in range(1, 8) for b in range(6)]
FINE_WAVES = ["busp", "busn", "resp", "resn", "top", "clkf", "clk", "vinp", "vinn", "trial",
              "probe0", "probe1", "probe2"] + [f"fo{j}" for j in range(1, 8)] + \
    [f"s{j}_{b}" for j in range(1, 8) for b in range(6)]
NAMES = [f"c{i}" for i in range(1, 8)] + [f"f{j}" for j in range(1, 8)]


class Search(NamedTuple):
    """What one search deck returns: its trim codes, the CPU seconds of its ngspice run, the
    residue gain measured in it (fine deck only) and the clock cycles it simulated."""
    codes: list
    seconds: float
    residue_gain: float | None
    cycles: int


class Probed(NamedTuple):
    """A search with its thresholds bisected afterwards in the same runs: the search, the
    (input, fired) trials of each comparator, coarse first, and the CPU seconds of the coarse
    and the fine deck."""
    search: Search
    trials: list
    deck_seconds: tuple


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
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


def prepare(env, folder, stimulus, stepping="noopiter gminsteps=0"):
    """A run folder with setup.spice, stimulus.spice and .spiceinit for one deck.

    stepping goes with the options: by default the operating point goes straight to source
    stepping, and an empty string leaves ngspice its gmin stepping first."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = [env["header"], env["netlist"], env["kit_cells"]] + [ROOT / path for path in LEVELS_ABOVE]
    (folder / "setup.spice").write_text(
        "".join(f".include {path}\n" for path in includes)
        + " ".join([".option method=gear reltol=1e-3 klu", stepping, "noinit"]).replace("  ", " ") + "\n")
    (folder / "stimulus.spice").write_text("\n".join(stimulus) + "\n")
    osdi = kit() / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + f"set xtrtol={XTRTOL}\n"
        + "".join(f"osdi {osdi / model}\n" for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]))


def run_deck(folder, deck, digital=True):
    """Runs one deck in its folder; returns the log and the CPU seconds that ngspice used.

    ngspice reports taking xtrtol only in a deck with event-driven devices, so a deck without
    them (digital False) is not checked for it. No wall-clock limit of its own: the bench's
    time-out in signoff/adc6.toml ends a hung run."""
    log = folder / "run.log"
    with open(log, "w") as stream:
        # the run folder's .spiceinit must win over the one that signoff points ngspice to
        process = Timed(["ngspice", "-b", str(ROOT / deck)], cwd=folder, stdout=stream,
                        stderr=subprocess.STDOUT, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        process.wait()
    text = log.read_text(errors="replace")
    if digital and f"Override trtol to {XTRTOL}" not in text:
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


def code_at(table, names, time, vdd):
    """A trim code from the levels of its six lines at one time, bit 0 first."""
    code = 0
    for bit, name in enumerate(names):
        try:
            code |= logic_level(value_at(table, name, time), vdd) << bit
        except MeasureError as error:
            fail(f"trim line {name}: {error}")
    return code


def run_length(cycles):
    """Reset release and run length; the clock's rising edges lie at whole periods."""
    stop = cycles * PERIOD
    return [f".param release={RELEASE:.6g} tstop={stop:.6g} tread={stop - 0.5 * PERIOD:.6g}",
            ".csparam tstop=tstop", ".csparam tread=tread"]


def search_length(end, thresholds, probe_edges):
    """Cycles to simulate and the stop time of a search deck whose last code loads on edge end.

    With thresholds the run goes on for probe_edges more edges, through the lead-in
    conversion and the bisections to the edge that reads the last decision."""
    if not thresholds:
        return end + 1, (end + 1) * PERIOD
    last = end + probe_edges
    return last, last * PERIOD + READ_MARGIN


def coarse_search(env, folder, thresholds):
    """The seven coarse comparators searched side by side, and with thresholds each bisected on
    its own input after a preset conversion."""
    compile_logic(folder, "coarse_search_cosim", RTL + PROBE + ["benches/cosim/coarse_search_cosim.sv"],
                  [("TRIALS", TRIALS), ("HALF", HALF)])
    (folder / "coarse_search_cosim.vvp").rename(folder / "search.vvp")
    # lead-in, then a preset and a trial for each step, the last trial read on the next edge
    cycles, stop = search_length(FIRST_SEARCH_END, thresholds, 2 * TRIALS + 1)
    # source stepping alone fails on these decks at the slow corner, where the ladders'
    # rppd stay singular, and gmin stepping with the decks' rshunt finds the operating
    # point at every corner
    prepare(env, folder, [f".param release={RELEASE:.6g} tstop={stop:.6g}", ".csparam tstop=tstop"], "")
    log, seconds = run_deck(folder, "benches/coarse_search.sp")
    if "out of step" in log:
        fail("the coarse channels' logic ran out of step")
    table = read_wrdata(folder / "waves.txt", COARSE_WAVES)
    read = stop - 0.5 * PERIOD
    codes = [code_at(table, [f"s{i}_{b}" for b in range(6)], read, env["vdd"]) for i in range(1, 8)]
    trials = []
    if thresholds:
        start = FIRST_SEARCH_END * PERIOD
        trials = [sampled_trials(table, env["vdd"], f"vinp{i}", f"vinn{i}", f"k{i}", start)
                  for i in range(1, 8)]
    return Search(codes, seconds, None, cycles), trials


def fine_search(env, folder, thresholds):
    """The seven fine comparators searched in sequence on the whole fine section, and with
    thresholds bisected in turn on the input at k = 4."""
    compile_logic(folder, "fine_search_cosim", RTL + PROBE + ["benches/cosim/fine_search_cosim.sv"],
                  [("TRIALS", TRIALS), ("HALF", HALF)])
    (folder / "fine_search_cosim.vvp").rename(folder / "search.vvp")
    end = FIRST_SEARCH_END + 6 * SEARCH_CYCLES
    # lead-in, then a trial every conversion in turn, the last one read on the next edge
    cycles, stop = search_length(end, thresholds, 7 * TRIALS + 2)
    prepare(env, folder, [f".param release={RELEASE:.6g} tstop={stop:.6g}", ".csparam tstop=tstop"], "")
    _, seconds = run_deck(folder, "benches/fine_search.sp")
    table = read_wrdata(folder / "waves.txt", FINE_WAVES)
    read = (end + 0.5) * PERIOD
    codes = [code_at(table, [f"s{j}_{b}" for b in range(6)], read, env["vdd"]) for j in range(1, 8)]
    points = []
    for instant, strobe in conversions(env, table, 4 * PERIOD):
        vin = value_at(table, "busp", instant) - value_at(table, "busn", instant)
        points.append((vin, 4, value_at(table, "resp", strobe) - value_at(table, "resn", strobe)))
    trials = []
    if thresholds:
        trials = [sampled_trials(table, env["vdd"], "vinp", "vinn", "fo{}", end * PERIOD, j)
                  for j in range(1, 8)]
    return Search(codes, seconds, residue_gain(points), cycles), trials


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


def in_parallel(jobs):
    workers = min(len(jobs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


def both(env, folder, thresholds):
    try:
        (coarse, coarse_trials), (fine, fine_trials) = in_parallel(
            [lambda: coarse_search(env, folder / "coarse", thresholds),
             lambda: fine_search(env, folder / "fine", thresholds)])
    except MeasureError as error:
        fail(str(error))
    search = Search(coarse.codes + fine.codes, coarse.seconds + fine.seconds, fine.residue_gain,
                    coarse.cycles + fine.cycles)
    return search, coarse_trials + fine_trials, (coarse.seconds, fine.seconds)


def search(env, folder):
    """Trim codes of this corner, with the CPU seconds, the fine deck's residue gain and the
    clock cycles simulated on transistors (the coarse and fine decks together)."""
    return both(env, folder, False)[0]


def probe(env, folder):
    """The search of this corner with every threshold bisected after it in the same runs."""
    return Probed(*both(env, folder, True))
