#!/usr/bin/env python3
"""Conversion-mode power of adc6_logic on the kit's cells, from OpenSTA with simulated activity."""

import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("clock_gate.sv", "sar_trim.sv", "cal_search.sv", "encoder.sv", "adc6_logic.sv")]
INPUTS = [f"co{i}" for i in range(1, 8)] + [f"fo{j}" for j in range(1, 8)]
PERIOD_NS = 5.0
CYCLES = 256
SETTLE = 4
SEED = 6317
LIMIT = 200
GATE_CELL = "sg13g2_lgcp_1"

# search targets of the behavioural comparators, numbered as sel
BOUNDARIES = [27, 40, 32, 34, 18, 50, 20, 36, 27, 45, 31, 16, 33, 62]


class LogicPowerError(RuntimeError):
    pass


def kit():
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = {
        "liberty": cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        "primitives": cells / "verilog" / "sg13g2_udp.v",
        "models": cells / "verilog" / "sg13g2_stdcell.v",
    }
    for path in paths.values():
        if not path.is_file():
            raise LogicPowerError(f"kit file missing: {path}")
    return paths


def run(command, folder, what):
    if shutil.which(command[0]) is None:
        raise LogicPowerError(f"{what}: {command[0]} is not on PATH")
    environment = dict(os.environ, TMPDIR="/tmp")
    # no wall-clock limit here: the bench's time-out in signoff/adc6.toml ends a hung run
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, env=environment)
    log = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if done.returncode != 0:
        raise LogicPowerError(f"{what} failed with exit code {done.returncode}:\n{log[-3000:]}")
    return done.stdout


# synthesis

def synthesise(folder, gate_open=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    liberty = kit()["liberty"]
    netlist = folder / "adc6_logic_syn.v"
    netlist.unlink(missing_ok=True)
    sources = " ".join(str(path) for path in RTL)

    # OpenSTA matches the dumped activity to pins by instance name, so every
    # cell and net gets a plain generated name
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --threads 1 {sources} --top adc6_logic",
        "synth -top adc6_logic -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "rename -hide",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    (folder / "synth.ys").write_text(script + "\n")
    run(["yosys", "-q", "-s", "synth.ys"], folder, "yosys")
    if not netlist.is_file():
        raise LogicPowerError("yosys wrote no netlist")

    text = netlist.read_text()
    instances = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", text, re.M | re.S)
    gates = sum(kind == GATE_CELL for kind, _ in instances)
    if gates != 1:
        raise LogicPowerError(f"the netlist holds {gates} {GATE_CELL} cells, not 1")
    flops = [pins for kind, pins in instances if kind.startswith("sg13g2_df")]
    summary = {
        "cells": len(instances),
        "flops": len(flops),
        "ungated_flops": sum(bool(re.search(r"\.CLK\(clkd\)", pins)) for pins in flops),
    }

    # The open variant ties the gate's enable high, so the search keeps its
    # clock in conversion as the first cut did.
    if gate_open:
        text, count = re.subn(rf"(\b{GATE_CELL}\s+\S+\s*\([^;]*?\.GATE\()[^)]*(\))", r"\g<1>1'h1\g<2>", text)
        if count != 1:
            raise LogicPowerError("could not tie the clock gate open")
        netlist.write_text(text)
    return netlist, summary


# stimulus

def stimulus(toggles, cycles=CYCLES, seed=SEED):
    """Two change masks a cycle: one after the edge and, above one transition a cycle, a second later."""
    if set(toggles) != set(INPUTS):
        missing = sorted(set(INPUTS) - set(toggles))
        extra = sorted(set(toggles) - set(INPUTS))
        raise ValueError(f"toggles must name exactly {', '.join(INPUTS)} (missing {missing}, unknown {extra})")
    generator = random.Random(seed)
    first = [0] * cycles
    second = [0] * cycles
    for bit, name in enumerate(INPUTS):
        rate = float(toggles[name])
        if not math.isfinite(rate) or rate < 0.0 or rate > 2.0:
            raise ValueError(f"{name}: {toggles[name]} transitions a cycle is outside 0 to 2")
        count = round(rate * cycles)
        singles = min(count, cycles)
        for cycle in generator.sample(range(cycles), singles):
            first[cycle] |= 1 << bit
        for cycle in generator.sample(range(cycles), count - singles):
            second[cycle] |= 1 << bit
    return first, second


# gate-level simulation

TESTBENCH = """\
`timescale 1ns/1ps

module logic_power_tb;

  localparam int CYCLES = {cycles};

  logic        clkd   = 1'b0;
  logic        rst_n  = 1'b1;
  logic [13:0] inputs = '0;
  wire  [83:0] trim;
  wire  [3:0]  sel;
  wire         cal;
  wire         skip;
  wire         cal_done;
  wire  [5:0]  d;
  logic [27:0] changes [CYCLES];
  int          boundary [14] = '{{{boundaries}}};
  int          errors = 0;

  adc6_logic dut (
    .clkd     (clkd),
    .rst_n    (rst_n),
    .coarse   (inputs[6:0]),
    .fine     (inputs[13:7]),
    .trim     (trim),
    .sel      (sel),
    .cal      (cal),
    .skip     (skip),
    .cal_done (cal_done),
    .d        (d)
  );

  always #{half} clkd = ~clkd;

  function automatic int ones(input logic [6:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 7; i++)
      count += bits[i];
    return count;
  endfunction

  initial begin
    int          cycles;
    int          expected;
    logic [83:0] codes;

    $readmemh("stimulus.hex", changes);
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // calibration, each comparator firing while its code is at or below its boundary
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < {limit}) begin
      @(posedge clkd);
      cycles++;
      #1.0;
      for (int n = 0; n < 14; n++)
        inputs[n] = int'(trim[6*n +: 6]) <= boundary[n];
    end
    $display("cal_cycles = %0d", cycles);
    if (cal_done !== 1'b1) begin
      $display("ERROR: no cal_done after %0d cycles", cycles);
      errors++;
    end
    for (int n = 0; n < 14; n++)
      if (trim[6*n +: 6] !== 6'(boundary[n])) begin
        $display("ERROR: comparator %0d code %0d, expected %0d", n, trim[6*n +: 6], boundary[n]);
        errors++;
      end
    codes = trim;

    // conversion, dumped from just before its first edge to just before the edge after its last
    repeat ({settle}) @(posedge clkd);
    #({period} - 1.0);
    $dumpfile("activity.vcd");
    $dumpvars(2, dut);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clkd);
      expected = 8 * ones(inputs[6:0]) + ones(inputs[13:7]);
      #0.1;
      if (d !== 6'(expected) || trim !== codes || cal !== 1'b0 || skip !== 1'b0 || cal_done !== 1'b1) begin
        if (errors < 10)
          $display("ERROR: cycle %0d d %0d expected %0d cal %b skip %b cal_done %b codes held %b",
                   cycle, d, expected, cal, skip, cal_done, trim === codes);
        errors++;
      end
      #0.9 inputs = inputs ^ changes[cycle][13:0];
      #2.0 inputs = inputs ^ changes[cycle][27:14];
    end
    #({period} - 4.0);
    $dumpflush;
    $display("conversion_cycles = %0d", CYCLES);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
"""


def simulate(folder, netlist, toggles):
    folder = Path(folder).resolve()
    paths = kit()
    first, second = stimulus(toggles)
    vcd = folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    (folder / "stimulus.hex").write_text("".join(f"{(b << 14) | a:07x}\n" for a, b in zip(first, second)))
    bench = TESTBENCH.format(cycles=CYCLES, boundaries=", ".join(map(str, BOUNDARIES)), half=PERIOD_NS / 2,
                             period=PERIOD_NS, limit=LIMIT, settle=SETTLE)
    (folder / "logic_power_tb.sv").write_text(bench)

    # the bench comes first so that its timescale also covers the netlist
    run(["iverilog", "-g2012", "-s", "logic_power_tb", "-o", "logic_power_tb.vvp", "logic_power_tb.sv",
         str(netlist), str(paths["primitives"]), str(paths["models"])], folder, "iverilog")
    output = run(["vvp", "-n", "logic_power_tb.vvp"], folder, "vvp")
    errors = re.search(r"^errors = (\d+)$", output, re.M)
    cycles = re.search(r"^cal_cycles = (\d+)$", output, re.M)
    if not errors or not cycles or int(errors[1]) != 0 or "ERROR" in output:
        raise LogicPowerError(f"gate-level bench failed:\n{output[-3000:]}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicPowerError("gate-level bench wrote no activity")
    return vcd, int(cycles[1])


# power

def parse_power(report):
    """Groups and total of an OpenSTA power report, in watts."""
    if not re.search(r"Power\s*\(Watts\)", report):
        raise LogicPowerError("power report has no header in watts")
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
        row = re.search(rf"^\s*{name}\s+{number}\s+{number}\s+{number}\s+{number}\b", report, re.M)
        if row:
            groups[name.lower()] = dict(zip(("internal", "switching", "leakage", "total"), map(float, row.groups())))
    if "total" not in groups:
        raise LogicPowerError("power report lacks its total")
    total = groups["total"]
    if not all(math.isfinite(value) and value >= 0.0 for value in total.values()) or total["total"] <= 0.0:
        raise LogicPowerError(f"power report has an unusable total: {total}")
    parts = total["internal"] + total["switching"] + total["leakage"]
    if abs(parts - total["total"]) > 1e-3 * total["total"] + 1e-12:
        raise LogicPowerError(f"power report total {total['total']:g} W is not the sum of its parts {parts:g} W")
    return groups


def report(folder, netlist, vcd):
    folder = Path(folder).resolve()
    liberty = kit()["liberty"]
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design adc6_logic",
        f"create_clock -name clkd -period {PERIOD_NS:g} [get_ports clkd]",
        f"read_vcd -scope logic_power_tb/dut {vcd}",
        "report_activity_annotation -report_unannotated",
        "report_power -digits 6",
    ])
    (folder / "power.tcl").write_text(script + "\n")
    (folder / "power.rpt").unlink(missing_ok=True)
    output = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    (folder / "power.rpt").write_text(output)
    if re.search(r"^(Error|ERROR)\b", output, re.M):
        raise LogicPowerError(f"OpenSTA reported an error:\n{output[-3000:]}")

    # a pin left out of the activity falls back to OpenSTA's default activity
    annotated = re.search(r"^vcd\s+(\d+)$", output, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)$", output, re.M)
    if not annotated or not unannotated:
        raise LogicPowerError("OpenSTA printed no activity annotation")
    if int(annotated[1]) == 0 or int(unannotated[1]) != 0:
        raise LogicPowerError(f"{unannotated[1]} pins have no activity from the simulation "
                              f"({annotated[1]} annotated)")
    return output


def logic_power_mw(folder, toggles, gate_open=False):
    """Conversion-mode power of adc6_logic at 200 MHz in mW, and the details behind it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus(toggles)
    netlist, summary = synthesise(folder, gate_open)
    vcd, cycles = simulate(folder, netlist, toggles)
    output = report(folder, netlist, vcd)
    groups = parse_power(output)
    details = {
        **summary,
        "cal_cycles": cycles,
        "conversion_cycles": CYCLES,
        "gate_open": gate_open,
        "groups_mw": {name: {part: value * 1e3 for part, value in parts.items()} for name, parts in groups.items()},
        "netlist": str(netlist),
        "activity": str(vcd),
        "report": str(folder / "power.rpt"),
    }
    return groups["total"]["total"] * 1e3, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--rate", type=float, default=0.5, help="transitions a cycle of every comparator input")
    parser.add_argument("--open", action="store_true", help="tie the search's clock gate open")
    arguments = parser.parse_args()
    toggles = {name: arguments.rate for name in INPUTS}
    try:
        milliwatts, details = logic_power_mw(arguments.folder, toggles, arguments.open)
    except (LogicPowerError, ValueError) as error:
        sys.exit(f"logic_power: {error}")
    print(f"cells = {details['cells']}")
    print(f"cal_cycles = {details['cal_cycles']}")
    for name, parts in details["groups_mw"].items():
        print(f"{name}_mw = {parts['total']:.6f}")
    print(f"logic_mw = {milliwatts:.6f}")


if __name__ == "__main__":
    main()
