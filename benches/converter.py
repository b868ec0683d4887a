#!/usr/bin/env python3
"""Whole-converter bench: adc6_core on transistors with the logic in d_cosim.

The first run resets the core and lets its own search set the fourteen trim
codes. At the typical corner the same run then converts a sine. The 64 static
levels run afterwards in parallel chunks, each on a fresh core that starts from
the codes that this corner's search found, with only the encoder in d_cosim.
"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.adc import (CODES, code_centre, ideal_code, missing_codes, read_code,  # noqa: E402
                         residue_gain, worst_code_error)
from measure.waves import MeasureError, read_wrdata, rising_edges, value_at  # noqa: E402

PERIOD = 5e-9
RESET_RELEASE = 20e-9
SEARCH_CYCLES = 200
SINE_SAMPLES = 33
SINE_PERIODS = 2
LEVEL_CHUNKS = 8
SINE_CHUNKS = 4
WARMUP_CYCLES = 2
RTL = ["rtl/sar_trim.sv", "rtl/cal_search.sv", "rtl/encoder.sv", "rtl/adc6_logic.sv"]
LEVELS_ABOVE = ["circuits/coarse_slice.spice", "circuits/fine_slice.spice", "circuits/adc6_core.spice"]
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def trim_nets():
    """Core trim ports, in d_cosim output order (comparator n, bit 0 first)."""
    nets = []
    for n in range(14):
        prefix = f"tc{n + 1}" if n < 7 else f"tf{n - 6}"
        nets.extend(f"{prefix}_{bit}" for bit in range(6))
    return nets


def core_ports():
    words = ["vinp", "vinn", "refp", "refn", "clk", "clkd", "skip", "cal", "sel3", "sel2", "sel1", "sel0"]
    words += [f"co{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]
    for prefix in ["tc", "tf"]:
        for index in range(1, 8):
            words += [f"{prefix}{index}_{bit}" for bit in range(5, -1, -1)]
    return words + ["vpwr", "0"]


def wrap(words, indent="+ ", width=10):
    return "\n".join(indent + " ".join(words[k:k + width]) for k in range(0, len(words), width))


def kit_cells(folder, netlist):
    """Kit cells that the levels above the leaves and this bench use, and the netlist lacks.

    The netlist holds the leaf blocks with the kit cells that they use, so only the
    rest is copied out of the kit's library into the run folder.
    """
    defined = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    used = {"sg13g2_inv_1"}
    for path in LEVELS_ABOVE:
        for line in (ROOT / path).read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                last = [word for word in words if "=" not in word][-1].lower()
                if last.startswith("sg13g2_"):
                    used.add(last)
    missing = sorted(used - defined)
    blocks, keep = [], False
    for line in Path(STDCELLS).read_text().splitlines():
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


def preamble(env, title, folder, core=True, driver_supply="vpwr"):
    lines = [f"adc6 converter {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {kit_cells(folder, env['netlist'])}"]
    lines += [f".include {ROOT / path}" for path in LEVELS_ABOVE]
    lines += [
        ".option method=gear reltol=1e-3",
        "",
        "* supplies, references through 5 ohm and 1 nH",
        "* bench nets avoid the names of the corner's parameters (vdd, vrefp, vrefn)",
        "vpwr vpwr 0 {vdd}",
    ] + ([f"v{driver_supply} {driver_supply} 0 {{vdd}}"] if driver_supply != "vpwr" else []) + [
        "vrp rp0 0 {vrefp}",
        "lrp rp0 rp1 1n",
        "rrp rp1 refp 5",
        "vrn rn0 0 {vrefn}",
        "lrn rn0 rn1 1n",
        "rrn rn1 refn 5",
        "",
        "* clock through 50 ohm, 50 ps edges, 50% duty",
        f"vclk clks 0 pulse(0 {{vdd}} 0 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})",
        "rclk clks clk 50",
        "",
        "* the logic's outputs leave its bridges inverted and reach the core through one kit inverter each",
        ".subckt drive a y vpwr",
        f"xout y a {driver_supply} 0 sg13g2_inv_1",
        ".ends drive",
        "",
    ]
    if core:
        lines += ["* core", "xcore " + " ".join(core_ports()[:12]), wrap(core_ports()[12:]) + " adc6_core", ""]
    lines += [
        "* inputs through 100 ohm a side",
        "rip ip vinp 100",
        "rin in vinn 100",
    ]
    return lines


def bridges_in(reset):
    nets = ["clkd", "rst"] + [f"co{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]
    return [
        f"vrst rst 0 {reset}",
        "ainputs [" + " ".join(nets) + "]",
        "+ [" + " ".join("q_" + net for net in nets) + "] input_bridge",
        ".model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
    ], ["q_" + net for net in nets]


def bridges_out(driven, observed):
    """Inverting dac_bridges with set edges and a kit inverter onto each driven net.

    Observed outputs (the code word, cal_done) only go to a plain bridge, for measurement.
    """
    lines = []
    if driven:
        lines += ["aoutputs [" + " ".join("q_" + name for name in driven) + "]",
                  "+ [" + " ".join("b_" + name for name in driven) + "] output_bridge",
                  ".model output_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p"]
        lines += [f"xd_{name} b_{name} {name} vpwr drive" for name in driven]
    lines += ["aobserve [" + " ".join("q_" + name for name in observed) + "]",
              "+ [" + " ".join(observed) + "] observe_bridge",
              ".model observe_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"]
    return lines


def run_deck(folder, name, text, timeout_minutes=90):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
        f"osdi {osdi / model}\n" for model in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]))
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=timeout_minutes * 60, env=os.environ | {"ROOT": str(ROOT)})
        except subprocess.TimeoutExpired:
            fail(f"{name} ran past {timeout_minutes} minutes")
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "simulation interrupted" in text or "Transient solution failed" in text:
        tail = "\n".join(text.splitlines()[-20:])
        fail(f"{name} failed (exit {done.returncode}); log tail:\n{tail}")
    return text


def compile_logic(folder, top, sources):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)] + [str(ROOT / s) for s in sources],
                          capture_output=True, text=True)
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


def tap_pair(n):
    """Ladder taps that carry comparator n's ideal threshold (n = 0..6 coarse, 7..13 fine)."""
    if n < 7:
        step = 8 * (n + 1 - 4)
        return f"t{32 + step}", f"t{32 - step}"
    j = n - 6
    return f"t{32 + j}", f"t{32 - j}"


def search_stage(env, folder):
    """Fourteen sar_trim units on transistor copies of the slices, side by side.

    Each comparator has its own sampler and bus on its own ladder tap pair, and each
    fine comparator its own cdac, whose coarse inputs hold segment 4 as the trimmed
    coarse bank does during the fine search. All fourteen searches run at once,
    so the search takes 13 cycles instead of the core's 182.
    """
    vvp = compile_logic(folder, "search_cosim", ["rtl/sar_trim.sv", "benches/cosim/search_cosim.sv"])
    cycles = 17
    stop = RESET_RELEASE + cycles * PERIOD
    lines = preamble(env, "search stage", folder, core=False)
    lines += [
        "vip ip 0 0.6",
        "vin in 0 0.6",
        "",
        "* calibration mode throughout: cal high, ladder on",
        "vcalsrc s_cal 0 0",
        "xd_cal s_cal cal vpwr drive",
        "xicb calb cal vpwr 0 sg13g2_inv_2",
        "xlad refp refn cal calb t8 t16 t24 " + " ".join(f"t{t}" for t in range(25, 40)) + " t40 t48 t56 0 vpwr ladder",
        "xvcm vcm vpwr 0 vcm",
        "xclk clk skip done top topb trk trkb cnv cnvb clkc clkf clkd vpwr 0 clkgen",
        "xdn0 dlo fv1 fv2 fv3 fv4 vpwr 0 sg13g2_and4_1",
        "xdn1 dhi fv5 fv6 fv7 vpwr 0 sg13g2_and3_1",
        "xdn2 done dlo dhi vpwr 0 sg13g2_and2_1",
        "* coarse decisions of segment 4 for the fine slices' cdacs; valid follows the coarse strobe",
        "xvk vk clkc vpwr 0 sg13g2_buf_1",
        "",
    ]
    for n in range(14):
        high, low = tap_pair(n)
        lines.append(f"xs{n} vinp vinn {high} {low} cal bus{n}p bus{n}n vpwr 0 sampler")
        if n < 7:
            i = n + 1
            trims = " ".join(f"tc{i}_{b}" for b in range(5, -1, -1))
            lines.append(f"xc{i} bus{n}p bus{n}n refp refn vcm top topb trk trkb cnv cnvb clkc cal co{i} cn{i} cv{i} "
                         f"{trims} vpwr 0 coarse_slice i={i}")
        else:
            j = n - 6
            trims = " ".join(f"tf{j}_{b}" for b in range(5, -1, -1))
            fired = " ".join("vpwr" if i <= 4 else "0" for i in range(7, 0, -1))
            clear = " ".join("0" if i <= 4 else "vpwr" for i in range(7, 0, -1))
            lines.append(f"xcd{j} bus{n}p bus{n}n refp refn vcm top topb trk trkb cnv cnvb {fired} {clear} "
                         f"{' '.join(['vk'] * 7)} res{j}p res{j}n vpwr 0 cdac")
            lines.append(f"xf{j} res{j}p res{j}n clkf cal fo{j} fn{j} fv{j} {trims} vpwr 0 fine_slice j={j}")
    inputs, bridged = bridges_in(f"pwl(0 0 {RESET_RELEASE - 25e-12:.6g} 0 {RESET_RELEASE + 25e-12:.6g} {{vdd}})")
    lines += inputs
    driven = trim_nets() + ["skip"]
    observed = ["search_done"]
    lines += ["asearch [" + " ".join(bridged) + "]", "+ [" + " ".join("q_" + n for n in driven + observed) + "] null search_model",
              f'.model search_model d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=100p']
    lines += bridges_out(driven, observed)
    finals = "\n".join(f"meas tran final_{net} find v({net}) at={stop - 0.5 * PERIOD:.6g}" for net in trim_nets())
    lines += [
        "",
        ".control",
        "save " + " ".join(trim_nets() + ["search_done", "clk"]),
        f"tran 50p {stop:.6g} 0 500p",
        finals,
        "meas tran done_at when v(search_done)={vdd/2} rise=1",
        ".endc",
        ".end",
    ]
    text = "\n".join(lines).replace("{vdd/2}", f"{env['vdd'] / 2:.6g}") + "\n"
    log = run_deck(folder, "search", text)
    measured(log, "done_at")
    return read_codes(env, log)


def read_codes(env, log):
    codes = []
    for n in range(14):
        code = 0
        for bit in range(6):
            volts = measured(log, f"final_{trim_nets()[6 * n + bit]}")
            if 0.3 * env["vdd"] < volts < 0.7 * env["vdd"]:
                fail(f"trim line {trim_nets()[6 * n + bit]} sits at {volts:.3f} V")
            code |= (volts > env["vdd"] / 2) << bit
        codes.append(code)
    return codes


def search_and_sine(env, folder, with_sine):
    """The power-up search on the whole core, then (optionally) the sine."""
    vvp = compile_logic(folder, "adc6_logic_cosim",
                        RTL + ["benches/cosim/adc6_logic_cosim.sv"])
    search_end = RESET_RELEASE + SEARCH_CYCLES * PERIOD
    sine_start = search_end + WARMUP_CYCLES * PERIOD
    sine_end = sine_start + (SINE_SAMPLES + 3) * PERIOD
    stop = sine_end if with_sine else search_end + PERIOD
    frequency = SINE_PERIODS / (SINE_SAMPLES * PERIOD)
    amplitude = 0.4 - 0.5 * 0.0125
    driven = trim_nets() + ["sel0", "sel1", "sel2", "sel3", "cal", "skip"]
    observed = ["cal_done"] + [f"d{b}" for b in range(6)]
    outputs = driven + observed
    lines = preamble(env, "search and sine", folder)
    lines += [
        f"vip ip 0 sin(0.6 {amplitude / 2:.6g} {frequency:.6g} {sine_start:.6g})",
        f"vin in 0 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g} {sine_start:.6g})",
        "",
        "* logic in d_cosim: reset released at 20 ns",
    ]
    inputs, bridged = bridges_in(f"pwl(0 0 {RESET_RELEASE - 25e-12:.6g} 0 {RESET_RELEASE + 25e-12:.6g} {{vdd}})")
    lines += inputs
    lines += ["alogic [" + " ".join(bridged) + "]", "+ [" + " ".join("q_" + n for n in outputs) + "] null logic_model",
              f'.model logic_model d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=100p']
    lines += bridges_out(driven, observed)
    saved = ["clk", "vinp", "vinn", "cal_done", "xcore.top"] + [f"d{b}" for b in range(6)]
    finals = "\n".join(f"meas tran final_{net} find v({net}) at={search_end:.6g}" for net in trim_nets())
    lines += [
        "",
        ".control",
        "save " + " ".join(saved + trim_nets()),
        f"tran 50p {stop:.6g} 0 500p",
        "rusage totiter",
        finals,
        "meas tran done_at when v(cal_done)={vdd/2} rise=1",
        f"wrdata waves.txt " + " ".join(f"v({n})" for n in saved),
        ".endc",
        ".end",
    ]
    text = "\n".join(lines).replace("{vdd/2}", f"{env['vdd'] / 2:.6g}") + "\n"
    log = run_deck(folder, "search", text)
    codes = read_codes(env, log)
    done_at = measured(log, "done_at")
    cycles = math.ceil((done_at - RESET_RELEASE) / PERIOD)
    result = {"codes": codes, "cycles": cycles}
    if with_sine:
        table = read_wrdata(folder / "waves.txt", saved)
        result["sine"] = sine_error(env, table, sine_start, sine_end)
    return result


def sampling_instants(table, start, stop):
    """Falling edges of the top-plate phase between start and stop."""
    inverted = {"time": table["time"], "x": [-value for value in table["xcore.top"]]}
    level = -0.5 * max(table["xcore.top"])
    return [t for t in rising_edges(inverted, "x", level) if start <= t <= stop]


def codes_after(env, table, instants):
    """Code of each sample, read from the registered output mid-way through the next cycle."""
    names = [f"d{b}" for b in range(5, -1, -1)]
    codes = []
    for instant in instants:
        edge = math.floor(instant / PERIOD) * PERIOD
        codes.append(read_code(table, names, edge + 1.5 * PERIOD, env["vdd"]))
    return codes


def sine_error(env, table, start, stop):
    instants = sampling_instants(table, start, stop - 2 * PERIOD)
    if len(instants) < 32:
        fail(f"only {len(instants)} sine samples were taken")
    inputs = [value_at(table, "vinp", t) - value_at(table, "vinn", t) for t in instants]
    codes = codes_after(env, table, instants)
    print("converter: sine samples (vin mV, code, ideal)")
    for vin, code in zip(inputs, codes):
        print(f"converter:   {1000 * vin:8.2f} {code:3d} {ideal_code(vin):3d}")
    return worst_code_error(inputs, codes)


def preset_run(env, folder, codes, title, sources, cycles, currents=(), driver_supply="vpwr"):
    """adc6_core from given codes, cal and skip low, encoder in d_cosim; returns its waves.

    currents names sources whose currents are saved too, as columns of the same name.
    """
    vvp = compile_logic(folder, "encoder_cosim", ["rtl/encoder.sv", "benches/cosim/encoder_cosim.sv"])
    stop = RESET_RELEASE + cycles * PERIOD
    lines = preamble(env, title, folder, driver_supply=driver_supply) + sources + ["", "* trim codes found by this corner's search, cal low, skip low"]
    statics = {}
    for n, code in enumerate(codes):
        for bit in range(6):
            statics[trim_nets()[6 * n + bit]] = (code >> bit) & 1
    statics.update({"sel0": 0, "sel1": 0, "sel2": 0, "sel3": 0, "cal": 0, "skip": 0})
    for net, value in statics.items():
        lines.append(f"vs_{net} s_{net} 0 {0 if value else '{vdd}'}")
        lines.append(f"xd_{net} s_{net} {net} vpwr drive")
    inputs, bridged = bridges_in(f"pwl(0 0 {RESET_RELEASE - 25e-12:.6g} 0 {RESET_RELEASE + 25e-12:.6g} {{vdd}})")
    lines += inputs
    word = [f"d{b}" for b in range(6)]
    lines += ["aencoder [" + " ".join(bridged) + "]", "+ [" + " ".join("q_" + n for n in word) + "] null encoder_model",
              f'.model encoder_model d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=100p']
    lines += bridges_out([], word)
    saved = ["clk", "vinp", "vinn", "xcore.top", "xcore.clkf", "xcore.resp", "xcore.resn"] + word
    saved += [f"co{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]
    lines += [
        "",
        ".control",
        "save " + " ".join(saved + [f"{name}#branch" for name in currents]),
        f"tran 50p {stop:.6g} 0 500p",
        "wrdata waves.txt " + " ".join([f"v({n})" for n in saved] + [f"i({name})" for name in currents]),
        ".endc",
        ".end",
    ]
    text = "\n".join(lines).replace("{vdd/2}", f"{env['vdd'] / 2:.6g}") + "\n"
    run_deck(folder, "core", text)
    return read_wrdata(folder / "waves.txt", saved + list(currents))


def levels_chunk(env, folder, codes, levels):
    """Static levels at code centres, each applied after a sampling instant and held one cycle."""
    first = RESET_RELEASE + WARMUP_CYCLES * PERIOD
    # the first level is there from the start; each next one arrives 1.5 ns after a rising
    # edge, once the top plates have sampled, and differs by one code, so the short track
    # phase only has 12.5 mV to settle
    points = [(0.0, code_centre(levels[0]))]
    for index, code in enumerate(levels[1:], 1):
        at = first + (index - 1) * PERIOD + 1.5e-9
        points += [(at - 50e-12, points[-1][1]), (at, code_centre(code))]
    sources = [f"vip ip 0 pwl({' '.join(f'{t:.6g} {0.6 + v / 2:.6g}' for t, v in points)})",
               f"vin in 0 pwl({' '.join(f'{t:.6g} {0.6 - v / 2:.6g}' for t, v in points)})"]
    table = preset_run(env, folder, codes, "static levels", sources, WARMUP_CYCLES + len(levels) + 3)
    instants = [t for t in sampling_instants(table, first - 0.5 * PERIOD, table["time"][-1] - 2 * PERIOD)]
    instants = instants[:len(levels)]
    if len(instants) != len(levels):
        fail(f"{len(instants)} samples for {len(levels)} levels in {folder.name}")
    got = codes_after(env, table, instants)
    strobes = rising_edges(table, "xcore.clkf", env["vdd"] / 2)
    residues = []
    for instant in instants:
        vin = value_at(table, "vinp", instant) - value_at(table, "vinn", instant)
        strobe = [t for t in strobes if instant < t < instant + PERIOD]
        if not strobe:
            fail(f"no fine strobe after the sample at {instant:.4g} s")
        k = sum(read_code(table, [f"co{i}"], strobe[0], env["vdd"]) for i in range(1, 8))
        residue = value_at(table, "xcore.resp", strobe[0]) - value_at(table, "xcore.resn", strobe[0])
        residues.append((vin, k, residue))
    return [code_centre(code) for code in levels], got, residues


def sine_chunk(env, folder, codes, first_sample, samples):
    """Samples first_sample.. of a coherent full-scale sine near fs/16."""
    frequency = SINE_PERIODS / (SINE_SAMPLES * PERIOD)
    amplitude = 0.4 - 0.5 * 0.0125
    start = RESET_RELEASE + WARMUP_CYCLES * PERIOD
    phase = 360.0 * frequency * (first_sample * PERIOD - start)
    sources = [f"vip ip 0 sin(0.6 {amplitude / 2:.6g} {frequency:.6g} 0 0 {phase:.6g})",
               f"vin in 0 sin(0.6 {-amplitude / 2:.6g} {frequency:.6g} 0 0 {phase:.6g})"]
    table = preset_run(env, folder, codes, "sine", sources, WARMUP_CYCLES + samples + 3)
    instants = sampling_instants(table, start, table["time"][-1] - 2 * PERIOD)[:samples]
    if len(instants) != samples:
        fail(f"{len(instants)} sine samples for {samples} in {folder.name}")
    inputs = [value_at(table, "vinp", t) - value_at(table, "vinn", t) for t in instants]
    return inputs, codes_after(env, table, instants)


def in_parallel(jobs):
    with ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: job(), jobs))


def main():
    env = environment()
    folder = env["folder"]
    arguments = sys.argv[1:] + os.environ.get("CONVERTER_ARGS", "").split()
    full = "--full" in arguments
    typical = env["corner"] == "typical"
    if not typical and "--corners" not in arguments:
        fail(f"not run at the {env['corner']} corner: at about a minute of CPU a core cycle the search and "
             "64 levels take about an hour a corner, past CI's budget; make converter-corners runs it")
    if full:
        found = search_and_sine(env, folder / "search", with_sine=typical)
        codes = found["codes"]
        print(f"search_cycles = {found['cycles']}")
    else:
        codes = search_stage(env, folder / "search")
    print("converter: trim codes " + " ".join(f"{name}:{code}" for name, code in
                                             zip([f"c{i}" for i in range(1, 8)] + [f"f{j}" for j in range(1, 8)], codes)))
    jobs = []
    for chunk in range(LEVEL_CHUNKS):
        size = CODES // LEVEL_CHUNKS
        levels = list(range(chunk * size, (chunk + 1) * size))
        jobs.append(lambda chunk=chunk, levels=levels: levels_chunk(env, folder / f"levels{chunk}", codes, levels))
    if typical and not full:
        size = math.ceil(SINE_SAMPLES / SINE_CHUNKS)
        for chunk in range(SINE_CHUNKS):
            first = chunk * size
            count = min(size, SINE_SAMPLES - first)
            jobs.append(lambda chunk=chunk, first=first, count=count:
                        sine_chunk(env, folder / f"sine{chunk}", codes, first, count))
    results = in_parallel(jobs)
    inputs, got, residues = [], [], []
    for chunk_inputs, chunk_codes, chunk_residues in results[:LEVEL_CHUNKS]:
        inputs += chunk_inputs
        got += chunk_codes
        residues += chunk_residues
    print("converter: static levels (code centre mV, code)")
    for vin, code in sorted(zip(inputs, got)):
        print(f"converter:   {1000 * vin:8.2f} {code:3d}")
    if full and typical:
        sine = found["sine"]
    elif typical:
        sine_inputs, sine_codes = [], []
        for chunk_inputs, chunk_codes in results[LEVEL_CHUNKS:]:
            sine_inputs += chunk_inputs
            sine_codes += chunk_codes
        print("converter: sine samples (vin mV, code, ideal)")
        for vin, code in zip(sine_inputs, sine_codes):
            print(f"converter:   {1000 * vin:8.2f} {code:3d} {ideal_code(vin):3d}")
        sine = worst_code_error(sine_inputs, sine_codes)
    if typical:
        print(f"sine_error_lsb = {sine}")
    print(f"static_error_lsb = {worst_code_error(inputs, got)}")
    print(f"missing_codes = {missing_codes(got)}")
    print(f"residue_gain = {residue_gain(residues):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
