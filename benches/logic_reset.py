#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py  Unknown logic outputs through reset and start-up
# ----------------------------------------------------------------------------
"""Icarus run of the logic top from reset through the whole start-up.

The loop around the logic keeps its clocks running whatever the logic drives,
and every output bit is checked once a reference cycle. unknown_outputs is the
largest count of X or Z bits in any cycle. A clean run that never reaches lock
did not cover the start-up, so it fails the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "clock_generator_logic"
CLOCK = "ref_clk"
RESET = "reset_n"
LOCK = "lock"
ADDRESS = "address"
PERIOD_PS = 4000
RESET_CYCLES = 3
RUN_CYCLES = 6000
LOOP_SOURCES = (ROOT / "tests" / "rtl" / "ring_model.sv", ROOT / "tests" / "rtl" / "logic_reset_loop.sv")

# Inputs that follow the loop model, with the model output each takes. Every
# clock input of the logic is listed, and a name that is no longer a port
# stops the bench.
DRIVEN = {
    "fb":         "loop_fb",
    "bbpd_early": "loop_early",
}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*(?://.*)?$")
OUTPUTS_LINE = re.compile(r"^OUTPUTS total=(\d+)$")
CHECK_LINE = re.compile(r"^CHECK (\d+) (reset|run) (\d+)((?: \w+)*)$")
LOCK_LINE = re.compile(r"^LOCK (\d+|none)$")
END_LINE = re.compile(r"^END cycles=(\d+)$")
KEYWORDS = ("OUTPUTS", "CHECK", "LOCK", "END")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- ports
def ports(text, top=TOP):
    """(direction, name, width) of each port in the header of module top."""
    header = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);", text, re.S)
    if not header:
        raise BenchError(f"module {top} not found")
    found = []
    for line in header.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = PORT.match(line)
        if not match:
            raise BenchError(f"port line not understood: {line.strip()}")
        direction, high, low, name = match.groups()
        width = abs(int(high) - int(low)) + 1 if high is not None else 1
        found.append((direction, name, width))
    if not any(direction == "output" for direction, _, _ in found):
        raise BenchError(f"module {top} has no outputs")
    return found


# ---------------------------------------------------------------- testbench
def testbench(port_list, top=TOP, run_cycles=RUN_CYCLES):
    """Testbench text that prints one CHECK line a reference cycle, and the output width."""
    directions = {name: direction for direction, name, _ in port_list}
    for needed in (CLOCK, RESET, ADDRESS, *DRIVEN):
        if directions.get(needed) != "input":
            raise BenchError(f"module {top} has no input {needed}")
    if directions.get(LOCK) != "output":
        raise BenchError(f"module {top} has no output {LOCK}")

    outputs = [(name, width) for direction, name, width in port_list if direction == "output"]
    total = sum(width for _, width in outputs)
    lines = ["`timescale 1ps/1fs", "", "module logic_reset_tb;", ""]

    # declarations
    for direction, name, width in port_list:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if direction == "input" and name not in DRIVEN and name != RESET:
            lines.append(f"    logic {vector}{name} = '0;")
        else:
            lines.append(f"    logic {vector}{name};")
    lines += [
        f"    logic [{total - 1}:0] observed;",
        "    logic loop_ring;",
        "    logic loop_fb;",
        "    logic loop_early;",
        "    int   cycle = 0;",
        "    int   lock_cycle = 0;",
        "",
        f"    {top} dut (.*);",
        "",
        f"    logic_reset_loop #(.PERIOD({PERIOD_PS})) loop (",
        f"        .ref_clk ({CLOCK}), .band (band), .dac_thermometer (dac_thermometer), .dac_binary (dac_binary),",
        "        .divider_ratio (divider_ratio), .pump_enable (pump_enable),",
        "        .ring (loop_ring), .fb (loop_fb), .early (loop_early)",
        "    );",
        "",
    ]
    lines += [f"    assign {name} = {source};" for name, source in DRIVEN.items()]
    lines += [
        f"    assign observed = {{{', '.join(name for name, _ in outputs)}}};",
        "",
        f"    always #{PERIOD_PS // 2} {CLOCK} = ~{CLOCK};",
        "",
    ]

    # check of one cycle
    lines += [
        "    task automatic check(input string phase);",
        "        int    unknown = 0;",
        "        string names = \"\";",
        f"        for (int i = 0; i < {total}; i++)",
        "            if (observed[i] === 1'bx || observed[i] === 1'bz) unknown++;",
    ]
    lines += [f"        if ((^{name}) === 1'bx) names = {{names, \" {name}\"}};" for name, _ in outputs]
    lines += [
        "        cycle++;",
        f"        if ({LOCK} === 1'b1 && lock_cycle == 0) lock_cycle = cycle;",
        "        $display(\"CHECK %0d %s %0d%s\", cycle, phase, unknown, names);",
        "    endtask",
        "",
    ]

    # Reads step through every address, so read_data shows every register.
    lines += [
        "    initial begin",
        f"        $display(\"OUTPUTS total={total}\");",
        f"        #1 {RESET} = 1'b0;",
        f"        repeat ({RESET_CYCLES}) begin",
        f"            @(posedge {CLOCK});",
        f"            #{PERIOD_PS * 3 // 4} check(\"reset\");",
        "        end",
        f"        #{PERIOD_PS // 8} {RESET} = 1'b1;",
        f"        repeat ({run_cycles}) begin",
        f"            @(posedge {CLOCK});",
        f"            #{PERIOD_PS // 8} {ADDRESS} = {ADDRESS} + 1'b1;",
        f"            #{PERIOD_PS * 5 // 8} check(\"run\");",
        "        end",
        "        if (lock_cycle == 0) $display(\"LOCK none\");",
        "        else                 $display(\"LOCK %0d\", lock_cycle);",
        "        $display(\"END cycles=%0d\", cycle);",
        "        $finish(0);",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n", total


# ---------------------------------------------------------------- results
def parse(log, total, run_cycles=RUN_CYCLES, reset_cycles=RESET_CYCLES):
    """Summary of the CHECK lines; every cycle must be there, in order, with total bits."""
    widths = []
    phases = []
    counts = []
    first_names = ""
    lock = []
    ends = []
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith(KEYWORDS):
            continue
        if match := OUTPUTS_LINE.match(text):
            if phases:
                raise BenchError("output width printed after the first check")
            widths.append(int(match.group(1)))
        elif match := CHECK_LINE.match(text):
            if len(widths) != 1 or lock or ends:
                raise BenchError(f"check out of place: {text}")
            cycle, phase, unknown, names = int(match.group(1)), match.group(2), int(match.group(3)), match.group(4)
            if cycle != len(phases) + 1:
                raise BenchError(f"cycle {cycle} follows cycle {len(phases)}")
            if phase == "reset" and "run" in phases:
                raise BenchError(f"reset check after the release: {text}")
            if unknown > total or (unknown > 0) != bool(names):
                raise BenchError(f"check not consistent: {text}")
            if unknown and not first_names:
                first_names = names.strip()
            phases.append(phase)
            counts.append(unknown)
        elif match := LOCK_LINE.match(text):
            lock.append(None if match.group(1) == "none" else int(match.group(1)))
        elif match := END_LINE.match(text):
            ends.append(int(match.group(1)))
        else:
            raise BenchError(f"garbled line: {text}")

    if widths != [total]:
        raise BenchError(f"output width {widths} in the log, the top has {total}")
    if len(lock) != 1 or len(ends) != 1:
        raise BenchError("the run did not reach its end")
    if ends[0] != len(phases):
        raise BenchError(f"end after {ends[0]} cycles, {len(phases)} checked")
    found_reset, found_run = phases.count("reset"), phases.count("run")
    if found_reset != reset_cycles or found_run != run_cycles:
        raise BenchError(f"{found_reset} cycles in reset and {found_run} after it, "
                         f"{reset_cycles} and {run_cycles} expected")
    if lock[0] is not None and not 0 < lock[0] <= len(phases):
        raise BenchError(f"lock at cycle {lock[0]} of {len(phases)}")

    unknown_cycles = [cycle for cycle, unknown in enumerate(counts, 1) if unknown]
    return {
        "worst": max(counts),
        "unknown_cycles": len(unknown_cycles),
        "first_unknown": unknown_cycles[0] if unknown_cycles else None,
        "first_names": first_names,
        "lock_cycle": lock[0],
        "cycles": len(phases),
    }


def unknown_outputs(summary):
    """The figure, which a clean run that never locked does not give."""
    if summary["worst"] == 0 and summary["lock_cycle"] is None:
        raise BenchError(f"no lock in {summary['cycles']} cycles, so the start-up was not covered")
    return summary["worst"]


# ---------------------------------------------------------------- simulation
def simulate(sources, folder, top=TOP, run_cycles=RUN_CYCLES):
    """Compile and run the reset testbench; returns the summary and the output width."""
    text = "".join(Path(source).read_text() for source in sources)
    bench, total = testbench(ports(text, top), top, run_cycles)
    folder.mkdir(parents=True, exist_ok=True)
    bench_file = folder / "logic_reset_tb.sv"
    bench_file.write_text(bench)
    image = folder / "logic_reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image),
                                  *map(str, sources), *map(str, LOOP_SOURCES), str(bench_file)],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "simulation.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp failed with code {sim_run.returncode}")
    return parse(sim_run.stdout, total, run_cycles), total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset") / "logic_reset"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no sources in rtl/")
    summary, total = simulate(sources, folder)
    figure = unknown_outputs(summary)

    print(f"* {summary['cycles']} cycles checked, {RESET_CYCLES} in reset, {total} output bits each")
    if summary["lock_cycle"] is None:
        print("* no lock")
    else:
        print(f"* lock at cycle {summary['lock_cycle']}")
    if summary["first_unknown"] is not None:
        print(f"* unknown bits in {summary['unknown_cycles']} cycles, from cycle {summary['first_unknown']} "
              f"({summary['first_names']})")
    print(f"unknown_outputs = {figure}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
