#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py  Unknown logic outputs after reset
# ----------------------------------------------------------------------------
"""Command bench: Icarus run of the logic top through reset.

Every input is held at 0 while ref runs, reset_n goes from unknown to low at
1 ps, stays low for three reference cycles and is released between edges.
Every output bit is checked three cycles into reset and five cycles after the
release, and unknown_outputs is the larger count of bits that are X or Z, so
the outputs must be known from the asserted reset on.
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
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*(?://.*)?$")
RESULT = re.compile(r"^RESULT (\w+) unknown=(\d+) total=(\d+)$")
CHECKS = ("in_reset", "after_reset")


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
def testbench(port_list, top=TOP):
    """Testbench text that reports the unknown output bits at both checks."""
    names = {name for _, name, _ in port_list}
    for needed in (CLOCK, RESET):
        if needed not in names:
            raise BenchError(f"module {top} has no port {needed}")
    outputs = [(name, width) for direction, name, width in port_list if direction == "output"]
    total = sum(width for _, width in outputs)
    lines = ["`timescale 1ps/1ps", "", "module logic_reset_tb;", ""]
    for direction, name, width in port_list:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if name == RESET:
            lines.append(f"    logic {vector}{name};")
        elif direction == "input":
            lines.append(f"    logic {vector}{name} = '0;")
        else:
            lines.append(f"    logic {vector}{name};")
    lines += [
        f"    logic [{total - 1}:0] observed;",
        "",
        f"    {top} dut (.*);",
        "",
        f"    assign observed = {{{', '.join(name for name, _ in outputs)}}};",
        "",
        f"    always #2000 {CLOCK} = ~{CLOCK};",
        "",
        "    task automatic report(input string label);",
        "        int unknown = 0;",
        f"        for (int i = 0; i < {total}; i++)",
        "            if (observed[i] === 1'bx || observed[i] === 1'bz) unknown++;",
        f'        $display("RESULT %s unknown=%0d total=%0d", label, unknown, {total});',
        "    endtask",
        "",
        "    initial begin",
        f"        #1 {RESET} = 1'b0;",
        f"        repeat (3) @(posedge {CLOCK});",
        "        #100 report(\"in_reset\");",
        f"        @(negedge {CLOCK});",
        f"        #500 {RESET} = 1'b1;",
        f"        repeat (5) @(posedge {CLOCK});",
        "        #100 report(\"after_reset\");",
        "        $finish(0);",
        "    end",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n", total


# ---------------------------------------------------------------- results
def parse(log, total):
    """Unknown bit counts by check; every check must appear once, with total bits."""
    counts = {}
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise BenchError(f"garbled result line: {line.strip()}")
        label, unknown, bits = match.group(1), int(match.group(2)), int(match.group(3))
        if label not in CHECKS or label in counts:
            raise BenchError(f"unexpected result line: {line.strip()}")
        if bits != total:
            raise BenchError(f"{label} checked {bits} output bits, the top has {total}")
        if unknown > bits:
            raise BenchError(f"{label} counts {unknown} unknown bits of {bits}")
        counts[label] = unknown
    missing = [label for label in CHECKS if label not in counts]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return counts


# ---------------------------------------------------------------- simulation
def simulate(sources, folder, top=TOP):
    """Compile and run the reset testbench; returns the counts and the output width."""
    text = "".join(Path(source).read_text() for source in sources)
    bench, total = testbench(ports(text, top), top)
    folder.mkdir(parents=True, exist_ok=True)
    bench_file = folder / "logic_reset_tb.sv"
    bench_file.write_text(bench)
    image = folder / "logic_reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image),
                                  *map(str, sources), str(bench_file)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "simulation.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp failed with code {sim_run.returncode}")
    return parse(sim_run.stdout, total), total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset") / "logic_reset"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no sources in rtl/")
    counts, total = simulate(sources, folder)
    for label in CHECKS:
        print(f"* {label}: {counts[label]} of {total} output bits unknown")
    print(f"unknown_outputs = {max(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
